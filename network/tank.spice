* ------------------------------------------------------------------------------
* tank.spice : series output tank, loaded Q of 4
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. Each part carries its own series
* loss, its reactance at 403.5 MHz over Q = 40.

.subckt pa_tank drain match

L2    drain  t1     271.37n  $ QL R / omega
RS2   t1     t2     17.2     $ inductor loss
C2    t2     t3     903.41f  $ 1.10 times Sokal's finite-QL value with the finite-feed term
RC2   t3     match  10.915   $ capacitor loss

.ends
