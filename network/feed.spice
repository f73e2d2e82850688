* ------------------------------------------------------------------------------
* feed.spice : off-chip feed inductor, Q of 40
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. The loss is a parallel resistance,
* Q times the reactance at 403.5 MHz, so the inductor drops no DC voltage.

.subckt pa_feed drain supply

L1    supply  drain  814.12n  $ omega L1 = 12 R, its mode with C1 well below half the carrier
RP1   supply  drain  82.56k   $ Q = 40 at 403.5 MHz

.ends
