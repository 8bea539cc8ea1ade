"""Threshold and dispersion benches: trip levels over trim codes, the chosen code, and hits around it."""

import os
import subprocess
import sys

from . import bias
from . import waveform as wf
from .waveform import MeasureError

ELECTRON = 1.602176634e-19
FULL_CODE = 31
# codes that give the LSB, small enough to stay inside the pair's linear range at any offset
PROBE_CODE = 8
SEARCH_ROUNDS = 4
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def trip_search(code, supply, centre, listing="trips.txt"):
    """Control lines that append 'trip_<code> value' to a listing, searched in the firing direction.

    centre: a number or a control variable (such as $baseline). VTH ramps down at 10 mV/us from
    80 mV above it to 100 mV below it in a transient, which crosses the fold of the hysteresis loop
    cleanly where DC sweeps stopped with convergence errors. DISC leaves its upper rail at the fold,
    so the trip is taken at 90 % of the supply. Each search starts with a reset, because ngspice
    starts an analysis from the last solution and fails to converge from the fired state.
    """
    tag = f"m{-code}" if code < 0 else f"p{code}"
    return f"""
let top = {centre} + 0.08
let bottom = {centre} - 0.1
set ramp_top = "$&top"
set ramp_bottom = "$&bottom"
reset
{alter_trim(code, supply)}
alter vthreshold dc = $ramp_top
alter @vthreshold[pwl] = [ 0 $ramp_top 0.5u $ramp_top 18.5u $ramp_bottom 1 $ramp_bottom ]
tran 10n 18.6u 0 10n
meas tran trip_{tag} find v(vth) when v(xch.xpix.disc)={0.9 * supply:.6f} fall=1
set trip_{tag} = "$&trip_{tag}"
echo "trip_{tag} $trip_{tag}" >> {listing}
"""


def code_tag(code):
    return f"trip_m{-code}" if code < 0 else f"trip_p{code}"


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
.option method=gear reltol=1e-4 trtol=1
{body}
.control
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck; a run whose solver stops is run once more with a 2 ns ceiling on the time step.

    The discriminator's edges now and then stop the solver with 'timestep too small' at the 10 ns
    ceiling. The second run takes five times the steps, so it is kept for the runs that need it.
    """
    try:
        run_deck(folder, name, text)
    except MeasureError:
        finer = text.replace(" 0 10n\n", " 0 2n\n")
        if finer == text:
            raise
        run_deck(folder, f"{name}_fine", finer)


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


def operating_point(folder, supply):
    """Bias, baseline, the trips at codes -8, 0 and +8, and the gain from a 2 ke- hit."""
    control = f"""
