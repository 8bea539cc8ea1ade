import math

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

ELECTRON = model.ELECTRON


# knee fit

def side_current(x, knee, centre=0.002, swing=8.9e-9):
    return swing * np.tanh((x - centre) / knee) + swing


def test_tanh_fit_finds_the_knee():
    x = np.linspace(-0.1, 0.3, 401)
    swing, centre, knee, offset, rms = model.fit_tanh(x, side_current(x, 0.0675))
    assert knee == pytest.approx(0.0675, rel=1e-4)
    assert centre == pytest.approx(0.002, abs=1e-6)
    assert swing == pytest.approx(8.9e-9, rel=1e-4)
    assert rms < 1e-13


def test_tanh_fit_tells_knees_apart():
    x = np.linspace(-0.1, 0.3, 401)
    narrow = model.fit_tanh(x, side_current(x, 0.04))[2]
    wide = model.fit_tanh(x, side_current(x, 0.08))[2]
    assert wide / narrow == pytest.approx(2.0, rel=1e-3)


def test_tanh_fit_refuses_a_falling_current():
    x = np.linspace(-0.1, 0.3, 401)
    with pytest.raises(MeasureError):
        model.fit_tanh(x, -side_current(x, 0.0675))


def test_tanh_fit_refuses_a_point_from_another_state():
    # one sweep point where the bias jumped, as at ss_cold with a tight reltol
    x = np.linspace(-0.1, 0.3, 401)
    y = side_current(x, 0.0675)
    y[350] *= 0.3
    with pytest.raises(MeasureError):
        model.fit_tanh(x, y)


@pytest.mark.parametrize("x, y", [(np.arange(5.0), np.arange(5.0)),
                                  (np.linspace(0, 1, 20), np.full(20, np.nan)),
                                  (np.linspace(0, 1, 20), np.ones(20))])
def test_tanh_fit_refuses_garbled_input(x, y):
    with pytest.raises(MeasureError):
        model.fit_tanh(x, y)


# delay curves

def delay_points(floor, scale, corner, overdrives_mv):
    return [(mv * 1e-3, (floor + scale / (mv + corner)) * 1e-9) for mv in overdrives_mv]


def test_delay_fit_finds_its_curve():
    points = delay_points(6.0, 340.0, 13.0, [2, 6, 16, 37, 90, 215])
    floor, scale, corner, rms = model.fit_delay(points)
    assert floor == pytest.approx(6.0, rel=1e-3)
    assert scale == pytest.approx(340.0, rel=1e-3)
    assert corner == pytest.approx(13.0, rel=1e-3)
    assert rms < 1e-3


def test_delay_fit_refuses_a_delay_that_grows_with_overdrive():
    points = [(mv * 1e-3, (30 - 300 / (mv + 13)) * 1e-9) for mv in [2, 6, 16, 37, 90]]
    with pytest.raises(MeasureError):
        model.fit_delay(points)


@pytest.mark.parametrize("points", [[(0.001, 1e-8), (0.002, 9e-9)],
                                    [(0.001, 1e-8), (0.002, -9e-9), (0.004, 8e-9)],
                                    [(0.001, 1e-8), (float("nan"), 9e-9), (0.004, 8e-9)]])
def test_delay_fit_refuses_garbled_points(points):
    with pytest.raises(MeasureError):
        model.fit_delay(points)


# feedback triangle

def triangle_current(capacitance, lag, rest=0.4, vbl=0.396):
    """Current into IN for the bench's triangle, with a tanh reference side that lags the level."""
    rate, span, start = model.FEEDBACK_RATE, model.FEEDBACK_SPAN, model.FEEDBACK_START
    turn = start + span / rate
    time = np.arange(0, turn + span / rate, 0.01e-9)
    level = rest + np.clip(np.minimum(time - start, 2 * turn - start - time), 0, None) * rate
    followed = np.empty_like(level)
    followed[0] = level[0]
    share = 1 - math.exp(-0.01e-9 / lag)
    for index in range(1, len(level)):
        followed[index] = followed[index - 1] + (level[index] - followed[index - 1]) * share

    def side(at):
        return side_current(at - vbl, 0.0675)
    current = side(followed) + 3e-9 + capacitance * np.gradient(level, time)
    # the simulator's record is coarser than the lag's integration here
    return time[::10], current[::10], level[::10], side


def test_feedback_triangle_gives_capacitance_and_lag():
    capacitance, lag, rms = model.fit_feedback(*triangle_current(7e-15, 9e-9))
    assert capacitance == pytest.approx(7e-15, rel=0.01)
    assert lag == pytest.approx(9e-9, rel=0.01)


