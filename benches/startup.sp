ocotillo_pa switch gate during a 1 us supply ramp, asleep
* ------------------------------------------------------------------------------
* startup.sp : power-up with sleep, en and the carrier high
* ------------------------------------------------------------------------------
* Every supply and every logic input ramps together from 0 to vdd in 1 us,
* as when the controller is still unpowered and its outputs follow the rail.
.include ../cells/ocotillo_pa.spice
.include ../network/feed.spice
.include ../network/pad.spice
.include ../network/tank.spice
.include ../network/lmatch.spice
.include ../network/loads.spice

* supply ramp, 0.2 ohm into each supply pin
Vramp  ramp     0        pwl(0 0 100n 0 1.1u {vdd})
Rbuf   ramp     vdd_buf  0.2
Rdrv   ramp     vdd_drv  0.2
Rpa    ramp     vdd_pa   0.2

* inputs follow the ramp through their source resistance
Rrf    ramp     rf_in    50
Ren    ramp     en       1k
Rsl    ramp     sleep    1k
Vt0    t_src    0        0
Rt0    t_src    trim0    1k
Rt1    t_src    trim1    1k
Rt2    ramp     trim2    1k

* macro, network and 50 ohm
Xpa    rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv 0  ocotillo_pa
Xpad   drain    0        pa_pad
Xfeed  drain    vdd_pa   pa_feed
Xtank  drain    match    pa_tank
Xmatch match    out      0        pa_lmatch
Xload  out      0        pa_load_50

.control
set num_threads=1
save v(xpa.gate) v(drain) i(vramp)
tran 1n 1.6u
let gate = abs(v(xpa.gate))
meas tran gate_peak_v max gate
let supply_ma = -i(vramp) * 1e3
meas tran supply_peak_ma max supply_ma
.endc
.end
