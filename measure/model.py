"""Model bench: the real-number channel model, with parameters from this corner's block simulations, against the transistors."""

import math
import os
import subprocess
import sys

import numpy as np

from . import bias
from . import devices
from . import posts
from . import threshold
from . import waveform as wf
from .waveform import MeasureError

ELECTRON = 1.602176634e-19
# sensor leakage of the bench frame (benches/sources.inc)
LEAKAGE = 1e-9

# the compared hit, and the two hits around it that give the CSA's gain
HIT = 10000
HIT_TIME = 100e-9
GAIN_HITS = (9000, 11000)
# Both gain hits are read where they discharge at full Krummenacher current, after the kick of
# the pair's output side has settled. Readings over these times drift by up to 2.5 %, and a spread
# beyond GAIN_SPREAD means that the hits are not what they should be.
GAIN_TIMES = (20e-9, 25e-9, 30e-9)
GAIN_SPREAD = 0.1

# Two hits away from the compared one, run until they return, set the Krummenacher's discharge rate.
# Their tails are fitted on the model's own equation from TAIL_START after the hit, past the rise and
# the pair's kick, down to TAIL_END above the baseline, with IK scaled over TAIL_SCALES.
TAIL_HITS = (5000, 20000)
TAIL_START = 20e-9
TAIL_END = 3e-3
TAIL_RECORD = 900e-9
TAIL_SCALES = (0.7, 1.3)
TAIL_STEP = 0.05e-9

# DC sweep of CSAOUT about VBL, and the part of it that the knee fit uses (V)
SWEEP_SPAN = (-0.15, 0.35)
FIT_SPAN = (-0.1, 0.3)
# a fit whose residual exceeds this share of the swing is refused
FIT_RESIDUAL = 0.02
# VBL may not move by more than this during the sweep (a jump of the bias into another state)
SWEEP_VBL_DRIFT = 1e-3

# triangle of CSAOUT above its rest level, for the feedback capacitance and the pair's lag
FEEDBACK_RATE = 1e6
FEEDBACK_SPAN = 0.3
FEEDBACK_START = 50e-9
CORNER_GAP = 3e-9

# discriminator alone: a slow triangle for the trip levels, then ramps for the delay curves (V/s)
TRIP_RATE = 10e3
TRIP_SPAN = 0.03
FIRE_RATES = (0.1e6, 0.3e6, 1e6, 3e6, 10e6, 30e6, 100e6)
RELEASE_RATES = (0.1e6, 0.3e6, 1e6, 3e6)
# Fire ramps start a threshold below the trip, at the baseline, as a hit does. Release ramps start
# just above the upper trip, where only the fired state exists, and run down through the band.
RELEASE_START = 0.003
RAMP_TOP = 0.3
RAMP_TAIL = 60e-9
# trim codes of the LSB, ramped at one rate so that their lag cancels
# The pair leaves its linear range near full scale, so at ff_hot the trip of code +31 lies about
# 60 mV above the threshold while code 0 lies 28 mV below it; the ramps reach 120 mV either side.
TRIM_CODE = 31
TRIM_RATE = 0.1e6
TRIM_SPAN = 0.12

# Icarus run: equal hits, far enough apart for the baseline to settle
MODEL_HITS = 32
MODEL_SPACING_NS = 1500
MODEL_STEP_NS = 0.05
MODEL_SEED = 1
MODEL_FILES = ("model/channel_model.sv", "benches/model_tb.sv")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} must be set")
    return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


# probes found in the netlist

def netlist_devices(netlist_path, name):
    if not netlist_path or not os.path.isfile(netlist_path):
        raise MeasureError(f"no netlist {netlist_path!r}")
    with open(netlist_path) as handle:
        found = devices.subcircuit_devices(handle.read(), name)
    if not found:
        raise MeasureError(f"{netlist_path} holds no {name}")
    return found


def tail_reference_probe(netlist_path):
    """The bias's Krummenacher tail reference: the one PMOS diode on VBK."""
    found = [instance for instance, drain, gate, source, model in netlist_devices(netlist_path, "bias")
             if model == "sg13_lv_pmos" and gate == "vbk" and "vbk" in (drain, source)]
    if len(found) != 1:
        raise MeasureError(f"expected one VBK diode in the bias, found {len(found)}")
    return f"@n.xbias.{found[0]}.nsg13_lv_pmos[ids]"


def reference_side_probes(netlist_path):
    """The Krummenacher pair's reference side: PMOS from the tail into IN with VBL on the gate."""
    found = devices.find(netlist_devices(netlist_path, "csa"), "sg13_lv_pmos", "vbl_f", {"in", "ktail"})
    if not found:
        raise MeasureError("no reference side of the Krummenacher pair in the CSA")
    return [f"@n.xcsa.{instance}.nsg13_lv_pmos[ids]" for instance in found]


# decks

