=========================
Ocotillo PA controller
=========================

1 Design
========

pa_ctrl is a small synchronous controller that sits beside the macro in the chip's 1.8 V logic. It holds the trim code and sequences every burst, so that the macro's sleep and en pins never change in an order that the macro's rows do not cover. It runs from the synthesizer's 24 MHz reference clock (41.7 ns), and every output comes straight from a register.

2 Pins
======

The pins are listed in section 6 of the datasheet (``doc/datasheet.rst``). Inputs other than carrier_valid and rst_n are synchronous to clk, and every output comes from a register.

3 Operation
===========

3.1 Burst
---------

After reset the controller is asleep, with sleep high, en low and ready low. A burst goes through four states, each named in the table below with its outputs. The synchronised carrier_valid is written valid.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 62

   * - State
     - sleep
     - en
     - ready
     - Leaves when
   * - ASLEEP
     - 1
     - 0
     - 0
     - tx_req is high, lost is low and the trim register has been written since reset, to WAKE
   * - WAKE
     - 0
     - 0
     - 0
     - tx_req is low, to ASLEEP; otherwise valid has been high on two edges in a row in WAKE, to RUN
   * - RUN
     - 0
     - 1
     - from the SETTLE-th edge after en rose
     - tx_req is low or valid is low, to STOP
   * - STOP
     - 0
     - 0
     - 0
     - RINGDOWN edges have passed, to ASLEEP

SETTLE is 2 clocks (83 ns), so ready rises no sooner than the 50 ns settling time that the specification allows. RINGDOWN is 2 clocks (83 ns) against the 15 ns ring-down over which the snubber is judged. Sleep therefore never rises while en is high, except under reset (section 3.4), and en never rises while sleep is high. en can rise up to two clocks after carrier_valid has fallen, because of the synchroniser, and then falls again through STOP. ready is registered from the next state, so it never pulses on the edge that leaves RUN.

3.2 Lost carrier
----------------

carrier_valid passes through a two-register synchroniser. If valid falls in RUN while tx_req is still high, lost is set, and en falls two to four clocks after carrier_valid (four when the first register resolves late). lost stays high until tx_req is low in ASLEEP, so the baseband sees it for as long as it holds tx_req, and no burst starts while it is set, so a carrier that comes and goes cannot restart bursts on its own. The macro's watchdogs cut the switch gate 3.1 to 5.6 ns after the carrier stops high and turn the snubber on 1.5 to 2.3 ns after it stops low, at tt, ss and ff over 1.62 to 1.98 V and -20 to 85 C (scratch runs of the extracted buffer, driver and switch, design failure 26), so the controller's latency only bounds how long the macro stays enabled without a valid carrier.

clk must run whenever the controller is not asleep. It is the synthesizer's reference, so it runs for as long as a carrier can, and the power manager may stop it only once sleep is high. The controller has no clock-free path from carrier_valid to en, because a glitch on carrier_valid would then be able to drop and raise en again within the ring-down.

3.3 Trim register
-----------------

trim_we writes trim_wdata into the trim register only in ASLEEP, and not on the edge that leaves it, so the code never changes on the edge that releases sleep. A write at any other time is dropped, not held. The register resets to code 4, the bank's mid-scale, and a burst cannot start until the register has been written once after reset, so no burst runs on the reset code by omission.

3.4 Reset and power-up
----------------------

rst_n clears every register at once: sleep goes high and en low together, whatever the state, and there is no ring-down wait. For the macro this is the case of sleep rising during a burst, which its sleep_midburst row covers, with en falling at the same time and the trim code returning to 4 during the ring-down. The burst bench ends its second burst this way, on transistors at every corner. The release of rst_n passes through a two-register synchroniser, so every register leaves reset on the same clock edge.

The controller must be on the macro's 1.8 V logic supply and held in reset by the chip's power-on reset until that supply and clk are up. While it is in reset, sleep is high and en low, which is a milder case than the macro's startup row (sleep high with en high and the carrier high).

3.5 Idle
--------

WAKE has no timeout. The baseband owns the wait for lock, and abandons it by lowering tx_req. In WAKE and asleep, the macro draws its idle or sleep current only while the carrier is static, because the carrier buffer and the watchdogs keep switching whenever the synthesizer runs.
