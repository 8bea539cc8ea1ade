"""Figures of the transistor benches, from the files each deck wrote in its run folder."""

import os
import re
import sys

import numpy as np

from . import bias
from . import loopgain
from . import waveform as wf
from .waveform import MeasureError


def emit(name, value):
    print(f"{name} = {value:.6g}")


def path(folder, name):
    return os.path.join(folder, name)


def setup(folder):
    """Values of the operating point and the threshold search, with the bias reference checked."""
    values = wf.read_values(path(folder, "setup.txt"))
    current = bias.check_reference(values, corner_temperature())
    emit("iref_ua", current * 1e6)
    if "threshold" in values:
        check_half_point(values)
    return values


# the bisection for the 50 % point may end this far from it, and CSAOUT may rest this far from its
# baseline before a trial's hit, in volts
HALF_POINT_WIDTH = 0.15e-3
HALF_POINT_REST = 2e-3


def check_half_point(values):
    """The threshold search must have fired at its lower end, stayed quiet at its upper end, and closed."""
    for key in ("half_point_fires", "half_point_quiet", "half_point_width", "half_point_rest_error"):
        if key not in values:
            raise MeasureError(f"the threshold search gave no {key}")
    if values["half_point_rest_error"] > HALF_POINT_REST:
        raise MeasureError(f"CSAOUT rested {values['half_point_rest_error'] * 1e3:.3g} mV from its baseline "
                           "before a trial's hit, so an operating point landed in another state")
    if values["half_point_fires"] != 1 or values["half_point_quiet"] != 0:
        raise MeasureError("the 1.0 ke- hit does not fire 0.5 ke- above the trip level and stay quiet 1.5 ke- "
                           "above it, so the threshold search has no bracket")
    if not 0 < values["half_point_width"] <= HALF_POINT_WIDTH:
        raise MeasureError(f"the threshold search ended {values['half_point_width'] * 1e3:.3g} mV wide")


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(text)


def out_edges(folder, name, level, start, stop):
    table = wf.read_table(path(folder, name))
    time = wf.column(table, "time")
    out = wf.column(table, "v(out)")
    if wf.value_at(time, out, start) > level:
        raise MeasureError(f"{name}: OUT is already high at {start * 1e9:g} ns")
    rises = wf.crossings(time, out, level, "rise")
    falls = wf.crossings(time, out, level, "fall")
    keep = (rises >= start) & (rises < stop)
    return rises[keep], falls, time, out


def pulse_after(rises, falls, start):
    """ToA and ToT of the first pulse after a time."""
    rise = rises[0]
    later = falls[falls > rise]
    if len(later) == 0:
        raise MeasureError("OUT rises but never falls")
    return rise - start, later[0] - rise


# the CSA's peak for a 10 ke- hit lies within this time of the hit
EDGE_WINDOW = 50e-9


def channel(folder):
    values = setup(folder)
    level = values["supply_level"] / 2
    rises, falls, _, _ = out_edges(folder, "channel_wave", level, 200e-9, 700e-9)
    emit("hits", len(rises))
    if len(rises):
        toa, tot = pulse_after(rises, falls, 200e-9)
        emit("toa_ns", toa * 1e9)
        emit("tot_ns", tot * 1e9)
    hole, _, _, _ = out_edges(folder, "channel_wave", level, 700e-9, 1.5e-6)
    emit("hole_hits", len(hole))
    injected, _, _, _ = out_edges(folder, "channel_wave", level, 1.5e-6, 2.2e-6)
    emit("injected_hits", len(injected))
    for name, value in csa_edge(folder, values, 200e-9).items():
        emit(name, value)