op
let reference_drop = v(xch.xbias.nref)
let replica_current = -i(vreplica)
set baseline = "$&v(xch.xpix.csaout)"
set vbl = "$&v(xch.vbl)"
echo "supply_level {supply:.6g}" > setup.txt
echo "reference_drop $&reference_drop" >> setup.txt
echo "replica_current $&replica_current" >> setup.txt
echo "baseline $baseline" >> setup.txt
echo "vbl $vbl" >> setup.txt
echo "" > trips.txt
{trip_search(0, supply, "$baseline")}
{trip_search(-PROBE_CODE, supply, "$baseline")}
{trip_search(PROBE_CODE, supply, "$baseline")}
reset
{alter_trim(0, supply)}
let quiet = $trip_p0 + 0.2
alter vthreshold dc = $&quiet
alter @vthreshold[pwl] = [ 0 $&quiet 1 $&quiet ]
alter @isignal[pulse] = [ 0 {2000 * ELECTRON / 1e-9:.6g} 100n 100p 100p 900p 40u ]
tran 0.2n 500n
meas tran gain_base find v(xch.xpix.csaout) at=99n
meas tran gain_peak max v(xch.xpix.csaout) from=100n to=500n
let gain = (gain_peak - gain_base) / 2000
echo "gain $&gain" >> setup.txt
"""
    simulate(folder, "search", deck("", control))
    values = wf.read_values(os.path.join(folder, "setup.txt"))
    trips = wf.read_values(os.path.join(folder, "trips.txt"))
    for code in (0, -PROBE_CODE, PROBE_CODE):
        if code_tag(code) not in trips:
            raise MeasureError(f"no trip level at code {code}")
    if values.get("gain", 0) <= 0:
        raise MeasureError("the CSA gives no gain")
    return values, trips



def choose_code(target, measured, search):
    """The code whose trip level lies closest to the target, as (code, trip, step).

    measured: trip levels already known, by code (0, -8 and +8 at least)
    search: a function that returns the trip levels of a list of codes

    The DAC bends at large codes, so the prediction is refined from the nearest measured codes
    until the best code has a measured neighbour on each side (or sits at the end of the range).
    """
    measured = dict(measured)
    step = (measured[PROBE_CODE] - measured[-PROBE_CODE]) / (2 * PROBE_CODE)
    if step == 0:
        raise MeasureError("the trim DAC does not move the trip level")
    for _ in range(SEARCH_ROUNDS):
        best = min(measured, key=lambda code: abs(measured[code] - target))
        neighbours = [code for code in (best - 1, best + 1) if -FULL_CODE <= code <= FULL_CODE]
        if all(code in measured for code in neighbours):
            return best, measured[best], step
        nearest = min((code for code in measured if code != best), key=lambda code: abs(code - best))
        slope = (measured[best] - measured[nearest]) / (best - nearest)
        if slope * step <= 0:
            raise MeasureError(f"the trip level does not move monotonically near code {best}")
        predicted = max(-FULL_CODE, min(FULL_CODE, best + round((target - measured[best]) / slope)))
        wanted = {max(-FULL_CODE, min(FULL_CODE, predicted + offset)) for offset in (-1, 0, 1)}
        codes = sorted((wanted | set(neighbours)) - set(measured))
        found = search(codes)
        for code in codes:
            if code not in found:
                raise MeasureError(f"no trip level at code {code}")
            measured[code] = found[code]
    raise MeasureError(f"no trim code settled after {SEARCH_ROUNDS} rounds")


def trip_searcher(folder, supply, target):
    """A search function for choose_code that simulates each list of codes in one ngspice run."""
    rounds = []

    def search(codes):
        rounds.append(codes)
        listing = f"trips_trim{len(rounds)}.txt"
        control = f"op\necho \"\" > {listing}\n" + "".join(
            trip_search(code, supply, f"{target:.6f}", listing) for code in codes)
        simulate(folder, f"trim{len(rounds)}", deck("", control))
        found = wf.read_values(os.path.join(folder, listing))
        return {code: found[code_tag(code)] for code in codes if code_tag(code) in found}

    return search


def count_hits(folder, name, level, start, stop):
    table = wf.read_table(os.path.join(folder, name))
    time = wf.column(table, "time")
    out = wf.column(table, "v(out)")
    if wf.value_at(time, out, start) > level:
        raise MeasureError(f"{name}: OUT is already high at {start * 1e9:g} ns")
    rises = wf.crossings(time, out, level, "rise")
    return int(((rises >= start) & (rises < stop)).sum())


FOLLOWERS = {
    "follower_n": ["@n.xch.xpix.xdisc.xmn9.nsg13_lv_nmos[ids]"],
    "follower_p": ["@n.xch.xpix.xdisc.xmp10a.nsg13_lv_pmos[ids]", "@n.xch.xpix.xdisc.xmp10b.nsg13_lv_pmos[ids]"],
}


def hits(folder, supply, code, threshold):
    """0.5 and 1.5 ke- hits alone, and 1 us after a 29 ke- hit."""
    def pulse(charge, start):
        return f"[ 0 {charge * ELECTRON / 1e-9:.6g} {start} 100p 100p 900p 40u ]"

    currents = [name for names in FOLLOWERS.values() for name in names]
    body = ".save all " + " ".join(currents)
    control = f"""
{alter_trim(code, supply)}
alter vthreshold dc = 0.6
alter @vthreshold[pwl] = [ 0 0.6 20n 0.6 60n {threshold:.6f} 1 {threshold:.6f} ]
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
    level = supply / 2
    result = {
        "hits_1p5ke": count_hits(folder, "hit_1p5ke", level, 100e-9, 700e-9),
        "hits_0p5ke": count_hits(folder, "hit_0p5ke", level, 100e-9, 700e-9),
        "pileup_hits_1p5ke": count_hits(folder, "pileup_1p5ke", level, 1.1e-6, 1.8e-6),
        "pileup_hits_0p5ke": count_hits(folder, "pileup_0p5ke", level, 1.1e-6, 1.8e-6),
    }
    # a missed hit fails its own row; its arrival has nothing to measure
    if result["hits_1p5ke"]:
        result.update(arrival(folder, "hit_1p5ke", supply, threshold, 100e-9))
    return result


def arrival(folder, name, supply, threshold, start):
    """ToA after CSAOUT crosses VTH, and the followers' currents where DISC leaves its upper rail."""
    table = wf.read_table(os.path.join(folder, name))
    time = wf.column(table, "time")
    crossing = wf.first_crossing(time, wf.column(table, "v(xch.xpix.csaout)"), threshold, "rise", after=start)
    rise = wf.first_crossing(time, wf.column(table, "v(out)"), supply / 2, "rise", after=start)
    trip = wf.first_crossing(time, wf.column(table, "v(xch.xpix.disc)"), 0.9 * supply, "fall", after=start)
    result = {"toa_1p5ke_ns": (rise - crossing) * 1e9}
    for figure, names in FOLLOWERS.items():
        current = sum(abs(wf.value_at(time, wf.column(table, column), trip)) for column in names)
        result[f"{figure}_ua"] = current * 1e6
    return result


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run(kind):
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or not supply or not temperature:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    supply = float(supply)
    values, trips = operating_point(folder, supply)
    emit("iref_ua", bias.check_reference(values, float(temperature)) * 1e6)
    gain = values["gain"]
    target = values["vbl"]
    untrimmed = trips[code_tag(0)]
    measured = {code: trips[code_tag(code)] for code in (0, -PROBE_CODE, PROBE_CODE)}
    code, trimmed, step = choose_code(target, measured, trip_searcher(folder, supply, target))
    emit("gain_mv_per_ke", gain * 1e6)
    emit("lsb_e", abs(step) / gain)
    emit("code", code)
    emit("untrimmed_e", (untrimmed - target) / gain)
    emit("trimmed_e", (trimmed - target) / gain)
    if kind == "dispersion":
        return
    threshold = target + 1000 * gain
    emit("threshold_e", (threshold - trimmed) / gain)
    for name, count in hits(folder, supply, code, threshold).items():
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
