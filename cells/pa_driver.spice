* ------------------------------------------------------------------------------
* pa_driver.spice : enable gate and tapered switch driver
* ------------------------------------------------------------------------------
* Sleep enters the NAND3 directly, so sleep alone holds the switch gate low
* whatever en and the carrier do. Every PMOS is hvt for the sleep current.
* The damper gate is high only while en and sleep are both low, which is the
* ring-down time after a burst.

.subckt pa_driver in en sleep gate damp vdd vss

* sleep inverter
XMPS  sleep_b  sleep    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static node, small
XMNS  sleep_b  sleep    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum width

* NAND3 of carrier, en and not-sleep
XMPA  nand     in       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ carrier rise edge into the first inverter
XMPB  nand     en       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static input
XMPC  nand     sleep_b  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static input
XMNA  nand     in       na   vss  sky130_fd_pr__nfet_01v8      w=2.4   l=0.15  nf=1   ad=0.696  as=0.696  pd=5.38   ps=5.38   $ carrier next to the output, stack of three
XMNB  na       en       nb   vss  sky130_fd_pr__nfet_01v8      w=2.4   l=0.15  nf=1   ad=0.696  as=0.696  pd=5.38   ps=5.38   $ same as the carrier device
XMNC  nb       sleep_b  vss  vss  sky130_fd_pr__nfet_01v8      w=2.4   l=0.15  nf=1   ad=0.696  as=0.696  pd=5.38   ps=5.38   $ same as the carrier device

* first inverter
XMP1  n1       nand     vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=6     l=0.15  nf=1   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ taper of 4 from the second inverter
XMN1  n1       nand     vss  vss  sky130_fd_pr__nfet_01v8      w=2.4   l=0.15  nf=1   ad=0.696  as=0.696  pd=5.38   ps=5.38   $ equal rise and fall

* second inverter
XMP2  n2       n1       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16  ps=37.74  $ taper of 4 from the output inverter
XMN2  n2       n1       vss  vss  sky130_fd_pr__nfet_01v8      w=9.6   l=0.15  nf=2   ad=1.392  as=2.784  pd=10.18  ps=20.36  $ equal rise and fall

* output inverter
XMP3  gate     n2       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=96    l=0.15  nf=16  ad=13.92  as=15.66  pd=100.6  ps=113.2  $ 0.5 pF switch gate, rise near 60 ps at tt
XMN3  gate     n2       vss  vss  sky130_fd_pr__nfet_01v8      w=39    l=0.15  nf=6   ad=5.655  as=7.54   pd=40.74  ps=54.32  $ fall near 45 ps, ends the on-time cleanly

* damper gate, NOR2 of en and sleep
XMPD1 damp_p   en       vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 70 fF damper gate within 0.3 ns of en falling
XMPD2 damp     sleep    damp_p vdd sky130_fd_pr__pfet_01v8_hvt w=4     l=0.15  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as the en device
XMND1 damp     en       vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ damper off before the first gate pulse
XMND2 damp     sleep    vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ damper off in sleep, so no feed current

.ends