def block_deck(title, body, control):
    """A deck of bare blocks on the corner's models and netlist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    stdcells = os.path.expandvars(threshold.STDCELLS)
    if not os.path.isfile(stdcells):
        raise MeasureError(f"missing {stdcells}")
    return f"""leotimingfrontend model bench: {title}
.include {header}
.include {netlist}
.include {stdcells}
{body}
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
"""


def pulse(charge, start):
    return f"[ 0 {charge * ELECTRON / 1e-9:.6g} {start * 1e9:.6g}n 100p 100p 900p 40u ]"


def channel_control():
    """After the threshold set-up: rest levels, the gain hits with VTH parked, and the compared hit."""
    lines = [
        "* rest, with and without the leakage",
        "op",
        "let rest_in = v(in)",
        "let rest_csaout = v(xch.xpix.csaout)",
        "echo \"rest_in $&rest_in\" > model_channel.txt",
        "echo \"rest_csaout $&rest_csaout\" >> model_channel.txt",
        "alter @ileak[dc] = 0",
        "op",
        "let dry_csaout = v(xch.xpix.csaout)",
        "echo \"dry_csaout $&dry_csaout\" >> model_channel.txt",
        f"alter @ileak[dc] = {LEAKAGE:.6g}",
        "",
        "* gain hits",
        "alter @vthreshold[pwl] = [ 0 0.6 1 0.6 ]",
    ]
    for charge in GAIN_HITS:
        lines += [f"alter @isignal[pulse] = {pulse(charge, HIT_TIME)}",
                  f"tran 0.05n {(HIT_TIME + max(GAIN_TIMES) + 10e-9) * 1e9:.6g}n 0 0.2n",
                  f"wrdata model_gain_{charge} v(xch.xpix.csaout)"]
    lines += ["", "* tail hits"]
    for charge in TAIL_HITS:
        lines += [f"alter @isignal[pulse] = {pulse(charge, HIT_TIME)}",
                  f"tran 0.2n {(HIT_TIME + TAIL_RECORD) * 1e9:.6g}n 0 1n",
                  f"wrdata model_tail_{charge} v(xch.xpix.csaout)"]
    lines += ["",
              "* compared hit",
              "alter @vthreshold[pwl] = [ 0 0.6 20n 0.6 60n $threshold 1 $threshold ]",
              f"alter @isignal[pulse] = {pulse(HIT, HIT_TIME)}",
              "tran 0.2n 1u 0 5n",
              "wrdata model_hit v(out) v(xch.xpix.csaout) v(xch.xpix.disc)"]
    return "\n".join(lines)


def noise_control():
    """Integrated noise at CSAOUT with VTH parked, from 1 kHz to 10 GHz as in the enc bench."""
    return """op
noise v(xch.xpix.csaout) isignal dec 20 1k 10G
let csaout_noise = onoise_total
echo "csaout_noise $&csaout_noise" > model_noise.txt"""


CSA_BODY = """Vsupply vdd 0 {{vdd}}
Xbias vbp vbn vcp vcn vbk vbl vdd 0 bias
Xcsa in in csaout vbl vbp vbn vcp vcn vbk vdd 0 csa
Vin in 0 {rest_in:.9g}
Vout csaout 0 dc {vbl:.9g} pwl(0 {vbl:.9g} 1 {vbl:.9g})"""


def csa_control(tail_probe, side_probes, vbl, rest):
    """Tail reference at the operating point, the knee sweep, and the feedback triangle.

    IN and CSAOUT are both held, so the sweep reads the reference side's current against CSAOUT -
    VBL. The triangle starts and ends at rest and moves at FEEDBACK_RATE both ways.
    """
    start, stop = vbl + SWEEP_SPAN[0], vbl + SWEEP_SPAN[1]
    top = rest + FEEDBACK_SPAN
    turn = FEEDBACK_START + FEEDBACK_SPAN / FEEDBACK_RATE
    end = turn + FEEDBACK_SPAN / FEEDBACK_RATE
    triangle = (f"0 {rest:.9g} {FEEDBACK_START * 1e9:.6g}n {rest:.9g} {turn * 1e9:.6g}n {top:.9g} "
                f"{end * 1e9:.6g}n {rest:.9g} 1 {rest:.9g}")
    return f"""op
let tail_reference = abs({tail_probe})
echo "tail_reference $&tail_reference" > model_csa.txt
let vbl_block = v(vbl)
echo "vbl_block $&vbl_block" >> model_csa.txt

* knee sweep
* At reltol 1e-4 a sweep point at ss_cold failed to converge now and then, and gmin stepping then
* landed the bias in another state for that point.
save all v(vbl) {" ".join(side_probes)}
option reltol=1e-3
dc vout {start:.6f} {stop:.6f} 1m
option reltol=1e-4
let reference_side = {devices.magnitude_sum(side_probes)}
wrdata model_knee reference_side v(vbl)

