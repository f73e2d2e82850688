* ------------------------------------------------------------------------------
* pa_buffer.spice : carrier input buffer, two inverters
* ------------------------------------------------------------------------------
* Diffusion areas and perimeters follow the kit's xschem symbol formula with a
* 0.29 um contacted diffusion. Every PMOS is hvt, because a regular pfet_01v8
* leaks about 44 nA/um at ff and 85 C.

.subckt pa_buffer in out vdd vss

* input inverter
XMP1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ about 4 fF input, 0.2 ps behind 50 ohm
XMN1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8      w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78  $ puts the trip point near mid-rail

* output inverter
XMP2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ drives the NAND3 carrier input and its wire
XMN2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8      w=1.6  l=0.15  ad=0.464  as=0.464  pd=3.78  ps=3.78  $ equal rise and fall into that load

.ends
