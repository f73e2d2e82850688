#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py : datasheet curves from the runs' own records
# ------------------------------------------------------------------------------

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

import measure

CORNERS = ("tt", "ss_1v62_m20c", "ff_1v98_85c")
CARRIER = 403.5e6
PERIOD = 1.0 / CARRIER
SIGNOFF_RUN = "signoff run signoff/ocotillo_pa.toml"

CODE_ROW = re.compile(r"^\*\s+(\d)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)"
                      r"\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$")
CODE_FIELDS = ("overall_eff_pct", "drain_eff_pct", "pout_dbm", "total_mw", "turn_on_v", "zvs_ratio",
               "drain_peak_v", "drain_min_v")
CHOSEN = re.compile(r"^code = (\d)\s*$")
PHASE_ROW = re.compile(r"^\* load phase\s+(\d+) degrees: drain peak (-?[\d.]+) V")


class RecordError(RuntimeError):
    """A record that a curve needs is missing or unreadable."""


# ==============================================================================
# Records
# ==============================================================================

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None


def code_table(text):
    """The eight-code search table and the chosen code of a trim bench log."""
    rows, chosen = {}, None
    for line in text.splitlines():
        match = CODE_ROW.match(line)
        if match:
            code = int(match.group(1))
            if code in rows:
                raise RecordError(f"code {code} appears twice in the search table")
            rows[code] = dict(zip(CODE_FIELDS, map(float, match.groups()[1:])))
        match = CHOSEN.match(line)
        if match:
            chosen = int(match.group(1))
    if sorted(rows) != list(range(8)):
        raise RecordError(f"the search table holds codes {sorted(rows)}, not 0 to 7")
    if chosen is None:
        raise RecordError("the log names no chosen code")
    return rows, chosen


def phase_peaks(text):
    """Drain peak at each 2:1 load phase of a vswr bench log."""
    peaks = {}
    for line in text.splitlines():
        match = PHASE_ROW.match(line)
        if match:
            peaks[int(match.group(1))] = float(match.group(2))
    if sorted(peaks) != [0, 90, 180, 270]:
        raise RecordError(f"the vswr log holds phases {sorted(peaks)}, not 0, 90, 180 and 270")
    return peaks


