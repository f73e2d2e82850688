#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py : long records on the Verilog-A model
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import functools
import hashlib
import io
import json
import multiprocessing
import pathlib
import re
import subprocess
import sys
import time
import traceback
from concurrent import futures

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench
import fit
import measure
import record_figures as figures
import simulator
import trim

CORNERS       = ("tt", "ss_1v62_m20c", "ff_1v98_85c")
MODEL_RUN     = pathlib.Path("build/records/model")
MODEL_COMMAND = ("signoff sim signoff/ocotillo_pa.toml model --corner tt,ss_1v62_m20c,ff_1v98_85c "
                 "--out build/records/model -j 3")
WORK          = ROOT / "build" / "records" / "work"
RECORDS       = ROOT / "doc" / "records"
DOCUMENT      = ROOT / "doc" / "records.rst"
JOBS          = 3
PAD_NOMINAL   = 100e-15        # the model bench's own external drain capacitance

# limits held to every row
POUT_MIN_DBM     = 3.0
DRAIN_PEAK_MAX_V = 9.5
TURN_ON_MAX_VDD  = 0.15        # at the chosen code only
AGREEMENT_MAX_DB = 0.5         # model against transistors, from the parameter run

# settled window, in carrier periods from time zero, as the trim bench takes it
WINDOW_PERIODS = trim.WINDOW_START / trim.PERIOD
STOP_PERIODS   = trim.STOP_TIME / trim.PERIOD

# load phase
VSWRS         = (2.0, 3.0)
PHASE_COUNT   = 24
DETACHED_LOAD = 9              # no bench load: each Rs in model_deck goes to 1 Gohm

# FSK burst
BIT_RATE         = 100e3
DEVIATION        = 50e3
BURST_BITS       = 20
BURST_RING_DOWN  = 200e-9
SPECTRUM_SAMPLES = 64          # points per carrier period
SPECTRUM_PADDING = 2
RBW              = 10e3
SPAN             = (400e6, 407e6)
CHANNEL_WIDTH    = 300e3
BAND             = (402e6, 405e6)
EMISSION_DROP_DB = 20.0
TAIL_FLOOR_DB    = -200.0      # ngspice's own resolution lies below
SNUBBER_MIM      = 3.7e-12     # XCS1 and XCS2 of cells/pa_switch.spice
SNUBBER_R        = 460.0       # XRS of cells/pa_switch.spice

# band
BAND_FREQUENCIES = tuple(402e6 + 0.25e6 * step for step in range(13))

# network tolerances
PARTS = (
    ("feed inductor",           "network/feed.spice",   "L1"),
    ("tank inductor",           "network/tank.spice",   "L2"),
    ("tank capacitor",          "network/tank.spice",   "C2"),
    ("L-match shunt capacitor", "network/lmatch.spice", "CM"),
    ("L-match series inductor", "network/lmatch.spice", "LM"),
)
CHANGES_PCT  = (-10, -5, 5, 10)
PAD_EXTREMES = (80e-15, 120e-15)

SETTLED = ("v(out)", "v(drain)", "v(gate)", "i(vpa)")


class RecordError(RuntimeError):
    """A record could not be made."""