def test_feedback_triangle_tells_lags_apart():
    short = model.fit_feedback(*triangle_current(7e-15, 4e-9))[1]
    long = model.fit_feedback(*triangle_current(7e-15, 8e-9))[1]
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_feedback_triangle_cut_short_fails():
    time, current, level, side = triangle_current(7e-15, 9e-9)
    keep = time < 400e-9
    with pytest.raises(MeasureError):
        model.fit_feedback(time[keep], current[keep], level[keep], side)


def test_follow_of_a_ramp_lags_by_its_time_constant():
    time = np.linspace(0, 200e-9, 201)
    followed = model.follow(time, 1e6 * time, 9e-9)
    assert followed[-1] == pytest.approx(1e6 * (200e-9 - 9e-9), rel=1e-6)
    assert np.array_equal(model.follow(time, 1e6 * time, 0.0), 1e6 * time)


# gain

def test_removed_charge_of_a_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    level = np.linspace(0.2, 0.1, 1001)
    for lag in (0.0, 9e-9):
        removed = model.removed_electrons(time, level, lambda at: np.full_like(at, 8e-9), lag)
        assert removed[-1] == pytest.approx(8e-9 * 100e-9 / ELECTRON, rel=1e-9)


def gain_hits(secant_of, increment, current=8e-9):
    """CSAOUT above the baseline for the two gain hits: a step, then a constant discharge."""
    time = np.linspace(0, model.HIT_TIME + 40e-9, 4001)
    after = np.clip(time - model.HIT_TIME, 0, None)
    removed = current * after / ELECTRON

    def hit(charge):
        return np.where(time >= model.HIT_TIME, secant_of(charge) * charge - removed * increment, 0.0)
    return time, hit(model.GAIN_HITS[0]), hit(model.GAIN_HITS[1])


def test_gains_of_a_linear_csa():
    time, low, high = gain_hits(lambda charge: 21e-6, 21e-6)
    secant, increment, *spreads = model.csa_gains(time, low, high, model.GAIN_HITS, model.HIT_TIME,
                                                  model.GAIN_TIMES, lambda at: np.full_like(at, 8e-9), 0.0)
    assert secant == pytest.approx(21e-6, rel=1e-3)
    assert increment == pytest.approx(21e-6, rel=1e-3)
    assert max(spreads) < 1e-3


def test_gains_of_a_compressing_csa():
    # v = k Q - c Q^2: secant k - c Q, increment k - 2 c Q at the mean charge
    k, c = 23e-6, 1e-10

    def secant_of(charge):
        return k - c * charge
    time, low, high = gain_hits(secant_of, k - 2 * c * 10000)
    secant, increment, *_ = model.csa_gains(time, low, high, model.GAIN_HITS, model.HIT_TIME,
                                           model.GAIN_TIMES, lambda at: np.full_like(at, 8e-9), 0.0)
    assert secant == pytest.approx(k - c * 10000, rel=1e-3)
    assert increment == pytest.approx(k - 2 * c * 10000, rel=1e-3)
    assert secant > increment


def test_gains_need_the_smaller_hit_first():
    time, low, high = gain_hits(lambda charge: 21e-6, 21e-6)
    with pytest.raises(MeasureError):
        model.csa_gains(time, low, high, model.GAIN_HITS[::-1], model.HIT_TIME, model.GAIN_TIMES,
                        lambda at: np.full_like(at, 8e-9), 0.0)


def test_gains_refuse_a_record_that_ends_early():
    time, low, high = gain_hits(lambda charge: 21e-6, 21e-6)
    keep = time < model.HIT_TIME + 22e-9
    with pytest.raises(MeasureError):
        model.csa_gains(time[keep], low[keep], high[keep], model.GAIN_HITS, model.HIT_TIME, model.GAIN_TIMES,
                        lambda at: np.full_like(at, 8e-9), 0.0)


def model_tail(charge, scale, knee=0.07, lag=8e-9, reference=18e-9, feedback=7e-15, baseline=0.4):
    """A hit's CSAOUT on the model's own equation, its discharge scaled from the reference IK."""
    time = np.arange(0, model.HIT_TIME + 700e-9, 0.2e-9)
    current = reference * scale
    x0 = math.atanh(model.LEAKAGE / current)
    level = np.full_like(time, baseline)
    after = time >= model.HIT_TIME
    decay = 1 - math.exp(-0.2e-9 / lag)
    v = vp = baseline + charge * ELECTRON / feedback
    for index in np.nonzero(after)[0]:
        level[index] = v
        vp += (v - vp) * decay
        v -= 0.2e-9 * current / (2 * feedback) * (math.tanh(x0 + (vp - baseline) / knee) - math.tanh(x0))
    return time, level


