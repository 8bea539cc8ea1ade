"""Comparator loop bench: Tian probe at the followers' gates, unfired balance held as in the jitter bench."""

import os
import sys

from . import devices
from . import jitter
from . import posts
from . import threshold
from .waveform import MeasureError


def deck(body, control):
    """A deck on the probe frame; threshold.deck would tie the loop pins together."""
    text = threshold.deck(body, control)
    root = os.getcwd()
    tied = f".include {root}/benches/frame.inc\n"
    if tied not in text:
        raise MeasureError("the threshold deck no longer includes the bench frame")
    return text.replace(tied, f".include {root}/benches/comparator_frame.inc\n")


def sweep_control():
    """First run: threshold set-up, then a DC sweep from above the band down to the probe point."""
    return f"""
let balanced = $trip + {jitter.BALANCE_OFFSET}
let top = $trip + {jitter.SWEEP_START}
set balanced = "$&balanced"
set sweep_top = "$&top"
echo "balanced $balanced" > sweep.txt
echo "trip $trip" >> sweep.txt
dc vthreshold $sweep_top $balanced -0.25m
set filetype=ascii
write sweep.raw
let disc_end = v(xch.xpix.disc)[length(v(xch.xpix.disc)) - 1]
echo "disc_end $&disc_end" >> sweep.txt
"""


def probe_control(balanced, trip, probes):
    """Second run: both probe injections from the held point; DISC is read from each run's own point."""
    # DISC is the Vds of the output inverter's NMOS, whose ends extraction may swap
    disc_voltage = f"abs({probes['output_nmos'][0].replace('[ids]', '[vds]')})"
    return f"""
alter isignal ac = 0
alter vthreshold dc = {balanced:.9g}
let offset = {balanced - trip:.9g}
echo "offset $&offset" > comparator_loop.txt

alter iprobe ac = 0
alter vprobe ac = 1
ac dec 20 1k 10G
let disc_voltage_run = {disc_voltage}
let follower_n = {devices.magnitude_sum(probes["follower_n"])}
let follower_p = {devices.magnitude_sum(probes["follower_p"])}
echo "disc_voltage_run $&disc_voltage_run" >> comparator_loop.txt
echo "follower_n $&follower_n" >> comparator_loop.txt
echo "follower_p $&follower_p" >> comparator_loop.txt
let forward_re = real(v(follower_gate))
let forward_im = imag(v(follower_gate))
wrdata comparator_loop_voltage forward_re forward_im

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10G
let disc_current_run = {disc_voltage}
echo "disc_current_run $&disc_current_run" >> comparator_loop.txt
let current_re = real(-i(vprobe))
let current_im = imag(-i(vprobe))
wrdata comparator_loop_current current_re current_im
"""


def run(folder):
    root = os.getcwd()
    body = f".include {root}/benches/trip_setup.inc\n"
    threshold.run_deck(folder, "sweep", deck(body, sweep_control()))
    swept = posts.wf.read_values(os.path.join(folder, "sweep.txt"))
    supply = posts.wf.read_values(os.path.join(folder, "setup.txt"))["supply_level"]
    if swept["disc_end"] < 0.9 * supply:
        raise MeasureError(f"the sweep ended fired (DISC {swept['disc_end']:.3f} V)")

    voltages = jitter.read_last_point(os.path.join(folder, "sweep.raw"))
    with open(os.path.join(folder, "nodeset.inc"), "w") as handle:
        handle.write(jitter.nodeset_lines(voltages))
    body = f".include {folder}/nodeset.inc\n"
    threshold.run_deck(folder, "probe", deck(body, probe_control(swept["balanced"], swept["trip"], threshold.netlist_probes())))
    posts.comparator_loop(folder)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) != 1 or not folder:
        print("usage: SIGNOFF_DIR=... python3 -m measure.comparator_loop", file=sys.stderr)
        return 2
    try:
        run(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
