# Ocotillo PA

Ocotillo PA is a class-E power amplifier hard macro on SKY130 for the 403.5 MHz (MICS band) FSK telemetry transmitter of an implantable and wearable monitoring chip. It runs from one 1.8 V rail and delivers +7.9 dBm into 50 ohm at the typical corner, through an off-chip feed inductor, series tank and L-match. The switch is driven rail to rail with no bias network, so the output is within 1 dB of its final value four carrier cycles after enable. Asleep, and idle between bursts, the macro draws leakage only.

The technique that sets the design apart is a production-trimmed drain shunt capacitance. A 3-bit binary MIM bank on the drain is set once per part, at 1.8 V and 25 C, to the code of highest overall efficiency, which places the switch's turn-on at zero drain voltage against the MIM's process spread and the pad capacitance. A snubber (a MIM, a resistor and a 5 V NMOS in series) loads the drain whenever the switch is not being driven, whether en has fallen, sleep has risen, or the carrier has stopped high or low or paused low, so that the energy left in the feed inductor and the tank does not ring the held-off drain past the device rating. Its MIM blocks DC, so it draws no current in any state. Every figure assumes a rail-to-rail carrier of 50 % duty with 100 ps edges, and a carrier that holds a high half longer than normal and then runs on overstresses the switch, so the carrier source must never produce one (datasheet, section 4.5).

## 1 Block diagram

The blocks inside the dashed box form the macro. Each is one hand-written SPICE subcircuit in `cells/`, and one Magic Tcl script in `layout/`.

```
             +- - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - +
  rf_in -----|-> pa_buffer --> pa_driver: watchdogs on the carrier, run       |
  en    -----|-------------->  permission (en, not-sleep, carrier not stuck   |
  sleep -----|---+-----------> high), NAND2 enable gate, three inverters,     |
             |   |             snubber gate                                   |
             |   |                 | gate          | damp                     |
             |   +-> pa_clamp -----+-> pa_switch (switch and snubber) -+-- drain --+--> feed inductor --> vdd_pa
  trim[2:0] -|-> pa_trim (bit buffers, 3-bit MIM bank) ---------------+           +--> pad --> series tank --> L-match --> 50 ohm
             +- - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - +
```

The controller pa_ctrl (`rtl/pa_ctrl.sv`) sits in the chip's logic, outside the macro. It drives en, sleep and trim[2:0] from a burst request, the synthesizer's carrier-valid flag and a 24 MHz clock.

## 2 Results

The figures below come from `signoff run signoff/ocotillo_pa.toml`, with every block simulated from its extracted layout (capacitance only), except the model row, which compares the Verilog-A model with those blocks. The datasheet (`doc/datasheet.rst`, section 2) holds the same figures. The routing between blocks, drawn in `layout/ocotillo_pa.tcl`, adds 0.15 fF to the drain and 3 fF to the switch gate in the macro's own extraction, and the carrier row of `signoff/ocotillo_pa_macro.toml` is taken from that extraction. Each binding row is taken after the bench's own trim search, and each 2:1 row at 1.98 V.

