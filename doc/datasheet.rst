======================
Ocotillo PA datasheet
======================

1 Description
=============

Ocotillo PA is a class-E power amplifier macro on SKY130 for 402 to 405 MHz constant-envelope FSK bursts. A 275 um nfet_g5v0d10v5 switch is driven rail to rail from the 1.8 V rail by a tapered inverter chain, and its drain carries a 3-bit trimmed MIM bank and a gated snubber. The off-chip network is a feed inductor of 12 R over omega, a series tank of loaded Q 4 and a low-pass L-match into 50 ohm, for R = 172 ohm at the drain. The tank capacitor is 1.10 times Sokal's value, so that the drain is still falling when the gate rises. The macro is drawn in Magic from the kit's device generators and measures 133.3 by 81.4 um. It is sequenced by the controller pa_ctrl (section 6), a small synchronous block in the chip's 1.8 V logic.

2 Characteristics
=================

The table gives the main figures at the three corners. Unless marked as model figures, they come from ``signoff run signoff/ocotillo_pa.toml`` (the CI run), with every block simulated from its extracted layout, each binding figure after the bench's own trim search, and each 2:1 figure at 1.98 V. The rows that miss stand in ``signoff/pending`` and in section 11. The curves in this datasheet are drawn by ``doc/plots.py`` (``make plots``) from the records of that run and of the model records in ``doc/records/``, and each names its run below the plot.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Parameter
     - Limit
     - tt
     - ss, 1.62 V, -20 C
     - ff, 1.98 V, 85 C
     - Bench
   * - Output power at 50 ohm
     - at least +3 dBm
     - +7.94 dBm
     - +6.72 dBm
     - +8.71 dBm
     - trim
   * - Overall efficiency
     - at least 40 %
     - 57.0 %
     - 55.4 %
     - 56.5 %
     - trim
   * - Drain efficiency
     - 60 % at tt (stretch)
     - 65.0 %
     -
     -
     - trim
   * - Total supply power
     - at most 14 mW at tt
     - 10.9 mW
     -
     -
     - trim
   * - Settling to 1 dB after enable
     - at most 50 ns
     - 9.9 ns
     - 9.9 ns
     - 9.9 ns
     - trim
   * - Trim code chosen
     - 1 to 6
     - 2
     - 2
     - 3
     - trim
   * - Drain voltage at switch turn-on
     - at most 0.15 VDD
     - 0.058 VDD
     - 0.032 VDD
     - 0.021 VDD
     - trim
   * - Drain voltage at switch turn-on, ff models and passives at 1.62 V and -20 C (code 3)
     - at most 0.15 VDD
     -
     -
     - 0.103 VDD
     - trim
   * - Second harmonic below the carrier
     - 30 dB (stretch)
     - 24.6 dB
     - 25.0 dB
     - 24.8 dB
     - trim
   * - Drain peak, 2:1 VSWR, enable to disable
     - at most 9.5 V
     - 9.00 V
     - 8.90 V
     - 8.78 V
     - vswr
   * - Power-down current at 85 C
     - at most 1 uA
     - 0.017 uA
     - 0.003 uA
     - 0.15 uA
     - sleep
   * - Idle current (en and sleep low) at 85 C
     - at most 1 uA
     - 0.027 uA
     - 0.004 uA
     - 0.26 uA
     - sleep
   * - Asleep with the carrier running, at 85 C
     - at most 1 uA
     - 0.021 uA
     - 0.006 uA
     - 0.15 uA
     - sleep
   * - Switch gate during a 1 us power-up
     - at most 0.3 V
     - 0.017 V
     - 0.017 V
     - 0.018 V
     - startup
   * - Output power at code 4
     - at least +3 dBm
     - +7.63 dBm
     - +6.37 dBm
     - +8.60 dBm
     - carrier
   * - Output power, bursts sequenced by pa_ctrl
     - at least +3 dBm
     - +7.95 dBm
     - +6.75 dBm
     - +8.82 dBm
     - burst
   * - Drain peak, bursts ended by tx_req and by reset
     - at most 9.5 V
     - 7.06 V
     - 6.09 V
     - 7.89 V
     - burst
   * - Sleep raised mid-burst, drain peak
     - at most 9.5 V
     - 8.98 V
     - 8.87 V
     - 8.77 V
     - midburst
   * - Carrier stopped high mid-burst, drain peak, every load
     - at most 9.5 V
     - 8.99 V
     - 8.89 V
     - 8.77 V
     - faults
   * - Carrier stopped low mid-burst, drain peak, every load
     - at most 9.5 V
     - 8.98 V
     - 8.87 V
     - 8.77 V
     - faults
   * - Carrier paused low one period, drain peak, every load
     - at most 9.5 V
     - 8.99 V
     - 8.89 V
     - 8.77 V
     - faults
   * - Carrier paused low two periods, drain peak, every load
     - at most 9.5 V
     - 8.99 V
     - 8.89 V
     - 8.77 V
     - faults
   * - Snubber gate after a burst, highest
     - at most 1.98 V
     - 2.004 V (unmet)
     - 2.002 V (unmet)
     - 2.007 V (unmet)
     - vswr
   * - Snubber gate after a burst, lowest
     - at least -0.3 V
     - -0.065 V
     - -0.060 V
     - -0.072 V
     - vswr
   * - Trim code with 80 fF / 120 fF at the drain
     - 1 to 6
     - 3 / 1
     - 2 / 1
     - 4 / 2
     - trim
   * - Turn-on voltage with 80 fF / 120 fF at the drain
     - at most 0.15 VDD
     - 0.057 / 0.056
     - 0.044 / 0.027
     - 0.020 / 0.021
     - trim
   * - Model against transistors, output power
     - at most 0.5 dB
     - 0.048 dB
     - 0.084 dB
     - 0.044 dB
     - model