def csa_edge(folder, values, start):
    """Rise of CSAOUT, its slope at the 1 ke- level, and the delay from its VTH crossing to DISC."""
    wave = wf.read_table(path(folder, "channel_wave"))
    time = wf.column(wave, "time")
    csaout = wf.column(wave, "v(xch.xpix.csaout)")
    disc = wf.column(wave, "v(xch.xpix.disc)")
    base = wf.value_at(time, csaout, start)
    window = (time >= start) & (time <= start + EDGE_WINDOW)
    peak = float(np.max(csaout[window]))
    if peak - base < 1000 * values["gain"]:
        raise MeasureError(f"CSAOUT rises by only {(peak - base) * 1e3:.1f} mV")
    low = wf.first_crossing(time, csaout, base + 0.1 * (peak - base), "rise", after=start)
    high = wf.first_crossing(time, csaout, base + 0.9 * (peak - base), "rise", after=start)
    one_ke = wf.first_crossing(time, csaout, base + 1000 * values["gain"], "rise", after=start)
    crossing = wf.first_crossing(time, csaout, values["threshold"], "rise", after=start)
    decision = wf.first_crossing(time, disc, values["supply_level"] / 2, "fall", after=start)
    return {
        "csa_rise_ns": (high - low) * 1e9,
        "csa_slope_mv_per_ns": wf.slope_at(time, csaout, one_ke, 50e-12) * 1e-6,
        "disc_delay_ns": (decision - crossing) * 1e9,
    }


def walk(folder):
    values = setup(folder)
    level = values["supply_level"] / 2
    arrival = {}
    for name in ("walk_small", "walk_large"):
        rises, falls, _, _ = out_edges(folder, name, level, 100e-9, 400e-9)
        if len(rises) == 0:
            raise MeasureError(f"{name}: no hit")
        arrival[name] = rises[0] - 100e-9
    emit("toa_2ke_ns", arrival["walk_small"] * 1e9)
    emit("toa_29ke_ns", arrival["walk_large"] * 1e9)
    emit("walk_ns", (arrival["walk_small"] - arrival["walk_large"]) * 1e9)


TOT_CHARGES = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20)
# every record of the tot bench, in ke-; each hit is at 100 ns and its record ends at 1.6 us
PULSE_CHARGES = (1.5,) + TOT_CHARGES
TOT_HIT = 100e-9
TOT_STOP = 1.6e-6


def record_name(kilo):
    return f"tot_{kilo:g}"


def hit_pulses(folder, name, level):
    """Rises of OUT after the hit, and whether OUT is back low at the end of the record."""
    rises, _, time, out = out_edges(folder, name, level, TOT_HIT, TOT_STOP)
    if time[-1] < TOT_STOP * 0.999:
        raise MeasureError(f"{name} ends at {time[-1] * 1e9:.4g} ns")
    return rises, out[-1] < level


def tot_pulses(folder, level):
    """ToA and ToT of the single pulse of each charge from 2 to 20 ke-."""
    arrivals, widths = [], []
    for kilo in TOT_CHARGES:
        rises, falls, _, _ = out_edges(folder, record_name(kilo), level, TOT_HIT, TOT_STOP)
        if len(rises) != 1:
            raise MeasureError(f"{record_name(kilo)}: {len(rises)} pulses, expected one")
        arrival, width = pulse_after(rises, falls, TOT_HIT)
        arrivals.append(arrival)
        widths.append(width)
    return np.array(arrivals), np.array(widths)