def shown(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# ==============================================================================
# Model parameter run
# ==============================================================================

def corner_run(corner):
    """Model card, JSON figures and provenance of one corner of the parameter run."""
    folder = ROOT / MODEL_RUN / "spec" / "model" / corner
    card, data = folder / "pa_model.lib", folder / "pa_model.json"
    for path in (card, data):
        if not path.is_file():
            raise RecordError(f"{shown(path)} is missing, so the model at {corner} has no "
                              f"parameters; run `{MODEL_COMMAND}` first (make records-model)")
    try:
        record = json.loads(data.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{shown(data)} is not JSON: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise RecordError(f"{shown(data)} is not the parameter set of corner {corner}")
    try:
        supply, temperature = float(record["supply_v"]), float(record["temperature_c"])
        code = int(record["code"])
        gate, switch = dict(record["gate"]), dict(record["switch"])
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{shown(data)} lacks a field: {error}") from None
    if code not in trim.CODES or not 0.5 < supply < 5.0:
        raise RecordError(f"{shown(data)} holds code {code} and supply {supply} V")
    figure = agreement(corner)
    if figure is None:
        raise RecordError(f"{shown(ROOT / MODEL_RUN / 'spec' / 'values.csv')} holds no model_agreement figure at "
                          f"{corner}, so the parameter run did not finish there")
    written = datetime.datetime.fromtimestamp(card.stat().st_mtime, datetime.timezone.utc)
    return {
        "corner": corner,
        "card": str(card),
        "supply": supply,
        "temperature": temperature,
        "code": code,
        "gate": gate,
        "switch": switch,
        "digest": hashlib.sha256(card.read_bytes()).hexdigest()[:12],
        "written": written.strftime("%Y-%m-%d %H:%M UTC"),
        "agreement": figure,
    }


def agreement(corner):
    """The model_agreement figure of the parameter run at corner, in dB, or None."""
    path = ROOT / MODEL_RUN / "spec" / "values.csv"
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "model_agreement" and row.get("where") == corner:
                return float(row["value"])
    return None


def provenance(runs):
    lines = [f"Verilog-A model (model/pa_switch_va.va, model/pa_trim_va.va) parameterised from the extracted "
             f"blocks by: {MODEL_COMMAND}"]
    for run in runs.values():
        figure = f"{run['agreement']:.4g} dB"
        lines.append(f"{run['corner']}: {shown(run['card'])}, sha256 {run['digest']}, "
                     f"written {run['written']}, {run['supply']:g} V, {run['temperature']:g} C, "
                     f"chosen code {run['code']}, model agreement {figure}")
    return lines


@functools.lru_cache(maxsize=None)
def commit():
    """The checkout as the run found it; taken once, before any record is written."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


# ==============================================================================
# Decks
# ==============================================================================

def base_deck(run, cext=PAD_NOMINAL, gate_source=None):
    return bench.model_deck(run["card"], run["gate"], run["supply"], run["temperature"], cext, gate_source)


def append_lines(deck, lines):
    body = deck.rstrip("\n").split("\n")
    if body[-1].strip().lower() != ".end":
        raise RecordError("the model deck does not end with .end")
    return "\n".join(body[:-1] + list(lines) + [".end"]) + "\n"


def replace_include(deck, original, replacement):
    line = f".include {ROOT / original}"
    if deck.split("\n").count(line) != 1:
        raise RecordError(f"the model deck does not include {original} exactly once")
    return deck.replace(line + "\n", f".include {replacement}\n")


def load_lines(vswr, phase):
    resistance, kind, value = figures.load_parts(figures.load_impedance(vswr, phase), trim.CARRIER)
    lines = [f"* load under test, {vswr:g}:1 at {phase:g} degrees, exact at the carrier",
             "Vload   out     ol       0"]
    if kind == "L":
        lines += [f"Rload   ol      lx       {resistance:.6g}", f"Lload   lx      0        {value:.6g}"]
    elif kind == "C":
        lines += [f"Rload   ol      lx       {resistance:.6g}", f"Cload   lx      0        {value:.6g}"]
    else:
        lines += [f"Rload   ol      0        {resistance:.6g}"]
    return lines


def scaled_part(path, element, factor):
    """Text of a network file with one element's value scaled, and its old and new values."""
    text = (ROOT / path).read_text()
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == element]
    if len(found) != 1:
        raise RecordError(f"{path} holds {len(found)} elements named {element}, not one")
    fields = lines[found[0]].split()
    if len(fields) < 4:
        raise RecordError(f"{path}: {element} has no value")
    nominal = figures.spice_value(fields[3])
    value = nominal * factor
    position = lines[found[0]].index(fields[3], len(fields[0]) + len(fields[1]) + len(fields[2]))
    line = lines[found[0]]
    lines[found[0]] = line[:position] + f"{value:.6g}" + line[position + len(fields[3]):]
    return "\n".join(lines), nominal, value


def switch_widths():
    """Widths of the switch and the snubber NMOS in cells/pa_switch.spice, in um."""
    text = (ROOT / "cells" / "pa_switch.spice").read_text()
    widths = {}
    for name in ("XMSW", "XMD"):
        match = re.search(rf"^{name}\s.*?\bw=([0-9.]+)", text, re.MULTILINE)
        if not match:
            raise RecordError(f"cells/pa_switch.spice has no {name} with a width")
        widths[name] = float(match.group(1))
    return widths["XMSW"], widths["XMD"]


def snubber_card(switch):
    """The switch card scaled to the snubber NMOS, less the charge the switch card already holds.

    The switch was characterised with its snubber off, so its drain charge
    carries the snubber's junction and overlap as seen through the MIM. The
    copy keeps only the channel, its channel charge and the body diode.
    """
    main, snubber = switch_widths()
    scale = snubber / main
    values = {key: switch[key] for key in bench.SWITCH_CARD}
    for key in ("kp", "cch", "isat"):
        values[key] *= scale
    values["rd"] /= scale
    for key in ("cgd", "clin", "cj0"):
        values[key] = 0.0
    lines = [".model pa_snubber_model pa_switch_va"] + [f"+ {key:<8} = {value:.6g}" for key, value in values.items()]
    return lines, scale


# ==============================================================================
# FSK gate
# ==============================================================================

def fsk_gate(gate, bits, deviation, stop_margin):
    """Gate file rows following the FSK carrier phase, and the burst's edge times.

    The measured gate period is laid on the carrier phase, so each point of
    period k sits where the phase has advanced by k plus its share of a period.
    """
    points, delay = fit.gate_pwl(gate, trim.PERIOD)
    shares = np.array([moment for moment, _ in points[:-1]]) / trim.PERIOD
    levels = np.array([level for _, level in points[:-1]])
    low = points[-1][1]
    bit_time = 1.0 / BIT_RATE
    cycles = figures.burst_cycles(bits, bit_time, trim.CARRIER, deviation)

    phases = (np.arange(cycles)[:, None] + shares[None, :]).ravel()
    phases = np.append(phases, float(cycles))
    times = delay + figures.fsk_phase_times(bits, bit_time, trim.CARRIER, deviation, phases)
    values = np.append(np.tile(levels, cycles), low)

    # last fall at mid-swing, where the drive stops
    middle = 0.5 * (gate["low"] + gate["high"])
    falling = [index for index in range(1, len(levels)) if levels[index - 1] >= middle > levels[index]]
    if len(falling) != 1:
        raise RecordError("the gate period has no single falling edge")
    index = falling[0]
    fraction = (levels[index - 1] - middle) / (levels[index - 1] - levels[index])
    share = shares[index - 1] + fraction * (shares[index] - shares[index - 1])
    last_fall = delay + float(figures.fsk_phase_times(bits, bit_time, trim.CARRIER, deviation,
                                                      [cycles - 1 + share])[0])
    end = float(times[-1])
    stop = end + stop_margin
    rows = np.column_stack((np.concatenate(([0.0], times, [stop + 1e-9])),
                            np.concatenate(([low], values, [low]))))
    if np.any(np.diff(rows[:, 0]) <= 0.0):
        raise RecordError("the FSK gate times do not rise")
    return rows, {"start": delay, "last_fall": last_fall, "end": end, "stop": stop, "cycles": cycles}


def burst_deck(run, gate_file, edges):
    """Model deck with the gate from a file, and the snubber with its own gate."""
    deck = base_deck(run, gate_source=[
        "* switch gate on the FSK carrier phase, from a file",
        "Agate   %v([g_src])  gate_file",
        f".model gate_file filesource (file=\"{gate_file}\" amploffset=[0] amplscale=[1] timeoffset=0",
        "+ timescale=1 timerelative=false amplstep=false)",
    ])
    card, _ = snubber_card(run["switch"])
    fall = run["gate"]["fall"] / 0.8
    rise = run["gate"]["rise"] / 0.8
    supply = run["supply"]
    damp = (f"0 {supply:g} {edges['start'] - fall:.9g} {supply:g} {edges['start']:.9g} 0 "
            f"{edges['last_fall']:.9g} 0 {edges['last_fall'] + rise:.9g} {supply:g}")
    return append_lines(deck, [
        "",
        "* snubber, the complement of the drive on its gate",
        f"Csnub   drain   sn1      {SNUBBER_MIM:g}",
        f"Rsnub   sn1     sn2      {SNUBBER_R:g}",
        f"Vdamp   dm_src  0        pwl({damp})",
        "Rdamp   dm_src  damp     1",
        "Nsnub   sn2     damp     0        pa_snubber_model",
        *card,
    ])


# ==============================================================================
# One simulation
# ==============================================================================

def simulate(folder, name, deck, parameters, stop, saved):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with simulator.Simulator(log_path=folder / f"{name}.log") as sim:
        for library in sorted((WORK / "osdi").glob("*.osdi")):
            sim.command(f"osdi {library}")
        bench.load_model(sim, path)
        for key, value in parameters.items():
            sim.set_parameter(key, value)
        sim.reset()
        sim.command("save " + " ".join(saved))
        sim.run(f"tran {trim.MAX_STEP:g} {stop:.9g} 0 {trim.MAX_STEP:g}")
        return sim.vectors(("time",) + tuple(saved))


def settled_figures(record, supply, frequency):
    """Figures of a 50 ohm run over the trim bench's window, scaled to frequency."""
    time_, start = record["time"], WINDOW_PERIODS / frequency
    cycles = trim.WINDOW_CYCLES
    stop = start + cycles / frequency
    output = measure.fundamental_power(time_, record["v(out)"], trim.LOAD_RESISTANCE, frequency, start, cycles)
    drain = measure.supply_power(time_, supply + 0.0 * time_, record["i(vpa)"], start, cycles, frequency)
    if drain <= 0.0:
        raise measure.MeasurementError(f"the drain supply delivers {drain:.4g} W")
    turn_on = measure.turn_on_voltage(time_, record["v(drain)"], record["v(gate)"], supply / 2, start, stop)
    return {
        "pout_dbm": measure.dbm(output),
        "drain_eff_pct": 100.0 * output / drain,
        "drain_peak_v": measure.peak(time_, record["v(drain)"], start, stop),
        "turn_on_v": turn_on,
        "turn_on_vdd": turn_on / supply,
    }


# ==============================================================================
# Points
# ==============================================================================

def code_point(task):
    run = task["run"]
    record = simulate(WORK / "code", f"{run['corner']}_code{task['code']}", base_deck(run),
                      {"code": task["code"], "load": 0}, trim.STOP_TIME, SETTLED)
    return settled_figures(record, run["supply"], trim.CARRIER)


def load_point(task):
    run, vswr, phase = task["run"], task["vswr"], task["phase"]
    deck = append_lines(base_deck(run), load_lines(vswr, phase))
    record = simulate(WORK / "load", f"{run['corner']}_vswr{vswr:g}_{phase:03d}", deck,
                      {"code": run["code"], "load": DETACHED_LOAD}, trim.STOP_TIME,
                      ("v(out)", "v(drain)", "i(vload)"))
    time_ = record["time"]
    stop = trim.WINDOW_START + trim.WINDOW_CYCLES * trim.PERIOD
    power = figures.load_power(time_, record["v(out)"], record["i(vload)"], trim.CARRIER, trim.WINDOW_START,
                               trim.WINDOW_CYCLES)
    impedance = figures.load_impedance(vswr, phase)
    return {
        "pout_dbm": measure.dbm(power),
        "drain_peak_v": measure.peak(time_, record["v(drain)"], 0.0, trim.STOP_TIME),
        "drain_peak_settled_v": measure.peak(time_, record["v(drain)"], trim.WINDOW_START, stop),
        "load_r_ohm": impedance.real,
        "load_x_ohm": impedance.imag,
    }


def band_point(task):
    run, frequency = task["run"], task["frequency"]
    deck = base_deck(run, gate_source=bench.gate_lines(run["gate"], 1.0 / frequency))
    record = simulate(WORK / "band", f"{run['corner']}_{frequency / 1e6:.2f}MHz", deck,
                      {"code": run["code"], "load": 0}, STOP_PERIODS / frequency, SETTLED)
    return settled_figures(record, run["supply"], frequency)


def network_point(task):
    run = task["run"]
    if task["part"] == "pad capacitance":
        deck = base_deck(run, cext=task["value"])
    elif task["part"] == "nominal":
        deck = base_deck(run)
    else:
        _, path, element = next(part for part in PARTS if part[0] == task["part"])
        text, _, _ = scaled_part(path, element, 1.0 + task["change_pct"] / 100.0)
        copy = WORK / "network" / f"{element.lower()}_{task['change_pct']:+d}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(text)
        deck = replace_include(base_deck(run), path, copy)
    record = simulate(WORK / "network", task["name"], deck, {"code": run["code"], "load": 0}, trim.STOP_TIME,
                      SETTLED)
    return settled_figures(record, run["supply"], trim.CARRIER)


def spectrum_point(task):
    run, bits = task["run"], figures.prbs9(task["bits"])
    folder = WORK / "spectrum"
    folder.mkdir(parents=True, exist_ok=True)
    result = {"bits": "".join(str(bit) for bit in bits)}

    # the burst deck at a fixed carrier against the model deck's own PWL gate
    rows, edges = fsk_gate(run["gate"], [1], 0.0, BURST_RING_DOWN)
    gate_file = folder / "gate_fixed.txt"
    np.savetxt(gate_file, rows, fmt="%.12g")
    record = simulate(folder, "fixed_file", burst_deck(run, gate_file, edges), {"code": run["code"], "load": 0},
                      trim.STOP_TIME, SETTLED)
    result["fixed_file_pout_dbm"] = settled_figures(record, run["supply"], trim.CARRIER)["pout_dbm"]
    record = simulate(folder, "fixed_pwl", base_deck(run), {"code": run["code"], "load": 0}, trim.STOP_TIME,
                      SETTLED)
    result["fixed_pwl_pout_dbm"] = settled_figures(record, run["supply"], trim.CARRIER)["pout_dbm"]

    # the burst
    rows, edges = fsk_gate(run["gate"], bits, DEVIATION, BURST_RING_DOWN)
    gate_file = folder / "gate_fsk.txt"
    np.savetxt(gate_file, rows, fmt="%.12g")
    started = time.monotonic()
    record = simulate(folder, "burst", burst_deck(run, gate_file, edges), {"code": run["code"], "load": 0},
                      edges["stop"], ("v(out)", "v(drain)"))
    result["simulation_s"] = time.monotonic() - started
    time_ = record["time"]
    end = float(time_[-1])
    result["drain_peak_v"] = measure.peak(time_, record["v(drain)"], 0.0, end)
    result["drain_peak_after_disable_v"] = measure.peak(time_, record["v(drain)"], edges["last_fall"], end)

    # output at rest at both ends, so the record needs no taper
    step = trim.PERIOD / SPECTRUM_SAMPLES
    grid = np.arange(int(end / step)) * step
    output = np.interp(grid, time_, record["v(out)"])
    del record, time_
    middle = 0.5 * (edges["start"] + edges["end"])
    burst_level = measure.harmonic_amplitude(grid, output, trim.CARRIER, 1, middle, trim.WINDOW_CYCLES)
    tail = grid[-1] - trim.WINDOW_CYCLES * trim.PERIOD - step / 2
    residual = measure.harmonic_amplitude(grid, output, trim.CARRIER, 1, tail, trim.WINDOW_CYCLES) / burst_level
    result["tail_db"] = max(20.0 * np.log10(max(residual, 1e-30)), TAIL_FLOOR_DB)

    # A record shorter than 1/RBW cannot resolve RBW, so the filter widens to the resolution.
    rbw = max(RBW, 1.0 / edges["stop"])
    padding = max(SPECTRUM_PADDING, int(np.ceil(2.0 / (rbw * edges["stop"]))))
    frequencies, powers = figures.power_spectrum(output, step, trim.LOAD_RESISTANCE, padding)
    del output, grid
    centres, levels = figures.rbw_levels(frequencies, powers, rbw, *SPAN)
    channel = figures.band_power(frequencies, powers, trim.CARRIER - CHANNEL_WIDTH / 2,
                                 trim.CARRIER + CHANNEL_WIDTH / 2)
    low, high = figures.bandwidth(centres, levels, EMISSION_DROP_DB)
    outside_frequency, outside_level = figures.highest_outside(centres, levels, *BAND, rbw)
    result.update({
        "record_us": 1e6 * edges["stop"],
        "burst_us": 1e6 * (edges["end"] - edges["start"]),
        "cycles": edges["cycles"],
        "bin_khz": 1e-3 * (frequencies[1] - frequencies[0]),
        "rbw_khz": 1e-3 * rbw,
        "total_dbm": measure.dbm(float(np.sum(powers))),
        "channel_dbm": measure.dbm(channel),
        "peak_level_dbm": float(np.max(levels)),
        "peak_level_mhz": float(centres[np.argmax(levels)]) / 1e6,
        "outside_level_dbm": outside_level,
        "outside_mhz": outside_frequency / 1e6,
        "bandwidth_low_mhz": low / 1e6,
        "bandwidth_high_mhz": high / 1e6,
        "bandwidth_khz": (high - low) / 1e3,
        "spectrum": (centres, levels),
    })
    return result


POINTS = {"code": code_point, "load": load_point, "band": band_point, "network": network_point,
          "spectrum": spectrum_point}


def run_point(task):
    started = time.monotonic()
    try:
        result = POINTS[task["kind"]](task)
    except Exception:
        return task, None, traceback.format_exc(limit=4)
    return task, result, time.monotonic() - started


# ==============================================================================
# Tasks
# ==============================================================================

def phases():
    return [round(360 * step / PHASE_COUNT) for step in range(PHASE_COUNT)]


def network_tasks(run):
    tasks = [{"part": "nominal", "change_pct": 0, "value": PAD_NOMINAL, "name": "nominal"}]
    for part, path, element in PARTS:
        _, nominal, _ = scaled_part(path, element, 1.0)
        for change in CHANGES_PCT:
            tasks.append({"part": part, "change_pct": change, "value": nominal * (1.0 + change / 100.0),
                          "name": f"{element.lower()}_{change:+d}"})
    for value in PAD_EXTREMES:
        tasks.append({"part": "pad capacitance", "change_pct": round(100 * (value / PAD_NOMINAL - 1.0)),
                      "value": value, "name": f"pad_{value * 1e15:.0f}f"})
    return [{"kind": "network", "run": run, **task} for task in tasks]


def record_tasks(record, runs, bits):
    if record == "code":
        return [{"kind": "code", "run": runs[corner], "code": code} for corner in CORNERS for code in trim.CODES]
    if record == "load":
        return [{"kind": "load", "run": runs[corner], "vswr": vswr, "phase": phase}
                for corner in CORNERS for vswr in VSWRS for phase in phases()]
    if record == "band":
        return [{"kind": "band", "run": runs[corner], "frequency": frequency}
                for corner in CORNERS for frequency in BAND_FREQUENCIES]
    if record == "network":
        return network_tasks(runs["tt"])
    return [{"kind": "spectrum", "run": runs["tt"], "bits": bits}]


def execute(tasks, jobs):
    """Every task on at most jobs processes, each task in a fresh process with its own ngspice."""
    results, failures, finished = [], [], {}
    started = time.monotonic()
    context = multiprocessing.get_context("spawn")
    with futures.ProcessPoolExecutor(jobs, mp_context=context, max_tasks_per_child=1) as pool:
        pending = {pool.submit(run_point, task): task for task in tasks}
        for done in futures.as_completed(pending):
            task = pending[done]
            finished[task["kind"]] = time.monotonic() - started
            try:
                _, result, detail = done.result()
            except futures.process.BrokenProcessPool as error:
                result, detail = None, f"the process running it died: {error}"
            if result is None:
                failures.append((task, detail))
                print(f"FAILED {describe(task)}:\n{detail}", file=sys.stderr, flush=True)
            else:
                results.append((task, result, detail))
                if task["kind"] == "spectrum":
                    print(f"* burst simulated in {result['simulation_s'] / 60:.1f} min", flush=True)
    return results, failures, finished


def describe(task):
    where = task["run"]["corner"]
    details = {key: value for key, value in task.items() if key not in ("kind", "run")}
    return f"{task['kind']} at {where} " + ", ".join(f"{key} {value}" for key, value in details.items())


# ==============================================================================
# Rows and limits
# ==============================================================================

def misses(row, judge_turn_on=False):
    found = []
    if row["pout_dbm"] < POUT_MIN_DBM:
        found.append(f"pout below +{POUT_MIN_DBM:g} dBm")
    if row["drain_peak_v"] > DRAIN_PEAK_MAX_V:
        found.append(f"drain peak above {DRAIN_PEAK_MAX_V:g} V")
    if judge_turn_on and row["turn_on_vdd"] > TURN_ON_MAX_VDD:
        found.append(f"turn-on above {TURN_ON_MAX_VDD:g} VDD")
    return "; ".join(found)


def code_rows(results, runs):
    rows = []
    for task, result, _ in results:
        run = task["run"]
        chosen = task["code"] == run["code"]
        rows.append({"corner": run["corner"], "supply_v": run["supply"], "temperature_c": run["temperature"],
                     "code": task["code"], "chosen": "yes" if chosen else "no", **result,
                     "misses": misses(result, judge_turn_on=chosen)})
    order = {corner: index for index, corner in enumerate(CORNERS)}
    return sorted(rows, key=lambda row: (order[row["corner"]], row["code"]))


def load_rows(results):
    rows = []
    for task, result, _ in results:
        run = task["run"]
        rows.append({"corner": run["corner"], "vswr": task["vswr"], "phase_deg": task["phase"], **result,
                     "code": run["code"], "misses": misses(result)})
    order = {corner: index for index, corner in enumerate(CORNERS)}
    return sorted(rows, key=lambda row: (order[row["corner"]], row["vswr"], row["phase_deg"]))


def band_rows(results):
    rows = []
    for task, result, _ in results:
        run = task["run"]
        rows.append({"corner": run["corner"], "freq_mhz": task["frequency"] / 1e6, "pout_dbm": result["pout_dbm"],
                     "drain_eff_pct": result["drain_eff_pct"], "drain_peak_v": result["drain_peak_v"],
                     "code": run["code"], "misses": misses(result)})
    order = {corner: index for index, corner in enumerate(CORNERS)}
    return sorted(rows, key=lambda row: (order[row["corner"]], row["freq_mhz"]))


def network_rows(results):
    nominal = next(result for task, result, _ in results if task["part"] == "nominal")
    rows = []
    units = {part: "H" if element.startswith("L") else "F" for part, _, element in PARTS}
    units.update({"pad capacitance": "F", "nominal": ""})
    for task, result, _ in results:
        unit = units[task["part"]]
        rows.append({"part": task["part"], "change_pct": task["change_pct"],
                     "value": "" if task["part"] == "nominal" else task["value"], "unit": unit, **result,
                     "delta_pout_db": result["pout_dbm"] - nominal["pout_dbm"],
                     "misses": misses(result, judge_turn_on=True)})
    order = ["nominal"] + [part for part, _, _ in PARTS] + ["pad capacitance"]
    return sorted(rows, key=lambda row: (order.index(row["part"]), row["change_pct"]))


SPECTRUM_FIGURES = (
    ("bits",                       "",      "PRBS9 bits sent, first bit first"),
    ("cycles",                     "",      "carrier cycles in the burst"),
    ("burst_us",                   "us",    "first gate rise to the end of the last gate period"),
    ("record_us",                  "us",    "record, from rest to rest"),
    ("bin_khz",                    "kHz",   "DFT bin spacing after padding"),
    ("rbw_khz",                    "kHz",   "resolution bandwidth, a rectangular filter"),
    ("total_dbm",                  "dBm",   "mean power over the record"),
    ("channel_dbm",                "dBm",   "mean power in the 300 kHz channel centred on 403.5 MHz"),
    ("peak_level_dbm",             "dBm",   "highest level in the resolution bandwidth"),
    ("peak_level_mhz",             "MHz",   "frequency of the highest level"),
    ("outside_level_dbm",          "dBm",   "highest level with its filter wholly outside 402 to 405 MHz"),
    ("outside_mhz",                "MHz",   "frequency of that level"),
    ("bandwidth_low_mhz",          "MHz",   "lower 20 dB point"),
    ("bandwidth_high_mhz",         "MHz",   "upper 20 dB point"),
    ("bandwidth_khz",              "kHz",   "20 dB bandwidth"),
    ("drain_peak_v",               "V",     "drain peak over the record, enable and disable edges included"),
    ("drain_peak_after_disable_v", "V",     "drain peak from the last gate fall to the end of the record"),
    ("tail_db",                    "dB",    "output at the end of the record against the middle of the burst, "
                                            "floored at -200 dB"),
    ("fixed_file_pout_dbm",        "dBm",   "burst deck at a fixed carrier, trim bench window"),
    ("fixed_pwl_pout_dbm",         "dBm",   "model bench deck, trim bench window"),
    ("simulation_s",               "s",     "burst transient, one ngspice on one core"),
)


# ==============================================================================
# Files
# ==============================================================================

def number(value):
    if isinstance(value, (float, np.floating)):
        return f"{value:.6g}"
    return value


def write_csv(name, target, runs, notes, columns, rows):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / name
    header = [f"{path.relative_to(ROOT)} written by model/records.py {target} (make records-{target}), "
              f"checkout {commit()}"]
    header += provenance(runs) + list(notes)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: number(row[column]) for column in columns})
    print(f"wrote {path.relative_to(ROOT)}, {len(rows)} rows", flush=True)


