===========================
Ocotillo PA design failures
===========================

Each note gives what failed, its cause and its fix. Runs are ngspice transients of the schematic at tt unless a corner is named. Figures from scratch decks that are not in the repository say so.

1 Drain pad left no room for the trim bank
==========================================

With R = 350 ohm, C1 is 410 fF by Sokal's equations. The switch takes 150 fF and a 200 fF pad leaves 60 fF, less than two units, so the trim would end at code 0. The cause is that C1 scales with output power over VDD squared, and the switch's output capacitance is a fixed share of C1 for a given on-resistance over R. R was lowered to 250 ohm and the external drain capacitance is bounded to 80 to 120 fF. A 200 fF pad would need R near 170 ohm and about 18 mW in total, against the 14 mW limit (hand calculation from the tt sweep, ``design/``).

2 Bank centred on Sokal's C1 would sit past code 7
==================================================

Sokal's finite-QL and finite-feed C1 at R = 250 ohm is 573 fF, but the schematic code sweep puts the efficiency peak and zero-voltage switching near 438 fF. The exact finite-feed solution of ``design/exact.py`` already gives 8 % less than Sokal's feed term, and the switch's 16 ohm and its 60 ps gate edges lower it further. The bank is centred on the simulated value, which ``design/point.py`` holds as ``zvs_capacitance``.

3 Small switch put the efficiency peak off zero-voltage switching
=================================================================

With a 200 um switch (20 ohm, R/12.5) the overall efficiency peaked where the drain stood at 0.5 to 0.7 V at turn-on, well past the 0.15 VDD row. Conduction loss then falls faster with less output power than the turn-on loss rises. A 300 um switch (16 ohm) moves the peak onto zero-voltage switching, because its larger driver power makes output power worth more (scratch sweeps of shunt capacitance with 200, 300 and 400 um switches).

4 Driver PMOS bin failed at ff and 85 C
=======================================

The first inverter's pfet_01v8_hvt at w = 6 um with nf = 2 selects a model bin whose mobility goes negative at 85 C on the ff corner, so ngspice stopped with a fatal parameter check. The device is now one finger of 6 um, which selects a valid bin at every corner.

5 Disable edge rang the drain past 9.5 V
========================================

When a burst ends with the switch held off, the feed inductor's current and the tank's energy ring into C1. The vswr bench showed 15.8 V at the 0 degree 2:1 phase at 1.98 V, against 8.3 V while switching. Three attempts were made.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Worst drain peak at 1.98 V, tt
     - Cause of what remains
   * - Retimed disable, a whole last gate pulse (scratch scan of eight disable phases)
     - 13.5 V at 0 degrees
     - a whole last pulse still leaves the feed and tank energy undamped
   * - Damper of 5 V NMOS and 150 ohm, gated by the NOR2 of en and sleep
     - 10.38 V at 270 degrees (vswr bench); disable edges at most 8.7 V in scratch runs
     - the 270 degree phase reaches 9.2 V while switching and 9.8 V at enable (scratch runs)
   * - Damper with a 2 pF series MIM to keep feed current out before a burst
     - 15.4 V at 0 degrees (vswr bench)
     - the MIM charges to VDD, so the damper's source sits at VDD and it never turns on

The second attempt is kept. The drain_peak row stays on the pending list with its best figure of 9.98 V at ss and 10.38 V at tt. The remaining levers are a lower peak at the 270 degree phase (a larger switch duty or a higher code there), and a shaped power ramp at the burst edges.

6 Larger trim units tilted the efficiency curve to code 0
=========================================================

To fit ss with a 120 fF pad and ff with 80 fF into fewer codes, the unit was raised from 4 um to 4.6 um. At ss with 120 fF the search then picked code 0 with 0.41 VDD at turn-on, because the on-resistance loss of each switched unit grew with its capacitance and lowered the efficiency of every higher code. The 4 um unit was kept and the fixed MIM was removed instead, which moves every case up by about one code.

7 Flat efficiency top let the 25 C search pick past zero-voltage switching
========================================================================

At ss with an 80 fF pad the overall efficiency of codes 4 to 7 lies within 0.11 points, and the search picks code 6 while zero-voltage switching is at code 4. At the corner's own 1.62 V and -20 C the turn-on voltage is then 0.176 VDD, above the 0.15 VDD row. The same flat top shows a dip of about 0.1 points at code 3 at ss, which was not traced to its cause. The pad_low_zvs row stays on the pending list.
