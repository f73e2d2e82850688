* ------------------------------------------------------------------------------
* tank.spice : series output tank, loaded Q of 4
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. Each part carries its own series
* loss, its reactance at 403.5 MHz over Q = 40.

.subckt pa_tank drain match

L2    drain  t1     394.44n  $ QL R / omega
RS2   t1     t2     25       $ inductor loss
C2    t2     t3     512.45f  $ Sokal's finite-QL value with the finite-feed term
RC2   t3     match  19.243   $ capacitor loss

.ends