def read_csv(name):
    """The '#' lines and the rows of a record, or (None, None) when it has not been written."""
    path = RECORDS / name
    if not path.is_file():
        return None, None
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(io.StringIO("\n".join(line for line in lines if not line.startswith("#")))))
    if not rows:
        raise RecordError(f"{shown(path)} holds no rows")
    return notes, rows


WINDOW_NOTE = (f"settled window: periods {WINDOW_PERIODS:g} to {WINDOW_PERIODS + trim.WINDOW_CYCLES:g} of the "
               f"carrier from time zero, as in the trim bench; the gate starts at rest with the model bench's "
               f"measured first edge")
LIMITS_NOTE = (f"misses: pout below +{POUT_MIN_DBM:g} dBm, drain peak above {DRAIN_PEAK_MAX_V:g} V, and at the "
               f"chosen code turn-on above {TURN_ON_MAX_VDD:g} VDD")


def write_record(record, results, runs, bits):
    if record == "code":
        write_csv("code_sweep.csv", "code", runs, [
            "eight codes at 50 ohm at each corner's supply and temperature",
            WINDOW_NOTE, "pout is the fundamental of v(out) over 50 ohm; drain efficiency is pout over the drain "
            "supply power; turn-on is the largest drain voltage magnitude at a rising gate edge", LIMITS_NOTE,
        ], ["corner", "supply_v", "temperature_c", "code", "chosen", "pout_dbm", "drain_eff_pct", "drain_peak_v",
            "turn_on_v", "turn_on_vdd", "misses"], code_rows(results, runs))
    elif record == "load":
        write_csv("load_phase.csv", "load", runs, [
            f"{PHASE_COUNT} load reflection phases at 2:1 and 3:1, series R with L or C exact at 403.5 MHz, "
            f"chosen code, each corner's supply and temperature",
            WINDOW_NOTE, "pout is half the real part of V I* at the carrier in the load; drain_peak_v is over the "
            "whole record from rest, enable edge included; drain_peak_settled_v is over the settled window",
            LIMITS_NOTE,
        ], ["corner", "vswr", "phase_deg", "pout_dbm", "drain_peak_v", "drain_peak_settled_v", "load_r_ohm",
            "load_x_ohm", "code", "misses"], load_rows(results))
    elif record == "band":
        write_csv("band.csv", "band", runs, [
            "50 ohm, chosen code, gate period scaled to each frequency with its measured edges unchanged",
            WINDOW_NOTE.replace("of the carrier", "of each frequency"), LIMITS_NOTE,
        ], ["corner", "freq_mhz", "pout_dbm", "drain_eff_pct", "drain_peak_v", "code", "misses"], band_rows(results))
    elif record == "network":
        write_csv("network.csv", "network", {"tt": runs["tt"]}, [
            "tt, chosen code held, 50 ohm; each part moved alone from its value in network/*.spice, its loss "
            "resistance unchanged; the pad capacitance at its two extremes",
            WINDOW_NOTE, LIMITS_NOTE,
        ], ["part", "change_pct", "value", "unit", "pout_dbm", "drain_eff_pct", "drain_peak_v", "turn_on_v",
            "turn_on_vdd", "delta_pout_db", "misses"], network_rows(results))
    else:
        (_, result, _), = results
        centres, levels = result["spectrum"]
        notes = spectrum_notes(bits, result)
        write_csv("spectrum.csv", "spectrum", {"tt": runs["tt"]}, notes, ["freq_mhz", "level_dbm"],
                  [{"freq_mhz": centre / 1e6, "level_dbm": level} for centre, level in zip(centres, levels)])
        write_csv("spectrum_figures.csv", "spectrum", {"tt": runs["tt"]}, notes, ["figure", "value", "unit", "about"],
                  [{"figure": name, "value": result[name], "unit": unit, "about": about}
                   for name, unit, about in SPECTRUM_FIGURES])


