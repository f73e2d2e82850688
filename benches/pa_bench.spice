* ------------------------------------------------------------------------------
* pa_bench.spice : macro with its sources, network and loads
* ------------------------------------------------------------------------------
* Shared by the trim, vswr, midburst, faults, carrier and sleep benches, which set
* these parameters with alterparam so that one loaded circuit, and one
* mismatch draw, serves every run of a sample. The supply is the parameter vdd.

* ==============================================================================
* Parameters
* ==============================================================================
.param b0      = 0         $ trim code, LSB
.param b1      = 0
.param b2      = 0         $ trim code, MSB
.param load    = 0         $ 0 is 50 ohm, 1 to 4 are 2:1 at 0, 90, 180 and 270 degrees
.param cycles  = 1e9       $ carrier periods before the carrier stops
.param stuck   = 0         $ 1 stops the carrier high, 0 low
.param pause   = 0         $ with stuck 0, periods low before the carrier resumes, 0 for none
.param asleep  = 0         $ 1 holds sleep high
.param sleep_at = 1        $ sleep rises here while asleep is 0
.param cext    = 100f      $ pad, ESD and bond at the drain
.param period  = 2.4783891n
.param on1 = 5n   off1 = 1   on2 = 2   off2 = 3
.param on3 = 4    off3 = 5   on4 = 6   off4 = 7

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
* Inputs
* ==============================================================================
* carrier, 50 ohm, 100 ps edges
* A second pulse train in series resumes the carrier after a pause. With
* pause at 0 its amplitude is zero, and the carrier is the first train alone.
Vrf    rf_src   rf_mid   pulse({stuck*vdd} {(1-stuck)*vdd} 0 100p 100p {period/2-100p} {period} {cycles})
Vrf2   rf_mid   0        pulse(0 {pause > 0 ? vdd : 0} {(cycles+pause)*period} 100p 100p {period/2-100p} {period})
Rrf    rf_src   rf_in    50

* en, four bursts with 200 ps edges, through 1 kohm
Ven    en_src   0        pwl(0 0 {on1} 0 {on1+200p} {vdd} {off1} {vdd} {off1+200p} 0
+                            {on2} 0 {on2+200p} {vdd} {off2} {vdd} {off2+200p} 0
+                            {on3} 0 {on3+200p} {vdd} {off3} {vdd} {off3+200p} 0
+                            {on4} 0 {on4+200p} {vdd} {off4} {vdd} {off4+200p} 0)
Ren    en_src   en       1k

* sleep, static or rising once, and trim code, static
Vsl    sl_src   0        pwl(0 {asleep*vdd} {sleep_at} {asleep*vdd} {sleep_at+200p} {vdd})
Rsl    sl_src   sleep    1k
Vt0    t0_src   0        {b0*vdd}
Rt0    t0_src   trim0    1k
Vt1    t1_src   0        {b1*vdd}
Rt1    t1_src   trim1    1k
Vt2    t2_src   0        {b2*vdd}
Rt2    t2_src   trim2    1k

* ==============================================================================
* Macro and off-chip network
* ==============================================================================
Xpa    rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv 0  ocotillo_pa
Xpad   drain    0        pa_pad  cext={cext}
Xfeed  drain    vdd_pa   pa_feed
Xtank  drain    match    pa_tank
Xmatch match    out      0        pa_lmatch

* ==============================================================================
* Loads, one connected at a time
* ==============================================================================
* The unused loads hang off 1 Gohm, so every run shares one circuit.
Rs0    out      o0       {load == 0 ? 1m : 1g}
Rs1    out      o1       {load == 1 ? 1m : 1g}
Rs2    out      o2       {load == 2 ? 1m : 1g}
Rs3    out      o3       {load == 3 ? 1m : 1g}
Rs4    out      o4       {load == 4 ? 1m : 1g}
Xl0    o0       0        pa_load_50
Xl1    o1       0        pa_load_vswr_000
Xl2    o2       0        pa_load_vswr_090
Xl3    o3       0        pa_load_vswr_180
Xl4    o4       0        pa_load_vswr_270
