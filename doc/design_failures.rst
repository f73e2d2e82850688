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
==========================================================================

At ss with an 80 fF pad the overall efficiency of codes 4 to 7 lies within 0.11 points, and the search picks code 6 while zero-voltage switching is at code 4. At the corner's own 1.62 V and -20 C the turn-on voltage is then 0.176 VDD, above the 0.15 VDD row. The same flat top shows a dip of about 0.1 points at code 3 at ss, which was not traced to its cause. The pad_low_zvs row stays on the pending list.

8 Small feed inductor rang near half the carrier
================================================

With omega L1 = 4 R the feed inductor, C1 and the tank form a parallel resonance at 220 MHz with 4.9 kohm at its peak (hand calculation of the drain impedance with the switch open). The switching pumps it every other cycle, so after enable the drain peak alternated (6.7, 6.3, 10.1, 8.3, 10.4 V at 1.98 V into the 270 degree load) and settled only after about 30 cycles. The feed inductor was raised to 12 R / omega, which moves the mode to about 140 MHz. In scratch runs of the same load the envelope then rose without alternation, with its largest peak 0.5 V above the settled one.

9 Overall efficiency fell steadily with code once the feed inductor was raised
==============================================================================

With omega L1 = 12 R and the 300 um switch, the tt code table fell from 60.0 % at code 0 to 57.2 % at code 7, so the search picked code 0 with the body diode conducting (scratch sweeps). The fixed 1 mW of the driver weighed more than the drain efficiency gained as output power fell. A 200 um switch moved the top to code 4, but there the drain was already past zero-voltage switching and ss at 1.62 V read 0.26 VDD at turn-on. Switch widths of 200, 220, 230, 240, 250, 260, 275 and 290 um were swept with the trim bench at the three corners and both pad extremes (scratch runs). The top moves by about one code for every 10 um, because it is set by a balance of two slopes and not by the turn-on loss, which is under 0.1 % of the supply power at 1.8 V. At R = 250 ohm a 220 um switch put the top within about one code of the point where the body diode stops conducting at every corner; the drawn parasitics later moved the design to R = 185 ohm and 275 um at the same ratio (entry 16).

10 Trim pin source resistance cost efficiency at low codes
==========================================================

The bottom plate of an off trim unit swings about 4 V with the drain, and its NMOS's gate-drain overlap coupled that swing onto the trim pin, which the benches drive through 1 kohm. The coupled current through that resistance cost 0.4 points of overall efficiency at codes 1 and 2, and made code 3 read lower than both neighbours at every corner (scratch sweeps with 1 kohm and 1 ohm trim sources). Each bit now has a local two-inverter buffer in pa_trim, which holds its unit gates within 0.1 V.

11 Narrow damper saturated and clipped the snubber
==================================================

The first snubber used a 20 um 5 V NMOS. With a 1.8 V gate it saturates near 3 mA, so at the end of a 0 degree burst at 1.98 V its drain rose to 4.7 V while on, and the PA drain reached 11.25 V (scratch run). A 60 um device brought that edge to 7.7 V and a 100 um one, whose 15 mA stays in the linear region, to 7.5 V. The series MIM was later shrunk to 1.6 pF to save drain capacitance, and the same edge went back to 9.1 to 9.7 V (scratch runs), so the MIM stays near 3.7 pF, stacked as an m3_1 and an m3_2 MIM on one footprint to halve the bottom plate that the drawn switch showed reaching the drain (42 fF for the side-by-side pair).

12 Snubber gate rose a few millivolts above its rail
====================================================

The damp_node row holds the snubber gate at or under 1.98 V at a 1.98 V supply, over the ring-down after each burst. Three attempts were made (scratch runs at ff, 1.98 V, 85 C, 0 degree load).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Highest snubber gate
     - What remained
   * - Output inverter of 16 to 48 um PMOS, and a 100 to 170 fF MOS capacitor on the gate
     - 2.04 to 2.02 V
     - the 60 um snubber NMOS saturated when it took the feed current, and its drain ramp coupled in
   * - 100 to 120 um snubber NMOS, 32 to 48 um PMOS in the output inverter
     - 1.983 to 1.99 V
     - the NMOS drain still ramps by I R_on as the snubber current rises
   * - Cascode: a 5 V NMOS with its gate on vdd above a 1.8 V NMOS gated by damp
     - 1.982 V
     - the cascode's source node charged every cycle while off, which cost 2.5 points of efficiency and moved every code onto hard switching, so it was not kept