* feedback triangle
alter vout dc = {rest:.9g}
alter @vout[pwl] = [ {triangle} ]
tran 0.1n {end * 1e9:.6g}n 0 1n
wrdata model_feedback i(vin) v(csaout)"""


DISC_BODY = """Vsupply supply 0 dc {{vdd}}
Rsupply supply vdd 1
Csupply vdd 0 1n
Vbench bench_vdd 0 {{vdd}}
Xbias vbp vbn vcp vcn vbk vbl vdd 0 bias
Xdisc csaout vth itrim_p itrim_n disc follower_gate follower_gate vbp vbn vcp vcn vdd 0 discriminator
Xdac trim0 trim1 trim2 trim3 trim4 trim_sign itrim_p itrim_n vbp vbn vdd 0 trim_dac
Xout out disc vdd 0 sg13g2_inv_1
Xnext out_next out bench_vdd 0 sg13g2_inv_1
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim_sign trim_sign 0 0
Vthreshold threshold 0 {threshold:.9g}
Rthreshold threshold vth 2k
Cthreshold vth 0 1p
* CSAOUT through 1 kOhm, about the CSA's output resistance
Vramp ramp 0 dc {start:.9g} pwl(0 {start:.9g} 1 {start:.9g})
Rramp ramp csaout 1k"""


def ramp_run(name, points, stop, step):
    """Control lines of one CSAOUT waveform, given as (time, level) points, written to a table."""
    pairs = " ".join(f"{time * 1e9:.6g}n {level:.9g}" for time, level in points)
    return "\n".join([f"alter vramp dc = {points[0][1]:.9g}",
                      f"alter @vramp[pwl] = [ {pairs} 1 {points[-1][1]:.9g} ]",
                      f"tran {step * 1e9 / 5:.4g}n {stop * 1e9:.6g}n 0 {step * 1e9:.4g}n",
                      f"wrdata {name} v(csaout) v(out)"])


def trip_control(threshold_level, supply):
    """A slow triangle through the hysteresis band at code 0, then one ramp each at codes +31 and -31."""
    settle = 0.2e-6
    low, high = threshold_level - TRIP_SPAN, threshold_level + TRIP_SPAN
    bottom = low - TRIP_SPAN / 2
    turn = settle + (high - low) / TRIP_RATE
    end = turn + (high - bottom) / TRIP_RATE
    runs = [ramp_run("model_trip", [(0, low), (settle, low), (turn, high), (end, bottom)], end, 10e-9)]
    start, stop = threshold_level - TRIM_SPAN, threshold_level + TRIM_SPAN
    end = settle + (stop - start) / TRIM_RATE
    for code in (TRIM_CODE, -TRIM_CODE):
        runs += [threshold.alter_trim(code, supply),
                 ramp_run(f"model_trim_{threshold.code_tag(code)}", [(0, start), (settle, start), (end, stop)],
                          end, 10e-9)]
    return "\n".join(runs)


def delay_control(fire, release, threshold_volts):
    """Ramps up through the fire trip from the baseline, and down through the release trip."""
    settle = 5e-9
    runs = []
    for number, rate in enumerate(FIRE_RATES):
        start, top = fire - threshold_volts, fire + RAMP_TOP
        cross = settle + threshold_volts / rate
        end = settle + (top - start) / rate
        runs.append(ramp_run(f"model_fire_{number}", [(0, start), (settle, start), (end, top)],
                             cross + RAMP_TAIL, 0.5e-9))
    for number, rate in enumerate(RELEASE_RATES):
        start, bottom = fire + RELEASE_START, release - RAMP_TOP / 3
        cross = settle + (start - release) / rate
        end = settle + (start - bottom) / rate
        runs.append(ramp_run(f"model_release_{number}", [(0, start), (settle, start), (end, bottom)],
                             cross + RAMP_TAIL, 2e-9))
    return "\n".join(runs)


# figures from waveforms and sweeps

def read_wave(folder, name, columns, scale="time"):
    table = wf.read_table(os.path.join(folder, name))
    return [wf.column(table, scale)] + [wf.column(table, column) for column in columns]


def fit_tanh(x, y):
    """Least-squares fit of y = amplitude tanh((x - centre) / knee) + offset, rising with x.

    Returns (amplitude, centre, knee, offset, rms residual). Gauss-Newton from a start read off the
    data; MeasureError when the data are not a rising tanh.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 8:
        raise MeasureError("a tanh fit needs eight or more points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a tanh fit needs finite points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    amplitude = (np.max(y) - np.min(y)) / 2
    offset = (np.max(y) + np.min(y)) / 2
    slope = float(np.max(np.gradient(y, x)))
    if amplitude <= 0 or slope <= 0:
        raise MeasureError("the swept current does not rise")
    parameters = np.array([amplitude, x[np.argmin(np.abs(y - offset))], amplitude / slope, offset])

    def residual(p):
        return p[0] * np.tanh((x - p[1]) / p[2]) + p[3] - y

    for _ in range(100):
        amplitude, centre, knee, offset = parameters
        shape = np.tanh((x - centre) / knee)
        slope = amplitude * (1 - shape ** 2)
        jacobian = np.column_stack([shape, -slope / knee, -slope * (x - centre) / knee ** 2, np.ones_like(x)])
        step = np.linalg.lstsq(jacobian, -residual(parameters), rcond=None)[0]
        before = np.sum(residual(parameters) ** 2)
        size = 1.0
        while size > 1e-4:
            trial = parameters + size * step
            if trial[2] > 0 and np.sum(residual(trial) ** 2) <= before:
                break
            size /= 2
        else:
            break
        parameters = trial
        if np.all(np.abs(size * step) <= 1e-9 * np.maximum(np.abs(parameters), 1e-12)):
            break
    amplitude, centre, knee, offset = parameters
    if not np.all(np.isfinite(parameters)) or knee <= 0 or amplitude <= 0:
        raise MeasureError("the tanh fit failed")
    rms = float(np.sqrt(np.mean(residual(parameters) ** 2)))
    if rms > FIT_RESIDUAL * amplitude:
        raise MeasureError(f"the swept current is no tanh (residual {rms / amplitude * 100:.1f} % of the swing)")
    return float(amplitude), float(centre), float(knee), float(offset), rms


def follow(time, level, lag):
    """The level seen through a first-order lag, exact for a level that is linear between samples."""
    level = np.asarray(level, dtype=float)
    if lag <= 0:
        return level.copy()
    followed = np.empty_like(level)
    followed[0] = level[0]
    for index in range(1, len(level)):
        step = time[index] - time[index - 1]
        slope = (level[index] - level[index - 1]) / step if step > 0 else 0.0
        decay = math.exp(-step / lag)
        followed[index] = level[index] - slope * lag + (followed[index - 1] - level[index - 1] + slope * lag) * decay
    return followed


def fit_feedback(time, current, level, side_current):
    """Feedback capacitance and the pair's lag from the current into IN during the triangle.

    With the mirror frozen, the current into IN is the reference side's DC current at the level
    that the pair follows with its lag, plus C dv/dt, plus a constant. The lag is searched, and C
    and the constant follow by least squares at each lag. Points within CORNER_GAP of the
    triangle's corners are left out. Returns (C, lag, rms residual).
    """
    time, current, level = (np.asarray(column, dtype=float) for column in (time, current, level))
    turn = FEEDBACK_START + FEEDBACK_SPAN / FEEDBACK_RATE
    end = turn + FEEDBACK_SPAN / FEEDBACK_RATE
    if len(time) < 10 or time[0] > FEEDBACK_START or time[-1] < end - CORNER_GAP:
        raise MeasureError("the feedback triangle is not complete")
    if np.ptp(level) < 0.9 * FEEDBACK_SPAN:
        raise MeasureError(f"CSAOUT moved by {np.ptp(level) * 1e3:.0f} mV in the feedback triangle")
    keep = ((time > FEEDBACK_START + CORNER_GAP) & (np.abs(time - turn) > CORNER_GAP)
            & (time < end - CORNER_GAP))
    slope = np.gradient(level, time)

    def solve(lag):
        dc = side_current(follow(time, level, lag))[keep]
        basis = np.column_stack([slope[keep], np.ones(np.count_nonzero(keep))])
        (capacitance, constant), *_ = np.linalg.lstsq(basis, current[keep] - dc, rcond=None)
        error = float(np.sqrt(np.mean((basis @ [capacitance, constant] + dc - current[keep]) ** 2)))
        return error, float(capacitance)

    lags = np.linspace(0, 40e-9, 81)
    best = lags[int(np.argmin([solve(lag)[0] for lag in lags]))]
    low, high = max(0.0, best - 0.5e-9), best + 0.5e-9
    for _ in range(40):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    lag = (low + high) / 2
    error, capacitance = solve(lag)
    if capacitance <= 0 or lag >= lags[-1]:
        raise MeasureError(f"the feedback triangle gives C {capacitance:.3g} F and lag {lag:.3g} s")
    return capacitance, float(lag), error


def removed_electrons(time, level, current, lag):
    """Electrons that the Krummenacher has taken off by each time, the pair following the level with a lag."""
    flow = current(follow(time, level, lag))
    return np.concatenate([[0.0], np.cumsum((flow[1:] + flow[:-1]) / 2 * np.diff(time))]) / ELECTRON


def csa_gains(time, low, high, charges, start, times, current, lag):
    """Secant and incremental gain of the CSA about the compared hit, in volts per electron.

    low, high: CSAOUT above its baseline for two hits of charges electrons at start. At each time
    the charge that the Krummenacher took off is put back: into the difference of the hits for the
    incremental gain, and at the incremental gain for each hit's secant. The secant at the mean
    charge is the mean of the two. Returns (secant, incremental) and the spread of each over the
    times, as a share.
    """
    if len(charges) != 2 or charges[1] <= charges[0]:
        raise MeasureError("the gain needs a smaller and a larger hit")
    after = time >= start
    time, low, high = time[after], low[after], high[after]
    if len(time) < 10:
        raise MeasureError("too few points to read the gain")
    removed_low = removed_electrons(time, low, current, lag)
    removed_high = removed_electrons(time, high, current, lag)
    secants, increments = [], []
    for delay in times:
        if start + delay > time[-1]:
            raise MeasureError("the gain hits end too early")
        index = np.searchsorted(time, start + delay)
        kept = charges[1] - charges[0] - removed_high[index] + removed_low[index]
        increment = (high[index] - low[index]) / kept
        if increment <= 0:
            raise MeasureError("the CSA gives no gain")
        secants.append(np.mean([(level[index] + removed[index] * increment) / charge for level, removed, charge
                                in ((low, removed_low, charges[0]), (high, removed_high, charges[1]))]))
        increments.append(increment)
    secant, increment = float(np.mean(secants)), float(np.mean(increments))
    return secant, increment, float(np.ptp(secants) / secant), float(np.ptp(increments) / increment)


def discharge_track(time, level, pair, decay, slew, knee, x0, baseline):
    """The model's discharge from CSAOUT and the pair's level at time[0], in TAIL_STEP steps."""
    grid = np.arange(time[0], time[-1] + TAIL_STEP, TAIL_STEP)
    track = np.empty_like(grid)
    v, vp = level, pair
    for index in range(len(grid)):
        track[index] = v
        vp += (v - vp) * decay
        v -= TAIL_STEP * slew * (math.tanh(x0 + (vp - baseline) / knee) - math.tanh(x0))
    return np.interp(time, grid, track)


def fit_discharge_scale(tails, baseline, knee, lag, tail_reference, feedback):
    """Scale of IK that makes the model's discharge follow the tails of hits, by golden section.

    tails: (time, level) records of hits at HIT_TIME. Each is compared from TAIL_START after its hit
    to where it first comes within TAIL_END of the baseline, or to its end. feedback is the model's
    Cf. Returns (scale, rms residual in volts).
    """
    pieces = []
    for time, level in tails:
        time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
        if len(time) < 10 or not np.all(np.isfinite(level)):
            raise MeasureError("a tail record is empty or garbled")
        after = time >= HIT_TIME
        followed = follow(time[after], level[after], lag)
        start = HIT_TIME + TAIL_START
        close = np.nonzero((time > start) & (level - baseline < TAIL_END))[0]
        # a tail still above TAIL_END at the record's end (a CSA that discharges too slowly) is
        # compared to the record's end, so that it shows as a model that disagrees
        end = time[close[0]] if len(close) else time[-1]
        keep = (time >= start) & (time <= end)
        if keep.sum() < 10:
            raise MeasureError("a tail hit returns before its fit begins")
        pair = float(np.interp(start, time[after], followed))
        pieces.append((time[keep], level[keep], pair))
    decay = 1 - math.exp(-TAIL_STEP / lag) if lag > 0 else 1.0

    def residual(scale):
        current = tail_reference * scale
        slew = current / (2 * feedback)
        x0 = math.atanh(LEAKAGE / current)
        errors = [discharge_track(time, level[0], pair, decay, slew, knee, x0, baseline) - level
                  for time, level, pair in pieces]
        return float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))

    low, high = TAIL_SCALES
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_error, right_error = residual(left), residual(right)
    while high - low > 1e-4:
        if left_error < right_error:
            high, right, right_error = right, left, left_error
            left = high - ratio * (high - low)
            left_error = residual(left)
        else:
            low, left, left_error = left, right, right_error
            right = low + ratio * (high - low)
            right_error = residual(right)
    # A scale at the end of the search stays there, so that a CSA whose tails run far from its IK
    # shows as a model that disagrees.
    scale = (low + high) / 2
    if min(scale - TAIL_SCALES[0], TAIL_SCALES[1] - scale) < 1e-3:
        scale = min(max(scale, TAIL_SCALES[0]), TAIL_SCALES[1])
        print(f"note: the discharge scale stops at the end of its search, {scale:.3f}", file=sys.stderr)
    return scale, residual(scale)


