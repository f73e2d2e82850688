* ------------------------------------------------------------------------------
* loads.spice : 50 ohm load and 2:1 VSWR loads at four phases
* ------------------------------------------------------------------------------
* Each 2:1 load has a reflection of 1/3 against 50 ohm at 403.5 MHz. The
* reactive ones are exact at the carrier only.

.subckt pa_load_50 out vss
RL    out  vss  50
.ends

.subckt pa_load_vswr_000 out vss
RL    out  vss  100
.ends

.subckt pa_load_vswr_090 out vss
RL    out  x    40
LX    x    vss  11.833n  $ +j30 ohm
.ends

.subckt pa_load_vswr_180 out vss
RL    out  vss  25
.ends

.subckt pa_load_vswr_270 out vss
RL    out  x    40
CX    x    vss  13.148p  $ -j30 ohm
.ends
