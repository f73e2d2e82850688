#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py : production trim procedure and its command benches
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

import measure
import simulator

ROOT = pathlib.Path(__file__).resolve().parent.parent

CARRIER = 403.5e6
PERIOD = 1.0 / CARRIER
CODES = range(8)
SEARCH_SUPPLY = 1.8
SEARCH_TEMPERATURE = 25.0
LOAD_RESISTANCE = 50.0

# search and measurement window
ENABLE_AT = 5e-9
WINDOW_START = 25 * PERIOD
WINDOW_CYCLES = 10
STOP_TIME = 35.5 * PERIOD
MAX_STEP = 5e-12

# vswr bursts: each ends a quarter period later than the one before
BURST_SPACING = 60e-9
BURST_LENGTH = 40e-9
VSWR_STOP = 4 * BURST_SPACING + 5e-9
LOAD_PHASES = {1: 0, 2: 90, 3: 180, 4: 270}

# carrier faults: the carrier stops after this many periods and en falls
# later, or it pauses low and resumes with en high until the run ends
STUCK_CYCLES = 12
STUCK_ENABLE_OFF = 45e-9
PAUSES = (1, 2)
PAUSE_RECOVERY = 20e-9
FAULT_LOADS = {0: "50 ohm", 1: "0 degrees", 2: "90 degrees", 3: "180 degrees", 4: "270 degrees"}

# codes this close to the top in overall efficiency, in points, form the plateau
PLATEAU_POINTS = 0.05

# ring-down after en falls, where the vswr bench judges the snubber gate and
# a stopped-carrier run ends
RING_DOWN = 15e-9

# sleep raised mid-burst with en high, a quarter and three quarters into a period
SLEEP_CYCLE = 16
SLEEP_PHASES = (0.25, 0.75)
SLEEP_STOP = 70e-9

TOP_NETLIST = "cells/ocotillo_pa.spice"
INCLUDES = (
    TOP_NETLIST,
    "network/feed.spice",
    "network/pad.spice",
    "network/tank.spice",
    "network/lmatch.spice",
    "network/loads.spice",
    "benches/pa_bench.spice",
)
LEAF_CELLS = ("pa_buffer", "pa_driver", "pa_switch", "pa_trim", "pa_clamp")
SAVED = ("v(out)", "v(drain)", "v(xpa.gate)", "v(xpa.damp)", "v(en)", "i(vbuf)", "i(vdrv)", "i(vpa)")


class TrimError(RuntimeError):
    """The procedure could not produce a figure."""


# ==============================================================================
# Deck
# ==============================================================================

def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read {what} {path}: {error}") from None


def own_header(process):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TrimError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TrimError(f"the kit's model library is missing: {library}")
    return f".lib {library} {process}\n.param vdd={SEARCH_SUPPLY:g}\n"


