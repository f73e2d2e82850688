#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# carrier_post.py : carrier bench output power from its record
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "trim"))

import measure
from trim import CARRIER, LOAD_RESISTANCE, WINDOW_CYCLES, WINDOW_START


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = measure.read_wrdata(folder / "carrier.dat", ["v(out)", "v(en)", "v(drain)", "v(xpa.gate)"])
        power = measure.fundamental_power(record["time"], record["v(out)"], LOAD_RESISTANCE, CARRIER,
                                          WINDOW_START, WINDOW_CYCLES)
    except measure.MeasurementError as error:
        print(f"carrier_post.py: {error}", file=sys.stderr)
        return 1
    print(f"pout_dbm = {measure.dbm(power):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