The coupled current is the overlap capacitance per um times the channel resistance per um times the rate of change of the snubber current, so it does not fall with the NMOS width, and any coupled current lifts a node driven from its own supply above that supply. The second attempt is kept. On the extracted blocks the row reads 2.004 to 2.017 V over the three corners (``signoff run signoff/ocotillo_pa.toml``), and it stays pending with that figure.

13 Carrier watchdog timing spread with the MIM corner
=====================================================

The stuck-low watchdog must turn the snubber on before the second drain pulse, which peaks about 2.3 ns after the last falling carrier edge, and must not trip in a normal low half-period of 1.24 ns. Three attempts were made (scratch runs at 1.98 V).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Snubber on after the last edge, ss / tt / ff
     - Stuck-low drain peak, ss / tt / ff
   * - 20 kohm and an 8 um MIM, 2 um hvt PMOS
     - 6.5 / 4.7 / 3.5 ns
     - 10.1 / 10.3 / 10.5 V
   * - 10 kohm and a 6 um MIM
     - 2.7 / 1.9 ns / false trips in normal running at ff
     - 10.1 / 7.5 V / not usable
   * - 13 kohm and a 3 x 4 um PMOS gate capacitor, 2 um regular-Vt devices
     - 2.4 / 1.9 / 1.6 ns
     - 9.9 / 7.5 / 7.0 V

A MIM follows the resistor in the kit's corners (res and cap both high at ss), so the RC spread by 25 % each way; a MOS gate capacitor cut the spread to about 18 %. The window between no false trip at ff and an early enough turn-on at ss is narrower than that spread. The drawn driver later needed an 8 um resistor (entry 17), and on the extracted blocks stuck_carrier_low reads 7.49 V at tt, 7.98 V at ff and 10.01 V at ss (``signoff run signoff/ocotillo_pa.toml``), so it stays pending at ss.

14 Sleep bench read a false current with trapezoidal steps
==========================================================

With the watchdogs in the driver, the sleep bench read 0.68 to 0.90 uA at tt and 85 C, constant across codes. The same state with 5 ps steps, or with Gear integration, read 0.02 uA. Trapezoidal integration at 1 ns steps rang on the stiff watchdog RC nodes. The deck now sets Gear integration.

15 Driver finger that has no valid model at ff and 85 C
=======================================================

The second inverter's NMOS at w = 6.4 um with two fingers selects a 3.2 um bin whose mobility goes negative at ff and 85 C, as the PMOS of entry 4 did. It is drawn as one finger of 6.4 um.

16 Drawn switch doubled its drain capacitance
=============================================

The first drawn pa_switch (220 um, two 32 um MIMs side by side) extracted at 232 fF on the drain against 124 fF on the schematic: 42 fF of MIM bottom plate to substrate reached the drain through the snubber MIM, 23 fF came from the generated device's source and drain columns, and the rest from the gate, the MIM edges and the straps. With that, every code of the bank lay past zero-voltage switching. R was lowered from 250 to 200 ohm to raise the C1 that zero-voltage switching needs by 25 %, the switch was widened to 250 um to keep R over R_on, and the snubber MIMs were stacked (entry 11). Drawn again, that switch still extracted at 231 fF, and with the drawn driver and bank the trim picked code 0 at ff and 0.17 VDD at ss. Scratch sweeps on the extracted netlists, with device widths scaled in place, then set R = 185 ohm and a 275 um switch (a ratio of R / 13 as before), which gave one more code of room below zero-voltage switching. Smaller trim switches (14 um), a smaller snubber NMOS (70 um) and a smaller snubber MIM (2.8 pF) each moved the codes up too, but pulled the efficiency top onto code 0 or raised the 0 degree disable edge past 9.5 V, and were not kept.

17 Drawn driver slowed the snubber gate and the stuck-low watchdog
==================================================================

