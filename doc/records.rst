=========================
Ocotillo PA model records
=========================

.. This file is written by model/records.py from doc/records/*.csv. Rerun the script to change it.

These are model figures, from the Verilog-A switch and trim bank parameterised from the extracted blocks, for the records that are too long for CI. ``model/records.py`` writes this document from the CSV files in ``doc/records/`` after every run, and each CSV file starts with lines naming its generator and the parameter run.

1 Model and runs
================

Every figure in this document is a model figure. The switch and the trim bank are the Verilog-A modules of ``model/``, with the parameters that ``model/bench.py`` extracts at each corner from the extracted blocks, and they run on the off-chip network of ``network/`` from a 0.2 ohm drain supply, with the switch gate as the extracted driver delivers it. Each deck is built by ``model_deck`` of ``model/bench.py``, so the records run the model that the model agreement row judges. The parameter run is ``signoff sim signoff/ocotillo_pa.toml model --corner tt,ss_1v62_m20c,ff_1v98_85c --out build/records/model -j 3``, which ``make records-model`` performs first.

The parameter sets that the records below were run on are listed in the table. The model agreement is the worst difference from the transistors in output power over the eight codes and the four 2:1 phases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Temperature
     - Chosen code
     - Model agreement
     - pa_model.lib sha256
     - Written
   * - tt
     - 1.8 V
     - 25 C
     - 2
     - 0.044 dB
     - ``7ef0fd54707a``
     - 2026-12-22 03:05 UTC
   * - ss_1v62_m20c
     - 1.62 V
     - -20 C
     - 2
     - 0.0503 dB
     - ``9a64eedf10e5``
     - 2026-12-22 03:05 UTC
   * - ff_1v98_85c
     - 1.98 V
     - 85 C
     - 1
     - 0.0471 dB
     - ``4f9a5de6b950``
     - 2026-12-22 03:05 UTC

Each section below names the checkout and the parameter sets that its record was run on.

The chosen code at each corner is the one that the model bench picks on the transistors, the code of highest overall efficiency at 50 ohm. The model holds no driver or buffer, so the records give drain efficiency, the output power over the drain supply power. Output power and efficiency are averaged over carrier periods 25 to 35 from time zero, as in the trim bench, and every run starts from rest with the gate's measured first edge, so the enable edge is part of every record.

Each row is held to +3 dBm of output power and 9.5 V of drain peak, and the chosen code also to a turn-on voltage of 0.15 VDD. The specification binds output power at 50 ohm and the drain peak at 1.98 V into 2:1, so a miss at 3:1, off the carrier or at another supply is a record against the same numbers rather than a specification row.

2 Code sweep
============

``make records-code`` sweeps the eight codes at 50 ohm at each corner's own supply and temperature.

The record was run at checkout ``2de4c9a`` on the parameter sets ``7ef0fd54707a`` (tt), ``9a64eedf10e5`` (ss_1v62_m20c), ``4f9a5de6b950`` (ff_1v98_85c) of section 1.

At tt (1.8 V, 25 C) the chosen code is 2, and the model's highest drain efficiency is at code 6.

.. list-table::
   :header-rows: 1

   * - Code
     - Output power (dBm)
     - Drain efficiency (%)
     - Drain peak (V)
     - Turn-on (V)
     - Turn-on (VDD)
   * - 0
     - 8.471
     - 65.70
     - 7.154
     - 0.259
     - 0.144
   * - 1
     - 8.335
     - 66.04
     - 6.892
     - 0.180
     - 0.100
   * - 2 (chosen)
     - 8.197
     - 66.40
     - 6.635
     - 0.041
     - 0.023
   * - 3
     - 8.087
     - 66.66
     - 6.437
     - 0.134
     - 0.074
   * - 4
     - 7.983
     - 66.90
     - 6.253
     - 0.328
     - 0.182
   * - 5
     - 7.884
     - 67.05
     - 6.082
     - 0.530
     - 0.294
   * - 6
     - 7.796
     - 67.13
     - 5.928
     - 0.727
     - 0.404
   * - 7
     - 7.716
     - 67.12
     - 5.791
     - 0.915
     - 0.508

At ss_1v62_m20c (1.62 V, -20 C) the chosen code is 2, and the model's highest drain efficiency is at code 5.

.. list-table::
   :header-rows: 1

   * - Code
     - Output power (dBm)
     - Drain efficiency (%)
     - Drain peak (V)
     - Turn-on (V)
     - Turn-on (VDD)
   * - 0
     - 7.267
     - 63.66
     - 6.222
     - 0.239
     - 0.148
   * - 1
     - 7.123
     - 64.15
     - 5.961
     - 0.044
     - 0.027
   * - 2 (chosen)
     - 6.989
     - 64.57
     - 5.731
     - 0.194
     - 0.120
   * - 3
     - 6.869
     - 64.89
     - 5.533
     - 0.426
     - 0.263
   * - 4
     - 6.764
     - 65.13
     - 5.363
     - 0.644
     - 0.397
   * - 5
     - 6.666
     - 65.24
     - 5.207
     - 0.858
     - 0.530
   * - 6
     - 6.578
     - 65.23
     - 5.070
     - 1.060
     - 0.654
   * - 7
     - 6.499
     - 65.12
     - 4.948
     - 1.247
     - 0.770

At ff_1v98_85c (1.98 V, 85 C) the chosen code is 1, and the model's highest drain efficiency is at code 7.

.. list-table::
   :header-rows: 1

   * - Code
     - Output power (dBm)
     - Drain efficiency (%)
     - Drain peak (V)
     - Turn-on (V)
     - Turn-on (VDD)
   * - 0
     - 9.334
     - 65.99
     - 7.873
     - 0.125
     - 0.063
   * - 1 (chosen)
     - 9.262
     - 66.16
     - 7.711
     - 0.133
     - 0.067
   * - 2
     - 9.121
     - 66.51
     - 7.429
     - 0.071
     - 0.036
   * - 3
     - 9.042
     - 66.68
     - 7.277
     - 0.006
     - 0.003
   * - 4
     - 8.944
     - 66.93
     - 7.090
     - 0.126
     - 0.064
   * - 5
     - 8.849
     - 67.13
     - 6.913
     - 0.290
     - 0.147
   * - 6
     - 8.755
     - 67.30
     - 6.740
     - 0.468
     - 0.237
   * - 7
     - 8.681
     - 67.39
     - 6.604
     - 0.623
     - 0.315

3 Load phase
============

``make records-load`` runs 24 load reflection phases, every 15 degrees, at 2:1 and at 3:1, at the chosen code and each corner's own supply and temperature. Each load is a resistor in series with an inductor or a capacitor, exact at 403.5 MHz, as in ``network/loads.spice``. The output power is the power taken by the load at the carrier, half the real part of V I*, and the drain peak is over the whole run from rest, enable edge included. The disable edge is not part of this record.

The record was run at checkout ``2de4c9a`` on the parameter sets ``7ef0fd54707a`` (tt), ``9a64eedf10e5`` (ss_1v62_m20c), ``4f9a5de6b950`` (ff_1v98_85c) of section 1.

The table gives the extremes over the phases for each corner and VSWR, with the phase at which each occurs. ``doc/records/load_phase.csv`` holds every phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - VSWR
     - Highest drain peak (V at deg)
     - Highest settled peak (V at deg)
     - Lowest output (dBm at deg)
     - Highest output (dBm at deg)
   * - tt
     - 2:1
     - 7.744 at 270
     - 7.573 at 300
     - 6.07 at 195
     - 9.48 at 15
   * - tt
     - 3:1
     - 8.244 at 270
     - 7.905 at 315
     - 4.61 at 210
     - 9.58 at 30
   * - ss_1v62_m20c
     - 2:1
     - 6.650 at 255
     - 6.516 at 285
     - 4.95 at 195
     - 7.99 at 30
   * - ss_1v62_m20c
     - 3:1
     - 7.081 at 225
     - 6.780 at 285
     - 3.51 at 195
     - 7.82 at 45
   * - ff_1v98_85c
     - 2:1
     - 8.936 at 270
     - 8.710 at 300
     - 7.08 at 210
     - 10.51 at 15
   * - ff_1v98_85c
     - 3:1
     - 9.516 at 270
     - 9.085 at 315
     - 5.59 at 210
     - 10.65 at 15

Where the highest drain peak lies above the highest settled peak, the enable edge sets it.

4 FSK burst spectrum
====================

``make records-spectrum`` sends one 2-FSK burst at tt and the chosen code into 50 ohm, 100 kbit/s with +/-50 kHz of continuous-phase deviation, from rest to rest, with the enable and disable edges inside the record.

The record is longer than the 30 us that a 300 kHz channel needs, so that it holds 20 bits. The bits are the first 20 of PRBS9 (x^9 + x^5 + 1, seed all ones), ``00000111101111100010``. The measured gate period of the model bench is laid on the instantaneous carrier phase, point by point, and fed to the gate through an XSPICE file source, so every gate edge keeps its measured shape and follows the FSK phase. The burst ends after a whole gate period. The burst lasts 200.00 us (80700 carrier cycles) and the record 200.21 us.

At the disable edge the macro turns its snubber on. The model deck holds it as a 3.7 pF capacitor and a 460 ohm resistor in series with a second pa_switch_va, whose channel, channel charge and body diode are those of the switch card scaled by 100/275, the snubber NMOS width over the switch width in ``cells/pa_switch.spice``. Its drain overlap and junction charge are set to zero, because the switch was characterised with the snubber off and its card already holds that charge as seen through the MIM. The snubber gate is the complement of the drive. It falls to 0 V by the first gate rise and rises from the middle of the last gate fall, each edge lasting the gate's measured 10 to 90 % time over 0.8.

The load voltage is sampled at 64 points a carrier period over the whole record, which starts and ends at rest, so no taper is applied and the resolution is the inverse record length. The record is zero-padded to 2.50 kHz bins. The level at each frequency is the power in a 10 kHz rectangular filter around it, from the mean power over the record into 50 ohm, and ``doc/records/spectrum.csv`` holds it from 400 to 407 MHz. The specification sets no limit on the spectrum.

The record was run at checkout ``2de4c9a`` on the parameter set ``7ef0fd54707a`` (tt) of section 1.

The figures of the burst are listed in the table (model, tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Mean power over the record
     - 8.202
     - dBm
   * - Mean power in the 300 kHz channel centred on 403.5 MHz
     - 8.169
     - dBm
   * - Highest level in the resolution bandwidth
     - 3.623
     - dBm
   * - Frequency of the highest level
     - 403.5500
     - MHz
   * - Highest level with its filter wholly outside 402 to 405 MHz
     - -49.481
     - dBm
   * - Frequency of that level
     - 401.9020
     - MHz
   * - Lower 20 dB point
     - 403.3920
     - MHz
   * - Upper 20 dB point
     - 403.5950
     - MHz
   * - 20 dB bandwidth
     - 202.8
     - kHz
   * - Drain peak over the record, enable and disable edges included
     - 6.640
     - V
   * - Drain peak from the last gate fall to the end of the record
     - 4.540
     - V
   * - Output at the end of the record against the middle of the burst, floored at -200 dB
     - -200.0
     - dB
   * - Burst deck at a fixed carrier, trim bench window
     - 8.195
     - dBm
   * - Model bench deck, trim bench window
     - 8.197
     - dBm

The last two rows check the file source. At a fixed carrier, with the snubber in place and held off, the burst deck gives the output power of the model bench's own deck. The burst transient took 10.7 minutes on one core.

5 Band
======

``make records-band`` runs 13 carrier frequencies from 402 to 405 MHz into 50 ohm at each corner, at the code chosen at 403.5 MHz. The gate period is scaled to each frequency with its measured edges unchanged, and the window is the trim bench's, counted in periods of each frequency.

The record was run at checkout ``2de4c9a`` on the parameter sets ``7ef0fd54707a`` (tt), ``9a64eedf10e5`` (ss_1v62_m20c), ``4f9a5de6b950`` (ff_1v98_85c) of section 1.

The table gives the range over the band at each corner. ``doc/records/band.csv`` holds every frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Lowest output (dBm at MHz)
     - Highest output (dBm at MHz)
     - Lowest drain efficiency (% at MHz)
     - Highest drain efficiency (% at MHz)
     - Highest drain peak (V at MHz)
   * - tt
     - 2
     - 8.12 at 405.00
     - 8.27 at 402.00
     - 66.2 at 402.00
     - 66.6 at 405.00
     - 6.658 at 402.00
   * - ss_1v62_m20c
     - 2
     - 6.92 at 405.00
     - 7.06 at 402.00
     - 64.4 at 402.00
     - 64.8 at 405.00
     - 5.747 at 402.00
   * - ff_1v98_85c
     - 1
     - 9.19 at 405.00
     - 9.34 at 402.00
     - 66.0 at 402.00
     - 66.3 at 405.00
     - 7.739 at 402.00

6 Network tolerances
====================

``make records-network`` moves each off-chip part of ``network/`` alone by -10, -5, +5 and +10 % from the value in its file, at tt, 50 ohm and the chosen code, which is held as production would have set it. The loss resistance of each part is left as drawn. The pad capacitance is run at its two extremes, 80 and 120 fF, against the model bench's 100 fF. The production trim, which picks the code on each part with its own network, is not run here, so a turn-on above 0.15 VDD in this table is the shift that the held code leaves.

The record was run at checkout ``2de4c9a`` on the parameter set ``7ef0fd54707a`` (tt) of section 1.

The table gives every run (model, tt). The output change is against the nominal row.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Output power (dBm)
     - Output change (dB)
     - Drain efficiency (%)
     - Drain peak (V)
     - Turn-on (VDD)
   * - nominal
     - as drawn
     - 8.197
     - +0.000
     - 66.40
     - 6.635
     - 0.023
   * - feed inductor
     - 788.1 nH (-10 %)
     - 8.241
     - +0.044
     - 66.14
     - 6.710
     - 0.061
   * - feed inductor
     - 831.9 nH (-5 %)
     - 8.218
     - +0.021
     - 66.28
     - 6.670
     - 0.041
   * - feed inductor
     - 919.4 nH (+5 %)
     - 8.178
     - -0.019
     - 66.51
     - 6.603
     - 0.005
   * - feed inductor
     - 963.2 nH (+10 %)
     - 8.161
     - -0.036
     - 66.61
     - 6.574
     - 0.014
   * - tank inductor
     - 262.7 nH (-10 %)
     - 9.216
     - +1.019
     - 64.21
     - 6.344
     - 0.507
   * - tank inductor
     - 277.3 nH (-5 %)
     - 8.793
     - +0.596
     - 65.54
     - 6.555
     - 0.182
   * - tank inductor
     - 306.5 nH (+5 %)
     - 7.497
     - -0.700
     - 67.08
     - 6.614
     - 0.089
   * - tank inductor
     - 321.1 nH (+10 %)
     - 6.754
     - -1.443
     - 67.72
     - 6.531
     - 0.088
   * - tank capacitor
     - 687.2 fF (-10 %)
     - 9.027
     - +0.830
     - 65.00
     - 6.394
     - 0.356
   * - tank capacitor
     - 725.4 fF (-5 %)
     - 8.636
     - +0.438
     - 65.86
     - 6.558
     - 0.121
   * - tank capacitor
     - 801.7 fF (+5 %)
     - 7.752
     - -0.445
     - 66.81
     - 6.656
     - 0.083
   * - tank capacitor
     - 839.9 fF (+10 %)
     - 7.325
     - -0.872
     - 67.14
     - 6.646
     - 0.108
   * - L-match shunt capacitor
     - 3210 fF (-10 %)
     - 7.845
     - -0.352
     - 66.86
     - 6.693
     - 0.094
   * - L-match shunt capacitor
     - 3389 fF (-5 %)
     - 8.026
     - -0.171
     - 66.75
     - 6.659
     - 0.057
   * - L-match shunt capacitor
     - 3745 fF (+5 %)
     - 8.358
     - +0.161
     - 65.84
     - 6.622
     - 0.008
   * - L-match shunt capacitor
     - 3924 fF (+10 %)
     - 8.506
     - +0.309
     - 65.07
     - 6.622
     - 0.036
   * - L-match series inductor
     - 26.48 nH (-10 %)
     - 8.066
     - -0.131
     - 63.97
     - 6.887
     - 0.171
   * - L-match series inductor
     - 27.95 nH (-5 %)
     - 8.134
     - -0.063
     - 65.26
     - 6.763
     - 0.110
   * - L-match series inductor
     - 30.89 nH (+5 %)
     - 8.253
     - +0.056
     - 67.38
     - 6.502
     - 0.102
   * - L-match series inductor
     - 32.36 nH (+10 %)
     - 8.303
     - +0.106
     - 68.17
     - 6.366
     - 0.236
   * - pad capacitance
     - 80 fF (-20 %)
     - 8.289
     - +0.092
     - 66.05
     - 6.809
     - 0.076
   * - pad capacitance
     - 120 fF (+20 %)
     - 8.110
     - -0.087
     - 66.72
     - 6.475
     - 0.050

7 Misses
========

The rows below miss a limit. Each is also marked in the misses column of its CSV file.

- ``load_phase.csv``, ff_1v98_85c, 3:1 at 270 degrees, code 1: drain peak above 9.5 V.
- ``network.csv``, tank inductor -10 %: turn-on above 0.15 VDD.
- ``network.csv``, tank inductor -5 %: turn-on above 0.15 VDD.
- ``network.csv``, tank capacitor -10 %: turn-on above 0.15 VDD.
- ``network.csv``, L-match series inductor -10 %: turn-on above 0.15 VDD.
- ``network.csv``, L-match series inductor +10 %: turn-on above 0.15 VDD.
