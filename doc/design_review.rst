=============================
Ocotillo PA design review
=============================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it. The table below holds each finding with its failing case, its severity, the fix, and the test or run that covers it. Runs named here are ``signoff run signoff/ocotillo_pa.toml`` with every block simulated from its extracted layout, unless marked as the first build's schematic.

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
     - The bank uses 34 fF units with a 25 fF step, and no fixed MIM. The drawn switch and snubber took more of C1 than planned, so the bank now sits low: ``python3 -m design`` shows the 120 fF pad at codes 0.9 to 1.6.
     - The trim bench picks codes 2, 2 and 3 at tt, ss and ff, inside the code row's window.
   * - 3
     - The disable edge rings the held-off drain past 9.5 V.
     - high
     - A gated damper (5 V NMOS and 150 ohm) loads the drain while en and sleep are both low. In scratch runs of the vswr bursts at tt, with the fixed MIM of that time, it brought the worst disable edge from 15.8 V to 8.7 V.
     - vswr bench, four load phases with four bursts each at 1.98 V. The damper was replaced by a snubber (findings 12 to 16), and the row is met at 8.87 to 9.23 V.
   * - 4
     - An efficiency search could settle on code 0, where the body diode clamps the drain.
     - high
     - The switch is sized at R / 13, which puts the efficiency top within about one code of zero-voltage switching (finding 14). The turn-on voltage is printed as a magnitude.
     - trim bench code table at every corner. ``tests/test_measure.py`` and ``tests/test_trim.py`` check a diode-clamped drain reads +0.6 V.
   * - 5
     - Sleep drove only the clamp, so power-up depended on the controller's reset.
     - high
     - The enable gate is a NAND3 of carrier, en and not-sleep. The clamp adds a 55 kohm res_high_po pull-down.
     - startup bench (0.016 V). The stuck-high watchdog now also holds the gate low with a static carrier, so a fault in the sleep path alone no longer shows on this bench; the planted circuit fault is ``snubber_mim_shorted.patch``, which the idle current row catches.
   * - 6
     - A carrier that stops high while enabled holds the switch on.
     - high
     - Two carrier watchdogs in pa_driver turn the snubber on when the carrier stays high for about 3.9 ns or low for about 1.9 ns (tt), and the high one also cuts the switch gate off.
     - Rows stuck_carrier_high and stuck_carrier_low into every load (8.77 to 8.99 V, met).
   * - 7
     - The model bench did not measure what its row names and was not costed.
     - medium
     - The model bench compares all eight codes at 50 ohm and the four 2:1 phases, 12 transistor transients a corner, and takes the worst error. The phases are run at the code of highest efficiency among the eight, rather than a fixed code 3, because the chosen code moves between corners.
     - Row model_agreement: the bench prints the transistor and model output power at each of the twelve points, transistor_runs = 12 and the worst point. The worst error is 0.044, 0.050 and 0.047 dB at tt, ss and ff, each at the 90 degree phase. The planted fault ``snubber_gate_from_run_b.patch`` leaves the snubber on during bursts and fails the row at 2.36 dB.
   * - 8
     - The Verilog-A switch had no body diode.
     - medium
     - The switch model holds a drain-to-vss diode with its series resistance, and a channel that takes the lower of drain and source as its source, so it conducts in reverse with the gate high. Both are fitted at each corner from DC sweeps of the extracted switch with the drain pulled to -1 V, gate low and gate high.
     - The model bench's four 2:1 phases, where the drain swings below vss (points 9 to 12, within 0.05 dB at every corner).
   * - 9
     - The power and efficiency targets did not add up.
     - medium
     - ``design/`` regenerates the budget table from the equations and the Q = 40 network.
     - ``tests/test_design.py`` checks the network loss terms. The extracted blocks give 58.1 % and 11.3 mW at tt against the 50 % and 6.3 mW targets, because R is now 185 ohm (findings 11 and 14).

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
     - ``signoff/ocotillo_pa_macro.toml``: DRC and LVS at the top level and the carrier row from the macro's extraction. The planted fault ``macro_trim_bits_swapped.patch`` swaps trim0 and trim2 at the macro pins and fails its LVS.
   * - 11
     - No bench held the drain pad, ESD and bond capacitance. With 200 fF at R = 350 ohm the trim would end at code 0.
     - high
     - The drain port carries a stated external capacitance of 80 to 120 fF (``network/pad.spice``, 100 fF in every bench). R was lowered to 250 ohm so that C1 is large enough to absorb it. A 200 fF pad cannot be absorbed under the 14 mW total at 1.8 V, because C1 scales with output power and the switch alone fills 40 % of it, so the datasheet bounds the pad.
     - Project rows pad_low_code, pad_low_zvs, pad_high_code and pad_high_zvs (trim benches at 80 and 120 fF). pad_high_code gives codes 1, 1 and 2 at tt, ss and ff, inside the window.