The drawn pa_driver added about 10 fF of wiring on each watchdog node and on the snubber gate's input, which moved the stuck-low turn-on later (10.2 V at tt, scratch run on the extracted netlists) and raised the 0 degree disable edge from 8.3 to 9.2 V at tt. The inverter before the snubber gate's output stage was widened from 1 and 0.42 um to 2 and 1 um. The stuck-low watchdog resistor was shortened from 13 to 6 um, which met the row at every corner on the extracted driver, but on the schematic the same driver tripped the snubber in normal running at tt and ff (the drawn node's extra wiring was what kept it below the trip point). It was set back to 8 um, which keeps normal running clear on both netlists and leaves stuck_carrier_low unmet at ss (entry 13).

18 Switch model without gate charge read 0.29 dB high at ss
===========================================================

The first switch model held the channel, the body diode and the drain charge, and drove its gate with a trapezoid of the measured edges. At ss it read output power 0.29 dB above the transistors, more than half the 0.5 dB agreement limit. The drain current was missing the gate-drain overlap current, Cgd times the gate's slew, which flows at both switching edges into a drain that is near zero at turn-on and already rising at turn-off. The model now holds a gate-drain overlap charge and a channel charge shared by drain and source (103 fF and 293 fF at tt, fitted from the extracted switch's AC with the gate low and high), and the gate source repeats one measured period of the driver's output, edge shape included. The worst error is now 0.05 dB at every corner (model bench, ``signoff sim`` at tt, ss and ff, extracted blocks).

19 Trim write on the edge that leaves ASLEEP
============================================

The first pa_ctrl took a trim write on any edge in ASLEEP, including the edge on which a request moves it to WAKE, so the trim pins changed on the same edge that sleep fell. The logic bench's pin rule judged trim against sleep before the edge and passed it. Judged against sleep on both sides of the edge, the random run held 25 such edges and one directed case. A write is now taken only when the controller stays in ASLEEP, the reference model and the pin rule were changed to match, and the logic bench reports no failures.

20 Gated buffer stretched the carrier
=====================================

The first sleep-gated buffer had a 0.8 um carrier NMOS in series with the 1.6 um sleep NMOS. The NAND2's extra capacitance on its output slowed the rising edge by 6 to 14 ps, which raised the extracted buffer duty cycle to 50.77, 51.54 and 50.21 % at tt, ss and ff, and the turn-on voltage at ss from 0.171 to 0.193 VDD (``signoff sim``, trim bench at ss). The carrier NMOS is 0.7 um, which brings the duty cycle back within 0.08 % of the ungated buffer at every corner.

21 hvt PMOS stretched the gate pulse at ss
==========================================

With the extracted blocks at code 2, the switch gate was high for 56 % of the period at ss, 1.62 V and -20 C, against 54 % at tt and 53 % at ff (scratch runs). The rise delays of the NAND2's 2 um hvt PMOS and of the second inverter's 16 um hvt PMOS lie in the path of the gate's falling edge, and hvt PMOS slow down most at ss and cold, so the pulse stretched most there. A longer on-time leaves the drain less time to ring down to zero, so at ss the turn-on voltage rose by 0.12 VDD a code against 0.04 VDD at ff, and the 1.8 V, 25 C search landed past the codes that switch at zero voltage. XMPA was widened to 4 um and XMP2 to 24 um, so that each PMOS rise matches the NMOS fall of the same stage. The gate is then high for 48.2, 49.2 and 48.2 % of the period at ss, tt and ff.

22 Gate feedthrough lifted the drain at turn-on
===============================================

With the gate pulse near 49 %, the drain reached zero with zero slope about 100 ps before the gate's mid-rise, and the rising gate then lifted it to 0.33 V through the switch's gate-drain capacitance before the channel conducted. Every code read 0.18 VDD or more at tt, and 0.23 VDD or more at ff (scratch sweeps on the extracted blocks). The drain must still be falling when the gate rises, so that the feedthrough meets a drain on its way down. The tank capacitor was swept at 0.90, 0.95, 1.05 and 1.10 times Sokal's value at tt. A larger capacitor makes the tank more inductive, which delays the drain's return to zero, and at 1.10 times every code from 0 to 5 read at most 0.093 VDD. The tank capacitor is now 1.10 times Sokal's value (``tank_capacitance_ratio`` in ``design/point.py``).

