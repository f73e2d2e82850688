ocotillo_pa carrier into 50 ohm at mid-scale code 4
* ------------------------------------------------------------------------------
* carrier.sp : whole macro at code 4, corner supply and temperature
* ------------------------------------------------------------------------------
.include ../cells/ocotillo_pa.spice
.include ../network/feed.spice
.include ../network/pad.spice
.include ../network/tank.spice
.include ../network/lmatch.spice
.include ../network/loads.spice
.include pa_bench.spice

.control
set num_threads=1

* code 4, one burst from 5 ns
alterparam b2=1
reset
save v(out) v(en) v(drain) v(xpa.gate)
tran 5p 87.98n 0 5p

* the post step takes the fundamental over whole cycles, and the datasheet
* draws one cycle of drain and gate from the same record
set wr_singlescale
set wr_vecnames
wrdata carrier.dat v(out) v(en) v(drain) v(xpa.gate)
.endc
.end
