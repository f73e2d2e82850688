* ------------------------------------------------------------------------------
* pa_driver.spice : enable logic, carrier watchdogs and switch driver
* ------------------------------------------------------------------------------
* Sleep enters the run permission directly, so sleep alone holds the switch
* gate low whatever en and the carrier do. The snubber gate (damp) is high
* whenever the switch is not being driven: en low, sleep high, or a carrier
* that has stopped high or low. A carrier held high is also cut off at the
* switch gate after about 4 ns, so the feed current cannot run away.

.subckt pa_driver in en sleep gate damp vdd vss

* sleep inverter
XMPS  sleep_b  sleep  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ static node, small
XMNS  sleep_b  sleep  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum width

* ==============================================================================
* Carrier watchdogs
* ==============================================================================
* Each is an inverter with a poly resistor in one leg and a MOS capacitor on
* its output, reset fast by the other leg on every carrier edge. MOS gate
* capacitance is used rather than MIM, because the kit pairs high resistance
* with high MIM capacitance and the RC would then spread by 25 % each way.
* The switching transistor of the timed leg sits on the rail and the resistor
* on the output side. With the resistor on the rail, the transistor's source
* rode on the resistor drop, and its body effect at ss and -20 C made the
* timing 45 % longer than at ff.
*
* The stuck-low trip must wait out the longest normal low half at ff and
* still turn the snubber on before the drain's second pulse at ss, a window
* barely wider than the resistor's corner spread. Its capacitor is an lvt
* PMOS inverted to vdd, which loses capacitance only as lb comes within about
* 0.7 V of vdd, and sooner at ss than at ff, so the trip spreads less over
* process and supply than with a regular PMOS. A Schmitt trigger senses lb,
* so the slow ramp reaches the snubber gate in two fast stages.

* carrier high too long, the switch is cut about 3.9 ns after the carrier rises (tt)
XMPH   hb   in   vdd  vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ full reset in a carrier low half
XMNH   hr   in   vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ small against the resistor
XRH    hb   hr   vss  sky130_fd_pr__res_high_po  w=0.35  l=20                                                       $ 20.8 kohm, cut within 4.4 ns at ss, so the feed current stays small
XMCH   vss  hb   vss  vss  sky130_fd_pr__nfet_01v8      w=3     l=4     ad=0.87    as=0.87    pd=6.58  ps=6.58  $ 100 fF, inverted over the whole fall
XMPH1  h    hb   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMNH1  h    hb   vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ trips low, so a normal half period leaves margin
XMPH2  h_b  h    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMNH2  h_b  h    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* carrier low too long, damp rises about 1.75 ns after the carrier falls
* (tt, 1.98 V), before the drain's second pulse when the switch misses its
* turn-on
XMPL   lr   in   vdd  vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58  $ small against the resistor
XRL    lr   lb   vss  sky130_fd_pr__res_high_po  w=0.35  l=10.5                                                     $ 11.4 kohm, no trip below 1.12 normal low halves at ff, snubber on within 2.0 ns at ss and 1.98 V
XMNL   lb   in   vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ full reset in a carrier high half
XMCL   vdd  lb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=3     l=4     ad=0.87    as=0.87    pd=6.58  ps=6.58  $ about 90 fF at lb = 0, less near the trip
XMPL1  l_b  lb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58  $ Schmitt pull-up, only 3 um since it leaks asleep with lb at vdd
XMNL1  l_b  lb   ls   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ with XMNL2 against XMNL3, rising threshold near 1.1 V
XMNL2  ls   lb   vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ as XMNL1
XMNL3  vdd  l_b  ls   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ feedback, so l_b snaps low once lb passes the threshold

* ==============================================================================
* Run permission, NAND3 of en, not-sleep and not-stuck-high
* ==============================================================================
* Static inputs off the carrier path, so every device is 1 um.
XMPO1  ok_b  en       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPO2  ok_b  sleep_b  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPO3  ok_b  h_b      vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNO1  ok_b  en       o1   vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNO2  o1    sleep_b  o2   vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNO3  o2    h_b      vss  vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPO   ok    ok_b     vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNO   ok    ok_b     vss  vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ==============================================================================
* Switch driver
* ==============================================================================

* enable gate, NAND2 of carrier and ok
XMPA  nand  in    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  nf=2   ad=0.58   as=1.16   pd=4.58   ps=9.16   $ rise as fast as the NMOS stack falls, so hvt at ss cannot stretch the gate pulse
XMPB  nand  ok    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static input
XMNA  nand  in    na   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ carrier next to the output
XMNB  na    ok    vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58

* first inverter
XMP1  n1    nand  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  nf=2   ad=0.58   as=1.16   pd=4.58   ps=9.16   $ taper of 4 from the second inverter
XMN1  n1    nand  vss  vss  sky130_fd_pr__nfet_01v8      w=1.6   l=0.15  nf=1   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ equal rise and fall

* second inverter
XMP2  n2    n1    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16  ps=37.74  $ n2 rises as fast as it falls into the output inverter
XMN2  n2    n1    vss  vss  sky130_fd_pr__nfet_01v8      w=6.4   l=0.15  nf=1   ad=1.856  as=1.856  pd=13.38  ps=13.38  $ one finger, the 3.2 um bin fails at ff and 85 C

* output inverter
XMP3  gate  n2    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=120   l=0.15  nf=16  ad=17.4   as=19.57  pd=124.6  ps=140.2  $ 0.55 pF switch gate, rise under 150 ps at sf, 1.62 V and -20 C
XMN3  gate  n2    vss  vss  sky130_fd_pr__nfet_01v8      w=28    l=0.15  nf=6   ad=4.06   as=5.413  pd=29.74  ps=39.65  $ fall near 90 ps, ends the on-time cleanly

* ==============================================================================
* Snubber gate, low only while the switch is being driven
* ==============================================================================
* NAND2 of ok and not-stuck-low, then the run inverter. The turn-on edge of the
* snubber (run_b rising, run falling) is the fast one.
XMPR1  run_b  ok     vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ ok falls only with en, sleep or a stuck-high trip
XMPR2  run_b  l_b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ regular Vt, on asleep so it leaks nothing, drives the run inverter's 8 um NMOS
XMNR1  run_b  ok     r1   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMNR2  r1     l_b    vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPR   run    run_b  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ snubber off at burst start, not timed
XMNR   run    run_b  vss  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=1  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ drives 40 um of output stage, so damp rises before the second drain pulse
XMPD   damp   run    vdd  vdd  sky130_fd_pr__pfet_01v8      w=32    l=0.15  nf=4  ad=4.64    as=6.96    pd=33.16  ps=49.74  $ holds damp at the rail while the ring couples in
XMND   damp   run    vss  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16  $ holds the snubber off during a burst

.ends
