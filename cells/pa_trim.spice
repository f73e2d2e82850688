* ------------------------------------------------------------------------------
* pa_trim.spice : drain shunt capacitance, 3-bit MIM bank
* ------------------------------------------------------------------------------
* Each unit is a 4 um MIM in series with its own 5 V NMOS to vss. The bottom
* plate of an off unit swings with the drain, so the NMOS is a 10.5 V device,
* and its gate-drain overlap couples that swing onto the bit line. Each bit
* therefore has a local buffer, so that the coupled current does not flow
* through the trim pin's source resistance, where it costs drain power.

.subckt pa_trim drain trim0 trim1 trim2 vdd vss

* bit buffers
XMPB0  t0_b  trim0  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ static, small load on the pin
XMNB0  t0_b  trim0  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum width
XMPG0  g0    t0_b   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ holds an on bit
XMNG0  g0    t0_b   vss  vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58  $ holds an off bit against the coupled swing
XMPB1  t1_b  trim1  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMNB1  t1_b  trim1  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMPG1  g1    t1_b   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMNG1  g1    t1_b   vss  vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58
XMPB2  t2_b  trim2  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMNB2  t2_b  trim2  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMPG2  g2    t2_b   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMNG2  g2    t2_b   vss  vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58

* bit 0
XC00  drain  u00  sky130_fd_pr__cap_mim_m3_1  w=4  l=4                                                                  $ 34 fF unit, 25 fF step
XM00  u00    g0   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 200 ohm, unit Q near 60, 9 fF off

* bit 1
XC10  drain  u10  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM10  u10    g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58
XC11  drain  u11  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM11  u11    g1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58

* bit 2
XC20  drain  u20  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM20  u20    g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58
XC21  drain  u21  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM21  u21    g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58
XC22  drain  u22  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM22  u22    g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58
XC23  drain  u23  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XM23  u23    g2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58

.ends