def tot(folder):
    """Single pulses of every hit, then the ToT line over 2 to 20 ke-.

    A hit counts as a fault unless OUT gives exactly one pulse and is low again at the end of its
    record. The line needs the first pulse of every charge from 2 ke- to end inside its record.
    """
    values = setup(folder)
    level = values["supply_level"] / 2
    faults = 0
    widths = {}
    for kilo in PULSE_CHARGES:
        name = record_name(kilo)
        rises, released = hit_pulses(folder, name, level)
        if len(rises) != 1 or not released:
            faults += 1
            print(f"{name}: {len(rises)} pulses, OUT {'low' if released else 'high'} at the end",
                  file=sys.stderr)
        table = wf.read_table(path(folder, name))
        falls = wf.crossings(wf.column(table, "time"), wf.column(table, "v(out)"), level, "fall")
        if len(rises) and (falls > rises[0]).any():
            widths[kilo] = pulse_after(rises, falls, TOT_HIT)[1]
    emit("pulse_faults", faults)
    if widths:
        emit("tot_longest_ns", max(widths.values()) * 1e9)
    missing = [kilo for kilo in TOT_CHARGES if kilo not in widths]
    if missing:
        print(f"no ToT line: OUT never fell after the hits of {missing} ke-", file=sys.stderr)
        return
    line = np.array([widths[kilo] for kilo in TOT_CHARGES])
    emit("tot_2ke_ns", widths[2] * 1e9)
    emit("tot_10ke_ns", widths[10] * 1e9)
    emit("tot_20ke_ns", widths[20] * 1e9)
    emit("nonlinearity_pct", wf.line_deviation_pct(np.array(TOT_CHARGES, dtype=float), line))


def power(folder):
    values = setup(folder)
    rises, _, _, _ = out_edges(folder, "power_wave", values["supply_level"] / 2, 0.0, 4e-6)
    if len(rises):
        raise MeasureError(f"OUT fired {len(rises)} times with no hit")
    result = wf.read_values(path(folder, "power.txt"))
    emit("idle_uw", result["idle_power"] * 1e6)


def device_shares(listing):
    """Integrated noise of each device, from 'print all' of the noise summary, as shares of the total."""
    pattern = re.compile(r"^\s*onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")
    total = None
    devices = {}
    with open(listing) as handle:
        for line in handle:
            match = pattern.match(line)
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if name is None:
                total = value
            else:
                devices[name] = value
    if total is None or total <= 0:
        raise MeasureError(f"{listing}: no onoise_total")
    # a device's own total has the shortest name; its sources add a suffix
    own = {}
    for name in sorted(devices, key=len):
        if not any(name.startswith(parent + "_") for parent in own):
            own[name] = devices[name]
    return {name: (value / total) ** 2 for name, value in own.items()}


def short_name(device):
    """xch.xpix.xcsa.xm1 from n.xch.xpix.xcsa.xm1.nsg13_lv_nmos."""
    parts = device.split(".")
    if parts[0] in ("n", "m", "r", "c") and len(parts) > 2:
        parts = parts[1:-1]
    return ".".join(parts)


def enc(folder):
    setup(folder)
    values = wf.read_values(path(folder, "enc.txt"))
    if values["peak_per_electron"] <= 0:
        raise MeasureError("the CSA does not respond to a 1 ke- hit")
    emit("gain_mv_per_ke", values["peak_per_electron"] * 1e6)
    emit("csaout_noise_mv", values["csaout_noise"] * 1e3)
    emit("enc_e", values["csaout_noise"] / values["peak_per_electron"])
    shares = device_shares(path(folder, "enc_devices.txt"))
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:6]:
        label = re.sub(r"\W+", "_", short_name(name)).strip("_")
        emit(f"share_{label}_pct", share * 100)


