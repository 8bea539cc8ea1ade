"""Threshold and dispersion benches: trip levels over trim codes, the chosen code, and hits around it."""

import os
import subprocess
import sys

from . import bias
from . import devices
from . import posts
from . import waveform as wf
from .waveform import MeasureError

ELECTRON = 1.602176634e-19
FULL_CODE = 31
SEARCH_ROUNDS = 3
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# VTH ramp rates (V/s) and the fixed times of the search transients (s)
COARSE_RATE = 40e3
FULL_SCALE_RATE = 50e3
FINE_RATE = 10e3
MOVE = 0.1e-6
HOLD = 0.1e-6
SETTLE = 0.2e-6
GAIN_RECORD = 0.2e-6

# VTH levels: the quiet level of the bench frame, and windows in volts
QUIET_LEVEL = 0.6
COARSE_SPAN = 0.06
FULL_SCALE_SPAN = (0.01, 0.12)
# a level this far above a trip lies clear of the hysteresis band, so the comparator is released
CLEAR = 0.03
# fine window around a predicted trip: a fixed part, and a share of its distance from a measured trip
FINE_WINDOW = 0.003
FINE_WINDOW_PER_CODE = 0.05
RETRY_WINDOW = 0.008
# Every fine ramp approaches its trip over at least this span. A trip reached after 5 mV of fine
# ramp read 0.5 mV higher than after 12 mV or more (ss_cold), which biased code 0 against the rest.
APPROACH = 0.012
# each fine ramp runs on at the coarse rate past its window, so that a trip the model missed is
# still read (and then searched again) instead of lost
CATCH_SPAN = 0.02
# The CSA has a second DC state with CSAOUT about 66 mV below VBL at ss_cold, which a transient's
# operating point can land in. A baseline this far from VBL is refused rather than measured.
BASELINE_LIMIT = 0.03
# and the gain hit must find CSAOUT this close to the baseline that the search read
GAIN_REST_LIMIT = 0.003

DISC = "v(xch.xpix.disc)"
SAVED_NODES = "v(vth) v(xch.xpix.disc) v(xch.xpix.csaout) v(xch.vbl) v(xch.xbias.nref) vreplica#branch"


def netlist_probes():
    """The discriminator's probes in the netlist that signoff hands this bench (schematic or extracted)."""
    return devices.disc_probes(os.environ.get("SIGNOFF_NETLIST"))


def saved(probes):
    return " ".join([SAVED_NODES] + probes["branch_n"] + probes["branch_p"])


def branch_measure(name, sign, probes, start):
    """The current of the folded branch that a code of this sign loads, where DISC leaves its rail.

    A positive code sinks from ITRIM_N, under the mirror's cascode.
    """
    fingers = probes["branch_n" if sign > 0 else "branch_p"]
    return [f"let branch_sum = {devices.magnitude_sum(fingers)}",
            f"meas tran {name} find branch_sum when {DISC}=$upper_level fall=1 td={start * 1e6:.6g}u"]


def trim_levels(code, supply):
    """Levels of TRIM0..4 and TRIM_SIGN for a signed code; a positive code sets TRIM_SIGN."""
    if not -FULL_CODE <= code <= FULL_CODE or int(code) != code:
        raise MeasureError(f"trim code {code} is outside -31..31")
    magnitude = abs(int(code))
    levels = [supply if magnitude >> bit & 1 else 0.0 for bit in range(5)]
    levels.append(supply if code > 0 else 0.0)
    return levels


def alter_trim(code, supply):
    names = ["vtrim0", "vtrim1", "vtrim2", "vtrim3", "vtrim4", "vtrim_sign"]
    return "\n".join(f"alter {name} dc = {level:.6g}" for name, level in zip(names, trim_levels(code, supply)))


def code_tag(code):
    return f"m{-code}" if code < 0 else f"p{code}"