At tt, five fixed-seed mismatch samples give overall efficiency 56.92 to 56.99 %, code 2 in every sample and a turn-on voltage of 0.050 to 0.066 VDD. The drawn macro's own extraction, with its routing, gives +7.63, +6.37 and +8.60 dBm at code 4 (``signoff run signoff/ocotillo_pa_macro.toml``).

3 Pins
======

The macro has the pins below. Logic inputs are 1.8 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - carrier, rail to rail, 50 % duty and 100 ps edges from a 50 ohm source, as in every figure of this datasheet; a carrier of 45 % duty fails the turn-on row at tt (section 4.5)
   * - en
     - input
     - high to transmit
   * - sleep
     - input
     - high in power-down, holds the switch gate low whatever en and rf_in do, and stops the input buffer
   * - trim0, trim1, trim2
     - input
     - shunt capacitance code, trim2 is the MSB, changed only while asleep
   * - drain
     - inout
     - switch drain, to the feed inductor, the pad and the series tank
   * - vdd_buf
     - supply
     - 1.8 V, input buffer
   * - vdd_drv
     - supply
     - 1.8 V, driver, watchdogs, snubber gate and trim bit buffers
   * - vss
     - supply
     - ground and substrate

4 Operation
===========

4.1 Burst
---------

pa_ctrl releases sleep, waits until the carrier has been valid on two clock edges, and then raises en. The switch gate follows rf_in from the first carrier edge after en, and the output is within 1 dB of its final value after four carrier cycles. At the end of a burst pa_ctrl drops en, waits two clocks while the snubber damps the network, and raises sleep. The curve below is the burst bench at tt, with pa_ctrl in Icarus through d_cosim and every block simulated from its extracted layout (``signoff run signoff/ocotillo_pa.toml``). Its first burst ends when tx_req falls and its second when reset is asserted mid-burst.

.. image:: plot_burst.png

4.2 Switching
-------------

The drain rises while the switch is off, peaks near 3.5 VDD and returns to zero just before the gate rises. The curve below is one settled cycle at code 4 from the carrier bench at tt (extracted blocks, CI run). Code 4 is two codes above the tt trim code, and the drain rings slightly below zero, where the body diode holds it, before the gate rises.

.. image:: plot_cycle.png

4.3 Snubber
-----------

The snubber gate is high whenever the switch is not being driven, so the snubber loads the drain in the same edge that stops the drive: when en falls, when sleep rises, when the carrier has stayed high for about 3.9 ns, or when it has stayed low for about 1.9 ns (tt, 1.8 V). Its 3.7 pF MIM blocks DC, so it may stay on between bursts and asleep with no feed current. A carrier held high is also cut off at the switch gate by the same watchdog, so the feed current cannot run away.

