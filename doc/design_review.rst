=============================
Ocotillo PA design review
=============================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it. The table below holds each finding with its failing case, its severity, the fix, and the test or run that covers it. Runs named here are ``signoff run signoff/ocotillo_pa.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - C1 from the ideal-choke equations (207 fF) ignored the finite tank Q and feed inductor, so the bank would sit at code 7.
     - high
     - ``design/`` codes Sokal's ideal, finite-QL and finite-feed forms and an exact finite-feed solution. The bank is centred on the C1 of the tt efficiency peak (438 fF), found by the schematic code sweep, because it lies below Sokal's 573 fF.
     - ``tests/test_design.py`` (0.1836, 1.1525, 0.5768, 3.56, factors 1.1627 and 0.8635, the exact solver's two known cases). The trim bench at tt picks code 4.
   * - 2
     - The MIM spread was taken as 11.5 %, while the kit's density and edge term move a 4 um unit by +17 % and -15 %.
     - high
     - The bank uses 34 fF units with a 30 fF step, and no fixed MIM, so that the process and pad spread fit in codes 1 to 6.
     - ``python3 -m design`` shows ss and ff at codes 3.3 and 4.8 (1.5 to 5.5). The trim bench picks codes 4, 4 and 5 at tt, ss and ff.
   * - 3
     - The disable edge rings the held-off drain past 9.5 V.
     - high
     - A gated damper (5 V NMOS and 150 ohm) loads the drain while en and sleep are both low. In scratch runs of the vswr bursts at tt, with the fixed MIM of that time, it brought the worst disable edge from 15.8 V to 8.7 V.
     - vswr bench, four load phases with four bursts each at 1.98 V. The row is still unmet (10.38 V at tt), now set by the 270 degree phase while switching and at enable, and stands on the pending list.
   * - 4
     - An efficiency search could settle on code 0, where the body diode clamps the drain.
     - high
     - The switch is sized at 16 ohm (R/16), which puts the efficiency peak on zero-voltage switching. The turn-on voltage is printed as a magnitude.
     - trim bench code table at every corner. ``tests/test_measure.py`` and ``tests/test_trim.py`` check a diode-clamped drain reads +0.6 V.
   * - 5
     - Sleep drove only the clamp, so power-up depended on the controller's reset.
     - high
     - The enable gate is a NAND3 of carrier, en and not-sleep. The clamp adds a 55 kohm res_high_po pull-down.
     - startup bench (0.013 V). The planted fault ``sleep_not_in_enable_gate.patch`` raises the gate to 1.76 V and fails spec:startup.
   * - 6
     - A carrier that stops high while enabled holds the switch on.
     - high
     - The damper limits the ring once en falls. The driver has no gate pulse limit yet.
     - vswr bench figures ``stuck_high_peak_v`` (10.04 to 10.22 V) and ``stuck_low_peak_v`` (9.65 to 10.01 V), both on the pending list.
   * - 7
     - The model bench did not measure what its row names and was not costed.
     - medium
     - The model bench will compare all eight codes at 50 ohm and the four 2:1 phases at code 3.
     - Not built yet. model_agreement is on the pending list.
   * - 8
     - The Verilog-A switch had no body diode.
     - medium
     - The model will hold a drain-to-vss diode and reverse channel conduction.
     - Not built yet, with the model.
   * - 9
     - The power and efficiency targets did not add up.
     - medium
     - ``design/`` regenerates the budget table from the equations and the Q = 40 network.
     - ``tests/test_design.py`` checks the network loss terms. The schematic gives 57.6 % and 12.3 mW at tt against the 50 % and 6.3 mW targets, because R is now 250 ohm (finding 11).

2 Second review of the plan
===========================

Two further cases were found by reading the plan. Both held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The assembled macro is never checked or extracted. A swapped trim bit or an open vss strap in the top-level layout would pass every leaf check.
     - high
     - The macro layout gets its own analog configuration with DRC and LVS at the top level, and the binding rows are taken from its extraction with the routing between blocks.
     - Not built yet. ``layout_ocotillo_pa`` is on the pending list.
   * - 11
     - No bench held the drain pad, ESD and bond capacitance. With 200 fF at R = 350 ohm the trim would end at code 0.
     - high
     - The drain port carries a stated external capacitance of 80 to 120 fF (``network/pad.spice``, 100 fF in every bench). R was lowered to 250 ohm so that C1 is large enough to absorb it. A 200 fF pad cannot be absorbed under the 14 mW total at 1.8 V, because C1 scales with output power and the switch alone fills 40 % of it, so the datasheet bounds the pad.
     - Project rows pad_low_code, pad_low_zvs, pad_high_code and pad_high_zvs (trim benches at 80 and 120 fF). pad_low_zvs misses at ss (0.176 VDD) and is on the pending list.

3 Design changes
================

The damper of finding 3 adds a device on the drain and a NOR2 in the driver, so it was worked through the same cases. Before a burst it is on while sleep is low and en is low, and it carries the feed current (about 8 mA) into the first turn-off. The vswr bench covers that edge, and the 270 degree phase reaches 9.8 V there at tt. A series MIM that would block this current was tried and turned the damper off, because its source then sits at VDD (doc/design_failures.rst, entry 5).