class Ramp:
    """The VTH waveform of one search transient, built piece by piece.

    Levels are numbers or control variables ($name) that the deck sets before it uses them. The
    transient stops at the end of each piece that the next one depends on, the deck measures, and
    the whole waveform is altered again before the run resumes.
    """

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def time(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def hold(self, duration):
        self.points.append((self.time + duration, self.level))

    def move(self, level, duration=MOVE):
        self.points.append((self.time + duration, level))

    def slope(self, level, span, rate):
        """Ramp to a level that lies span volts away, at rate V/s."""
        if span <= 0 or rate <= 0:
            raise MeasureError("a ramp needs a positive span and rate")
        self.move(level, span / rate)

    def alter(self):
        def text(level):
            return f"{level:.6f}" if isinstance(level, (int, float)) else level
        pairs = " ".join(f"{time * 1e6:.6g}u {text(level)}" for time, level in self.points)
        return f"alter @vthreshold[pwl] = [ {pairs} 1 {text(self.level)} ]"


def resume_at(time):
    """Control lines that run the transient on to the given time and stop there."""
    return f"delete all\nstop when time > {time * 1e6:.6g}u\nresume"


def level(name, expression):
    """Control lines that set the control variable $name from a vector expression."""
    return f"let {name} = {expression}\nset {name} = \"$&{name}\""


def crossing(name, after, listing):
    """Control lines that list the trip at DISC's first fall after a time, as VTH less CSAOUT there.

    A firing kicks CSAOUT through the input pair, and the baseline recovers over microseconds, so
    the trip is taken against CSAOUT at the crossing and referred to the baseline at rest ($baseline).
    """
    return ("let vth_over_csaout = v(vth) - v(xch.xpix.csaout)\n"
            f"meas tran {name}_rel find vth_over_csaout when {DISC}=$upper_level fall=1 td={after * 1e6:.6g}u\n"
            f"{level(name, f'{name}_rel + $baseline')}\necho \"{name} ${name}\" >> {listing}")


def released(name, time, listing):
    return (f"meas tran {name} find {DISC} at={time * 1e6:.6g}u\n"
            f"echo \"{name} $&{name}\" >> {listing}")


def first_round(supply, listing="search.txt", probes=None):
    """Control lines of the first search transient.

    It reads the bias and the baseline at rest, measures the gain from a 2 ke- hit, finds the trip
    of code 0 by a coarse ramp and then a fine one, and the trips of codes +31 and -31 at a faster
    rate, with the folded branch currents there. Each search ends with VTH back above the band, and
    DISC is listed there, so that a search that did not release can be refused.
    """
    probes = probes or netlist_probes()
    ramp = Ramp(QUIET_LEVEL)
    ramp.hold(SETTLE)
    lines = [
        f"save {saved(probes)}",
        alter_trim(0, supply),
        f"let upper = {0.9 * supply:.6f}",
        "set upper_level = \"$&upper\"",
        f"echo \"supply_level {supply:.6g}\" > {listing}",
        ramp.alter(),
        "{gain_hit}",
        f"stop when time > {SETTLE * 1e6:.6g}u",
        "tran 10n {end}u 0 10n",
    ]
    for name, vector in (("baseline", "v(xch.xpix.csaout)"), ("vbl", "v(xch.vbl)"),
                         ("reference_drop", "v(xch.xbias.nref)"), ("replica_current", "i(vreplica)")):
        sign = "-" if name == "replica_current" else ""
        lines += [f"meas tran {name}_at find {vector} at={SETTLE * 1e6:.6g}u",
                  level(name, f"{sign}{name}_at"), f"echo \"{name} ${name}\" >> {listing}"]
    lines += [level("coarse_top", f"{COARSE_SPAN} + $baseline"),
              level("coarse_bottom", f"$baseline - {COARSE_SPAN}")]

    # coarse code 0
    start = ramp.time
    ramp.move("$coarse_top")
    ramp.slope("$coarse_bottom", 2 * COARSE_SPAN, COARSE_RATE)
    ramp.move("$coarse_top")
    ramp.hold(HOLD)
    lines += [ramp.alter(), resume_at(ramp.time), crossing("coarse_p0", start, listing), released("released_coarse", ramp.time - HOLD / 2, listing)]

    # fine code 0, in a window that holds the coarse ramp's lag
    lines += [level("fine_top", f"$coarse_p0 + {APPROACH}"), level("fine_bottom", "$coarse_p0 - 0.003"),
              level("fine_clear", f"$coarse_p0 + {CLEAR}")]
    start = ramp.time
    ramp.move("$fine_top")
    ramp.slope("$fine_bottom", APPROACH + 0.003, FINE_RATE)
    ramp.move("$fine_clear")
    ramp.hold(HOLD)
    lines += [ramp.alter(), resume_at(ramp.time), crossing("trip_p0", start, listing),
              *branch_measure("branch_p0", -1, probes, start),
              f"echo \"branch_p0 $&branch_p0\" >> {listing}",
              *branch_measure("branch_n0", 1, probes, start),
              f"echo \"branch_n0 $&branch_n0\" >> {listing}",
              released("released_p0", ramp.time - HOLD / 2, listing)]

    # full scale, +31 first because its trip lies below code 0
    far_top, far_bottom = FULL_SCALE_SPAN
    for code in (FULL_CODE, -FULL_CODE):
        sign = 1 if code > 0 else -1
        tag = code_tag(code)
        high, low = ((f"$trip_p0 + {far_top}", f"$trip_p0 - {far_bottom}") if sign > 0
                     else (f"$trip_p0 + {far_bottom}", f"$trip_p0 - {far_top}"))
        lines += [level(f"top_{tag}", high), level(f"bottom_{tag}", low),
                  level(f"clear_{tag}", f"$top_{tag} + {CLEAR}"), alter_trim(code, supply)]
        ramp.hold(HOLD)
        start = ramp.time
        ramp.move(f"$top_{tag}")
        ramp.slope(f"$bottom_{tag}", far_top + far_bottom, FULL_SCALE_RATE)
        ramp.move(f"$clear_{tag}")
        ramp.hold(HOLD)
        lines += [ramp.alter(), resume_at(ramp.time), crossing(f"coarse_{tag}", start, listing),
                  *branch_measure(f"branch_{tag}", sign, probes, start),
                  f"echo \"branch_{tag} $&branch_{tag}\" >> {listing}",
                  released(f"released_{tag}", ramp.time - HOLD / 2, listing)]
    # gain from a 2 ke- hit at the end of the same run, VTH well above the band
    # A run of its own needed an operating point of its own, which at ff_hot in one mismatch sample
    # (and at ff with passives wcs with VTH at 0.6 V) landed in another DC state of the CSA. The
    # hit's corners resolve its peak under the run's 10 ns ceiling.
    ramp.move(QUIET_LEVEL)
    ramp.hold(SETTLE)
    gain_at = ramp.time
    ramp.hold(GAIN_RECORD)
    lines += [ramp.alter(), "delete all", "resume",
              f"meas tran gain_base find v(xch.xpix.csaout) at={(gain_at - 1e-9) * 1e6:.6g}u",
              f"meas tran gain_peak max v(xch.xpix.csaout) from={gain_at * 1e6:.6g}u to={ramp.time * 1e6:.6g}u",
              "let gain = (gain_peak - gain_base) / 2000",
              f"echo \"gain_base $&gain_base\" >> {listing}",
              f"echo \"gain $&gain\" >> {listing}"]
    end = ramp.time
    text = "\n".join(lines).replace("{end}", f"{end * 1e6:.6g}")
    return text.replace("{gain_hit}", f"alter @isignal[pwl] = [ {hit_corners(2000, gain_at)} 1 0 ]")



def fine_window(distance):
    """Half width of a fine window around a prediction that lies distance volts from a measured trip."""
    return FINE_WINDOW + FINE_WINDOW_PER_CODE * abs(distance)


def code_round(supply, predictions, listing):
    """Control lines of one fine search transient over several codes.

    predictions: the predicted trip of each code and the half width of its window, in volts. The
    run starts at code 0, because the operating point at some codes lands in a state that never
    fires (seen at ss_cold). Each code is switched at a stop with VTH clear of its band, and its
    ramp runs at the fine rate through its window.
    """
    if not predictions:
        raise MeasureError("no codes to search")
    ramp = Ramp(QUIET_LEVEL)
    ramp.hold(SETTLE)
    lines = [f"save {SAVED_NODES}", f"let upper = {0.9 * supply:.6f}", "set upper_level = \"$&upper\"",
             f"echo \"\" > {listing}", alter_trim(0, supply)]
    for number, (code, (predicted, window)) in enumerate(predictions.items()):
        top = predicted + max(window, APPROACH)
        clear = top + CLEAR
        ramp.move(clear)
        ramp.hold(HOLD)
        if number == 0:
            lines += [ramp.alter(), f"stop when time > {ramp.time * 1e6:.6g}u", "tran 10n {end}u 0 10n",
                      f"meas tran baseline_at find v(xch.xpix.csaout) at={SETTLE * 1e6:.6g}u",
                      level("baseline", "baseline_at")]
        else:
            lines += [ramp.alter(), resume_at(ramp.time)]
        lines.append(alter_trim(code, supply))
        ramp.hold(HOLD)
        start = ramp.time
        ramp.move(top)
        ramp.slope(predicted - window, top - predicted + window, FINE_RATE)
        ramp.slope(predicted - window - CATCH_SPAN, CATCH_SPAN, COARSE_RATE)
        ramp.move(clear)
        ramp.hold(HOLD)
        lines += [ramp.alter(), resume_at(ramp.time)]
        tag = code_tag(code)
        lines += [crossing(f"trip_{tag}", start, listing), released(f"released_{tag}", ramp.time - HOLD / 2, listing)]
    lines += ["delete all", "resume"]
    end = ramp.time + HOLD
    return "\n".join(lines).replace("{end}", f"{end * 1e6:.6g}")


def deck(body, control):
    root = os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    stdcells = os.path.expandvars(STDCELLS)
    if not os.path.isfile(stdcells):
        raise MeasureError(f"missing {stdcells}")
    return f"""leotimingfrontend threshold search
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
{body}
.control
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck; a run whose solver stops is run once more with a 2 ns ceiling on the time step,
    and then also with the default truncation tolerance. The last failure is raised.

    The discriminator's edges now and then stop the solver with 'timestep too small' at the 10 ns
    ceiling. The second run takes five times the steps, so it is kept for the runs that need it. The
    hysteresis switch on decision regenerates within a step, and at ff_hot a few runs stopped again
    under the 2 ns ceiling; the default truncation tolerance passes them.
    """
    finer = text.replace(" 0 10n\n", " 0 2n\n")
    loose = finer.replace(" trtol=1 ", " ")
    variants = [(name, text)]
    for suffix, variant in (("_fine", finer), ("_loose", loose)):
        if variant != variants[-1][1]:
            variants.append((name + suffix, variant))
    for index, (run_name, variant) in enumerate(variants):
        try:
            run_deck(folder, run_name, variant)
            return
        except MeasureError:
            if index == len(variants) - 1:
                raise


def run_deck(folder, name, text):
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}: {errors[:3] or result.returncode}")