def deck_text(process, macro=None):
    """Deck for one sample, from signoff's header and cells when it runs us.

    Outside signoff the leaf cells are the schematics, or macro names one
    extracted netlist of the whole drawn macro, wiring included.
    """
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if bool(header_path) != bool(netlist_path):
        raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    if header_path and macro:
        raise TrimError("an extracted macro is for runs outside signoff, which supplies its own cells")
    includes = INCLUDES
    if header_path:
        header = read_text(header_path, "model header")
        cells = read_text(netlist_path, "cell netlist")
    elif macro:
        header = own_header(process)
        cells = read_text(macro, "extracted macro")
        includes = tuple(path for path in INCLUDES if path != TOP_NETLIST)
    else:
        header = own_header(process)
        cells = "".join(read_text(ROOT / "cells" / f"{cell}.spice", "cell") for cell in LEAF_CELLS)
    needed = ("ocotillo_pa",) if macro else LEAF_CELLS
    for cell in needed:
        if f".subckt {cell} " not in cells.lower():
            raise TrimError(f"the cell netlist has no subcircuit {cell}")

    lines = ["ocotillo_pa trim search", header, cells]
    lines += [f".include {ROOT / path}" for path in includes]

    # search conditions follow the header and override its own
    lines += [f".temp {SEARCH_TEMPERATURE:g}", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# One run
# ==============================================================================

class Bench:
    def __init__(self, sim):
        self.sim = sim

    def run(self, supply, temperature, stop, **parameters):
        for name, value in {"vdd": supply, **parameters}.items():
            self.sim.set_parameter(name, value)
        self.sim.reset()
        self.sim.command(f"option temp={temperature:g}")
        self.sim.command("save " + " ".join(SAVED))
        self.sim.run(f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}")
        record = self.sim.vectors(("time",) + SAVED)
        record["supply"] = supply
        return record


def code_bits(code):
    return {"b0": code & 1, "b1": code >> 1 & 1, "b2": code >> 2 & 1}


def bursts(count=1):
    """en edges: one burst for the trim runs, four for the vswr runs."""
    edges = {}
    for burst in range(4):
        if burst < count:
            start = ENABLE_AT + burst * BURST_SPACING
            stop = start + BURST_LENGTH + burst * PERIOD / 4 if count > 1 else 1.0
        else:
            start, stop = 2.0 + 2 * burst, 3.0 + 2 * burst
        edges[f"on{burst + 1}"] = start
        edges[f"off{burst + 1}"] = stop
    return edges


def figures(record):
    """Every figure of one settled run at the 50 ohm load."""
    time = record["time"]
    supply = record["supply"]
    start, cycles = WINDOW_START, WINDOW_CYCLES
    stop = start + cycles * PERIOD

    output = measure.fundamental_power(time, record["v(out)"], LOAD_RESISTANCE, CARRIER, start, cycles)
    powers = {
        name: measure.supply_power(time, supply + 0.0 * time, record[f"i({source})"], start, cycles, CARRIER)
        for name, source in (("buffer", "vbuf"), ("driver", "vdrv"), ("drain", "vpa"))
    }
    total = sum(powers.values())
    if min(powers.values()) <= 0.0 or total <= 0.0:
        raise TrimError(f"a supply delivers no power: {powers}")

    enable = measure.crossings(time, record["v(en)"], supply / 2, "rise")
    if len(enable) != 1:
        raise TrimError(f"expected one rising en edge, found {len(enable)}")
    settle = measure.settle_time(time, record["v(out)"], CARRIER, enable[0], stop)
    turn_on = measure.turn_on_voltage(time, record["v(drain)"], record["v(xpa.gate)"], supply / 2, start, stop)

    return {
        "pout_dbm": measure.dbm(output),
        "overall_eff_pct": 100.0 * output / total,
        "drain_eff_pct": 100.0 * output / powers["drain"],
        "total_mw": 1e3 * total,
        "drain_mw": 1e3 * powers["drain"],
        "driver_mw": 1e3 * powers["driver"],
        "buffer_mw": 1e3 * powers["buffer"],
        "settle_ns": 1e9 * settle,
        "zvs_ratio": turn_on / supply,
        "turn_on_v": turn_on,
        "h2_suppression_db": measure.second_harmonic_suppression_db(time, record["v(out)"], CARRIER, start, cycles),
        "drain_peak_v": measure.peak(time, record["v(drain)"], start, stop),
        "drain_min_v": -measure.peak(time, -record["v(drain)"], start, stop),
        "damp_settled_max_v": measure.peak(time, record["v(xpa.damp)"], start, stop),
    }


# ==============================================================================
# Search
# ==============================================================================

def best_code(table):
    """Code of highest overall efficiency; a tie goes to the code nearer mid-scale."""
    if sorted(table) != list(CODES):
        raise TrimError(f"the code table holds codes {sorted(table)}, not 0 to 7")
    return max(CODES, key=lambda code: (table[code]["overall_eff_pct"], -abs(code - 3.5)))


def plateau(table):
    """Codes whose overall efficiency lies within PLATEAU_POINTS of the top, in code order."""
    if sorted(table) != list(CODES):
        raise TrimError(f"the code table holds codes {sorted(table)}, not 0 to 7")
    top = max(table[code]["overall_eff_pct"] for code in CODES)
    return [code for code in CODES if table[code]["overall_eff_pct"] >= top - PLATEAU_POINTS]


TABLE_HEADER = "*  code   overall %   drain %   pout dBm   total mW   turn-on V   turn-on/VDD   peak V   min V"


def table_row(code, row):
    return (f"*  {code:4d}   {row['overall_eff_pct']:9.3f}   {row['drain_eff_pct']:7.3f}"
            f"   {row['pout_dbm']:8.3f}   {row['total_mw']:8.3f}   {row['turn_on_v']:9.3f}"
            f"   {row['zvs_ratio']:11.3f}   {row['drain_peak_v']:6.3f}   {row['drain_min_v']:5.2f}")


def search(bench, cext):
    """Eight-code sweep at the search conditions, each row printed as it is measured."""
    print(f"* code search at {SEARCH_SUPPLY:g} V and {SEARCH_TEMPERATURE:g} C", flush=True)
    print(TABLE_HEADER, flush=True)
    table = {}
    for code in CODES:
        record = bench.run(SEARCH_SUPPLY, SEARCH_TEMPERATURE, STOP_TIME, load=0, cycles=1e9, stuck=0,
                           cext=cext, **code_bits(code), **bursts(1))
        table[code] = figures(record)
        print(table_row(code, table[code]), flush=True)
    chosen = best_code(table)
    print(f"* chosen code {chosen}, highest overall efficiency at the search conditions", flush=True)
    print(f"search_vdd_v = {SEARCH_SUPPLY:g}")
    print(f"search_temp_c = {SEARCH_TEMPERATURE:g}")
    return chosen, table


# ==============================================================================
# Benches
# ==============================================================================

def trim_bench(bench, supply, temperature, cext):
    chosen, table = search(bench, cext)

    # Every plateau code is measured at the corner's own supply and temperature.
    # At the search conditions the search's own rows serve.
    at_search = (supply, temperature) == (SEARCH_SUPPLY, SEARCH_TEMPERATURE)
    measured = {}
    for code in plateau(table):
        if at_search:
            measured[code] = table[code]
        else:
            measured[code] = figures(bench.run(supply, temperature, STOP_TIME, load=0, cycles=1e9, stuck=0,
                                               cext=cext, **code_bits(code), **bursts(1)))
    print(f"* plateau within {PLATEAU_POINTS:g} points of the top, turn-on at {supply:g} V and {temperature:g} C")
    print("*  code   overall %   turn-on/VDD")
    for code, row in measured.items():
        print(f"*  {code:4d}   {table[code]['overall_eff_pct']:9.3f}   {row['zvs_ratio']:11.3f}")
    print(f"plateau_codes = {len(measured)}")
    print(f"plateau_zvs_ratio = {max(row['zvs_ratio'] for row in measured.values()):.5g}")

    result = measured[chosen]
    neighbours = [table[code]["overall_eff_pct"] for code in (chosen - 1, chosen + 1) if code in table]
    print(f"* code {chosen} at {supply:g} V and {temperature:g} C")
    print(f"code = {chosen}")
    print(f"neighbour_margin_pct = {table[chosen]['overall_eff_pct'] - max(neighbours):.4f}")
    for name in ("pout_dbm", "overall_eff_pct", "drain_eff_pct", "total_mw", "drain_mw", "driver_mw",
                 "buffer_mw", "settle_ns", "zvs_ratio", "damp_settled_max_v", "h2_suppression_db", "drain_peak_v",
                 "drain_min_v"):
        print(f"{name} = {result[name]:.5g}")


def ring_down_windows(edges, count):
    """(start, stop) of the ring-down after each burst's en falls."""
    return [(edges[f"off{burst}"], edges[f"off{burst}"] + RING_DOWN) for burst in range(1, count + 1)]


def vswr_bench(bench, supply, temperature, cext):
    chosen, _ = search(bench, cext)
    print(f"code = {chosen}")

    # settled peak at 50 ohm, the peak factor without load mismatch or edges
    record = bench.run(supply, temperature, STOP_TIME, load=0, cycles=1e9, stuck=0, cext=cext,
                       **code_bits(chosen), **bursts(1))
    print(f"steady_peak_50_v = {figures(record)['drain_peak_v']:.5g}")

    peaks, highs, lows = {}, [], []
    edges = bursts(4)
    for load, phase in LOAD_PHASES.items():
        record = bench.run(supply, temperature, VSWR_STOP, load=load, cycles=1e9, stuck=0, cext=cext,
                           **code_bits(chosen), **edges)
        peaks[phase] = measure.peak(record["time"], record["v(drain)"], 0.0, VSWR_STOP)
        for start, stop in ring_down_windows(edges, 4):
            highs.append(measure.peak(record["time"], record["v(xpa.damp)"], start, stop))
            lows.append(-measure.peak(record["time"], -record["v(xpa.damp)"], start, stop))
        print(f"* load phase {phase:3d} degrees: drain peak {peaks[phase]:.3f} V, "
              f"snubber gate {min(lows[-4:]):.3f} to {max(highs[-4:]):.4f} V after the bursts")
    print(f"drain_peak_v = {max(peaks.values()):.5g}")
    print(f"damp_max_v = {max(highs):.5g}")
    print(f"damp_min_v = {min(lows):.5g}")


def fault_cases():
    """Figure name, label, stop time, en edges and carrier parameters of each fault.

    A paused run ends PAUSE_RECOVERY after the carrier resumes, which covers
    the envelope's overshoot as the burst restarts. Its stop is rounded up to
    a whole nanosecond, so that the tran command's printed stop time is exact.
    """
    stopped = bursts(1)
    stopped["off1"] = STUCK_ENABLE_OFF
    stop = STUCK_ENABLE_OFF + RING_DOWN
    cases = [
        ("stuck_high_peak_v", "carrier stuck high", stop, stopped, {"stuck": 1, "pause": 0}),
        ("stuck_low_peak_v", "carrier stuck low", stop, stopped, {"stuck": 0, "pause": 0}),
    ]
    for pause, name, label in zip(PAUSES, ("pause_one_peak_v", "pause_two_peak_v"), ("one period", "two periods")):
        resume = (STUCK_CYCLES + pause) * PERIOD
        stop = math.ceil((resume + PAUSE_RECOVERY) * 1e9) / 1e9
        cases.append((name, f"carrier paused {label}", stop, bursts(1), {"stuck": 0, "pause": pause}))
    return tuple(cases)


def worst_peaks(peaks, names, loads):
    """Highest drain peak of each case over every load, from {(name, load): peak}."""
    expected = {(name, load) for name in names for load in loads}
    if set(peaks) != expected:
        missing = sorted(expected - set(peaks))
        extra = sorted(set(peaks) - expected, key=str)
        raise TrimError(f"fault runs do not cover every case and load: missing {missing}, extra {extra}")
    worst = {}
    for (name, load), value in peaks.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"drain peak of {name} at load {load} is not a number: {value!r}")
        worst[name] = max(worst.get(name, -math.inf), float(value))
    return {name: worst[name] for name in names}


