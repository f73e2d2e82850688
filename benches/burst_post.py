#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# burst_post.py : burst bench figures from its record
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "trim"))

import measure
from trim import CARRIER, LOAD_RESISTANCE, PERIOD, WINDOW_CYCLES

VECTORS = ("v(out)", "v(drain)", "v(en)", "v(sleep)", "v(ready)", "v(trim1)", "v(xpa.gate)")
BURSTS = 2
SETTLED_AFTER = 25 * PERIOD       # as in the trim bench, from the en edge
WINDOW_GAP = 5 * PERIOD           # window ends this long before en falls


def corner_supply():
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD must hold the corner supply in volts") from None
    if not 0.5 < supply < 5.0:
        raise measure.MeasurementError(f"SIGNOFF_VDD of {supply} V is not a supply of this macro")
    return supply


def edges(record, name, supply):
    level = supply / 2
    return (measure.crossings(record["time"], record[name], level, "rise"),
            measure.crossings(record["time"], record[name], level, "fall"))


def figures(record, supply):
    """Output power in the first burst, drain peak over the whole record, sequencing times."""
    en_up, en_down = edges(record, "v(en)", supply)
    sleep_up, sleep_down = edges(record, "v(sleep)", supply)
    ready_up, _ = edges(record, "v(ready)", supply)
    if len(en_up) != BURSTS or len(en_down) != BURSTS:
        raise measure.MeasurementError(
            f"expected {BURSTS} en pulses, found {len(en_up)} rising and {len(en_down)} falling edges")
    if not len(sleep_down) or not len(ready_up):
        raise measure.MeasurementError("sleep never fell or ready never rose")

    stop = en_down[0] - WINDOW_GAP
    start = stop - WINDOW_CYCLES * PERIOD
    if start < en_up[0] + SETTLED_AFTER:
        raise measure.MeasurementError(
            f"the first burst is too short for a settled window: {1e9 * (en_down[0] - en_up[0]):.1f} ns")
    power = measure.fundamental_power(record["time"], record["v(out)"], LOAD_RESISTANCE, CARRIER,
                                      start, WINDOW_CYCLES)

    # sleep must rise only after the first burst's en has fallen
    after = [time for time in sleep_up if time > en_down[0]]
    if not after:
        raise measure.MeasurementError("sleep did not rise after the first burst")

    return {
        "pout_dbm": measure.dbm(power),
        "drain_peak_v": measure.peak(record["time"], record["v(drain)"], record["time"][0], record["time"][-1]),
        "wake_to_en_ns": 1e9 * (en_up[0] - sleep_down[0]),
        "en_to_ready_ns": 1e9 * (ready_up[0] - en_up[0]),
        "en_to_sleep_ns": 1e9 * (after[0] - en_down[0]),
        "burst_ns": 1e9 * (en_down[0] - en_up[0]),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = corner_supply()
        record = measure.read_wrdata(folder / "burst.dat", VECTORS)
        result = figures(record, supply)
    except measure.MeasurementError as error:
        print(f"burst_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