def check_released(values, supply, names):
    """Every search must end with DISC back at its upper rail."""
    for name in names:
        key = f"released_{name}"
        if key not in values:
            raise MeasureError(f"no level of DISC after search {name}")
        if values[key] < 0.9 * supply:
            raise MeasureError(f"search {name} did not end unfired (DISC at {values[key]:.3g} V)")


def check_window(trip, predicted, window):
    """A trip is trusted only inside the fine window; outside it the coarse part of the ramp read it."""
    return predicted - window <= trip <= predicted + window


def operating_point(folder, supply):
    """Bias, baseline, gain, the fine trip of code 0 and the coarse trips of codes +31 and -31."""
    simulate(folder, "search", deck("", first_round(supply)))
    values = wf.read_values(os.path.join(folder, "search.txt"))
    for key in ("baseline", "vbl", "reference_drop", "replica_current", "gain", "gain_base", "trip_p0", "coarse_p0",
                "coarse_p31", "coarse_m31", "branch_p0", "branch_n0", "branch_p31", "branch_m31"):
        if key not in values:
            raise MeasureError(f"the first search gave no {key}")
    check_released(values, supply, ("coarse", "p0", "p31", "m31"))
    offset = values["baseline"] - values["vbl"]
    if abs(offset) > BASELINE_LIMIT:
        raise MeasureError(f"CSAOUT rests {offset * 1e3:.1f} mV from VBL, so the CSA is not at its operating point")
    if abs(values["gain_base"] - values["baseline"]) > GAIN_REST_LIMIT:
        raise MeasureError(f"CSAOUT sat {(values['gain_base'] - values['baseline']) * 1e3:.1f} mV from its "
                           "baseline before the gain hit, so that run started in another state")
    if values["gain"] <= 0:
        raise MeasureError("the CSA gives no gain")
    return values