def spectrum_notes(bits, result):
    return [
        f"2-FSK burst at tt and the chosen code into 50 ohm: {BIT_RATE / 1e3:g} kbit/s, +/-{DEVIATION / 1e3:g} kHz, "
        f"continuous phase, the first {bits} bits of PRBS9 (x^9 + x^5 + 1, seed all ones)",
        "the measured gate period is laid on the carrier phase through an XSPICE file source; the burst ends "
        "after a whole gate period",
        f"snubber: {SNUBBER_MIM * 1e12:g} pF and {SNUBBER_R:g} ohm in series with a pa_switch_va copy scaled to "
        f"the 100 um snubber NMOS (channel, channel charge and body diode; its off-state charge is already in "
        f"the switch card); its gate is the complement of the drive",
        f"spectrum: v(out) sampled at {SPECTRUM_SAMPLES} points a period over the whole record, no taper, "
        f"zero-padded to {result['bin_khz']:.3g} kHz bins; level is the power in a {result['rbw_khz']:.3g} kHz "
        f"rectangular filter "
        f"around each bin, from the mean power over the record into 50 ohm",
    ]


# ==============================================================================
# Document
# ==============================================================================

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(title, number_, lines):
    heading = f"{number_} {title}"
    return [heading, "=" * len(heading), ""] + lines