def jitter(folder):
    values = setup(folder)
    result = wf.read_values(path(folder, "jitter.txt"))
    # inside the hysteresis band both states exist, and the fired one reads less noise
    for name in ("disc_balance", "disc_shifted"):
        if result[name] < 0.9 * values["supply_level"]:
            raise MeasureError(f"the noise point landed in the fired state ({name} {result[name]:.3f} V)")

    response = wf.read_table(path(folder, "jitter_ac"))
    frequency = wf.column(response, "frequency")
    gain = wf.column(response, "cmp_gain")
    at_100mhz = float(np.interp(np.log(1e8), np.log(frequency), gain))
    if at_100mhz < gain[0] / np.sqrt(2):
        raise MeasureError(f"gain from CSAOUT to the comparison node falls by 3 dB before 100 MHz "
                           f"({gain[0]:.3g} to {at_100mhz:.3g})")

    wave = wf.read_table(path(folder, "jitter_wave"))
    time = wf.column(wave, "time")
    node = wf.column(wave, "v(xch.xpix.xdisc.cmp)")
    csaout = wf.column(wave, "v(xch.xpix.csaout)")
    start = 100e-9
    crossing = first_either(time, node, result["cmp_balance"], start)
    slope = abs(wf.slope_at(time, node, crossing, 20e-12))
    csaout_crossing = wf.first_crossing(time, csaout, values["threshold"], "rise", after=start)
    csaout_slope = wf.slope_at(time, csaout, csaout_crossing, 20e-12)
    if slope <= 0 or csaout_slope <= 0:
        raise MeasureError("no slope at the crossing")

    figure = result["cmp_noise"] / slope
    shifted = result["shifted_noise"] / slope
    if abs(shifted - figure) > 0.1 * figure:
        raise MeasureError(f"moving VTH by 0.1 mV moves the jitter from {figure * 1e12:.1f} ps "
                           f"to {shifted * 1e12:.1f} ps")
    emit("noise_mv", result["cmp_noise"] * 1e3)
    emit("slope_mv_per_ns", slope * 1e-6)
    emit("jitter_ps", figure * 1e12)
    emit("csaout_jitter_ps", result["csaout_noise"] / csaout_slope * 1e12)
    emit("cmp_gain_100mhz", at_100mhz)


def first_either(time, signal, level, after):
    """The first crossing of a level in either direction after a time."""
    found = [t for direction in ("rise", "fall")
             for t in wf.crossings(time, signal, level, direction) if t > after]
    if not found:
        raise MeasureError(f"no crossing of {level:g}")
    return min(found)


def loop(folder):
    setup(folder)
    voltage_run = wf.read_table(path(folder, "loop_voltage"))
    current_run = wf.read_table(path(folder, "loop_current"))
    frequency = wf.column(voltage_run, "frequency")
    if not np.array_equal(frequency, wf.column(current_run, "frequency")):
        raise MeasureError("the two probe runs have different frequencies")
    forward = wf.column(voltage_run, "forward_re") + 1j * wf.column(voltage_run, "forward_im")
    current = wf.column(current_run, "current_re") + 1j * wf.column(current_run, "current_im")
    margin, crossing = loopgain.phase_margin(frequency, loopgain.loop_gain(forward, current))
    emit("phase_margin_deg", margin)
    emit("unity_gain_mhz", crossing * 1e-6)


def comparator_loop(folder):
    values = setup(folder)
    point = wf.read_values(path(folder, "comparator_loop.txt"))
    # inside the hysteresis band the fired state is a solution too, and it is not the balance
    for name in ("disc_voltage_run", "disc_current_run"):
        if point[name] < 0.9 * values["supply_level"]:
            raise MeasureError(f"the probe point landed in the fired state ({name} {point[name]:.3f} V)")
    voltage_run = wf.read_table(path(folder, "comparator_loop_voltage"))
    current_run = wf.read_table(path(folder, "comparator_loop_current"))
    frequency = wf.column(voltage_run, "frequency")
    if not np.array_equal(frequency, wf.column(current_run, "frequency")):
        raise MeasureError("the two probe runs have different frequencies")
    forward = wf.column(voltage_run, "forward_re") + 1j * wf.column(voltage_run, "forward_im")
    current = wf.column(current_run, "current_re") + 1j * wf.column(current_run, "current_im")
    gain = loopgain.loop_gain(forward, current)
    margin, crossing = loopgain.phase_margin(frequency, gain)
    emit("phase_margin_deg", margin)
    emit("unity_gain_mhz", crossing * 1e-6)
    emit("dc_loop_gain", abs(gain[0]))
    emit("follower_n_ua", point["follower_n"] * 1e6)
    emit("follower_p_ua", point["follower_p"] * 1e6)
    emit("vth_above_trip_mv", point["offset"] * 1e3)