def full_scale_step(values):
    """Mean volts per code from the full-scale trips, which share the ramp's lag, so it cancels."""
    step = (values["coarse_p31"] - values["coarse_m31"]) / (2 * FULL_CODE)
    if step == 0:
        raise MeasureError("the trim DAC does not move the trip level")
    return step


def dac_model(values):
    """Predicted trip shift of a code from code 0, with its own step on each side.

    The two signs load different folded nodes and bend apart at large codes (at ss_cold one side's
    step was 1.6 times the other's), so one mean step mispredicted codes near full scale.
    """
    positive = (values["coarse_p31"] - values["coarse_p0"]) / FULL_CODE
    negative = (values["coarse_p0"] - values["coarse_m31"]) / FULL_CODE
    if positive * negative <= 0:
        raise MeasureError("the trim DAC does not move the trip level the same way for both signs")

    def shift(code):
        return code * (positive if code > 0 else negative)
    return shift


def bracket_codes(target, measured, shift):
    """The two neighbouring codes whose trips should lie on either side of the target.

    measured: fine trips by code; shift: the DAC model, applied from the measured code nearest the
    target.
    """
    if not measured:
        raise MeasureError("no measured trip to predict from")
    base = min(measured, key=lambda code: abs(measured[code] - target))
    model = {code: measured[base] + shift(code) - shift(base) for code in range(-FULL_CODE, FULL_CODE + 1)}
    rising = shift(FULL_CODE) > shift(-FULL_CODE)
    for low in range(-FULL_CODE, FULL_CODE):
        a, b = model[low], model[low + 1]
        if min(a, b) <= target <= max(a, b):
            return [low, low + 1]
    beyond_top = (target > model[FULL_CODE]) == rising
    return [FULL_CODE - 1, FULL_CODE] if beyond_top else [-FULL_CODE, -FULL_CODE + 1]


