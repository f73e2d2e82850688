* ------------------------------------------------------------------------------
* pa_trim.spice : drain shunt capacitance, 3-bit MIM bank
* ------------------------------------------------------------------------------
* Each unit is a 4 um MIM in series with its own 5 V NMOS to vss. An off unit
* still adds its MIM in series with the NMOS drain capacitance. The bottom
* plate of an off unit swings with the drain, so the NMOS is a 10.5 V device.

.subckt pa_trim drain trim0 trim1 trim2 vss

* The fixed part of C1 is the switch, the damper, the drain wire and the pad,
* so no fixed MIM is fitted.

* bit 0
XC00  drain  u00    sky130_fd_pr__cap_mim_m3_1  w=4    l=4    $ 34 fF unit, 30 fF step
XM00  u00    trim0  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 400 ohm, unit Q near 29, 4.5 fF off

* bit 1
XC10  drain  u10    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM10  u10    trim1  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
XC11  drain  u11    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM11  u11    trim1  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58

* bit 2
XC20  drain  u20    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM20  u20    trim2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
XC21  drain  u21    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM21  u21    trim2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
XC22  drain  u22    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM22  u22    trim2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
XC23  drain  u23    sky130_fd_pr__cap_mim_m3_1  w=4    l=4
XM23  u23    trim2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58

.ends
