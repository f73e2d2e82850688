* ------------------------------------------------------------------------------
* pa_clamp.spice : switch gate clamp for power-down
* ------------------------------------------------------------------------------

.subckt pa_clamp gate sleep vss

* clamp device
XMCL  gate  sleep  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ backs up the driver's pull-down in sleep

* pull-down below threshold
XRPD  gate  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=54  $ about 50 kohm, 32 uW while transmitting

.ends