def settled_code(target, measured, rising):
    """The chosen code once the measured trips allow a choice, else None.

    A choice needs the target between the trips of two neighbouring measured codes, or beyond the
    trip of a measured end of the range (rising: trips grow with the code).
    """
    for code in sorted(measured):
        if code + 1 in measured:
            low, high = measured[code], measured[code + 1]
            if min(low, high) <= target <= max(low, high):
                return min((code, code + 1), key=lambda pick: abs(measured[pick] - target))
    for end in (FULL_CODE, -FULL_CODE):
        if end in measured and (target - measured[end]) * (1 if rising else -1) * end >= 0:
            return end
    return None


def closest_settled(target, measured):
    """With a non-monotonic DAC: the closest measured code whose neighbours are both measured."""
    best = min(measured, key=lambda code: abs(measured[code] - target))
    neighbours = [code for code in (best - 1, best + 1) if -FULL_CODE <= code <= FULL_CODE]
    return best if all(code in measured for code in neighbours) else None


def choose_code(target, measured, shift, search):
    """The code whose trip level lies closest to the target, as (code, trip).

    measured: fine trips already known, by code (code 0 at least)
    shift: the DAC model, trip shift by code
    search: a function that returns the fine trips of a dict {code: (predicted, window)}
    """
    measured = dict(measured)
    rising = shift(FULL_CODE) > shift(-FULL_CODE)
    for _ in range(SEARCH_ROUNDS):
        code = settled_code(target, measured, rising)
        if code is not None:
            return code, measured[code]
        wanted = [code for code in bracket_codes(target, measured, shift) if code not in measured]
        if not wanted:
            code = closest_settled(target, measured)
            if code is not None:
                return code, measured[code]
            best = min(measured, key=lambda known: abs(measured[known] - target))
            wanted = [code for code in (best - 1, best + 1)
                      if -FULL_CODE <= code <= FULL_CODE and code not in measured]
        predictions = {}
        for code in wanted:
            nearest = min(measured, key=lambda known: abs(known - code))
            predicted = measured[nearest] + shift(code) - shift(nearest)
            predictions[code] = (predicted, fine_window(shift(code) - shift(nearest)))
        found = search(predictions)
        for code, (predicted, window) in predictions.items():
            if code not in found:
                raise MeasureError(f"no trip level at code {code}")
            if not check_window(found[code], predicted, window):
                # read on the fast part of the ramp, which lags: search again just above what it read
                retry = (found[code] + RETRY_WINDOW / 2, RETRY_WINDOW)
                again = search({code: retry})
                if code not in again or not check_window(again[code], *retry):
                    raise MeasureError(f"the trip of code {code} lies outside its search window")
                found[code] = again[code]
            measured[code] = found[code]
    code = settled_code(target, measured, rising)
    if code is None:
        code = closest_settled(target, measured)
    if code is None:
        raise MeasureError(f"no trim code settled after {SEARCH_ROUNDS} rounds")
    return code, measured[code]


