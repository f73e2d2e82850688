* ------------------------------------------------------------------------------
* lmatch.spice : low-pass L-match from 50 ohm up to the tank
* ------------------------------------------------------------------------------
* Values from `python3 -m design --spice`. The shunt capacitor sits on the tank
* side and the series inductor on the 50 ohm side.

.subckt pa_lmatch match out vss

CM    match  m1     3.2385p  $ shunt arm
RCM   m1     vss    3.0449   $ capacitor loss
LM    match  m2     36.366n  $ series arm
RLM   m2     out    2.305    $ inductor loss

.ends
