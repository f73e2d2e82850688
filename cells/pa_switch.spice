* ------------------------------------------------------------------------------
* pa_switch.spice : class-E switch, 5 V NMOS
* ------------------------------------------------------------------------------

* The damper loads the drain with about 250 ohm in series with 2 pF once a
* burst ends. Without it the feed inductor and tank ring the held-off drain
* to 13.5 V into the 2:1 load at 0 degrees, against 8.3 V while switching.
* The series MIM keeps feed current out of the damper before a burst, so the
* first turn-off does not start with extra inductor current.

.subckt pa_switch drain gate damp vss

* class-E switch
XMSW  drain  gate  vss  vss    sky130_fd_pr__nfet_g5v0d10v5  w=300  l=0.5  nf=30  ad=43.5  as=46.4  pd=308.7  ps=329.3  $ 16 ohm at 1.8 V drive, R/16, puts the efficiency peak at ZVS

* disable-edge damper
XMD   drain  damp  dmp   vss   sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5  nf=4   ad=5.8   as=8.7   pd=41.16  ps=61.74  $ 100 ohm on, 18 fF off into C1
XRD   dmp    vss   vss         sky130_fd_pr__res_high_po     w=5.73  l=1.4  $ 150 ohm, near the drain's critical damping

.ends
