#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : controller logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

RTL = ["rtl/pa_ctrl.sv"]
BENCHES = {
    "bench": (["tb/pa_ctrl_model.sv", "tb/macro_pins.sv", "tb/pa_ctrl_tb.sv"], "failures"),
    "reset": (["tb/pa_ctrl_reset_tb.sv"], "unknown_outputs"),
}
COMPILE_SECONDS = 60
RUN_SECONDS     = 300


class LogicError(RuntimeError):
    """A bench did not compile, run or finish."""


# ==============================================================================
# Figures
# ==============================================================================

def read_count(text, name):
    """The one count printed as 'name = N' in a simulation log."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def finished(text):
    return re.search(r"\$finish called at \d+", text) is not None


# ==============================================================================
# Compile and run
# ==============================================================================

def run_tool(command, seconds, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {seconds} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {log}\n{output[-2000:]}")
    return output


def run_bench(name, out):
    sources, figure = BENCHES[name]
    files = RTL + sources
    for path in files:
        if not (ROOT / path).is_file():
            raise LogicError(f"missing source {path}")

    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image), *files], COMPILE_SECONDS, out / f"{name}_compile.log")
    if not image.is_file():
        raise LogicError(f"iverilog wrote no {image}")

    output = run_tool(["vvp", "-n", str(image)], RUN_SECONDS, out / f"{name}.log")
    if not finished(output):
        raise LogicError(f"{name} did not reach $finish, see {out / (name + '.log')}")
    count = read_count(output, figure)

    for line in output.splitlines():
        if "$finish called" not in line and not line.startswith(figure):
            print(line)
    return figure, count


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        figures = [run_bench(name, out) for name in BENCHES]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, count in figures:
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
