======================
Ocotillo PA datasheet
======================

1 Description
=============

Ocotillo PA is a class-E power amplifier macro on SKY130 for 402 to 405 MHz constant-envelope FSK bursts. A 300 um nfet_g5v0d10v5 switch is driven rail to rail from the 1.8 V rail by a tapered inverter chain, and its drain carries a 3-bit trimmed MIM bank. The off-chip network is a feed inductor, a series tank of loaded Q 4 and a low-pass L-match into 50 ohm. The design point is R = 250 ohm at the drain with a feed inductor of 4 R over omega. The results of the sign-off run are in section 2 of the README, on the schematic.

2 Pins
======

The macro has the pins below. Logic inputs are 1.8 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - carrier, rail to rail, 50 ohm source
   * - en
     - input
     - high to transmit
   * - sleep
     - input
     - high in power-down, holds the switch gate low whatever en and rf_in do
   * - trim0, trim1, trim2
     - input
     - shunt capacitance code, trim2 is the MSB, changed only while asleep
   * - drain
     - inout
     - switch drain, to the feed inductor and series tank
   * - vdd_buf
     - supply
     - 1.8 V, input buffer
   * - vdd_drv
     - supply
     - 1.8 V, enable gate, driver and damper gate
   * - vss
     - supply
     - ground and substrate

3 Operation
===========

3.1 Burst
---------

The controller releases sleep no later than it raises en, and raises en only while the carrier is valid. The switch gate then follows rf_in, and the output is within 1 dB of its final value after three carrier cycles. When en falls, the gate stays low and the damper in pa_switch loads the drain with about 250 ohm until sleep rises, so the controller must wait out the ring-down before raising sleep. The vswr bench leaves 20 ns between bursts.

3.2 Power-down
--------------

Sleep enters the enable gate directly and also drives the clamp, so the switch gate is held low during power-up before any controller has reset. The damper is off in sleep, so no feed current flows.

3.3 Trim
--------

The code is chosen once per part by ``trim/trim.py`` at 1.8 V and 25 C, as the code of highest overall efficiency, and then holds over supply and temperature. The search at tt gave the table below (trim bench, tt, schematic).

.. list-table::
   :header-rows: 1

   * - Code
     - Overall efficiency (%)
     - Output power (dBm)
     - Total power (mW)
     - Turn-on voltage (V)
   * - 0
     - 56.03
     - 8.73
     - 13.31
     - 1.274
   * - 1
     - 56.54
     - 8.76
     - 13.28
     - 0.801
   * - 2
     - 57.07
     - 8.73
     - 13.08
     - 0.394
   * - 3
     - 57.40
     - 8.64
     - 12.74
     - 0.121
   * - 4
     - 57.64
     - 8.49
     - 12.26
     - 0.033
   * - 5
     - 57.59
     - 8.31
     - 11.77
     - 0.076
   * - 6
     - 57.57
     - 8.14
     - 11.32
     - 0.155
   * - 7
     - 57.52
     - 7.99
     - 10.93
     - 0.275

4 Off-chip network
==================

Every inductor and capacitor has a Q of 40 at 403.5 MHz. The values come from ``python3 -m design --spice``.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Loss
   * - Feed inductor L1
     - 394.4 nH
     - 40 kohm in parallel
   * - Tank inductor L2
     - 394.4 nH
     - 25 ohm in series
   * - Tank capacitor C2
     - 512.4 fF
     - 19.2 ohm in series
   * - L-match shunt capacitor
     - 3.239 pF
     - 3.04 ohm in series
   * - L-match series inductor
     - 36.37 nH
     - 2.31 ohm in series

The pad, ESD and bond capacitance at the drain must lie within 80 to 120 fF, because it is part of the class-E shunt capacitance that the trim centres.

5 Limits of this revision
=========================

The drain peak at 1.98 V into the 270 degree 2:1 load reaches 10.4 V at tt, above the 9.5 V limit. A carrier that stops mid-burst rings the drain to 10.2 V before en falls. The second harmonic is 28.9 to 29.5 dB below the carrier against a 30 dB goal. No block is drawn yet, and the Verilog-A model and the controller are not built. All of these stand in ``signoff/pending``.