def rise_time(time, signal, start):
    """10 to 90 % rise of a pulse to its peak after a time."""
    base = wf.value_at(time, signal, start)
    peak = float(np.max(signal[time >= start]))
    if peak - base <= 0:
        raise MeasureError("the pulse does not rise")
    low = wf.first_crossing(time, signal, base + 0.1 * (peak - base), "rise", after=start)
    high = wf.first_crossing(time, signal, base + 0.9 * (peak - base), "rise", after=start)
    return high - low


def flip_level(time, ramp, out, level, direction, after):
    """Time and CSAOUT level where OUT first crosses a level in a direction after a time."""
    flip = wf.first_crossing(time, out, level, direction, after=after)
    return flip, wf.value_at(time, ramp, flip)


def delay_point(time, ramp, out, trip, supply, rising):
    """(overdrive, delay) of one ramp: from CSAOUT crossing the trip to OUT crossing mid-supply."""
    direction = "rise" if rising else "fall"
    cross = wf.first_crossing(time, ramp, trip, direction)
    flip, level = flip_level(time, ramp, out, supply / 2, direction, 0.0)
    if flip < cross:
        raise MeasureError("OUT flipped before CSAOUT crossed its trip level")
    return abs(level - trip), flip - cross


def fit_delay(points):
    """Fit delay = floor + scale / (overdrive + corner) to (overdrive, delay) points in V and s.

    Returns (floor_ns, scale_ns_mv, corner_mv, rms_ns). The corner is searched on a log grid and
    refined; floor and scale follow by least squares at each corner.
    """
    if len(points) < 3:
        raise MeasureError("a delay curve needs three or more points")
    overdrive = np.array([point[0] for point in points], dtype=float) * 1e3
    delay = np.array([point[1] for point in points], dtype=float) * 1e9
    if not np.all(np.isfinite(overdrive)) or not np.all(np.isfinite(delay)):
        raise MeasureError("delay points need finite values")
    if np.any(overdrive < 0) or np.any(delay <= 0):
        raise MeasureError("delay points need a positive delay and overdrive")

    def solve(corner):
        basis = np.column_stack([np.ones_like(overdrive), 1.0 / (overdrive + corner)])
        (floor, scale), *_ = np.linalg.lstsq(basis, delay, rcond=None)
        return float(np.sum((basis @ [floor, scale] - delay) ** 2)), float(floor), float(scale)

    best = min(np.geomspace(0.01, 1000, 121), key=lambda corner: solve(corner)[0])
    low, high = best / 1.1, best * 1.1
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    corner = (low + high) / 2
    error, floor, scale = solve(corner)
    if scale <= 0:
        raise MeasureError("the delay does not fall with the overdrive")
    return floor, scale, float(corner), float(np.sqrt(error / len(delay)))