def fixed(value, places):
    return f"{float(value):.{places}f}"


def signed(value, places):
    return f"{float(value):+.{places}f}"


def run_lines(notes):
    """The parameter run lines of a CSV header, without the per-corner detail."""
    return [note for note in notes if note.startswith(CORNERS)]


RUN_LINE = re.compile(r"(\S+): (\S+), sha256 (\w+), written ([^,]+), ([^,]+), ([^,]+), chosen code (\d+), "
                      r"model agreement (.+)$")


def run_sentence(notes):
    """Which parameter sets and checkout a record was run on, from its CSV header."""
    checkout = re.search(r"checkout (\S+)", notes[0])
    sets = [f"``{match.group(3)}`` ({match.group(1)})" for match in map(RUN_LINE.match, run_lines(notes)) if match]
    return (f"The record was run at checkout ``{checkout.group(1) if checkout else 'unknown'}`` on the parameter "
            f"set{'s' if len(sets) > 1 else ''} {', '.join(sets)} of section 1.")


def document_model(records):
    lines = [
        "Every figure in this document is a model figure. The switch and the trim bank are the Verilog-A modules "
        "of ``model/``, with the parameters that ``model/bench.py`` extracts at each corner from the extracted "
        "blocks, and they run on the off-chip network of ``network/`` from a 0.2 ohm drain supply, with the "
        "switch gate as the extracted driver delivers it. Each deck is built by ``model_deck`` of "
        "``model/bench.py``, so the records run the model that the model agreement row judges. The parameter "
        f"run is ``{MODEL_COMMAND}``, which ``make records-model`` performs first.",
        "",
    ]
    rows = []
    for notes, _ in records.values():
        for match in map(RUN_LINE.match, run_lines(notes or [])):
            if match:
                corner, _, digest, written, supply, temperature, code, figure = match.groups()
                row = [corner, supply, temperature, code, figure, f"``{digest}``", written]
                if row not in rows:
                    rows.append(row)
    if rows:
        lines += ["The parameter sets that the records below were run on are listed in the table. The model "
                  "agreement is the worst difference from the transistors in output power over the eight codes "
                  "and the four 2:1 phases.", ""]
        lines += list_table(["Corner", "Supply", "Temperature", "Chosen code", "Model agreement",
                             "pa_model.lib sha256", "Written"], rows)
    lines += [
        "Each section below names the checkout and the parameter sets that its record was run on.",
        "",
        f"The chosen code at each corner is the one that the model bench picks on the transistors, the code of "
        f"highest overall efficiency at 50 ohm. The model holds no driver or buffer, so the records give drain "
        f"efficiency, the output power over the drain supply power. Output power and efficiency are averaged "
        f"over carrier periods {WINDOW_PERIODS:g} to {WINDOW_PERIODS + trim.WINDOW_CYCLES:g} from time zero, as "
        f"in the trim bench, and every run starts from rest with the gate's measured first edge, so the enable "
        f"edge is part of every record.",
        "",
        f"Each row is held to +{POUT_MIN_DBM:g} dBm of output power and {DRAIN_PEAK_MAX_V:g} V of drain peak, and "
        f"the chosen code also to a turn-on voltage of {TURN_ON_MAX_VDD:g} VDD. The specification binds output "
        f"power at 50 ohm and the drain peak at 1.98 V into 2:1, so a miss at 3:1, off the carrier or at another "
        f"supply is a record against the same numbers rather than a specification row.",
        "",
    ]
    return lines