def trip_searcher(folder, supply):
    """A search function for choose_code that simulates each set of codes in one ngspice run."""
    rounds = []

    def search(predictions):
        rounds.append(predictions)
        listing = f"trips_trim{len(rounds)}.txt"
        simulate(folder, f"trim{len(rounds)}", deck("", code_round(supply, predictions, listing)))
        found = wf.read_values(os.path.join(folder, listing))
        check_released(found, supply, [code_tag(code) for code in predictions])
        return {code: found[f"trip_{code_tag(code)}"] for code in predictions
                if f"trip_{code_tag(code)}" in found}

    return search


def count_hits(folder, name, level, start, stop):
    table = wf.read_table(os.path.join(folder, name))
    time = wf.column(table, "time")
    out = wf.column(table, "v(out)")
    if wf.value_at(time, out, start) > level:
        raise MeasureError(f"{name}: OUT is already high at {start * 1e9:g} ns")
    rises = wf.crossings(time, out, level, "rise")
    return int(((rises >= start) & (rises < stop)).sum())


FOLLOWER_ROLES = ("follower_n", "follower_p")


def half_point_body(supply, code, trip, gain, baseline):
    """Deck lines that set the chosen code, then bisect VTH for the 50 % point of a 1.0 ke- hit."""
    root = os.getcwd()
    return f""".control
set electron = {ELECTRON:.10g}
set half_supply = {supply / 2:.6g}
set trip = {trip:.9g}
set gain = {gain:.9g}
set baseline = {baseline:.9g}
{alter_trim(code, supply)}
.endc
.include {root}/benches/half_point.inc
"""


def hits(folder, supply, code, trip, gain, baseline, probes=None):
    """The 50 % point of a 1.0 ke- hit at the chosen code, then 0.5 and 1.5 ke- hits alone and 1 us
    after a 29 ke- hit. Returns the threshold and the figures."""
    def pulse(charge, start):
        return f"[ 0 {charge * ELECTRON / 1e-9:.6g} {start} 100p 100p 900p 40u ]"

    probes = probes or netlist_probes()
    followers = {role: probes[role] for role in FOLLOWER_ROLES}
    currents = [name for names in followers.values() for name in names]
    body = half_point_body(supply, code, trip, gain, baseline) + ".save all " + " ".join(currents)
    control = f"""
alter @isignal[pulse] = {pulse(1500, "100n")}
tran 0.2n 700n 0 10n
wrdata hit_1p5ke v(out) v(xch.xpix.csaout) v(xch.xpix.disc) {" ".join(currents)}
alter @isignal[pulse] = {pulse(500, "100n")}
tran 0.2n 700n 0 10n
wrdata hit_0p5ke v(out)
alter @ipileup[pulse] = {pulse(29000, "100n")}
alter @isignal[pulse] = {pulse(1500, "1.1u")}
tran 0.2n 1.8u 0 10n
wrdata pileup_1p5ke v(out) v(xch.xpix.csaout) v(xch.xpix.disc)
alter @isignal[pulse] = {pulse(500, "1.1u")}
tran 0.2n 1.8u 0 10n
wrdata pileup_0p5ke v(out)
"""
    simulate(folder, "hits", deck(body, control))
    values = wf.read_values(os.path.join(folder, "setup.txt"))
    if "threshold" not in values:
        raise MeasureError("the threshold search gave no threshold")
    posts.check_half_point(values)
    threshold = values["threshold"]
    level = supply / 2
    result = {
        "hits_1p5ke": count_hits(folder, "hit_1p5ke", level, 100e-9, 700e-9),
        "hits_0p5ke": count_hits(folder, "hit_0p5ke", level, 100e-9, 700e-9),
        "pileup_hits_1p5ke": count_hits(folder, "pileup_1p5ke", level, 1.1e-6, 1.8e-6),
        "pileup_hits_0p5ke": count_hits(folder, "pileup_0p5ke", level, 1.1e-6, 1.8e-6),
    }
    # a missed hit fails its own row; its arrival has nothing to measure
    if result["hits_1p5ke"]:
        result.update(arrival(folder, "hit_1p5ke", supply, threshold, 100e-9, followers))
    return threshold, result


