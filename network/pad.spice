* ------------------------------------------------------------------------------
* pad.spice : external drain capacitance, pad, ESD and bond
* ------------------------------------------------------------------------------
* The drain leaves the chip through a pad. Its pad, ESD and bond capacitance
* must lie within 80 to 120 fF and is part of C1.

.subckt pa_pad drain vss cext=100f

CEXT  drain  vss  {cext}

.ends