23 Efficiency top at the bottom of the bank after the timing repair
===================================================================

With the balanced driver of entry 21 and the tank of entry 22, the turn-on voltage was at most 0.07 VDD on codes 0 to 4 at every corner, but the efficiency top sat at code 0 or 1 (ss, tt, ff and the crossings with res and cap swapped, scratch sweeps on the extracted blocks at R = 185 ohm). The top and the window had to move up together by about two codes. A switch narrower by 33 um moved the top up by only one code at tt and cost 0.8 points of overall efficiency. R was lowered instead, which scales every capacitance of the class-E network up and leaves the timing alone. At 165 ohm the tops moved to codes 3 to 7, and the ss crossing with res and cap low was flat from code 4 to code 7. At 175 ohm ss with 100 fF at the drain picked code 1. At 172 ohm the tops lie at codes 1 to 4 over the corners and pads, lowest at ss with 120 fF (code 1, 0.11 points above code 0).

24 Carrier stopped or paused low rang the drain into the 2:1 loads
==================================================================

The faults bench stops the carrier high or low, or pauses it low for one or two periods, into the 50 ohm load and the four 2:1 loads at 1.98 V. With the watchdogs of entry 17 the worst drain peaks were 11.88 V at tt and 14.39 V at ss (stopped or paused low, 0 degree load), and 9.61 V at ss with the carrier stopped high. After the last normal drain pulse the switch misses its next turn-on, and the drain rings up again from zero, peaking 2.3 ns after the last falling carrier edge. The snubber gate reached 1 V only after 2.27, 2.72 and 1.93 ns at tt, ss and ff. The stuck-low watchdog's PMOS sat between its resistor and the timing node, so its source rode on the resistor drop, and its body effect made the delay 45 % longer at ss than at ff. The path from the watchdog to the snubber gate took another 0.7 to 1.0 ns through a 0.42 um NMOS and a 1 um NMOS that discharged 40 um of output stage. The stuck-high watchdog had the same body-effect cause in its NMOS. Three attempts were made (scratch runs on the extracted driver, then the drawn one).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Result
     - What remained
   * - Stuck-low resistor shortened to 5 um, then 3 um
     - 7.79 V at 0 degrees, tt, with 5 um
     - the timing node peaked at 1.25 V in normal running against a trip near 1.3 V, and 3 um tripped at tt
   * - Watchdog transistors moved onto the supply rails with the resistor on the output side, faster comparator and run path, comparators of 2 um regular, 1 um hvt and 6 um regular PMOS compared
     - ss/ff delay spread from 1.45 to 1.18, snubber on 2.07 ns after the last fall at ss with the 2 um comparator
     - the 2 um comparator tripped at ff with a 1.49 ns low half
   * - Kept: 6 um regular PMOS and 1 um NMOS comparator with a 14 um resistor, the stuck-high NMOS on the rail with its 20 um resistor, run NAND PMOS of 2 um and run NMOS of 4 um
     - snubber on after 1.85, 1.96 and 1.83 ns, stuck high cut after 3.69, 4.40 and 3.29 ns at tt, ss and ff; every fault case at most 9.22 V
     - overall efficiency 0.35 points lower at every code and idle current 0.25 uA at ff, from the faster timing node and the regular-Vt comparator

The extracted driver runs clear of a false trip with a low half-period up to about 1.49 ns at tt and ff, 20 % longer than normal. The schematic driver, without the drawn wiring, trips on a low half of 1.36 ns, the same dependence on wiring as entry 17.

25 Paused-carrier runs stopped short of their window
====================================================

The first faults run failed because the stop time of a paused-carrier run was not a round number. ngspice prints the tran stop time with six digits (5.46964e-08), which is shorter than the requested 5.469641e-08, so the measurement window fell outside the record. The stop time is rounded up to a whole nanosecond, and a unit test checks that every stop time prints exactly.

26 Stuck-low watchdog tripped in every low half at ff, 1.62 V and -20 C
=======================================================================