def faults_bench(bench, supply, temperature, cext):
    chosen, _ = search(bench, cext)
    print(f"code = {chosen}")

    cases = fault_cases()
    peaks = {}
    for name, label, stop, edges, carrier in cases:
        for load, where in FAULT_LOADS.items():
            record = bench.run(supply, temperature, stop, load=load, cycles=STUCK_CYCLES, cext=cext,
                               **carrier, **code_bits(chosen), **edges)
            peaks[name, load] = measure.peak(record["time"], record["v(drain)"], 0.0, stop)
            print(f"* load {where:>11}, {label}: drain peak {peaks[name, load]:.3f} V", flush=True)

    for name, value in worst_peaks(peaks, [case[0] for case in cases], tuple(FAULT_LOADS)).items():
        print(f"{name} = {value:.5g}")


def midburst_bench(bench, supply, temperature, cext):
    chosen, _ = search(bench, cext)
    print(f"code = {chosen}")
    peaks = []
    for load, phase in LOAD_PHASES.items():
        for fraction in SLEEP_PHASES:
            rise = (SLEEP_CYCLE + fraction) * PERIOD
            record = bench.run(supply, temperature, SLEEP_STOP, load=load, cycles=1e9, stuck=0, cext=cext,
                               sleep_at=rise, **code_bits(chosen), **bursts(1))
            peaks.append(measure.peak(record["time"], record["v(drain)"], 0.0, SLEEP_STOP))
            print(f"* load phase {phase:3d} degrees, sleep at {rise * 1e9:.2f} ns: drain peak {peaks[-1]:.3f} V")
    print(f"drain_peak_v = {max(peaks):.5g}")