def document_code(notes, rows):
    lines = ["``make records-code`` sweeps the eight codes at 50 ohm at each corner's own supply and temperature."]
    if rows is None:
        return lines + ["", "This record has not been run.", ""]
    lines += ["", run_sentence(notes), ""]
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        if not mine:
            continue
        chosen = next(row["code"] for row in mine if row["chosen"] == "yes")
        best = figures.extreme([{**row, "drain_eff_pct": float(row["drain_eff_pct"])} for row in mine],
                               "drain_eff_pct")
        lines += [f"At {corner} ({mine[0]['supply_v']} V, {mine[0]['temperature_c']} C) the chosen code is {chosen}, "
                  f"and the model's highest drain efficiency is at code {best['code']}.", ""]
        lines += list_table(["Code", "Output power (dBm)", "Drain efficiency (%)", "Drain peak (V)",
                             "Turn-on (V)", "Turn-on (VDD)"],
                            [[row["code"] + (" (chosen)" if row["chosen"] == "yes" else ""), fixed(row["pout_dbm"], 3),
                              fixed(row["drain_eff_pct"], 2), fixed(row["drain_peak_v"], 3),
                              fixed(row["turn_on_v"], 3), fixed(row["turn_on_vdd"], 3)] for row in mine])
    return lines


def document_load(notes, rows):
    lines = [f"``make records-load`` runs {PHASE_COUNT} load reflection phases, every {360 // PHASE_COUNT} "
             f"degrees, at 2:1 and at 3:1, at the chosen code and each corner's own supply and temperature. Each "
             f"load is a resistor in series with an inductor or a capacitor, exact at 403.5 MHz, as in "
             f"``network/loads.spice``. The output power is the power taken by the load at the carrier, half the "
             f"real part of V I*, and the drain peak is over the whole run from rest, enable edge included. "
             f"The disable edge is not part of this record."]
    if rows is None:
        return lines + ["", "This record has not been run.", ""]
    lines += ["", run_sentence(notes), "",
              "The table gives the extremes over the phases for each corner and VSWR, with the phase at which "
              "each occurs. ``doc/records/load_phase.csv`` holds every phase.", ""]
    table = []
    for corner in CORNERS:
        for vswr in sorted({row["vswr"] for row in rows}, key=float):
            mine = [{**row, **{key: float(row[key]) for key in ("pout_dbm", "drain_peak_v", "drain_peak_settled_v")}}
                    for row in rows if row["corner"] == corner and row["vswr"] == vswr]
            if not mine:
                continue
            peak = figures.extreme(mine, "drain_peak_v")
            settled = figures.extreme(mine, "drain_peak_settled_v")
            low = figures.extreme(mine, "pout_dbm", highest=False)
            high = figures.extreme(mine, "pout_dbm")
            table.append([corner, f"{float(vswr):g}:1",
                          f"{peak['drain_peak_v']:.3f} at {peak['phase_deg']}",
                          f"{settled['drain_peak_settled_v']:.3f} at {settled['phase_deg']}",
                          f"{low['pout_dbm']:.2f} at {low['phase_deg']}",
                          f"{high['pout_dbm']:.2f} at {high['phase_deg']}"])
    lines += list_table(["Corner", "VSWR", "Highest drain peak (V at deg)", "Highest settled peak (V at deg)",
                         "Lowest output (dBm at deg)", "Highest output (dBm at deg)"], table)
    return lines + ["Where the highest drain peak lies above the highest settled peak, the enable edge sets it.", ""]


