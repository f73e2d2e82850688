* ------------------------------------------------------------------------------
* feed.spice : off-chip feed inductor, Q of 40
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. The loss is a parallel resistance,
* Q times the reactance at 403.5 MHz, so the inductor drops no DC voltage.

.subckt pa_feed drain supply

L1    supply  drain  394.44n  $ omega L1 = 4 R, small enough for the disable-edge ring
RP1   supply  drain  40k      $ Q = 40 at 403.5 MHz

.ends
