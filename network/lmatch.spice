* ------------------------------------------------------------------------------
* lmatch.spice : low-pass L-match from 50 ohm up to the tank
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. The shunt capacitor sits on the tank
* side and the series inductor on the 50 ohm side.

.subckt pa_lmatch match out vss

CM    match  m1     3.6311p  $ shunt arm
RCM   m1     vss    2.7157   $ capacitor loss
LM    match  m2     27.957n  $ series arm
RLM   m2     out    1.772    $ inductor loss

.ends