def tot_error_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise MeasureError(f"ToT of model {model:.4g} s and transistors {transistors:.4g} s")
    return abs(model - transistors) / transistors * 100


# simulations

def channel(folder):
    """Threshold set-up as in every transient bench, then rest levels, gain hits and the compared hit."""
    root = os.getcwd()
    body = f".include {root}/benches/threshold_setup.inc\n"
    threshold.run_deck(folder, "model_channel", threshold.deck(body, channel_control()))
    values = wf.read_values(os.path.join(folder, "setup.txt"))
    values.update(wf.read_values(os.path.join(folder, "model_channel.txt")))
    for key in ("baseline", "vbl", "trip", "threshold", "rest_in", "rest_csaout", "dry_csaout"):
        if key not in values:
            raise MeasureError(f"the channel run gave no {key}")
    return values


def transistor_hit(folder, supply):
    """ToA and ToT of the compared hit at OUT."""
    rises, falls, _, _ = posts.out_edges(folder, "model_hit", supply / 2, HIT_TIME, 1e-6)
    if len(rises) != 1:
        raise MeasureError(f"the compared hit gave {len(rises)} pulses")
    return posts.pulse_after(rises, falls, HIT_TIME)


def noise(folder):
    root = os.getcwd()
    body = f".include {root}/benches/noise.inc\n.include {root}/benches/bias_check.inc\n"
    threshold.run_deck(folder, "model_noise", threshold.deck(body, noise_control()))
    value = wf.read_values(os.path.join(folder, "model_noise.txt")).get("csaout_noise")
    if value is None or value <= 0:
        raise MeasureError("no noise at CSAOUT")
    return value