# bias lines as a pixel sees them: unit loads on VBP and VBN carry IU, the Krummenacher copy IU/50
STARTUP_LOADS = {"i(vup)": 1.0, "i(vun)": 1.0, "i(vuk)": 1 / 50}
STARTUP_HOLD = 10e-6
# the start-up injector is off when its gate sits below this level
STARTUP_GATE_OFF = 0.2


def settled_since(time, inside):
    """The time from which a condition holds to the end of the record, or None."""
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return time[0] if len(outside) == 0 else time[outside[-1] + 1]


def startup_ramp(folder, name, temperature):
    table = wf.read_table(path(folder, name))
    time = wf.column(table, "time")
    resistance = np.abs(wf.column(table, "v(replica)") / wf.column(table, "i(vreplica)"))
    design = np.array([bias.design_current(r, temperature) for r in resistance])
    inside = np.ones(len(time), dtype=bool)
    reference = wf.column(table, "v(xch.xbias.nref)") / resistance
    for current, ratio in [(reference, 1.0)] + [(np.abs(wf.column(table, load)), ratio)
                                                  for load, ratio in STARTUP_LOADS.items()]:
        share = current / (ratio * design)
        inside &= (share >= bias.WINDOW[0]) & (share <= bias.WINDOW[1])
    since = settled_since(time, inside)
    gate = wf.column(table, "v(xch.xbias.su_gate)")
    injector_off = gate[-1] < STARTUP_GATE_OFF
    held = since is not None and time[-1] - since >= STARTUP_HOLD
    return held and injector_off, since, gate[-1]


def startup(folder):
    # the window of every current over time is this bench's own figure, so the operating point is
    # only printed here
    values = wf.read_values(path(folder, "setup.txt"))
    temperature = corner_temperature()
    resistance = bias.REPLICA_VOLTAGE / values["replica_current"]
    emit("iref_ua", values["reference_drop"] / resistance * 1e6)
    started = True
    for ramp, name in (("1us", "startup_1u"), ("100us", "startup_100u")):
        ok, since, gate = startup_ramp(folder, name, temperature)
        if since is not None:
            emit(f"settled_{ramp}_us", since * 1e6)
        emit(f"startup_gate_{ramp}_mv", gate * 1e3)
        started &= ok
    emit("started", 1 if started else 0)


RETRIGGER_HITS = 3
RETRIGGER_PERIOD = 1e-6
# each train: twelve 2 ke- hits 500 ns apart from 200 ns
TRAIN_HITS = 12
TRAIN_PERIOD = 500e-9
FIRST_HIT = 200e-9


def noise_sizing(folder):
    sizing = wf.read_values(path(folder, "noise_sizing.txt"))
    if sizing["unit_rms"] <= 0 or sizing["sigma"] <= 0:
        raise MeasureError("the series noise did not reach CSAOUT")
    emit("noise_mv", sizing["target"] * 1e3)
    emit("series_noise_mv", sizing["sigma"] * 1e3)


def edges_per_hit(folder, name, level, hits, period):
    """OUT's rising crossings of level in the window of each hit, from the hit to the next one."""
    table = wf.read_table(path(folder, name))
    time = wf.column(table, "time")
    out = wf.column(table, "v(out)")
    stop = FIRST_HIT + hits * period
    if time[-1] < stop * 0.999:
        raise MeasureError(f"{name} ends at {time[-1]:g} s, before {stop:g} s")
    rises = wf.crossings(time, out, level, "rise")
    counts = []
    for index in range(hits):
        start = FIRST_HIT + index * period
        if wf.value_at(time, out, start) > level:
            raise MeasureError(f"{name}: OUT is high before hit {index + 1}")
        counts.append(int(((rises >= start) & (rises < start + period)).sum()))
    return counts