3 Design changes
================

The damper of finding 3 added a device on the drain and a NOR2 in the driver, so it was worked through the same cases. Before a burst it was on while sleep and en were low, and carried the feed current into the first turn-off. The review of the built macro (section 4) replaced it with the snubber, whose MIM sits on the drain side so that the NMOS source stays at vss.

4 Review of the built macro
===========================

The first built macro was reviewed by simulating concrete cases on it, with the project's own cells, network and 0.2 ohm supplies, at tt and code 4 unless named. Each finding below was reproduced before it was fixed. The rows named under "Covered by" are run on the extracted blocks by ``signoff run signoff/ocotillo_pa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Sleep raised during a burst, with en still high, stopped the drive and turned the damper off together. The drain rang to 16.35 V at 1.98 V into the 0 degree 2:1 load.
     - high
     - Sleep now enters the run permission of pa_driver, and the snubber gate is high whenever that permission is low, so sleep engages the snubber in the same edge that stops the drive. The snubber draws no DC, so it may stay on asleep.
     - Row sleep_midburst: sleep rising a quarter and three quarters into a period, into the four 2:1 loads, at 1.98 V.
   * - 13
     - The damper was a 40 um 5 V NMOS and 150 ohm straight from the drain. It drew 2.1 mA of feed current whenever en and sleep were low, and at an 8 V drain it saturated near 2 mA, so it was about 4 kohm rather than the 250 ohm claimed. The comment described a series MIM that the netlist did not hold.
     - high
     - The damper is now a snubber: a 3.7 pF MIM in series with 460 ohm and a 100 um 5 V NMOS whose source is at vss. The MIM blocks DC in every state. The NMOS stays linear at 15 mA with a 1.8 V gate (a 20 um one saturated at 3 mA and let the disable edge reach 11.3 V).
     - Rows idle_current (en and sleep low, at 85 C), drain_peak, stuck_carrier_high and stuck_carrier_low.
   * - 14
     - At the chosen code the drain fell to -0.5 V before the gate rose, and the steady peak at 50 ohm was 4.1 VDD. The efficiency top was flat from code 4 to 7 and the search landed on its small-C1 edge, because the driver's fixed 1 mW outweighed the drain efficiency gained at larger C1.
     - high
     - The feed inductor is now 12 R / omega, R is 185 ohm and the switch 275 um (R / 13). With that ratio the overall efficiency top lies within about one code of the point where the body diode stops conducting, at every corner and pad. The top stays flat (a few hundredths of a point between neighbours), because the turn-on loss at 1.8 V is under 0.1 % of the supply power. Each trim bit now has a local buffer, because the off units' gate coupling through the trim pin's source resistance cost 0.4 points at low codes and made the code table zig-zag.
     - Rows zvs, code, pad_low_zvs, pad_high_zvs, code_mismatch and zvs_mismatch. The trim bench prints the whole code table with the drain peak and the lowest drain voltage of each code, and the vswr bench prints the steady peak at 50 ohm (steady_peak_50_v).
   * - 15
     - After enable the drain peak alternated from cycle to cycle and settled only after about 30 cycles, from a lightly damped mode near half the carrier (the 4 R / omega feed inductor with C1 and the tank). At 1.98 V it added about 1 V to the first peaks.
     - medium
     - With omega L1 = 12 R the mode moves from 220 MHz to about 140 MHz, away from half the carrier. The envelope now rises without alternation and overshoots its settled peak by about 0.5 V at the 270 degree load.
     - Row drain_peak, which holds the enable edge of four bursts at each 2:1 phase.
   * - 16
     - The damper gate was held by two series 4 um PMOS and reached 2.5 V at 1.98 V (2.65 V at ff and 85 C) when the ringing drain coupled through the damper's gate-drain capacitance.
     - medium
     - The snubber gate is driven by its own inverter (32 um PMOS, 8 um NMOS), and the snubber NMOS is wide enough to stay linear, so its drain no longer swings while it is on. The gate stays within a few millivolts of the rail. The remaining overshoot is set by the overlap capacitance times the NMOS channel resistance times the rate of change of the snubber current, which does not depend on the NMOS width, so it cannot reach zero while the node's limit equals its supply.
     - Rows damp_node and damp_node_low, over 15 ns after each vswr burst. damp_node misses by a few millivolts and stands on the pending list (doc/design_failures.rst).