def read_csv(path, columns):
    """Rows of a record CSV with the given numeric columns; '#' lines are notes."""
    text = read_text(path)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise RecordError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            rows.append({name: (float(row[name]) if name in columns else row[name]) for name in row})
        except (TypeError, ValueError):
            raise RecordError(f"{path}: row {number} is not numeric: {row}") from None
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def shown(path):
    """A path as the datasheet names it, from the project's root where it lies inside."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def bench_file(run, bench, corner, name):
    path = pathlib.Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise RecordError(f"{path} is missing; run {SIGNOFF_RUN} first")
    return path


# ==============================================================================
# Curves
# ==============================================================================

def figure(width=6.0, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt, plt.figure(figsize=(width, height), dpi=110)


def save(plt, fig, path, source):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def code_curves(run, out):
    tables = {corner: code_table(read_text(bench_file(run, "trim", corner, "command.log"))) for corner in CORNERS}
    plt, fig = figure()
    power, efficiency = fig.add_subplot(1, 2, 1), fig.add_subplot(1, 2, 2)
    for corner, (rows, chosen) in tables.items():
        codes = sorted(rows)
        line, = power.plot(codes, [rows[code]["pout_dbm"] for code in codes], marker="o", ms=3, label=corner)
        efficiency.plot(codes, [rows[code]["overall_eff_pct"] for code in codes], marker="o", ms=3,
                        color=line.get_color(), label=f"{corner}, chose {chosen}")
        efficiency.plot([chosen], [rows[chosen]["overall_eff_pct"]], marker="*", ms=9, color=line.get_color())
    power.set(xlabel="trim code", ylabel="output power (dBm)", title="Output power at 50 ohm")
    efficiency.set(xlabel="trim code", ylabel="overall efficiency (%)", title="Overall efficiency")
    efficiency.legend(fontsize=6)
    save(plt, fig, out / "plot_code.png",
         f"trim bench code search at 1.8 V and 25 C on each corner's models, extracted blocks ({SIGNOFF_RUN})")


def cycle_curves(run, out):
    record = measure.read_wrdata(bench_file(run, "carrier", "tt", "carrier.dat"),
                                 ["v(out)", "v(en)", "v(drain)", "v(xpa.gate)"])
    time = record["time"]
    falls = measure.crossings(time, record["v(xpa.gate)"], 0.9, "fall")
    late = falls[falls > 30 * PERIOD]
    if len(late) < 2:
        raise RecordError("the carrier record holds no settled gate cycle")
    start, stop = late[0] - 0.1 * PERIOD, late[1] - 0.1 * PERIOD
    inside = (time >= start) & (time <= stop)
    plt, fig = figure(5.0, 3.2)
    axis = fig.add_subplot(1, 1, 1)
    axis.plot(1e9 * (time[inside] - start), record["v(drain)"][inside], label="drain")
    axis.plot(1e9 * (time[inside] - start), record["v(xpa.gate)"][inside], label="switch gate")
    axis.set(xlabel="time (ns)", ylabel="V", title="One settled cycle, code 4, 50 ohm, tt")
    axis.legend(fontsize=7)
    save(plt, fig, out / "plot_cycle.png", f"carrier bench at tt, extracted blocks ({SIGNOFF_RUN})")


def burst_curves(run, out):
    record = measure.read_wrdata(bench_file(run, "burst", "tt", "burst.dat"),
                                 ["v(out)", "v(drain)", "v(en)", "v(sleep)", "v(ready)", "v(trim1)",
                                  "v(xpa.gate)"])
    time = record["time"]
    edges = np.arange(time[0], time[-1], PERIOD)
    peaks = [np.max(record["v(out)"][(time >= a) & (time < a + PERIOD)], initial=0.0) for a in edges]
    plt, fig = figure(6.0, 3.6)
    axis = fig.add_subplot(2, 1, 1)
    axis.plot(1e9 * edges, peaks, lw=1)
    axis.set(ylabel="output peak (V)", title="Bursts sequenced by pa_ctrl, code 2, 50 ohm, tt")
    logic = fig.add_subplot(2, 1, 2, sharex=axis)
    for offset, name in enumerate(("v(sleep)", "v(en)", "v(ready)")):
        logic.plot(1e9 * time, record[name] / 1.8 + 1.3 * offset, lw=1, label=name[2:-1])
    logic.set(xlabel="time (ns)", yticks=[])
    logic.legend(fontsize=6, loc="upper right")
    save(plt, fig, out / "plot_burst.png",
         f"burst bench at tt, pa_ctrl in Icarus through d_cosim, extracted blocks ({SIGNOFF_RUN})")


def load_phase_curves(run, records, out):
    corner = "ff_1v98_85c"
    rows = [row for row in read_csv(records / "load_phase.csv", ("vswr", "phase_deg", "drain_peak_v", "pout_dbm"))
            if row["corner"] == corner]
    if not rows:
        raise RecordError(f"load_phase.csv holds no {corner} rows")
    peaks = phase_peaks(read_text(bench_file(run, "vswr", f"{corner}_vdd_1.98", "command.log")))
    plt, fig = figure(5.0, 3.4)
    axis = fig.add_subplot(1, 1, 1)
    for vswr in sorted({row["vswr"] for row in rows}):
        points = sorted((row["phase_deg"], row["drain_peak_v"]) for row in rows if row["vswr"] == vswr)
        axis.plot([p for p, _ in points], [v for _, v in points], marker=".", label=f"model, {vswr:g}:1, enable and settled")
    axis.plot(list(peaks), list(peaks.values()), "k^", label="transistors, 2:1, four bursts each (vswr bench)")
    axis.axhline(9.5, color="r", lw=0.8, ls="--", label="drain peak limit")
    axis.set(xlabel="load reflection phase (degrees)", ylabel="drain peak (V)", title="Drain peak against load phase, ff, 1.98 V, 85 C")
    axis.legend(fontsize=6)
    save(plt, fig, out / "plot_load_phase.png",
         f"model: {shown(records / 'load_phase.csv')} (make records-load); transistors: vswr bench at ff_1v98_85c ({SIGNOFF_RUN})")


def spectrum_curves(records, out):
    rows = read_csv(records / "spectrum.csv", ("freq_mhz", "level_dbm"))
    figures = {row["figure"]: row["value"] for row in read_csv(records / "spectrum_figures.csv", ())}
    try:
        resolution = float(figures["rbw_khz"])
    except (KeyError, ValueError):
        raise RecordError("spectrum_figures.csv gives no resolution bandwidth (rbw_khz)") from None
    plt, fig = figure(5.0, 3.4)
    axis = fig.add_subplot(1, 1, 1)
    axis.plot([row["freq_mhz"] for row in rows], [row["level_dbm"] for row in rows], lw=0.8)
    axis.axvspan(402.0, 405.0, color="g", alpha=0.08, label="402 to 405 MHz")
    axis.set(xlabel="frequency (MHz)", ylabel="level (dBm)", title=f"FSK burst at 50 ohm, tt, {resolution:g} kHz resolution bandwidth")
    axis.legend(fontsize=6)
    save(plt, fig, out / "plot_spectrum.png", f"model: {shown(records / 'spectrum.csv')} (make records-spectrum)")


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from recorded runs.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "ocotillo_pa"),
                        help="output folder of the sign-off run")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"), help="model records")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    run, records, out = pathlib.Path(arguments.run), pathlib.Path(arguments.records), pathlib.Path(arguments.out)
    try:
        code_curves(run, out)
        cycle_curves(run, out)
        burst_curves(run, out)
        load_phase_curves(run, records, out)
        spectrum_curves(records, out)
    except (RecordError, measure.MeasurementError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
