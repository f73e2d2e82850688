* ------------------------------------------------------------------------------
* pa_buffer.spice : carrier input buffer, gated by sleep
* ------------------------------------------------------------------------------
* Diffusion areas and perimeters follow the kit's xschem symbol formula with a
* 0.29 um contacted diffusion. Every PMOS is hvt, because a regular pfet_01v8
* leaks about 44 nA/um at ff and 85 C. No hvt finger lies in the kit's 3 to
* 5 um bin of pfet_01v8_hvt, where a 4 um finger carries 30 % less current
* at ff than at tt, so the output PMOS is two 2 um fingers.
*
* Sleep holds the output low whatever rf_in does, so the driver's enable gate
* and watchdogs are static while the synthesizer runs. Low is chosen because
* sleep can then only end a switch on-time early, as its own path through the
* driver does, and never start one. A carrier held low trips the stuck-low
* watchdog, which only turns on the snubber that sleep has already turned on.

.subckt pa_buffer in sleep out vdd vss

* sleep inverter
XMPI  sleep_b  sleep    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ static node, small
XMNI  sleep_b  sleep    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum width

* input NAND2 of the carrier and not-sleep
XMP1  mid      in       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58  ps=3.58  $ about 3 fF input with XMN1, 0.15 ps behind 50 ohm
XMPS  mid      sleep_b  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ only holds mid high asleep
XMN1  mid      in       tail  vss  sky130_fd_pr__nfet_01v8      w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98  $ with XMNS, trip point near mid-rail
XMNS  tail     sleep_b  vss   vss  sky130_fd_pr__nfet_01v8      w=1.6   l=0.15  ad=0.464   as=0.464   pd=3.78  ps=3.78  $ wide, so XMN1 sets the edge, and at the rail, so the tail floats asleep

* output inverter
XMP2  out      mid      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=0.58    as=1.16    pd=4.58  ps=9.16  nf=2  $ drives the NAND2 carrier input, both watchdogs and the wire
XMN2  out      mid      vss   vss  sky130_fd_pr__nfet_01v8      w=1.6   l=0.15  ad=0.464   as=0.464   pd=3.78  ps=3.78  $ equal rise and fall into that load

.ends