The two watchdogs bound a carrier that stops high or low mid-burst and a carrier that pauses low for one or two periods and then resumes. They do not bound a high half that lasts longer than normal, after which the carrier runs on (section 4.5).

4.4 Power-down
--------------

Sleep enters the run permission of the driver directly and also drives the clamp, so the switch gate is held low during power-up before any controller has reset. Sleep also gates the input buffer, whose output is then held low, so asleep the buffer, the watchdogs and the enable gate are static whether the carrier runs or not, and the power-down current is leakage only. While idle (en and sleep low) the buffer and the watchdogs still follow the carrier, so the idle figure needs the carrier stopped.

4.5 Sequencing
--------------

The macro needs the following from its controller and from the carrier source. pa_ctrl provides the first four, and the carrier source must provide the last two. The rows named cover what happens at the macro when the rule is broken.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rule
     - Covered by
   * - en rises only after sleep has fallen
     - startup (sleep high with en and the carrier high)
   * - sleep rises only after en has fallen and the ring-down has passed
     - sleep_midburst (sleep raised with en high, at two carrier phases into the four 2:1 loads), burst_drain_peak (reset mid-burst)
   * - the trim code changes only while asleep
     - burst bench (reset returns the code to 4 during the ring-down)
   * - en falls when the carrier is lost
     - stuck_carrier_high, stuck_carrier_low, carrier_pause_one and carrier_pause_two, into every load (the watchdogs act within a few nanoseconds, before any controller, on a carrier that stops high or low or pauses low)
   * - the carrier has 50 % duty and 100 ps edges
     - every row, from the carrier of ``benches/pa_bench.spice``. At tt and code 2 a carrier of 45 % duty puts the drain at 0.34 VDD at turn-on against 0.15 VDD (1.05 VDD at 40 %), while 47 % and 48 % still meet at 0.118 and 0.040 VDD (scratch deck with that bench's carrier at other duties, extracted blocks). The pa_buffer row's 45 to 55 % is a budget on the buffer's output, not a tolerance of the macro
   * - the carrier never holds a high half longer than normal and then runs on
     - no row, because the macro fails it. At ss, 1.98 V and -20 C, code 2, into the 0 degree 2:1 load, one extra high period mid-burst followed by the running carrier drives the drain to 11.3 V, past the nfet_g5v0d10v5's 10.5 V rating (9.8 V at ff and 85 C with code 3, 9.7 V at tt, scratch deck on the extracted blocks). The switch conducts for the whole long half, the stuck-high watchdog turns the snubber on as the carrier falls, the snubber is released when the carrier rises 1.2 ns later while the drain still sits at 4 to 5 V, the switch turns on hard, and the next off state rings past the rating

5 Trim
======

5.1 Procedure
-------------

The code is chosen once per part at 1.8 V and 25 C, as the code of highest overall efficiency, and then holds over supply and temperature. In production the eight codes are written through pa_ctrl's trim register while asleep, a burst is run at each, and the supply power and output power are measured. ``make trim`` runs the same procedure on the extracted macro, wiring included, at tt. It prints each code's row as it is measured, about 10 s apart, then the chosen code and every figure at it.

.. code-block:: text

   * code search at 1.8 V and 25 C
   *  code   overall %   drain %   pout dBm   total mW   turn-on V   turn-on/VDD   peak V   min V
   *     0      56.598    64.071      8.188     11.640       0.069         0.038    7.624   -0.71
   *     1      56.820    64.539      8.081     11.314       0.048         0.027    7.332   -0.68
   *     2      56.931    65.008      7.943     10.939       0.102         0.057    7.048   -0.63
   ...
   * chosen code 2, highest overall efficiency at the search conditions

5.2 Code search at the three corners
------------------------------------

The curves below are the code searches of the trim bench in the CI run, on the extracted blocks, each at 1.8 V and 25 C on its corner's process models. The star marks the chosen code. The efficiency top is flat to a few hundredths of a point over several codes, which is why the chosen code moves between corners (section 11).

.. image:: plot_code.png

The table below is the tt search. A lowest drain voltage below zero means that the body diode conducts before turn-on.

.. list-table::
   :header-rows: 1

   * - Code
     - Overall efficiency (%)
     - Output power (dBm)
     - Total power (mW)
     - Turn-on voltage (V)
     - Drain peak (V)
     - Lowest drain (V)
   * - 0
     - 56.641
     - 8.188
     - 11.632
     - 0.064
     - 7.624
     - -0.71
   * - 1
     - 56.862
     - 8.081
     - 11.305
     - 0.051
     - 7.332
     - -0.68
   * - 2
     - 56.973
     - 7.943
     - 10.929
     - 0.105
     - 7.049
     - -0.63
   * - 3
     - 56.932
     - 7.783
     - 10.544
     - 0.098
     - 6.782
     - -0.51
   * - 4
     - 56.890
     - 7.631
     - 10.187
     - 0.056
     - 6.547
     - -0.37
   * - 5
     - 56.814
     - 7.480
     - 9.852
     - 0.021
     - 6.325
     - -0.22
   * - 6
     - 56.727
     - 7.340
     - 9.555
     - 0.110
     - 6.128
     - -0.05
   * - 7
     - 56.611
     - 7.213
     - 9.298
     - 0.221
     - 5.952
     - 0.03

5.3 Turn-on over supply and temperature
---------------------------------------

The code chosen at 1.8 V and 25 C holds over supply and temperature. The table gives the turn-on voltage at that code at the four ends of the supply and temperature range, from ``signoff sim signoff/ocotillo_pa.toml trim --corner tt,ss_1v62_m20c,ff_1v98_85c --at vdd=1.62,1.98 --at temp=-20,85 --samples 0`` (extracted blocks, each process with its own passives). In every one of the twelve runs the snubber gate stays at or below 0.092 V in the settled window, so neither watchdog trips in normal running.

.. list-table::
   :header-rows: 1

   * - Process (code)
     - 1.62 V, -20 C
     - 1.62 V, 85 C
     - 1.98 V, -20 C
     - 1.98 V, 85 C
   * - tt (2)
     - 0.058 VDD
     - 0.037 VDD
     - 0.065 VDD
     - 0.019 VDD
   * - ss (2)
     - 0.032 VDD
     - 0.112 VDD
     - 0.078 VDD
     - 0.025 VDD
   * - ff (3)
     - 0.103 VDD
     - 0.017 VDD
     - 0.065 VDD
     - 0.021 VDD

6 Controller
============

pa_ctrl (``rtl/pa_ctrl.sv``) holds the trim code and sequences every burst. It runs from the synthesizer's 24 MHz reference clock, every output comes straight from a register, and its reset is asynchronous with a synchronised release. Its states, priorities and the review of its plan are in ``doc/controller.rst`` and in section 5 of ``doc/design_review.rst``. It has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 24 MHz reference clock, which must run whenever sleep is low
   * - rst_n
     - input
     - asynchronous reset, active low, from the chip's power-on reset
   * - tx_req
     - input
     - burst request from the baseband, held high for the length of the burst
   * - carrier_valid
     - input
     - synthesizer lock and carrier present, asynchronous
   * - trim_we
     - input
     - trim register write strobe, one clock, taken only while asleep
   * - trim_wdata[2:0]
     - input
     - trim code to write
   * - sleep, en, trim[2:0]
     - output
     - to the macro's pins of the same names
   * - ready
     - output
     - the output has settled and modulation may start
   * - lost
     - output
     - the burst ended because the carrier was lost, held until tx_req falls

The timing of a burst is given below in clock periods of 41.7 ns.

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - Time at 24 MHz
   * - tx_req high to sleep low
     - at the next edge
     - up to 41.7 ns
   * - sleep low to en high, carrier already valid
     - 2
     - 83.3 ns
   * - en high to ready high
     - 2
     - 83.3 ns
   * - tx_req low to en low
     - at the next edge
     - up to 41.7 ns
   * - en low to sleep high
     - 2
     - 83.3 ns
   * - carrier_valid low to en low
     - 2 to 4
     - 83 to 167 ns

No burst starts until the trim register has been written once after reset, and a write at any time other than asleep is dropped. The burst bench measures 83.3 ns from sleep low to en high, from en high to ready and from en low to sleep high at tt.

The controller's sign-off is in the same CI run. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - Self-checking bench, reference model and pin rules, 41147 cycles
     - no failure
     - 0 failures in 247305 checks
   * - Reset test in Icarus, X and Z on the inputs before reset
     - no unknown output
     - 0 unknown outputs
   * - Stock OpenROAD flow on sky130hd, routing
     - no violation
     - 0 violations
   * - Worst setup or hold slack, slow corner (ss, 1.60 V, 100 C), 5 % derate
     - at least 0 ns
     - 1.013 ns
   * - Worst setup or hold slack, fast corner (ff, 1.95 V, -40 C), 5 % derate
     - at least 0 ns
     - 0.178 ns

The routed block holds 122 cells, 17 of them registers, in 1107 um2 of a 50 um core (45 % utilisation), as ``flow/run.py`` prints it. Both slack figures are hold or removal paths, because the setup slack at 24 MHz is over 26 ns.

7 Off-chip network
==================

Every inductor and capacitor has a Q of 40 at 403.5 MHz. The values come from ``python3 -m design --spice`` for R = 172 ohm, a loaded Q of 4, a feed inductor of 12 R over omega and a tank capacitor of 1.10 times Sokal's value, and are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Loss
   * - Feed inductor L1
     - 814.1 nH
     - 82.6 kohm in parallel
   * - Tank inductor L2
     - 271.4 nH
     - 17.2 ohm in series
   * - Tank capacitor C2
     - 903.4 fF
     - 10.9 ohm in series
   * - L-match shunt capacitor
     - 3.631 pF
     - 2.72 ohm in series
   * - L-match series inductor
     - 27.96 nH
     - 1.77 ohm in series

The pad, ESD and bond capacitance at the drain must lie within 80 to 120 fF, because it is part of the class-E shunt capacitance that the trim centres. The trim benches at both ends of that range are rows of the CI run (section 2).

The tolerances below were found for the previous revision (R = 185 ohm, tank capacitor at Sokal's value, the earlier driver) and were not rerun on this one (``signoff/pending``, row records). They held output power within the limits and the turn-on voltage within 0.15 VDD at the code that production chose with the nominal network. They come from ``make records-network`` (model, tt, each part moved alone by -10, -5, +5 and +10 %, ``doc/records.rst`` section 6). The series tank sets the resonance and is the tightest. Its inductor at -5 % leaves the drain 0.18 VDD above zero at turn-on, and tolerances between 0 and -5 % were not run.

.. list-table::
   :header-rows: 1

   * - Part
     - Tolerance
     - Output power change at the tolerance
     - Turn-on at the tolerance
   * - Feed inductor L1
     - +/-10 %
     - +0.04 to -0.04 dB
     - at most 0.061 VDD
   * - Tank inductor L2
     - +5 % and less than -5 %
     - -0.70 dB at +5 %
     - 0.089 VDD at +5 %
   * - Tank capacitor C2
     - +/-5 %
     - +0.44 to -0.45 dB
     - at most 0.121 VDD
   * - L-match shunt capacitor
     - +/-10 %
     - -0.35 to +0.31 dB
     - at most 0.094 VDD
   * - L-match series inductor
     - +/-5 %
     - -0.06 to +0.06 dB
     - at most 0.110 VDD
   * - Pad, ESD and bond
     - 80 to 120 fF
     - +0.09 to -0.09 dB
     - at most 0.076 VDD

8 Model
=======

The Verilog-A model (``model/pa_switch_va.va`` and ``model/pa_trim_va.va``, compiled by OpenVAF) stands in for the switch and the trim bank in records too long for transistors. Its parameters are fitted at each corner, at the corner's supply and temperature, from DC, AC and transient runs of the extracted blocks in the model bench (``model/bench.py``), which then runs the same twelve points on the model and on the transistors.

The switch is a channel between drain and vss whose lower terminal acts as its source, so it conducts in reverse when the drain is pulled below vss with the gate high. With the overdrive v_ov = softplus(v_gs - v_th), the saturation voltage v_dsat = v_c (sqrt(1 + 2 v_ov / v_c) - 1) and v_de = v_ds / sqrt(1 + (v_ds / v_dsat)^2), the channel current is::

   i_d = k_p / (1 + theta v_ov) (v_ov - v_de / 2) v_de / (1 + v_de / v_c).

A body diode from vss to the drain, with its series resistance, carries the current when the drain swings below vss with the gate low. The drain charge is c_lin v + c_j0 p_b / (1 - m_j) ((1 + v / p_b)^(1 - m_j) - 1), and the gate carries an overlap charge to the drain and a channel charge shared by drain and source. Each trim code is a capacitance in series with the resistance that gives its measured Q at 403.5 MHz. The switch gate is driven by one period of the gate waveform that the driver delivers in the whole macro, repeated.

The table gives the fitted parameters at each corner, as the model bench of the CI run printed them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss, 1.62 V, -20 C
     - ff, 1.98 V, 85 C
   * - Threshold v_th (V)
     - 0.872
     - 0.957
     - 0.807
   * - Gain k_p (mA/V2)
     - 108.6
     - 123.9
     - 97.6
   * - Gate-drain overlap charge c_gd (fF)
     - 102.9
     - 97.7
     - 113.6
   * - Drain charge from 0 V to 3.9 VDD, gate low (pC)
     - 1.699
     - 1.532
     - 1.868
   * - Trim code 0 and code 7 (fF)
     - 84.8 and 267.2
     - 88.4 and 307.3
     - 88.1 and 231.0
   * - Lowest trim Q
     - 59.5
     - 46.5
     - 69.8
   * - Gate rise and fall, 10 to 90 % (ps)
     - 107 and 93
     - 138 and 108
     - 105 and 99
   * - Gate duty (%)
     - 49.2
     - 48.3
     - 49.5

The model and the transistors are compared at the eight codes at 50 ohm and at the four 2:1 load phases at the code of highest efficiency. The worst difference in output power is 0.048 dB at tt, 0.084 dB at ss and 0.044 dB at ff against the 0.5 dB limit, at codes 3, 2 and 5 at 50 ohm. The body diode current is within 40 % of the extracted switch at -0.7 V, which moves output power by less than these figures, because the diode conducts for a small part of a cycle.

9 Long records
==============

Records too long for CI run on the model and are make targets (``make records``), whose results are in ``doc/records/`` and ``doc/records.rst`` with the parameter run that they used. All figures in this section are model figures, parameterised from the extracted blocks by ``signoff sim signoff/ocotillo_pa.toml model`` at the three corners. The model holds no driver or buffer, so its efficiency is the drain efficiency.

9.1 Load phase
--------------

The curve below gives the drain peak over a full circle of load phase at 2:1 and 3:1 at ff, 1.98 V and 85 C, where the drain peak is highest, from ``make records-load``. Each model point runs from rest, so its peak includes the enable edge but no disable edge. The triangles are the four 2:1 phases of the vswr bench on transistors in the CI run, whose runs hold four bursts each and so include the disable edges. At 3:1 and 270 degrees the model's drain peak is 9.52 V, just above the 9.5 V that the specification sets at 2:1.

.. image:: plot_load_phase.png

The extremes over phase are given in the table below (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - VSWR
     - Highest drain peak
     - Output power range
   * - tt
     - 2:1
     - 7.74 V at 270 degrees
     - +6.07 to +9.48 dBm
   * - tt
     - 3:1
     - 8.24 V at 270 degrees
     - +4.61 to +9.58 dBm
   * - ss, 1.62 V, -20 C
     - 2:1
     - 6.65 V at 255 degrees
     - +4.95 to +7.99 dBm
   * - ss, 1.62 V, -20 C
     - 3:1
     - 7.08 V at 225 degrees
     - +3.51 to +7.82 dBm
   * - ff, 1.98 V, 85 C
     - 2:1
     - 8.94 V at 270 degrees
     - +7.08 to +10.51 dBm
   * - ff, 1.98 V, 85 C
     - 3:1
     - 9.52 V at 270 degrees
     - +5.59 to +10.65 dBm

9.2 Burst spectrum
------------------

The curve below is the spectrum of one 200 us 2-FSK burst (100 kbit/s, +/-50 kHz, PRBS9) at tt, enable and disable edges included, with the snubber turned on at the disable edge, from ``make records-spectrum``. Of the +8.20 dBm over the record, +8.17 dBm lies in the 300 kHz channel centred on 403.5 MHz. The 20 dB bandwidth is 203 kHz, and the highest level in a 10 kHz bandwidth wholly outside 402 to 405 MHz is -49.5 dBm, at 401.9 MHz.

.. image:: plot_spectrum.png

9.3 Band
--------

Over 402 to 405 MHz at the code chosen at 403.5 MHz, ``make records-band`` gives the ranges in the table below (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency
     - Highest drain peak
   * - tt
     - +8.12 to +8.27 dBm
     - 66.2 to 66.6 %
     - 6.66 V
   * - ss, 1.62 V, -20 C
     - +6.92 to +7.06 dBm
     - 64.4 to 64.8 %
     - 5.75 V
   * - ff, 1.98 V, 85 C
     - +9.19 to +9.34 dBm
     - 66.0 to 66.3 %
     - 7.74 V

9.4 Code sweep
--------------

``make records-code`` sweeps the eight codes at each corner's own supply and temperature (``doc/records/code_sweep.csv``). Output power falls by 0.76 dB at tt, 0.77 dB at ss and 0.65 dB at ff from code 0 to code 7, as the transistor searches of section 5 do at 1.8 V and 25 C.

10 Layout
=========

Each block is drawn by its own short Magic Tcl script in ``layout/`` from the kit's device generators, and ``layout/ocotillo_pa.tcl`` places the five blocks and draws every connection between them by hand. ``make layout`` writes the GDS and Magic views under ``build/layout`` and ``make pictures`` draws the pictures below from that GDS. The table gives each block's area as ``signoff`` reports it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Drawn as
   * - pa_switch
     - 1910
     - 25 fingers of 11 um with the gate strapped at both ends, the snubber MIMs stacked on one 30 um footprint
   * - pa_trim
     - 3065
     - a 5 by 5 MIM array, the seven used units spread over the 3 by 3 core with 18 dummies, each unit's NMOS beside its MIM
   * - pa_driver
     - 1927
     - NMOS on a vss rail and PMOS under a vdd rail, the output strap at the switch side, the enable gate's and first inverter's hvt PMOS as two 2 um fingers
   * - pa_buffer
     - 86
     - a NAND2 and an inverter, whose hvt PMOS is two 2 um fingers
   * - pa_clamp
     - 88
     - the clamp NMOS and a folded 54 um poly resistor
   * - ocotillo_pa
     - 10849
     - the five blocks, with a single metal5 drain strap between the switch and the trim bank

.. image:: layout_ocotillo_pa.png

11 Limits of this revision
==========================

The figures of this revision come from the extracted blocks, and every row that misses stands in ``signoff/pending``. The snubber gate rises to 2.002 to 2.007 V, above its 1.98 V supply, for a few hundred picoseconds after a burst, from the snubber NMOS's gate-drain overlap while its current ramps (design failure 12, three attempts). The second harmonic is 24.6 to 25.0 dB below the carrier against the 30 dB stretch goal. The turn-on row holds at ff with 1.62 V and -20 C (0.103 VDD at code 3, row zvs_ff_1v62_m20c) and at the four ends of the supply and temperature range of every process corner (section 5.3).

The macro needs a carrier of 50 % duty with 100 ps edges, and a carrier of 45 % duty fails the turn-on row at tt. The carrier must never hold a high half longer than normal and then run on, because one extra high period drives the drain to 11.3 V at ss, past the switch's 10.5 V rating, and no watchdog bounds that case (section 4.5).

The corner crossings (``doc/crossings.rst``) were not rerun by ``make crossings`` on this revision, and the long model records (sections 7 and 9, ``doc/records.rst``) come from the previous revision (R = 185 ohm, the earlier driver and tank). Both stand in ``signoff/pending``. Trim runs by ``signoff sim`` on this layout at four of the crossings read 0.007 to 0.101 VDD at codes 2 and 3, and the driver's gate edge at sf, 1.62 V and -20 C is 145.6 ps against its 150 ps budget.

The model holds no driver, buffer or watchdog, so its records give drain efficiency, and they hold the snubber only in the burst spectrum. Its body diode carries up to 40 % more current than the extracted switch at -0.7 V. pa_ctrl needs its clock whenever sleep is low, and has no clock-free path from a lost carrier to en.