@pytest.mark.parametrize("scale", [0.93, 1.06])
def test_discharge_scale_of_model_tails(scale):
    tails = [model_tail(charge, scale) for charge in model.TAIL_HITS]
    found, residual = model.fit_discharge_scale(tails, 0.4, 0.07, 8e-9, 18e-9, 7e-15)
    assert found == pytest.approx(scale, abs=0.005)
    assert residual < 0.5e-3


def test_discharge_scale_tells_tails_apart():
    slow = model.fit_discharge_scale([model_tail(charge, 0.9) for charge in model.TAIL_HITS],
                                     0.4, 0.07, 8e-9, 18e-9, 7e-15)[0]
    fast = model.fit_discharge_scale([model_tail(charge, 1.1) for charge in model.TAIL_HITS],
                                     0.4, 0.07, 8e-9, 18e-9, 7e-15)[0]
    assert fast - slow == pytest.approx(0.2, abs=0.01)


def test_discharge_scale_of_a_tail_cut_before_it_returns():
    time, level = model_tail(model.TAIL_HITS[1], 0.93)
    cut = time < model.HIT_TIME + 150e-9
    assert level[cut][-1] - 0.4 > model.TAIL_END
    found, residual = model.fit_discharge_scale([(time[cut], level[cut])], 0.4, 0.07, 8e-9, 18e-9, 7e-15)
    assert found == pytest.approx(0.93, abs=0.005)


def test_discharge_scale_of_a_slow_tail_stays_at_the_low_end():
    time, level = model_tail(model.TAIL_HITS[1], 0.4)
    assert level[-1] - 0.4 > model.TAIL_END
    scale, residual = model.fit_discharge_scale([(time, level)], 0.4, 0.07, 8e-9, 18e-9, 7e-15)
    assert scale == pytest.approx(model.TAIL_SCALES[0], abs=1e-3)
    assert residual > 1e-3


def test_discharge_scale_refuses_garbled_tails():
    time, level = model_tail(model.TAIL_HITS[0], 1.0)
    level[50] = np.nan
    with pytest.raises(MeasureError):
        model.fit_discharge_scale([(time, level)], 0.4, 0.07, 8e-9, 18e-9, 7e-15)
    with pytest.raises(MeasureError):
        model.fit_discharge_scale([(time[:5], level[:5])], 0.4, 0.07, 8e-9, 18e-9, 7e-15)


def test_discharge_scale_stops_at_the_end_of_its_search():
    tails = [model_tail(charge, 1.6) for charge in model.TAIL_HITS]
    scale, residual = model.fit_discharge_scale(tails, 0.4, 0.07, 8e-9, 18e-9, 7e-15)
    assert scale == pytest.approx(model.TAIL_SCALES[1], abs=1e-3)
    assert residual > 1e-3


def test_rise_of_an_exponential():
    time = np.linspace(0, 50e-9, 50001)
    signal = 0.4 + 0.2 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 1.2e-9))
    assert model.rise_time(time, signal, 10e-9) == pytest.approx(1.2e-9 * math.log(9), rel=1e-3)


# discriminator delays

def ramp_record(rising, cross, flip, rate=1e6, trip=0.42):
    time = np.linspace(0, 100e-9, 10001)
    sign = 1 if rising else -1
    ramp = trip + sign * rate * (time - cross)
    out = np.where((time >= flip) == rising, 1.2, 0.0)
    return time, ramp, out, trip


@pytest.mark.parametrize("rising", [True, False])
def test_delay_point_of_a_ramp(rising):
    time, ramp, out, trip = ramp_record(rising, 20e-9, 47e-9)
    overdrive, delay = model.delay_point(time, ramp, out, trip, 1.2, rising)
    assert delay == pytest.approx(27e-9, abs=0.02e-9)
    assert overdrive == pytest.approx(27e-3, abs=0.02e-3)


def test_delay_point_refuses_a_flip_before_the_crossing():
    time, ramp, out, trip = ramp_record(True, 40e-9, 30e-9)
    with pytest.raises(MeasureError):
        model.delay_point(time, ramp, out, trip, 1.2, True)


# comparison and parameters

def test_tot_error_is_relative_to_the_transistors():
    assert model.tot_error_pct(110e-9, 100e-9) == pytest.approx(10.0)
    assert model.tot_error_pct(100e-9, 110e-9) == pytest.approx(100 / 11)