def document_spectrum(notes, rows):
    lines = [f"``make records-spectrum`` sends one 2-FSK burst at tt and the chosen code into 50 ohm, "
             f"{BIT_RATE / 1e3:g} kbit/s with +/-{DEVIATION / 1e3:g} kHz of continuous-phase deviation, from rest "
             f"to rest, with the enable and disable edges inside the record."]
    if rows is None:
        return lines + ["", "This record has not been run.", ""]
    values = {row["figure"]: row for row in rows}

    def value(name):
        return values[name]["value"]

    lines += [
        "",
        f"The record is longer than the 30 us that a 300 kHz channel needs, so that it holds "
        f"{len(value('bits'))} bits. The bits are the first {len(value('bits'))} of PRBS9 (x^9 + x^5 + 1, "
        f"seed all ones), "
        f"``{value('bits')}``. The measured gate period of the model bench is laid on the instantaneous carrier "
        f"phase, point by point, and fed to the gate through an XSPICE file source, so every gate edge keeps its "
        f"measured shape and follows the FSK phase. The burst ends after a whole gate period. The burst lasts "
        f"{float(value('burst_us')):.2f} us ({value('cycles')} carrier cycles) and the record "
        f"{float(value('record_us')):.2f} us.",
        "",
        f"At the disable edge the macro turns its snubber on. The model deck holds it as a {SNUBBER_MIM * 1e12:g} pF "
        f"capacitor and a {SNUBBER_R:g} ohm resistor in series with a second pa_switch_va, whose channel, channel "
        f"charge and body diode are those of the switch card scaled by 100/275, the snubber NMOS width over the "
        f"switch width in ``cells/pa_switch.spice``. Its drain overlap and junction charge are set to zero, because "
        f"the switch was characterised with the snubber off and its card already holds that charge as seen "
        f"through the MIM. The snubber gate is the complement of the drive. It falls to 0 V by the first gate "
        f"rise and rises from the middle of the last gate fall, each edge lasting the gate's measured 10 to 90 % "
        f"time over 0.8.",
        "",
        f"The load voltage is sampled at {SPECTRUM_SAMPLES} points a carrier period over the whole record, "
        f"which starts and ends at rest, so no taper is applied and the resolution is the inverse record length. "
        f"The record is zero-padded to {float(value('bin_khz')):.2f} kHz bins. The level at each frequency is the "
        f"power in a {float(value('rbw_khz')):.3g} kHz rectangular filter around it, from the mean power "
        f"over the record into 50 ohm, and ``doc/records/spectrum.csv`` holds it from 400 to 407 MHz. The "
        f"specification sets no limit on the spectrum.",
        "",
        run_sentence(notes),
        "",
        "The figures of the burst are listed in the table (model, tt).",
        "",
    ]
    shown = ("total_dbm", "channel_dbm", "peak_level_dbm", "peak_level_mhz", "outside_level_dbm", "outside_mhz",
             "bandwidth_low_mhz", "bandwidth_high_mhz", "bandwidth_khz", "drain_peak_v", "drain_peak_after_disable_v",
             "tail_db", "fixed_file_pout_dbm", "fixed_pwl_pout_dbm")
    places = {"MHz": 4, "kHz": 1, "dBm": 3, "dB": 1, "V": 3}
    table = [[values[name]["about"][0].upper() + values[name]["about"][1:],
              f"{float(value(name)):.{places[values[name]['unit']]}f}", values[name]["unit"]] for name in shown]
    lines += list_table(["Figure", "Value", "Unit"], table)
    lines += [f"The last two rows check the file source. At a fixed carrier, with the snubber in place and held "
              f"off, the burst deck gives the output power of the model bench's own deck. The burst transient took "
              f"{float(value('simulation_s')) / 60:.1f} minutes on one core.", ""]
    return lines


def document_band(notes, rows):
    lines = ["``make records-band`` runs 13 carrier frequencies from 402 to 405 MHz into 50 ohm at each corner, at "
             "the code chosen at 403.5 MHz. The gate period is scaled to each frequency with its measured edges "
             "unchanged, and the window is the trim bench's, counted in periods of each frequency."]
    if rows is None:
        return lines + ["", "This record has not been run.", ""]
    lines += ["", run_sentence(notes), "",
              "The table gives the range over the band at each corner. ``doc/records/band.csv`` holds every "
              "frequency.", ""]
    table = []
    for corner in CORNERS:
        mine = [{**row, **{key: float(row[key]) for key in ("pout_dbm", "drain_eff_pct", "drain_peak_v")}}
                for row in rows if row["corner"] == corner]
        if not mine:
            continue
        cells = [corner, mine[0]["code"]]
        for key, places in (("pout_dbm", 2), ("drain_eff_pct", 1)):
            low, high = figures.extreme(mine, key, highest=False), figures.extreme(mine, key)
            cells += [f"{low[key]:.{places}f} at {float(low['freq_mhz']):.2f}",
                      f"{high[key]:.{places}f} at {float(high['freq_mhz']):.2f}"]
        peak = figures.extreme(mine, "drain_peak_v")
        cells.append(f"{peak['drain_peak_v']:.3f} at {float(peak['freq_mhz']):.2f}")
        table.append(cells)
    return lines + list_table(["Corner", "Code", "Lowest output (dBm at MHz)", "Highest output (dBm at MHz)",
                               "Lowest drain efficiency (% at MHz)", "Highest drain efficiency (% at MHz)",
                               "Highest drain peak (V at MHz)"], table)


def document_network(notes, rows):
    lines = ["``make records-network`` moves each off-chip part of ``network/`` alone by -10, -5, +5 and +10 % "
             "from the value in its file, at tt, 50 ohm and the chosen code, which is held as production would "
             "have set it. The loss resistance of each part is left as drawn. The pad capacitance is run at its "
             "two extremes, 80 and 120 fF, against the model bench's 100 fF. The production trim, which picks the "
             "code on each part with its own network, is not run here, so a turn-on above 0.15 VDD in this table "
             "is the shift that the held code leaves."]
    if rows is None:
        return lines + ["", "This record has not been run.", ""]
    lines += ["", run_sentence(notes), "",
              "The table gives every run (model, tt). The output change is against the nominal row.", ""]
    table = []
    for row in rows:
        if row["part"] == "nominal":
            value = "as drawn"
        else:
            scale = 1e15 if row["unit"] == "F" else 1e9
            unit = "fF" if row["unit"] == "F" else "nH"
            value = f"{float(row['value']) * scale:.4g} {unit} ({int(row['change_pct']):+d} %)"
        table.append([row["part"], value, fixed(row["pout_dbm"], 3), signed(row["delta_pout_db"], 3),
                      fixed(row["drain_eff_pct"], 2), fixed(row["drain_peak_v"], 3), fixed(row["turn_on_vdd"], 3)])
    return lines + list_table(["Part", "Value", "Output power (dBm)", "Output change (dB)", "Drain efficiency (%)",
                               "Drain peak (V)", "Turn-on (VDD)"], table)