def arrival(folder, name, supply, threshold, start, followers):
    """ToA after CSAOUT crosses VTH, and the followers' currents where DISC leaves its upper rail."""
    table = wf.read_table(os.path.join(folder, name))
    time = wf.column(table, "time")
    crossing = wf.first_crossing(time, wf.column(table, "v(xch.xpix.csaout)"), threshold, "rise", after=start)
    rise = wf.first_crossing(time, wf.column(table, "v(out)"), supply / 2, "rise", after=start)
    trip = wf.first_crossing(time, wf.column(table, "v(xch.xpix.disc)"), 0.9 * supply, "fall", after=start)
    result = {"toa_1p5ke_ns": (rise - crossing) * 1e9}
    for figure, names in followers.items():
        current = sum(abs(wf.value_at(time, wf.column(table, column), trip)) for column in names)
        result[f"{figure}_ua"] = current * 1e6
    return result


# release check: VTH is pulled this far below the trip to fire, then ramped up this far above it
RELEASE_DIP = 0.005
RELEASE_SPAN = 0.035
RELEASE_HOLD = 0.3e-6
# A fired pixel must let go with CSAOUT at least this far above its baseline, in ke- of the 2 ke-
# peak gain, so that its ToT ends where the tail still falls. The hit fires at VTH this far above
# the release level only if its 50 % point lies higher.
RELEASE_MARGIN_KE = 0.2


def hit_corners(charge, start):
    """PWL corners of a 1 ns hit, every 0.1 ns through the pulse and every 0.2 ns through the CSA's
    rise, as the threshold search's trials have, so that a 2 ns ceiling still resolves the peak."""
    current = charge * ELECTRON / 1e-9
    corners = [(0.0, 0.0)]
    corners += [(start + step * 0.1e-9, current if 0 < step < 11 else 0.0) for step in range(12)]
    corners += [(start + 1.3e-9 + step * 0.2e-9, 0.0) for step in range(45)]
    return " ".join(f"{time * 1e9:.4f}n {level:.6g}" for time, level in corners)


def release_control(supply, code, trip, gain, listing, rest):
    """Control lines that fire the comparator with CSAOUT at rest, ramp VTH up until it releases, and
    then send a 1.0 ke- hit with VTH RELEASE_MARGIN_KE above that release level. VTH starts at rest,
    and CSAOUT's level there is listed first, so that a run in another DC state can be told."""
    ramp = Ramp(rest)
    ramp.hold(SETTLE)
    ramp.move(trip - RELEASE_DIP)
    ramp.hold(RELEASE_HOLD)
    fired_at = ramp.time
    ramp.slope(trip + RELEASE_SPAN, RELEASE_DIP + RELEASE_SPAN, FINE_RATE)
    ramp.move(rest)
    ramp.hold(HOLD)
    margin = RELEASE_MARGIN_KE * 1000 * gain
    return f"""
save v(vth) v(xch.xpix.disc) v(out) v(xch.xpix.csaout)
{alter_trim(code, supply)}
let upper = {0.9 * supply:.6f}
set upper_level = "$&upper"
alter vthreshold dc = {rest:.6f}
{ramp.alter()}
tran 10n {ramp.time * 1e6:.6g}u 0 10n
meas tran rest_csaout find v(xch.xpix.csaout) at={SETTLE * 1e6:.6g}u
echo "rest_csaout $&rest_csaout" > {listing}
meas tran fired_disc find {DISC} at={fired_at * 1e6:.6g}u
meas tran release_level find v(vth) when {DISC}=$upper_level rise=1 td={fired_at * 1e6:.6g}u
echo "fired_disc $&fired_disc" >> {listing}
echo "release_level $&release_level" >> {listing}
let trial = release_level + {margin:.6g}
set trial = "$&trial"
alter @vthreshold[pwl] = [ 0 {rest:.6f} 20n {rest:.6f} 60n $trial 230n $trial 260n {rest:.6f} 1 {rest:.6f} ]
alter @isignal[pwl] = [ {hit_corners(1000, 100e-9)} 1 0 ]
tran 0.2n 300n 0 2n
meas tran trial_peak max v(out) from=100n to=230n
echo "trial_peak $&trial_peak" >> {listing}
"""