| Row | Limit | tt | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C | Bench | Status |
|---|---|---|---|---|---|---|
| Output power | at least +3 dBm | +7.94 dBm | +6.72 dBm | +8.71 dBm | trim | met |
| Overall efficiency | at least 40 % | 57.0 % | 55.4 % | 56.5 % | trim | met |
| Drain peak, 2:1 VSWR, enable to disable | at most 9.5 V | 9.00 V | 8.90 V | 8.78 V | vswr | met |
| Settle to 1 dB after enable | at most 50 ns | 9.9 ns | 9.9 ns | 9.9 ns | trim | met |
| Power-down current at 85 C | at most 1 uA | 0.017 uA | 0.003 uA | 0.15 uA | sleep | met |
| Idle current (en, sleep low) at 85 C | at most 1 uA | 0.027 uA | 0.004 uA | 0.26 uA | sleep | met |
| Asleep with the carrier running, at 85 C | at most 1 uA | 0.021 uA | 0.006 uA | 0.15 uA | sleep | met |
| Trim code | 1 to 6 | 2 | 2 | 3 | trim | met |
| Drain voltage at turn-on | at most 0.15 VDD | 0.058 VDD | 0.032 VDD | 0.021 VDD | trim | met |
| Drain voltage at turn-on, ff models and passives at 1.62 V and -20 C | at most 0.15 VDD | | | 0.103 VDD (code 3) | trim | met |
| Total supply power | at most 14 mW (tt) | 10.9 mW | | | trim | met |
| Whole macro at code 4 (extracted blocks) | at least +3 dBm | +7.63 dBm | +6.37 dBm | +8.60 dBm | carrier | met |
| Overall efficiency, 5 mismatch samples | at least 40 % | 56.92 to 56.99 % | | | trim | met |
| Code, 5 mismatch samples | 1 to 6 | 2 in every sample | | | trim | met |
| Turn-on, 5 mismatch samples | at most 0.15 VDD | 0.050 to 0.066 VDD | | | trim | met |
| Switch gate during power-up | at most 0.3 V | 0.017 V | 0.017 V | 0.018 V | startup | met |
| Sleep raised mid-burst | at most 9.5 V | 8.98 V | 8.87 V | 8.77 V | midburst | met |
| Carrier stops high mid-burst, every load | at most 9.5 V | 8.99 V | 8.89 V | 8.77 V | faults | met |
| Carrier stops low mid-burst, every load | at most 9.5 V | 8.98 V | 8.87 V | 8.77 V | faults | met |
| Carrier pauses low one period, every load | at most 9.5 V | 8.99 V | 8.89 V | 8.77 V | faults | met |
| Carrier pauses low two periods, every load | at most 9.5 V | 8.99 V | 8.89 V | 8.77 V | faults | met |
| Snubber gate after a burst, highest | at most 1.98 V | 2.004 V | 2.002 V | 2.007 V | vswr | unmet, pending |
| Snubber gate after a burst, lowest | at least -0.3 V | -0.065 V | -0.060 V | -0.072 V | vswr | met |
| Code, 80 fF / 120 fF at the drain | 1 to 6 | 3 / 1 | 2 / 1 | 4 / 2 | trim | met |
| Turn-on, 80 fF / 120 fF at the drain | at most 0.15 VDD | 0.057 / 0.056 | 0.044 / 0.027 | 0.020 / 0.021 | trim | met |
| Second harmonic (stretch) | at least 30 dB | 24.6 dB | 25.0 dB | 24.8 dB | trim | unmet stretch |
| Drain efficiency (stretch) | at least 60 % (tt) | 65.0 % | | | trim | met |
| Bursts sequenced by pa_ctrl, output power | at least +3 dBm | +7.95 dBm | +6.75 dBm | +8.82 dBm | burst | met |
| Bursts ended by tx_req and by reset, drain peak | at most 9.5 V | 7.06 V | 6.09 V | 7.89 V | burst | met |
| Model against transistors, output power | at most 0.5 dB | 0.048 dB | 0.084 dB | 0.044 dB | model | met |
| Controller bench failures, unknown outputs after reset | none | 0, 0 | | | logic | met |
| Controller routing violations, slack slow / fast with 5 % derate | none, at least 0 ns | 0, 1.013 / 0.178 ns | | | flow | met |

The trim bench also prints the codes within 0.05 points of the efficiency top at the search point, with the turn-on voltage of each at the corner's own supply and temperature (figures plateau_codes and plateau_zvs_ratio). The trim bench also holds the turn-on row at the four ends of the supply and temperature range on each process corner (datasheet, section 5.3). The corner crossings record (`doc/crossings.rst`) comes from the previous revision (R = 185 ohm) and was not rerun on this one, and neither were the long model records; both stand on the pending list.

Each drawn block also has a configuration of kind analog with zero DRC errors, an LVS match and one row on that block alone, from its extraction at the three corners.

| Block | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| pa_switch | on-resistance at full gate drive | at most 32 ohm | 13.96 ohm | 15.63 ohm | 13.87 ohm |
| pa_trim | lowest bank Q over the codes at 403.5 MHz | at least 25 | 59.5 | 46.5 | 69.8 |
| pa_driver | slower switch gate edge, 10 to 90 % | at most 150 ps | 105.6 ps | 136.1 ps | 101.0 ps |
| pa_buffer | output duty cycle into the driver input, a budget on the buffer and not a carrier tolerance | 45 to 55 % | 50.5 % | 51.2 % | 50.5 % |
| pa_clamp | gate to vss with sleep high | at most 2000 ohm | 387 ohm | 418 ohm | 380 ohm |
| ocotillo_pa (drawn macro) | carrier power, code 4 | at least +3 dBm | +7.63 dBm | +6.37 dBm | +8.60 dBm |

