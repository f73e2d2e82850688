pa_buffer duty cycle and delays at 403.5 MHz into the driver input
* ------------------------------------------------------------------------------
* pa_buffer_duty.sp : buffer output duty cycle at the corner supply
* ------------------------------------------------------------------------------
.include ../cells/pa_buffer.spice

.param period = 2.4783891n

* supply, 0.2 ohm
Vsup   sup     0      {vdd}
Rsup   sup     vdd    0.2

* carrier, 50 ohm, 100 ps edges, half a period between the mid-rail points
Vrf    rf_src  0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
Rrf    rf_src  in     50
Cw_rf  in      0      5f

* sleep, held low through 1 kohm
Vsl    sl_src  0      0
Rsl    sl_src  sleep  1k

Xdut   in  sleep  out  vdd  0  pa_buffer

* driver input: the NAND2 enable gate, with ok high, and both carrier watchdogs
XLPA   nand  out  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLPB   nand  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XLNA   nand  out  na   0    sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLNB   na    vdd  0    0    sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLPH   hb    out  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLNH   hb    out  0    0    sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLPL   lb    out  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XLNL   lb    out  0    0    sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
Cw_out out   0    4f

* first inverter of the driver
XL1P   n1    nand vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XL1N   n1    nand 0    0    sky130_fd_pr__nfet_01v8      w=1.6  l=0.15  ad=0.464  as=0.464  pd=3.78   ps=3.78

.control
set num_threads=1
save v(in) v(out) v(sup)
tran 2p 25n

* eighth cycle, long after the first edge
let half = v(sup)[0] / 2
meas tran out_rise  when v(out)=$&half rise=8
meas tran out_fall  when v(out)=$&half fall=8
meas tran out_next  when v(out)=$&half rise=9
meas tran in_rise   when v(in)=$&half  rise=8
meas tran in_fall   when v(in)=$&half  fall=8

let duty_pct = 100 * (out_fall - out_rise) / (out_next - out_rise)
let rise_delay_ps = (out_rise - in_rise) * 1e12
let fall_delay_ps = (out_fall - in_fall) * 1e12
echo "duty_pct = $&duty_pct"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
.endc
.end