5 Review of the controller plan
===============================

The plan of pa_ctrl (doc/controller.rst) was reviewed before it was built, by reading it against the macro's netlists, its datasheet and the locked limits, and working the sequencing hazards clock by clock: sleep during a burst, a stuck carrier, reset during a burst, power-up, trim writes, and every exit of every state. No simulation was run for the review. The table holds each fault that could be shown, and the fix that was built. The cases that came out clean are listed after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - SETTLE was 1 clock (41.7 ns), sized on the macro's measured 9.9 ns, so a macro that settles within the specification's 50 ns could raise ready on an unsettled output.
     - medium
     - SETTLE is 2 clocks (83 ns), and ready rises on the second edge after the edge that raised en.
     - Logic bench pin rule (ready only after en has been high for SETTLE edges, 83 ns at 24 MHz). The burst bench prints en_to_ready_ns (83.3 ns at tt, extracted blocks).
   * - 18
     - The lost-carrier path needs the clock. If the reference stops in RUN while the carrier still toggles, en stays high, and a clock gated as tx_req falls leaves the controller in STOP with sleep low.
     - medium
     - clk must run whenever the controller is not asleep, and may be stopped only once sleep is high (datasheet, controller section). A clock-free path from carrier_valid to en was not built, because a glitch on carrier_valid could then drop and raise en within the ring-down. The latency is stated as two to four clocks.
     - Stated requirement. No bench stops the clock.
   * - 19
     - Reset during a burst raises sleep and lowers en together with no ring-down wait, and the plan said sleep never rises while en is high.
     - medium
     - The plan excepts reset. The macro sees the sleep_midburst case with en falling at once and the trim code returning to 4.
     - Project rows sleep_midburst and burst_drain_peak (the burst bench's second burst is ended by reset, on transistors at every corner).
   * - 20
     - A carrier_valid glitch that straddles one edge in WAKE would raise en for one clock with no valid carrier.
     - low
     - WAKE goes to RUN only after valid has been high on two edges in a row in WAKE.
     - Logic bench glitch cases. The planted fault ``carrier_qualified_one_edge.patch`` removes the second edge and fails the logic bench.
   * - 21
     - Exit priorities were undefined: tx_req low and valid high at one edge in WAKE, tx_req and valid low at one edge in RUN, and ready could pulse on the edge that leaves RUN.
     - low
     - tx_req low wins in WAKE. lost is set only while tx_req is high, and cleared in ASLEEP while tx_req is low. ready is registered from the next state.
     - Logic bench simultaneous-exit cases and the cycle-by-cycle reference model.
   * - 22
     - A trim write dropped while awake left every later burst on the reset code 4, whose turn-on voltage is 0.24 VDD at tt, with no sign to the software.
     - low
     - No burst starts until the trim register has been written once after reset.
     - Logic bench (request refused before the first write).
   * - 23
     - WAKE has no timeout, and the macro's sleep and idle currents hold only with a static carrier.
     - low
     - None in the logic. The baseband owns the wait for lock, and the datasheet states that the sleep figure needs the carrier stopped.
     - Stated in the datasheet. The sleep bench holds the carrier static.
   * - 24
     - The controller's rail could lag vdd_drv at power-up, leaving sleep low.
     - low
     - The controller must sit on the macro's 1.8 V logic supply and be held in reset by the power-on reset. With it unpowered, en is also low, so the switch stays off.
     - Stated requirement. The startup row covers the worse case of sleep and en high together.
   * - 25
     - Found while building it: a trim write on the edge that leaves ASLEEP changed the code on the same edge as sleep fell.
     - low
     - A write is taken only when the controller stays in ASLEEP.
     - Logic bench pin rule (trim never changes unless sleep is high before and after the edge).

The cases that came out clean were a normal burst, the ring-down wait, tx_req falling in each state, a one-clock burst, back-to-back bursts, en rising onto a carrier already stuck high or low (the macro keeps the switch off), a carrier_valid that glitches low in RUN or flickers (lost blocks a restart), reset asserted in WAKE, STOP or ASLEEP, reset released near a clock edge, power-up with reset held and the clock stopped, metastability on carrier_valid (latency only), output glitches (every output is a register) and unknown outputs after reset.

6 Review of the drawn macro
===========================

The drawn macro was reviewed on its own extraction, wiring included, with the project's trim module, network and benches. Each finding below was reproduced on the extracted blocks before it was fixed. "Covered by" names the rows and benches of ``signoff run signoff/ocotillo_pa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The trim search decided on a plateau. At ff codes 0 to 3 lay within 0.03 points and code 0 won by 0.006 points, and at ss code 2 won over code 1 by 0.014 points.
     - high
     - The cause was the gate pulse, stretched to 56 % of the period at ss by the hvt PMOS in its falling path (design failures 21 to 23). The driver's rise paths were widened, so the pulse is 48 to 49 % at every corner, the tank capacitor is 1.10 times Sokal's value, and R is 172 ohm. The plateau is still one to four codes wide, but the turn-on voltage is low over all of it. The trim bench prints every code within 0.05 points of the top with its turn-on voltage at the corner's own supply and temperature.
     - Rows code, zvs, pad_low_code, pad_high_code, code_mismatch and zvs_mismatch. The trim bench figures plateau_codes and plateau_zvs_ratio at every corner and pad.
   * - 27
     - Turn-on at ss, 1.62 V and -20 C rose from 0.058 to 0.166 VDD between codes 1 and 2, past the top.
     - high
     - As finding 26. The longer pulse at ss left the drain less time to ring down.
     - Row zvs at every corner, and the trim benches at the corner crossings.
   * - 28
     - A wider switch with less fixed drain capacitance moved ss and ff into the window, with ff still on a 0.006 point margin.
     - high
     - Not taken, because the gate timing was the cause. A narrower switch was tried to move the top up and cost 0.8 points (design failure 23).
     - None beyond finding 26.
   * - 29
     - The carrier faults ran only into 50 ohm. Paused low for one or two periods into the 0 degree 2:1 load, the carrier rang the drain to 11.9 V at tt and 14.4 V at ss.
     - high
     - The faults bench runs every case into all five loads. The watchdogs' switching transistors sit on the rails, and the snubber path is faster (design failure 24).
     - Rows stuck_carrier_high, stuck_carrier_low, carrier_pause_one and carrier_pause_two (faults bench).
   * - 30
     - Asleep with the carrier running, the macro drew 88 uA, because the buffer and the watchdogs kept toggling.
     - medium
     - The buffer's first stage is a NAND2 of rf_in and not-sleep, so its output and everything after it is static and low while asleep (design failure 20).
     - Row sleep_carrier_running (sleep bench).
   * - 31
     - At ff, 1.62 V and -20 C the stuck-low watchdog tripped in every carrier low half, 0.19 VDD at turn-on.
     - high
     - hvt PMOS moved out of the kit's weak ff bin, watchdog re-centred (design failure 26).
     - Row zvs_ff_1v62_m20c.
   * - 32
     - The datasheet asked only for a rail-to-rail carrier, though 45 % duty fails turn-on and a long high half that runs on overstresses the switch.
     - medium
     - Carrier rules stated.
     - Datasheet sections 3, 4.5 and 11.