Every row that is not met stands in `signoff/pending` with its best figure and reason. CI prints that list. The corner crossings run outside CI is recorded in `doc/crossings.rst`, and the long records on the model in `doc/records.rst`.

## 3 Use

The production trim at tt runs on its own on the extracted macro, wiring included. It prints the efficiency, output power, turn-on voltage, drain peak and lowest drain voltage of each code as it is measured, then the chosen code and the figures at it.

```
make trim
```

The tests are run by one command, which `.ci/run` calls after installing what they use. It runs the unit tests, draws every block and the macro with Magic (`make layout`, under `build/layout`), and then runs `signoff run` on every configuration in `signoff/`.

```
make test
```

`make logic` runs the controller's bench and reset test, and `make flow` takes it through the OpenROAD flow. `make records` runs the long records on the model (code sweeps, load phase at 2:1 and 3:1, an FSK burst spectrum, the band and the network tolerances, about 15 minutes on 3 cores) and rewrites `doc/records/` and `doc/records.rst`. `make plots` redraws the datasheet curves from the last `make signoff` run and those records, and needs matplotlib. `make design` prints the class-E design point, the budget tables and the shunt capacitance against code at the three MIM corners. `make pictures` redraws the layout pictures in `doc/` from the GDS. `make crossings` reruns the corner crossings outside CI and rewrites `doc/crossings.rst` (about 45 minutes on 8 cores).

## 4 Sign-off

The project needs the `signoff` command, which judges the benches against the locked limits in `signoff/ocotillo_pa.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. The table lists the configurations that CI runs.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/ocotillo_pa.toml` | models | every row of the specification and the project's own rows on the extracted blocks, the model's agreement, the controller's bench, reset test and flow, and the planted circuit, model and logic faults |
| `signoff/ocotillo_pa_macro.toml` | analog | DRC and LVS of the assembled macro, the carrier row from its extraction, and the planted layout fault |
| `signoff/pa_switch.toml`, `pa_trim.toml`, `pa_driver.toml`, `pa_buffer.toml`, `pa_clamp.toml` | analog | DRC, LVS and one row of each block |

`signoff/ocotillo_pa.toml` ends `SIGNOFF OPEN`, because every failing item is on the pending list. The others end `SIGNOFF PASS`. The project also needs ngspice 45 with its shared library and its Icarus bridge for d_cosim, Icarus Verilog, OpenVAF, Magic, netgen and KLayout as `signoff` calls them, Yosys and the OpenROAD flow under `$FLOW_HOME`, Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`.

## 5 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top netlist `ocotillo_pa.spice` |
| `layout/` | one Magic Tcl script a block and one for the macro, the drawing procs they share, their make rules, and the picture script |
| `network/` | feed inductor, pad capacitance, series tank, L-match and loads |
| `benches/` | ngspice decks, the shared bench circuit and one bench a block |
| `trim/` | production trim procedure, the trim, vswr and midburst benches, waveform measurements and the ngspice driver |
| `model/` | Verilog-A switch and trim bank, the model bench that fits and compares them, and the long records |
| `rtl/`, `tb/` | controller pa_ctrl, its self-checking bench, reference model and reset test |
| `flow/` | the controller's OpenROAD flow settings, constraints and runner |
| `design/` | class-E design equations and the design point |
| `signoff/` | configurations, locked limits copy and pending list |
| `crossings/` | corner crossings configuration and its runner |
| `tests/` | unit tests and planted faults |
| `doc/` | datasheet, controller description, design review table, design failure notes, crossings record, model records and the script that draws the datasheet curves |

## 6 References

- N. O. Sokal and A. D. Sokal, "Class E, a new class of high-efficiency tuned single-ended switching power amplifiers", IEEE Journal of Solid-State Circuits, June 1975.
- N. O. Sokal, "Class-E RF Power Amplifiers", QEX, January/February 2001, the design equations for finite loaded Q and finite feed inductance.
- M. Acar, A. J. Annema and B. Nauta, "Analytical design equations for class-E power amplifiers", IEEE Transactions on Circuits and Systems I, 2007.
- "Lecture 36: Power Amplifiers", section IV, Class-E PAs.
- "RF Power Amplifiers", tutorial notes, section on high-efficiency PAs.