@pytest.mark.parametrize("model_tot, transistors", [(100e-9, 0.0), (0.0, 100e-9), (float("nan"), 100e-9)])
def test_tot_error_without_a_pulse_fails(model_tot, transistors):
    with pytest.raises(MeasureError):
        model.tot_error_pct(model_tot, transistors)


def parameters_for(trims):
    values = {"rest_csaout": 0.4015, "threshold": 0.4249, "trip": 0.3997}
    curves = {"fire": (5.5, 340.0, 13.0, 0.2), "release": (6.7, 380.0, 12.0, 0.1)}
    return model.model_parameters(values, 0.0675, 8.9e-9, 17.7e-9, (21.9e-6, 21.4e-6), 2.5e-9, 3.2e-3,
                                  (0.427, 0.4144, trims), curves)


def test_model_parameters_in_model_units():
    parameters = parameters_for({31: 0.469, -31: 0.391})
    assert parameters["threshold_e"] == pytest.approx(0.0252 / 21.9e-6)
    assert parameters["cf_ff"] == pytest.approx(ELECTRON / 21.4e-6 * 1e15)
    assert parameters["lsb_e"] == pytest.approx(0.078 / 62 / 21.9e-6)
    assert parameters["lsb_sign"] == 1
    assert parameters["hysteresis_mv"] == pytest.approx(12.6)
    assert parameters["ik_na"] == pytest.approx(17.7)
    assert parameters["enc_e"] == pytest.approx(3.2e-3 / 21.9e-6)


def test_model_parameters_follow_the_trim_direction():
    assert parameters_for({31: 0.391, -31: 0.469})["lsb_sign"] == -1
    with pytest.raises(MeasureError):
        parameters_for({31: 0.43, -31: 0.43})


def test_plusargs_keep_integers_and_refuse_nan():
    assert model.plusargs({"lsb_sign": -1, "ik_na": 17.7}) == ["+lsb_sign=-1", "+ik_na=17.7"]
    with pytest.raises(MeasureError):
        model.plusargs({"ik_na": float("nan")})
    with pytest.raises(MeasureError):
        model.plusargs({"ik_na": None})


def test_model_hits_are_read_per_hit():
    text = "hit 1 toa_ns 7.40 tot_ns 261.25\nhit 2 toa_ns 7.35 tot_ns 259.90\nrises 2 falls 2\n"
    hits = model.read_model_hits(text, 2)
    assert hits.tolist() == [[7.40, 261.25], [7.35, 259.90]]


@pytest.mark.parametrize("text", ["hit 1 toa_ns 7.40 tot_ns 261.25\n",
                                  "hit 1 toa_ns 7.40 tot_ns 261.25\nrises 2 falls 1\n",
                                  "hit 1 toa_ns 7.40 tot_ns x\nrises 1 falls 1\n",
                                  "hit 1 7.40 261.25\nrises 1 falls 1\n",
                                  ""])
def test_model_hits_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        model.read_model_hits(text, 1)


# probes

NETLIST = """* bias and csa
.subckt bias VBP VBN VCP VCN VBK VBL VDD VSS
XMPK VBK VBK VDD VDD sg13_lv_pmos w=0.5u l=8u
XMNK1 VBK VBN k1 VSS sg13_lv_nmos w=1u l=2u
.ends
.subckt csa IN IN_GATE CSAOUT VBL VBP VBN VCP VCN VBK VDD VSS
XKR1 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u
XKR2 ktail vbl_f IN kwell sg13_lv_pmos w=0.4u l=0.4u
XKO1 lcomp CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u
.ends
"""


def test_probes_are_found_by_their_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert model.tail_reference_probe(str(path)) == "@n.xbias.xmpk.nsg13_lv_pmos[ids]"
    assert model.reference_side_probes(str(path)) == ["@n.xcsa.xkr1.nsg13_lv_pmos[ids]",
                                                      "@n.xcsa.xkr2.nsg13_lv_pmos[ids]"]


def test_probes_missing_or_doubled_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("XKR1 IN vbl_f", "XKR1 IN vbl").replace("XKR2 ktail vbl_f", "XKR2 ktail vbl"))
    with pytest.raises(MeasureError):
        model.reference_side_probes(str(path))
    path.write_text(NETLIST.replace("XMNK1 VBK", "XMPK2 VBK VBK VDD VDD sg13_lv_pmos\nXMNK1 VBK"))
    with pytest.raises(MeasureError):
        model.tail_reference_probe(str(path))
    with pytest.raises(MeasureError):
        model.tail_reference_probe(str(tmp_path / "missing.spice"))