def csa_blocks(folder, rest_in, vbl, rest):
    """Bias and CSA alone: tail reference, reference side against CSAOUT, and the feedback triangle."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    control = csa_control(tail_reference_probe(netlist), reference_side_probes(netlist), vbl, rest)
    body = CSA_BODY.format(rest_in=rest_in, vbl=vbl)
    threshold.run_deck(folder, "model_csa", block_deck("CSA and bias", body, control))
    values = wf.read_values(os.path.join(folder, "model_csa.txt"))
    for key in ("tail_reference", "vbl_block"):
        if key not in values:
            raise MeasureError(f"the CSA run gave no {key}")
    sweep, side, sweep_vbl = read_wave(folder, "model_knee", ["reference_side", "v(vbl)"], "v-sweep")
    if np.ptp(sweep_vbl) > SWEEP_VBL_DRIFT:
        raise MeasureError(f"VBL moved by {np.ptp(sweep_vbl) * 1e3:.1f} mV during the knee sweep")
    triangle = read_wave(folder, "model_feedback", ["i(vin)", "v(csaout)"])
    return values, (sweep, side), triangle


def disc_trips(folder, supply, threshold_level):
    """Fire and release levels of CSAOUT at code 0 and the fire levels at codes +31 and -31."""
    body = DISC_BODY.format(threshold=threshold_level, start=threshold_level - TRIP_SPAN)
    threshold.run_deck(folder, "model_trip", block_deck("discriminator trips", body,
                                                        trip_control(threshold_level, supply)))
    time, ramp, out = read_wave(folder, "model_trip", ["v(csaout)", "v(out)"])
    turn = time[np.argmax(ramp)]
    fire_time, fire = flip_level(time, ramp, out, supply / 2, "rise", 0.0)
    if fire_time > turn:
        raise MeasureError("the discriminator did not fire on the rising side of the triangle")
    _, release = flip_level(time, ramp, out, supply / 2, "fall", turn)
    trims = {}
    for code in (TRIM_CODE, -TRIM_CODE):
        time, ramp, out = read_wave(folder, f"model_trim_{threshold.code_tag(code)}", ["v(csaout)", "v(out)"])
        trims[code] = flip_level(time, ramp, out, supply / 2, "rise", 0.0)[1]
    return fire, release, trims


def disc_delays(folder, supply, threshold_level, fire, release, threshold_volts):
    """(overdrive, delay) points of each ramp, fire and release."""
    body = DISC_BODY.format(threshold=threshold_level, start=fire - threshold_volts)
    threshold.run_deck(folder, "model_delay", block_deck("discriminator delays", body,
                                                         delay_control(fire, release, threshold_volts)))
    points = {"fire": [], "release": []}
    for kind, rates, trip, rising in (("fire", FIRE_RATES, fire, True), ("release", RELEASE_RATES, release, False)):
        for number in range(len(rates)):
            time, ramp, out = read_wave(folder, f"model_{kind}_{number}", ["v(csaout)", "v(out)"])
            points[kind].append(delay_point(time, ramp, out, trip, supply, rising))
    return points


# the model in Icarus

def plusargs(parameters):
    """Plusargs of the model, integers as integers; MeasureError for a value that is not finite."""
    words = []
    for name, value in parameters.items():
        if isinstance(value, int):
            words.append(f"+{name}={value}")
        elif isinstance(value, float) and math.isfinite(value):
            words.append(f"+{name}={value:.9g}")
        else:
            raise MeasureError(f"model parameter {name} is {value!r}")
    return words


def read_model_hits(text, hits):
    """(ToA, ToT) in ns of every hit from the model bench's lines; MeasureError unless each hit gave one pulse."""
    rows = []
    summary = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["hit"]:
            if len(fields) != 6 or fields[2] != "toa_ns" or fields[4] != "tot_ns":
                raise MeasureError(f"garbled model line {line!r}")
            try:
                rows.append((float(fields[3]), float(fields[5])))
            except ValueError:
                raise MeasureError(f"garbled model line {line!r}") from None
        elif fields[:1] == ["rises"]:
            summary = fields
    if summary is None:
        raise MeasureError("the model bench did not finish")
    if len(rows) != hits or summary != ["rises", str(hits), "falls", str(hits)]:
        raise MeasureError(f"{hits} hits gave {' '.join(summary)} and {len(rows)} pulses")
    return np.array(rows)


