# Ocotillo PA

Ocotillo PA is a class-E power amplifier hard macro on SKY130 for the 403.5 MHz (MICS band) FSK telemetry transmitter of an implantable and wearable monitoring chip. It runs from one 1.8 V rail and delivers +8.5 dBm into 50 ohm at the typical corner, through an off-chip feed inductor, series tank and L-match. The switch is driven rail to rail with no bias network, so the output is within 1 dB of its final value three carrier cycles after enable. Asleep, the macro draws leakage only.

The technique that sets the design apart is a production-trimmed drain shunt capacitance. A 3-bit binary MIM bank on the drain is set once per part, at 1.8 V and 25 C, to the code of highest overall efficiency, which restores zero-voltage switching against the MIM's process spread and the pad capacitance. A gated damper loads the drain after each burst so that the energy left in the feed inductor and the tank does not ring the held-off drain past the device rating.

## 1 Block diagram

The blocks inside the dashed box form the macro. Each is one hand-written SPICE subcircuit in `cells/`.

```
             +- - - - - - - - - - - - - - - - - - - - - - - - - - - - +
  rf_in -----|-> pa_buffer --> pa_driver: NAND3 of carrier, en and     |
  en    -----|-------------->  not-sleep, three tapered inverters,     |
  sleep -----|---+-----------> NOR2 of en and sleep for the damper     |
             |   |                 | gate          | damp              |
             |   +-> pa_clamp -----+-> pa_switch (switch and damper) --+-- drain --+--> feed inductor --> vdd_pa
  trim[2:0] -|-> pa_trim (3-bit MIM bank) ---------------------------- +           +--> pad --> series tank --> L-match --> 50 ohm
             +- - - - - - - - - - - - - - - - - - - - - - - - - - - - +
```

## 2 Results

The figures below come from `signoff run signoff/ocotillo_pa.toml` on the schematic, with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. Each binding row is taken after the bench's own trim search.

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C | Bench | Status |
|---|---|---|---|---|---|---|
| Output power | at least +3 dBm | +8.49 dBm | +7.17 dBm | +9.33 dBm | trim | met |
| Overall efficiency | at least 40 % | 57.6 % | 55.4 % | 57.8 % | trim | met |
| Drain peak at 1.98 V, 2:1 VSWR, enable to disable | at most 9.5 V | 10.38 V | 9.98 V | 10.27 V | vswr | unmet, pending |
| Settle to 1 dB after enable | at most 50 ns | 7.4 ns | 7.4 ns | 7.4 ns | trim | met |
| Power-down current at 85 C | at most 1 uA | 0.013 uA | 0.009 uA | 0.019 uA | sleep | met |
| Trim code | 1 to 6 | 4 | 4 | 5 | trim | met |
| Drain voltage at turn-on | at most 0.15 VDD | 0.018 VDD | 0.058 VDD | 0.071 VDD | trim | met |
| Total supply power | at most 14 mW (tt) | 12.26 mW | | | trim | met |
| Whole macro at code 4 | at least +3 dBm | +8.51 dBm | +7.19 dBm | +9.45 dBm | carrier | met |
| Overall efficiency, 5 mismatch samples | at least 40 % | 57.62 to 57.65 % | | | trim | met |
| Switch gate during power-up | at most 0.3 V | 0.013 V | 0.013 V | 0.014 V | startup | met |
| Second harmonic (stretch) | at least 30 dB | 28.9 dB | 29.5 dB | 29.0 dB | trim | unmet stretch |
| Drain efficiency (stretch) | at least 60 % (tt) | 62.9 % | | | trim | met |

Every row that is not met, and every part not built yet (the Verilog-A model, the controller logic and its flow, and every layout), stands in `signoff/pending` with its best figure and reason. CI prints that list.

## 3 Use

The production trim at tt runs on its own and prints the efficiency, output power and turn-on voltage of all eight codes, then the figures at the chosen code.

```
make trim
```

The tests are run by one command, which `.ci/run` calls after installing what they use. It runs the unit tests and then `signoff run` on every configuration in `signoff/`.

```
make test
```

`make design` prints the class-E design point, the budget tables and the shunt capacitance against code at the three MIM corners.

## 4 Sign-off

The project needs the `signoff` command, which judges the benches against the locked limits in `signoff/ocotillo_pa.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. The current run ends `SIGNOFF OPEN`, because every failing item is on the pending list. The project also needs ngspice 45 with its shared library, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`.

## 5 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top netlist `ocotillo_pa.spice` |
| `network/` | feed inductor, pad capacitance, series tank, L-match and loads |
| `benches/` | ngspice decks and the shared bench circuit |
| `trim/` | production trim procedure, waveform measurements and the ngspice driver |
| `design/` | class-E design equations and the design point |
| `signoff/` | configuration, locked limits copy and pending list |
| `tests/` | unit tests and planted faults |
| `doc/` | datasheet, design review table and design failure notes |

## 6 References

- N. O. Sokal and A. D. Sokal, "Class E, a new class of high-efficiency tuned single-ended switching power amplifiers", IEEE Journal of Solid-State Circuits, June 1975.
- N. O. Sokal, "Class-E RF Power Amplifiers", QEX, January/February 2001, the design equations for finite loaded Q and finite feed inductance.
- M. Acar, A. J. Annema and B. Nauta, "Analytical design equations for class-E power amplifiers", IEEE Transactions on Circuits and Systems I, 2007.
- "Lecture 36: Power Amplifiers", section IV, Class-E PAs.
- "RF Power Amplifiers", tutorial notes, section on high-efficiency PAs.
