"""Figures of the testmode bench beside the logic's own count: OUT pulses and ToA of each injection."""

import os
import sys

from . import posts
from . import waveform as wf
from .waveform import MeasureError


def injection_pulses(time, inject, out, level, start):
    """OUT against the channel's INJECT from start on.

    The falling INJECT edge injects electron-like charge and must fire once. The rising edge is
    hole-like, so OUT must stay quiet from start to each falling edge. Returns the ToA of every
    injecting edge that fired (None where it did not), and the OUT rises outside those windows.
    """
    if wf.value_at(time, out, start) > level:
        raise MeasureError(f"OUT is already high at {start * 1e6:g} us")
    if wf.value_at(time, inject, start) > level:
        raise MeasureError(f"INJECT is already high at {start * 1e6:g} us")
    falls = wf.crossings(time, inject, level, "fall")
    falls = falls[falls > start]
    if len(falls) == 0:
        raise MeasureError("INJECT never falls, so nothing was injected")
    rises = wf.crossings(time, inject, level, "rise")
    out_rises = wf.crossings(time, out, level, "rise")
    out_rises = out_rises[out_rises > start]

    arrivals = []
    inside = 0
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        fired = out_rises[(out_rises >= fall) & (out_rises < end)]
        inside += len(fired)
        arrivals.append(fired[0] - fall if len(fired) else None)
    return arrivals, len(out_rises) - inside


def testmode(folder):
    values = posts.setup(folder)
    for key in ("burst_start", "cinj", "injection_level"):
        if key not in values:
            raise MeasureError(f"no {key} in setup.txt")
    table = wf.read_table(os.path.join(folder, "testmode_wave"))
    time = wf.column(table, "time")
    arrivals, stray = injection_pulses(time, wf.column(table, "v(burst_inject)"), wf.column(table, "v(out)"),
                                       values["supply_level"] / 2, values["burst_start"])
    posts.emit("cinj_ff", values["cinj"] * 1e15)
    posts.emit("vinj_mv", values["injection_level"] * 1e3)
    posts.emit("injections", len(arrivals))
    posts.emit("out_pulses", sum(arrival is not None for arrival in arrivals))
    posts.emit("stray_pulses", stray)
    for number, arrival in enumerate(arrivals, start=1):
        if arrival is not None:
            posts.emit(f"toa_{number}_ns", arrival * 1e9)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.testmode", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        testmode(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