# ==============================================================================
# Main
# ==============================================================================

BENCHES = {"trim": trim_bench, "vswr": vswr_bench, "midburst": midburst_bench, "faults": faults_bench}


def corner_conditions(arguments):
    if "SIGNOFF_VDD" in os.environ or "SIGNOFF_TEMP" in os.environ:
        try:
            return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise TrimError(f"SIGNOFF_VDD and SIGNOFF_TEMP must both be numbers: {error}") from None
    return arguments.vdd, arguments.temp


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim of the Ocotillo PA shunt capacitance.")
    parser.add_argument("--bench", choices=tuple(BENCHES), default="trim")
    parser.add_argument("--process", default="tt", help="kit corner when run outside signoff")
    parser.add_argument("--vdd", type=float, default=SEARCH_SUPPLY, help="measurement supply outside signoff")
    parser.add_argument("--temp", type=float, default=SEARCH_TEMPERATURE, help="measurement temperature outside signoff")
    parser.add_argument("--cext-ff", type=float, default=100.0, help="external drain capacitance, fF")
    parser.add_argument("--macro", help="extracted netlist of the drawn macro, in place of the schematic cells")
    parser.add_argument("--log", help="ngspice log file")
    arguments = parser.parse_args(argv)

    try:
        supply, temperature = corner_conditions(arguments)
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim"))
        work.mkdir(parents=True, exist_ok=True)
        deck = work / f"{arguments.bench}.sp"
        deck.write_text(deck_text(arguments.process, arguments.macro))
        log = arguments.log or work / f"{arguments.bench}.ngspice.log"
        with simulator.Simulator(log_path=log) as sim:
            sim.load(deck)
            BENCHES[arguments.bench](Bench(sim), supply, temperature, arguments.cext_ff * 1e-15)
    except (TrimError, simulator.SimulationError, measure.MeasurementError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