def train_counts(folder, level):
    """Edge counts of every hit of every train that trains.txt announces."""
    announced = wf.read_values(path(folder, "trains.txt"))["trains"]
    if announced < 1 or announced != int(announced):
        raise MeasureError(f"trains.txt announces {announced:g} trains")
    counts = []
    for number in range(1, int(announced) + 1):
        counts += edges_per_hit(folder, f"train_wave_{number}", level, TRAIN_HITS, TRAIN_PERIOD)
    return counts


def emit_trains(counts):
    emit("train_hits", len(counts))
    emit("train_missed_hits", sum(1 for count in counts if count == 0))
    emit("train_extra_edges", sum(max(count - 1, 0) for count in counts))


def retrigger(folder):
    """Three noisy 10 ke- hits, then the trains of noisy 2 ke- hits."""
    values = setup(folder)
    noise_sizing(folder)
    level = values["supply_level"] / 2
    counts = edges_per_hit(folder, "retrigger_wave", level, RETRIGGER_HITS, RETRIGGER_PERIOD)
    emit("missed_hits", sum(1 for count in counts if count == 0))
    emit("extra_edges", sum(max(count - 1, 0) for count in counts))
    emit_trains(train_counts(folder, level))


def release_noise(folder):
    """The long form: trains of noisy 2 ke- hits only."""
    values = setup(folder)
    noise_sizing(folder)
    emit_trains(train_counts(folder, values["supply_level"] / 2))


# the supply bench steps VDD up at 1 us and down at 4 us and records to 7 us
SUPPLY_EDGES = (1e-6, 4e-6)
SUPPLY_STOP = 7e-6
SUPPLY_SETTLE = 100e-9


def supply(folder):
    values = setup(folder)
    if values["gain"] <= 0:
        raise MeasureError(f"the CSA gain is {values['gain']:g} V per electron")
    table = wf.read_table(path(folder, "supply_wave"))
    time = wf.column(table, "time")
    vdd = wf.column(table, "v(vdd)")
    csaout = wf.column(table, "v(xch.xpix.csaout)")
    if time[-1] < SUPPLY_STOP * 0.999:
        raise MeasureError(f"supply_wave ends at {time[-1] * 1e6:.3g} us")

    # each step is judged against the levels just before its edge
    ends = SUPPLY_EDGES[1:] + (SUPPLY_STOP,)
    coupling = {}
    for name, edge, end in zip(("up", "down"), SUPPLY_EDGES, ends):
        before = (time >= edge - SUPPLY_SETTLE) & (time < edge)
        after = (time >= end - SUPPLY_SETTLE) & (time < end)
        inside = (time >= edge) & (time < end)
        if not before.any() or not after.any() or not inside.any():
            raise MeasureError(f"supply_wave has no samples around the {name} step")
        step_mv = (vdd[after].mean() - vdd[before].mean()) * 1e3
        if abs(step_mv) < 1:
            raise MeasureError(f"VDD moved by {step_mv:.3g} mV at the {name} step")
        excursion = np.max(np.abs(csaout[inside] - csaout[before].mean()))
        coupling[name] = excursion / values["gain"] / abs(step_mv)
        emit(f"step_{name}_mv", step_mv)
        emit(f"excursion_{name}_mv", excursion * 1e3)
        emit(f"coupling_{name}_e_per_mv", coupling[name])
    emit("coupling_e_per_mv", max(coupling.values()))

    rises, _, _, _ = out_edges(folder, "supply_wave", values["supply_level"] / 2, SUPPLY_EDGES[0],
                               SUPPLY_STOP)
    emit("step_hits", len(rises))


BENCHES = {
    "channel": channel,
    "walk": walk,
    "tot": tot,
    "power": power,
    "enc": enc,
    "jitter": jitter,
    "loop": loop,
    "comparator_loop": comparator_loop,
    "startup": startup,
    "retrigger": retrigger,
    "release_noise": release_noise,
    "supply": supply,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.posts {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
