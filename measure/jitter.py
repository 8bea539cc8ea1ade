"""Jitter bench: noise at the comparison node held in its unfired state, over its slope at the crossing."""

import os
import re
import sys

from . import posts
from . import threshold
from .waveform import MeasureError

# noise point above the ramped trip level, and the shifted point of the 0.1 mV check
BALANCE_OFFSET = 1e-3
SHIFT = 0.1e-3
# the sweep starts above the hysteresis band, where only the unfired state exists
SWEEP_START = 20e-3


def read_last_point(raw_path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    try:
        with open(raw_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {raw_path}: {error}") from error
    names = []
    points = []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables":
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"garbled variable line in {raw_path}: {line!r}")
            # vectors made by let carry a dims field and are no node
            kind = fields[2] if len(fields) == 3 else "other"
            names.append((fields[1], kind))
        elif section == "values" and line.strip():
            fields = line.split()
            if len(fields) == 2 and fields[0].isdigit():
                points.append([float(fields[1])])
            elif len(fields) == 1 and points:
                points[-1].append(float(fields[0]))
            else:
                raise MeasureError(f"garbled value line in {raw_path}: {line!r}")
    if not names or not points:
        raise MeasureError(f"{raw_path} holds no sweep")
    last = points[-1]
    if len(last) != len(names):
        raise MeasureError(f"{raw_path}: the last point has {len(last)} of {len(names)} values")
    return {name: value for (name, kind), value in zip(names, last) if kind == "voltage"}


def nodeset_lines(voltages):
    """A .nodeset line for every circuit node; internal device nodes and the ground are left out."""
    lines = []
    for name, value in sorted(voltages.items()):
        node = re.fullmatch(r"v\((.+)\)", name)
        node = node.group(1) if node else name
        if "#" in node or node in ("0", "gnd", "v-sweep") or not re.fullmatch(r"[\w.:\[\]-]+", node):
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise MeasureError("no node voltage to hold")
    return "\n".join(lines) + "\n"


def sweep_control():
    """First run: threshold set-up, an unfired sweep down to the noise point, and the 10 ke- slope."""
    return f"""
let balanced = $trip + {BALANCE_OFFSET}
let top = $trip + {SWEEP_START}
set balanced = "$&balanced"
set sweep_top = "$&top"
echo "balanced $balanced" > sweep.txt
dc vthreshold $sweep_top $balanced -0.25m
set filetype=ascii
write sweep.raw
let disc_end = v(xch.xpix.disc)[length(v(xch.xpix.disc)) - 1]
echo "disc_end $&disc_end" >> sweep.txt

* slope at the crossing in a 10 ke- hit, VTH ramped to 1 ke- from its resting level
alter vthreshold dc = 0.6
alter @vthreshold[pwl] = [ 0 0.6 20n 0.6 60n $threshold 1 $threshold ]
let charge_current = 10000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
tran 0.02n 200n
wrdata jitter_wave v(xch.xpix.xdisc.cmp) v(xch.xpix.csaout) v(out)
"""


def noise_control(balanced):
    """Second run: the noise points, each from the held unfired state, and the gain to the node."""
    shifted = balanced + SHIFT
    return f"""
alter vthreshold dc = {balanced:.9g}
op
let cmp_balance = v(xch.xpix.xdisc.cmp)
echo "cmp_balance $&cmp_balance" > jitter.txt
let disc_balance = v(xch.xpix.disc)
echo "disc_balance $&disc_balance" >> jitter.txt
noise v(xch.xpix.xdisc.cmp) isignal dec 20 1k 10G
let cmp_noise = onoise_total
echo "cmp_noise $&cmp_noise" >> jitter.txt
noise v(xch.xpix.csaout) isignal dec 20 1k 10G
let csaout_noise = onoise_total
echo "csaout_noise $&csaout_noise" >> jitter.txt

* gain from CSAOUT to the comparison node
ac dec 20 10k 1G
let cmp_gain = mag(v(xch.xpix.xdisc.cmp) / v(xch.xpix.csaout))
wrdata jitter_ac cmp_gain

* the same with VTH 0.1 mV higher
alter vthreshold dc = {shifted:.9g}
op
let shifted_balance = v(xch.xpix.xdisc.cmp)
echo "shifted_balance $&shifted_balance" >> jitter.txt
let disc_shifted = v(xch.xpix.disc)
echo "disc_shifted $&disc_shifted" >> jitter.txt
noise v(xch.xpix.xdisc.cmp) isignal dec 20 1k 10G
let shifted_noise = onoise_total
echo "shifted_noise $&shifted_noise" >> jitter.txt
"""


def run(folder):
    root = os.getcwd()
    # The shot-noise network stays out of the first run. Its 1 nF coupling capacitor on IN upset
    # the gain measurement of the threshold set-up at ss_cold (1.1 mV/ke- instead of 21).
    body = f".include {root}/benches/threshold_setup.inc\n"
    threshold.run_deck(folder, "sweep", threshold.deck(body, sweep_control()))
    swept = posts.wf.read_values(os.path.join(folder, "sweep.txt"))
    supply = posts.wf.read_values(os.path.join(folder, "setup.txt"))["supply_level"]
    if swept["disc_end"] < 0.9 * supply:
        raise MeasureError(f"the sweep ended fired (DISC {swept['disc_end']:.3f} V)")

    voltages = read_last_point(os.path.join(folder, "sweep.raw"))
    with open(os.path.join(folder, "nodeset.inc"), "w") as handle:
        handle.write(nodeset_lines(voltages))
    body = f".include {root}/benches/noise.inc\n.include {folder}/nodeset.inc\n"
    threshold.run_deck(folder, "noise", threshold.deck(body, noise_control(swept["balanced"])))
    posts.jitter(folder)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) != 1 or not folder:
        print("usage: SIGNOFF_DIR=... python3 -m measure.jitter", file=sys.stderr)
        return 2
    try:
        run(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