def miss_place(row):
    if "part" in row:
        return row["part"] if row["part"] == "nominal" else f"{row['part']} {int(row['change_pct']):+d} %"
    if "vswr" in row:
        return f"{row['corner']}, {float(row['vswr']):g}:1 at {row['phase_deg']} degrees, code {row['code']}"
    if "freq_mhz" in row:
        return f"{row['corner']} at {float(row['freq_mhz']):.2f} MHz, code {row['code']}"
    return f"{row['corner']}, code {row['code']}"


def document_misses(records):
    found, seen = [], set()
    for notes, _ in records.values():
        for note in run_lines(notes or []):
            match = re.match(r"(\S+): .*model agreement ([-+0-9.eE]+) dB$", note)
            if match and match.group(1) not in seen and float(match.group(2)) > AGREEMENT_MAX_DB:
                seen.add(match.group(1))
                found.append(f"- The parameter run at {match.group(1)}: model agreement {match.group(2)} dB, "
                             f"above {AGREEMENT_MAX_DB:g} dB.")
    for name, (notes, rows) in records.items():
        if rows is None or name == "spectrum_figures.csv":
            continue
        for row in rows:
            if row.get("misses"):
                found.append(f"- ``{name}``, {miss_place(row)}: {row['misses']}.")
    if not found:
        return ["No row of the records that have been run misses a limit.", ""]
    return ["The rows below miss a limit. Each is also marked in the misses column of its CSV file.", ""] + found + [""]


def write_document():
    names = ("code_sweep.csv", "load_phase.csv", "spectrum_figures.csv", "band.csv", "network.csv")
    records = {name: read_csv(name) for name in names}
    title = "Ocotillo PA model records"
    lines = ["=" * len(title), title, "=" * len(title), "",
             ".. This file is written by model/records.py from doc/records/*.csv. Rerun the script to change it.", "",
             "These are model figures, from the Verilog-A switch and trim bank parameterised from the extracted "
             "blocks, for the records that are too long for CI. ``model/records.py`` writes this document from the "
             "CSV files in ``doc/records/`` after every run, and each CSV file starts with lines naming its "
             "generator and the parameter run.", ""]
    lines += section("Model and runs", 1, document_model(records))
    lines += section("Code sweep", 2, document_code(*records["code_sweep.csv"]))
    lines += section("Load phase", 3, document_load(*records["load_phase.csv"]))
    lines += section("FSK burst spectrum", 4, document_spectrum(*records["spectrum_figures.csv"]))
    lines += section("Band", 5, document_band(*records["band.csv"]))
    lines += section("Network tolerances", 6, document_network(*records["network.csv"]))
    lines += section("Misses", 7, document_misses(records))
    DOCUMENT.write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}", flush=True)


# ==============================================================================
# Report
# ==============================================================================

def report(record, results):
    if record == "code":
        for task, result, _ in sorted(results, key=lambda item: (CORNERS.index(item[0]["run"]["corner"]),
                                                                 item[0]["code"])):
            if task["code"] == task["run"]["code"]:
                corner = task["run"]["corner"]
                for key in ("pout_dbm", "drain_eff_pct", "drain_peak_v", "turn_on_vdd"):
                    print(f"code_{corner}_{key} = {result[key]:.5g}")
    elif record == "load":
        for corner in CORNERS:
            for vswr in VSWRS:
                mine = [{**result, "phase": task["phase"]} for task, result, _ in results
                        if task["run"]["corner"] == corner and task["vswr"] == vswr]
                peak = figures.extreme(mine, "drain_peak_v")
                low = figures.extreme(mine, "pout_dbm", highest=False)
                print(f"load_{corner}_{vswr:g}to1_drain_peak_v = {peak['drain_peak_v']:.5g}  (at {peak['phase']} deg)")
                print(f"load_{corner}_{vswr:g}to1_pout_min_dbm = {low['pout_dbm']:.5g}  (at {low['phase']} deg)")
    elif record == "band":
        for corner in CORNERS:
            mine = [result for task, result, _ in results if task["run"]["corner"] == corner]
            print(f"band_{corner}_pout_min_dbm = {min(row['pout_dbm'] for row in mine):.5g}")
            print(f"band_{corner}_drain_eff_min_pct = {min(row['drain_eff_pct'] for row in mine):.5g}")
            print(f"band_{corner}_drain_peak_v = {max(row['drain_peak_v'] for row in mine):.5g}")
    elif record == "network":
        print(f"network_pout_min_dbm = {min(result['pout_dbm'] for _, result, _ in results):.5g}")
        print(f"network_drain_peak_v = {max(result['drain_peak_v'] for _, result, _ in results):.5g}")
        print(f"network_turn_on_max_vdd = {max(result['turn_on_vdd'] for _, result, _ in results):.5g}")
    else:
        (_, result, _), = results
        for name, _, _ in SPECTRUM_FIGURES:
            if name != "bits":
                print(f"spectrum_{name} = {float(result[name]):.6g}")


# ==============================================================================
# Main
# ==============================================================================

RECORD_NAMES = ("code", "load", "spectrum", "band", "network")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A model of the Ocotillo PA.")
    parser.add_argument("records", nargs="*", metavar="record",
                        help=f"records to run, of {', '.join(RECORD_NAMES)}; all by default")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1), help="parallel ngspice runs")
    parser.add_argument("--bits", type=int, default=BURST_BITS, help="FSK bits in the spectrum burst")
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.records) - set(RECORD_NAMES))
    if unknown:
        parser.error(f"no record named {', '.join(unknown)}")
    chosen = [name for name in RECORD_NAMES if name in arguments.records] or list(RECORD_NAMES)
    if arguments.bits < 3:
        parser.error("the burst needs at least 3 bits, about 30 us")

    commit()
    try:
        runs = {corner: corner_run(corner) for corner in CORNERS}
        for line in provenance(runs):
            print(f"* {line}")
        (WORK / "osdi").mkdir(parents=True, exist_ok=True)
        list(bench.compile_modules(WORK / "osdi"))
        tasks = [task for name in ("spectrum", "load", "band", "code", "network") if name in chosen
                 for task in record_tasks(name, runs, arguments.bits)]
    except (RecordError, bench.BenchError, measure.MeasurementError, OSError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    print(f"* {len(tasks)} runs on {arguments.jobs} processes", flush=True)
    results, failures, finished = execute(tasks, arguments.jobs)

    for name in chosen:
        failed = [task for task, _ in failures if task["kind"] == name]
        if failed:
            print(f"records-{name}: {len(failed)} runs failed, doc/records is not updated for it", file=sys.stderr)
            continue
        mine = [item for item in results if item[0]["kind"] == name]
        write_record(name, mine, runs, arguments.bits)
        report(name, mine)
        busy = sum(item[2] for item in mine)
        print(f"* records-{name}: {len(mine)} runs, {busy / 60:.1f} min of simulation, done "
              f"{finished.get(name, 0.0) / 60:.1f} min after the start", flush=True)
    try:
        write_document()
    except (RecordError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"records.py: doc/records.rst not written: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
