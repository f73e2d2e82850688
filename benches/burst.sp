ocotillo_pa bursts sequenced by pa_ctrl, from sleep and back
* ------------------------------------------------------------------------------
* burst.sp : whole macro with the controller in the loop
* ------------------------------------------------------------------------------
* pa_ctrl runs in Icarus through d_cosim. After reset it is written code 2
* (the code that the trim bench chooses at tt), then runs one burst that
* ends when tx_req falls and a second that reset ends mid-burst. Reset is
* asserted by an edge 0.3 ns in, because Icarus sets the registers on the
* edge of rst_n and not on its level at time zero.
.include ../cells/ocotillo_pa.spice
.include ../network/feed.spice
.include ../network/pad.spice
.include ../network/tank.spice
.include ../network/lmatch.spice
.include ../network/loads.spice

.param period   = 2.4783891n
.param clock    = 41.666667n     $ 24 MHz reference
.param reset_up = 60n
.param we_on    = 130n   we_off  = 170n
.param req1_on  = 175n   req1_off = 480n
.param req2_on  = 720n
.param reset_at = 880n

* ==============================================================================
* Supplies, 0.2 ohm each
* ==============================================================================
Vbuf   sup_buf  0        {vdd}
Rbuf   sup_buf  vdd_buf  0.2
Vdrv   sup_drv  0        {vdd}
Rdrv   sup_drv  vdd_drv  0.2
Vpa    sup_pa   0        {vdd}
Rpa    sup_pa   vdd_pa   0.2

* ==============================================================================
* Carrier, running and valid throughout
* ==============================================================================
Vrf    rf_src   0        pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rrf    rf_src   rf_in    50

* ==============================================================================
* Controller inputs from the baseband, 200 ps edges
* ==============================================================================
Vclk   clk_a    0        pulse(0 {vdd} {clock/2} 200p 200p {clock/2-200p} {clock})
Vrst   rst_a    0        pwl(0 {vdd} 100p {vdd} 300p 0 {reset_up} 0 {reset_up+200p} {vdd} {reset_at} {vdd} {reset_at+200p} 0)
Vreq   req_a    0        pwl(0 0 {req1_on} 0 {req1_on+200p} {vdd} {req1_off} {vdd} {req1_off+200p} 0
+                            {req2_on} 0 {req2_on+200p} {vdd})
Vval   val_a    0        {vdd}
Vwe    we_a     0        pwl(0 0 {we_on} 0 {we_on+200p} {vdd} {we_off} {vdd} {we_off+200p} 0)
Vwd2   wd2_a    0        0
Vwd1   wd1_a    0        {vdd}
Vwd0   wd0_a    0        0

* ==============================================================================
* pa_ctrl in Icarus
* ==============================================================================
* in_low equals in_high, so no input is ever unknown, and every bridge is
* given its delay, because the default is 1 ns.
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_pin    dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model ctrl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"] delay=10p

Aadc   [clk_a rst_a req_a val_a we_a wd2_a wd1_a wd0_a]
+      [clk rst_n tx_req carrier_valid trim_we wd2 wd1 wd0]  to_logic
Actrl  [clk rst_n tx_req carrier_valid trim_we wd2 wd1 wd0]
+      [sleep_d en_d t2_d t1_d t0_d ready_d lost_d]  ctrl
Adac   [sleep_d en_d t2_d t1_d t0_d ready_d lost_d]
+      [sleep_o en_o t2_o t1_o t0_o ready lost]  to_pin

* register outputs into the macro pins through the routing
Rsl    sleep_o  sleep    1k
Ren    en_o     en       1k
Rt2    t2_o     trim2    1k
Rt1    t1_o     trim1    1k
Rt0    t0_o     trim0    1k
Rready ready    0        100k
Rlost  lost     0        100k

* ==============================================================================
* Macro, network and 50 ohm
* ==============================================================================
Xpa    rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv 0  ocotillo_pa
Xpad   drain    0        pa_pad
Xfeed  drain    vdd_pa   pa_feed
Xtank  drain    match    pa_tank
Xmatch match    out      0        pa_lmatch
Xload  out      0        pa_load_50

.control
set num_threads=1
save v(out) v(drain) v(en) v(sleep) v(ready) v(trim1) v(xpa.gate)
tran 5p 940n 0 5p

* the post step finds the burst edges and measures over whole cycles
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(out) v(drain) v(en) v(sleep) v(ready) v(trim1) v(xpa.gate)
.endc
.end