def run_model(folder, parameters, hits=MODEL_HITS, charge=HIT, spacing_ns=MODEL_SPACING_NS):
    """Compile the model and its bench into the run folder, run them in Icarus and read each hit."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    binary = os.path.join(folder, "channel_model.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(root, name) for name in MODEL_FILES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    arguments = plusargs(parameters) + [f"+hits={hits}", f"+charge_e={charge:g}", f"+spacing_ns={spacing_ns:g}"]
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_model_hits(result.stdout, hits)


def model_parameters(values, knee, lag, tail_reference, gains, rise, noise_volts, trips, curves):
    """The model's parameters at this corner, by plusarg name."""
    secant, increment = gains
    fire, release, trims = trips
    step = (trims[TRIM_CODE] - trims[-TRIM_CODE]) / (2 * TRIM_CODE)
    if step == 0:
        raise MeasureError("the trim DAC does not move the trip level")
    return {
        "gain_v_per_e": secant,
        "rise_ns": rise * 1e9,
        "ik_na": tail_reference * 1e9,
        "cf_ff": ELECTRON / increment * 1e15,
        "ileak_na": LEAKAGE * 1e9,
        "knee_mv": knee * 1e3,
        "pair_lag_ns": lag * 1e9,
        "vbl_v": values["rest_csaout"],
        "threshold_e": (values["threshold"] - values["trip"]) / secant,
        "lsb_e": abs(step) / secant,
        "lsb_sign": 1 if step > 0 else -1,
        "hysteresis_mv": (fire - release) * 1e3,
        "fire_floor_ns": curves["fire"][0],
        "fire_scale_ns_mv": curves["fire"][1],
        "fire_corner_mv": curves["fire"][2],
        "release_floor_ns": curves["release"][0],
        "release_scale_ns_mv": curves["release"][1],
        "release_corner_mv": curves["release"][2],
        "enc_e": noise_volts / secant,
        "seed": MODEL_SEED,
        "step_ns": MODEL_STEP_NS,
    }