def release(folder, supply, code, trip, gain, baseline):
    """Release level of VTH at the chosen code with CSAOUT at rest, and whether a 1.0 ke- hit still
    fires with VTH RELEASE_MARGIN_KE above it.

    The CSA has more than one DC state, and the run's operating point landed in another one for a
    mismatch sample at ff_hot with VTH resting 0.2 V above the trip, and at ff with passives wcs at
    0.6 V. The run is repeated from the other resting level when CSAOUT does not start at its
    baseline, and refused when neither does.
    """
    listing = os.path.join(folder, "release.txt")
    for rest in (trip + 0.2, QUIET_LEVEL):
        if os.path.exists(listing):
            os.remove(listing)
        failure = None
        try:
            simulate(folder, "release", deck("", release_control(supply, code, trip, gain, "release.txt", rest)))
        except MeasureError as error:
            failure = error
        values = wf.read_values(listing) if os.path.exists(listing) else {}
        if "rest_csaout" not in values:
            raise failure or MeasureError("the release check gave no rest_csaout")
        if abs(values["rest_csaout"] - baseline) > GAIN_REST_LIMIT:
            continue
        if failure:
            raise failure
        for key in ("fired_disc", "release_level", "trial_peak"):
            if key not in values:
                raise MeasureError(f"the release check gave no {key}")
        if values["fired_disc"] > 0.1 * supply:
            raise MeasureError(f"VTH {RELEASE_DIP * 1e3:g} mV below the trip did not fire the comparator")
        return values["release_level"], int(values["trial_peak"] > supply / 2)
    raise MeasureError("the release check started away from the baseline at both resting levels, so the "
                       "CSA sat in another DC state")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run(kind):
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or not supply or not temperature:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    supply = float(supply)
    values = operating_point(folder, supply)
    emit("iref_ua", bias.check_reference(values, float(temperature)) * 1e6)
    gain = values["gain"]
    target = values["vbl"]
    untrimmed = values["trip_p0"]
    step = full_scale_step(values)
    code, trimmed = choose_code(target, {0: untrimmed}, dac_model(values), trip_searcher(folder, supply))
    emit("gain_mv_per_ke", gain * 1e6)
    emit("lsb_mv", abs(step) * 1e3)
    emit("lsb_e", abs(step) / gain)
    emit("code", code)
    emit("untrimmed_e", (untrimmed - target) / gain)
    emit("trimmed_e", (trimmed - target) / gain)
    # the two branches differ at the trip, so the smaller one is the design value
    emit("branch_ua", min(values["branch_p0"], values["branch_n0"]) * 1e6)
    emit("branch_p31_ua", values["branch_p31"] * 1e6)
    emit("branch_m31_ua", values["branch_m31"] * 1e6)
    released, clear = release(folder, supply, code, trimmed, gain, values["baseline"])
    emit("hysteresis_mv", (released - trimmed) * 1e3)
    emit("release_clear", clear)
    if kind == "dispersion":
        return
    threshold, figures = hits(folder, supply, code, trimmed, gain, values["baseline"])
    emit("release_margin_mv", (threshold - released) * 1e3)
    # The 50 % point lies below 1 ke- times the peak gain, by the overdrive that the comparator
    # needs to fire within the CSA's peak.
    emit("vth_above_trip_mv", (threshold - trimmed) * 1e3)
    emit("vth_above_trip_e", (threshold - trimmed) / gain)
    for name, count in figures.items():
        emit(name, count)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("threshold", "dispersion"):
        print("usage: python3 -m measure.threshold {threshold,dispersion}", file=sys.stderr)
        return 2
    try:
        run(argv[1])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