The trim bench on the ff corner's models and passives held at 1.62 V and -20 C chose code 4 and read 0.193 VDD at turn-on, with the snubber gate at 1.64 V in every cycle (row zvs_ff_1v62_m20c, ``signoff sim`` of the trim bench on the extracted blocks, 0.214 VDD on the extracted macro). The carrier at the buffer output rose in 0.33 ns and fell in 0.10 ns, so the stuck-low watchdog's timing node kept charging into each high half, past the threshold of its inverter, and the switch gate pulse shrank to 45 % of the period.

The cause of the slow edges is a model bin of the kit. At ff, a pfet_01v8_hvt finger of 3.5 to 5.5 um carries as little as 33 to 65 uA/um against about 76 at tt and 62 at ss (DC at Vgs = -1.62 V, Vds = -0.8 V, -20 C), while narrower and wider fingers carry more at ff than at tt. The buffer's output PMOS and the 4 um PMOS of the enable gate and of the first inverter sat in that bin. Those three PMOS are now two 2 um fingers each. The second inverter's 6 um fingers lie at the edge of the dip (68 against 76 uA/um) and were left as they are. With that alone (attempt 1 below) the gate pulse at ff, 1.62 V and -20 C is 49.4 % of the period and the carrier rises in 0.22 ns, but the watchdog still reached its threshold in every cycle. The watchdog's MOS capacitor, inverted to vdd, lost its capacitance as the timing node rose at low supply, and its 6:1 inverter's threshold moved by 0.1 V over temperature, so the trip came earliest where the carrier is slowest. The window is narrow: no trip for a low half somewhat longer than normal at ff, and the snubber on before the drain's second pulse at ss, where a snubber 2.0 ns after the last falling carrier edge lets the 0 degree 2:1 load ring to 9.5 V at 1.98 V. That is barely more than the resistor's corner spread (12.9 kohm at ff and 16.1 kohm at ss against 14.6 kohm at tt, -20 C).

The attempts were scratch runs of the extracted buffer, driver and switch with device sizes edited in the netlist, the drain held at 2 V, and a carrier with one stretched low half. "Margin" is the shortest low half, in normal halves, that turns the snubber on at ff, and "delay" the time from the last falling carrier edge to the snubber gate at VDD/2 when the carrier stops low.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Result
     - What remained
   * - 1: the three 4 um hvt PMOS as two 2 um fingers
     - gate pulse 48.2 to 49.8 % over the range, the snubber gate low in normal running
     - the watchdog's inverter output fell to 0.03 V in every cycle at ff, 1.62 V, -20 C, so no margin
   * - 2: as 1, with the capacitor as a PMOS in accumulation (well at vss), a balanced inverter and a faster run path
     - the trip no longer sped up at low supply
     - with a margin of 1.10 the delay at ss and 1.98 V would be 2.03 ns
   * - 3: as 2, with a Schmitt trigger in place of the inverter
     - margin 1.10 with a delay of 1.93 ns at ss and 1.98 V
     - the delay at ss, 1.62 V and -20 C grew to 2.46 ns, and the drain's second pulse rose to 9.6 V there
   * - 4, kept: as 3, with an lvt PMOS inverted to vdd as the capacitor and a 10.5 um resistor
     - see below
     -

The kept watchdog, drawn and extracted, has a margin of 1.12 at ff, 1.98 V and -20 C, the worst case found (1.17 to 1.27 at ff with 1.62 V or 85 C and at tt, -20 C). Its delay is 1.52 to 2.24 ns over tt, ss and ff, 1.62 to 1.98 V and -20 to 85 C, 1.75 ns at tt and 1.98 V and 1.86 ns at ss, 1.98 V and -20 C. The stuck-high cut, unchanged, comes 3.08 to 5.64 ns after the carrier rises over the same range, and the gate pulse is 47.8 to 49.9 % of the period. With the carrier stopped low, the drain's second pulse stays within 0.2 V of its first at every load and corner tested, and the stuck-low row reads 8.77 to 8.98 V into every load (8.26 V at ss, 1.98 V, -20 C into the 0 degree load, as before). The lvt capacitor keeps its capacitance until the timing node is within about 0.7 V of vdd, sooner lost at ss than at ff, which narrows the spread, and the Schmitt trigger gives the snubber gate its edge 0.12 to 0.26 ns after the threshold. In normal running the snubber gate stays below 0.06 V at ff, 1.62 V and -20 C, and the turn-on voltage there is 0.103 VDD at code 3.
