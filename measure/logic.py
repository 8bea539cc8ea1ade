"""The logic bench: Icarus runs the test-mode testbench around the channel model, and its log gives the figures."""

import os
import re
import subprocess
import sys

from .waveform import MeasureError

SOURCES = ["rtl/test_mode.sv", "model/channel_model.sv", "benches/logic/test_mode_tb.sv"]
COUNTS = ("failures", "unknown_outputs")
FINISHED = "logic bench finished"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_log(text):
    """Figures of a bench log, checked against its own FAIL lines."""
    lines = text.splitlines()
    if FINISHED not in (line.strip() for line in lines):
        raise MeasureError("the logic bench stopped before its end")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        if name in figures:
            raise MeasureError(f"the logic bench printed {name} twice")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {text_value}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name} is not finite")
        figures[name] = value
    for name in COUNTS:
        if name not in figures:
            raise MeasureError(f"the logic bench printed no {name}")
        value = figures[name]
        if value < 0 or value != int(value):
            raise MeasureError(f"{name} is not a count: {value}")
        figures[name] = int(value)
    failed = sum(1 for line in lines if line.startswith("FAIL"))
    if failed != figures["failures"]:
        raise MeasureError(f"the log has {failed} FAIL lines but reports {figures['failures']} failures")
    return figures


def run(folder):
    for source in SOURCES:
        if not os.path.isfile(source):
            raise MeasureError(f"missing source {source}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "test_mode_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"vvp exited with {ran.returncode}:\n{ran.stderr}")
    for line in ran.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return read_log(ran.stdout)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.logic (in the project's root)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    try:
        figures = run(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