def run(folder, supply, temperature):
    # transistors
    values = channel(folder)
    emit("iref_ua", bias.check_reference(values, temperature) * 1e6)
    toa, tot = transistor_hit(folder, supply)

    # Krummenacher
    baseline = values["rest_csaout"]
    blocks, (sweep, side), triangle = csa_blocks(folder, values["rest_in"], values["vbl"], baseline)
    tail_reference = blocks["tail_reference"]
    if tail_reference <= LEAKAGE:
        raise MeasureError(f"the Krummenacher tail reference carries {tail_reference * 1e9:.3g} nA")
    offset = sweep - blocks["vbl_block"]
    keep = (offset >= FIT_SPAN[0]) & (offset <= FIT_SPAN[1])
    side_swing, centre, knee, _, knee_residual = fit_tanh(offset[keep], side[keep])

    def side_current(level):
        return side_swing * np.tanh((level - blocks["vbl_block"] - centre) / knee)

    feedback, lag, feedback_residual = fit_feedback(*triangle, side_current)
    x0 = math.atanh(LEAKAGE / tail_reference)

    def discharge(above_baseline):
        return tail_reference / 2 * (np.tanh(x0 + above_baseline / knee) - math.tanh(x0))

    # CSA gain, then the discharge rate from the tail hits, then the gain again at that rate
    # The bias branch's IK over the incremental Cf ran 5 % faster than the CSA's own tails at ff_hot.
    time, low = read_wave(folder, f"model_gain_{GAIN_HITS[0]}", ["v(xch.xpix.csaout)"])
    high_time, high = read_wave(folder, f"model_gain_{GAIN_HITS[1]}", ["v(xch.xpix.csaout)"])
    high = np.interp(time, high_time, high)
    tails = [read_wave(folder, f"model_tail_{charge}", ["v(xch.xpix.csaout)"]) for charge in TAIL_HITS]
    scale = 1.0
    for _ in range(2):
        def scaled(above_baseline, scale=scale):
            return scale * discharge(above_baseline)
        secant, increment, *spreads = csa_gains(time, low - low[0], high - high[0], GAIN_HITS, HIT_TIME,
                                                GAIN_TIMES, scaled, lag)
        if max(spreads) > GAIN_SPREAD:
            raise MeasureError(f"the gain readings spread by {max(spreads) * 100:.1f} %")
        scale, tail_residual = fit_discharge_scale(tails, baseline, knee, lag, tail_reference,
                                                   ELECTRON / increment)
    discharge_current = tail_reference * scale
    rise = (rise_time(time, low, HIT_TIME) + rise_time(time, high, HIT_TIME)) / 2

    noise_volts = noise(folder)

    # discriminator
    trips = disc_trips(folder, supply, values["threshold"])
    points = disc_delays(folder, supply, values["threshold"], trips[0], trips[1],
                         values["threshold"] - values["trip"])
    curves = {kind: fit_delay(points[kind]) for kind in points}

    # model
    parameters = model_parameters(values, knee, lag, discharge_current, (secant, increment), rise, noise_volts,
                                  trips, curves)
    hits = run_model(folder, parameters)
    model_tot = float(np.mean(hits[:, 1])) * 1e-9

    emit("tot_error_pct", tot_error_pct(model_tot, tot))
    emit("tot_ns", tot * 1e9)
    emit("model_tot_ns", model_tot * 1e9)
    emit("model_tot_rms_ns", float(np.std(hits[:, 1])))
    emit("toa_ns", toa * 1e9)
    emit("model_toa_ns", float(np.mean(hits[:, 0])))
    emit("knee_mv", knee * 1e3)
    emit("ik_na", discharge_current * 1e9)
    emit("reference_ik_na", tail_reference * 1e9)
    emit("discharge_scale", scale)
    emit("tail_fit_rms_mv", tail_residual * 1e3)
    emit("baseline_shift_mv", (values["rest_csaout"] - values["dry_csaout"]) * 1e3)
    emit("model_shift_mv", knee * x0 * 1e3)
    emit("reference_side_na", side_swing * 2e9)
    emit("knee_fit_rms_na", knee_residual * 1e9)
    emit("feedback_ff", feedback * 1e15)
    emit("feedback_fit_rms_na", feedback_residual * 1e9)
    emit("incremental_gain_mv_per_ke", increment * 1e6)
    emit("csaout_noise_mv", noise_volts * 1e3)
    emit("gain_mv_per_ke", secant * 1e6)
    for name in ("rise_ns", "cf_ff", "pair_lag_ns", "vbl_v", "threshold_e", "lsb_e", "lsb_sign",
                 "hysteresis_mv", "fire_floor_ns", "fire_scale_ns_mv", "fire_corner_mv", "release_floor_ns",
                 "release_scale_ns_mv", "release_corner_mv", "enc_e"):
        emit(name, parameters[name])
    emit("fire_fit_rms_ns", curves["fire"][3])
    emit("release_fit_rms_ns", curves["release"][3])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.model", file=sys.stderr)
        return 2
    try:
        run(*environment())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
