# ------------------------------------------------------------------------------
# point.py : chosen class-E design point
# ------------------------------------------------------------------------------

import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class DesignPoint:
    # carrier and supply
    frequency:                 float = 403.5e6     # Hz, center of the 402 to 405 MHz band
    supply_low:                float = 1.62        # V, 1.8 V rail less 10 %
    supply_nominal:            float = 1.8         # V, drain, driver and buffer rail
    supply_high:               float = 1.98        # V, 1.8 V rail plus 10 %

    # class-E load
    drain_resistance:          float = 172.0       # ohm, centres the efficiency top of every corner and pad in codes 1 to 6
    loaded_quality:            float = 4.0         # tank QL, kept low for the disable-edge peak
    feed_ratio:                float = 12.0        # omega L1 / R, clear of the half-carrier mode; the snubber takes its energy
    tank_capacitance_ratio:    float = 1.10        # C2 over Sokal's value, a more inductive tank for a gate near 49 % duty
    part_quality:              float = 40.0        # Q of every off-chip L and C at f0
    load_resistance:           float = 50.0        # ohm, 50 ohm system at the output

    # drain shunt capacitance
    external_capacitance:      float = 100e-15     # F, pad, ESD and bond at the drain
    external_capacitance_low:  float = 80e-15      # F, lower extreme of the same
    external_capacitance_high: float = 120e-15     # F, upper extreme of the same
    switch_capacitance:        float = 244e-15     # F, drawn 275 um switch and off snubber, extracted, 0 to 6.5 V charge
    wire_capacitance:          float = 16e-15      # F, drawn bank's own drain wiring and the macro's drain strap
    zvs_capacitance:           float = 470e-15     # F, total C1 at the tt efficiency peak (code 2), code sweep on the extracted blocks
    fixed_mim_width:           float = 0.0         # um, none: the switch, damper and pad fill the fixed part
    fixed_mim_length:          float = 0.0         # um, none

    # trim bank
    unit_width:                float = 4.0         # um, cap_mim_m3_1 unit, step near 24 fF
    unit_length:               float = 4.0         # um, square unit
    bit_weights:               tuple = (1, 2, 4)   # units per bit, trim0 first
    off_capacitance_per_unit:  float = 11.0e-15    # F, off-state drain of a 20 um 5 V NMOS

    # fixed power at tt
    driver_power:              float = 1.2e-3      # W, enable gate and driver, tt, extracted
    buffer_power:              float = 0.03e-3     # W, input buffer, tt schematic sweep

    @property
    def omega(self):
        return 2.0 * math.pi * self.frequency

    @property
    def supplies(self):
        return (self.supply_low, self.supply_nominal, self.supply_high)

    @property
    def external_capacitances(self):
        return (self.external_capacitance_low, self.external_capacitance, self.external_capacitance_high)

    @property
    def code_count(self):
        return 2 ** len(self.bit_weights)


POINT = DesignPoint()
