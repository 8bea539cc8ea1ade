import numpy as np
import pytest

from measure import bias
from measure import testmode
from measure.waveform import MeasureError

SUPPLY = 1.2
START = 1e-6
PERIOD = 1.6e-6
HIGH = 0.8e-6
STOP = START + 4 * PERIOD + 0.2e-6


def pulses_wave(time, edges):
    """0 V to SUPPLY pulses with 100 ps edges, sampled at the given times."""
    points_t, points_v = [0.0], [0.0]
    for rise, fall in edges:
        points_t += [rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12]
        points_v += [0.0, SUPPLY, SUPPLY, 0.0]
    points_t.append(STOP)
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def inject_edges():
    return [(START + 0.1e-6 + k * PERIOD, START + 0.1e-6 + HIGH + k * PERIOD) for k in range(4)]


def out_edges(arrivals, extra=()):
    """OUT pulses of 160 ns at the given delays after each injecting edge, plus extra (rise, fall)."""
    edges = [(fall + delay, fall + delay + 160e-9)
             for (_, fall), delay in zip(inject_edges(), arrivals) if delay is not None]
    return sorted(edges + list(extra))


def sample_times(edges):
    corners = [t for pair in edges for t in pair]
    dense = [np.linspace(t - 1e-9, t + 1e-9, 41) for t in corners]
    return np.unique(np.concatenate([np.arange(0.0, STOP, 5e-9), *dense, [STOP]]))


def run(arrivals, extra=()):
    outs = out_edges(arrivals, extra)
    time = sample_times(inject_edges() + outs)
    inject = pulses_wave(time, inject_edges())
    out = pulses_wave(time, outs)
    return testmode.injection_pulses(time, inject, out, SUPPLY / 2, START)


def test_each_injecting_edge_gets_its_own_toa():
    arrivals, stray = run([7e-9, 7e-9, 7e-9, 7e-9])
    assert arrivals == pytest.approx([7e-9] * 4, abs=20e-12)
    assert stray == 0


@pytest.mark.parametrize("delays", [[5e-9, 9e-9, 6e-9, 12e-9], [12e-9, 6e-9, 9e-9, 5e-9]])
def test_unequal_arrivals_stay_with_their_edges(delays):
    arrivals, _ = run(delays)
    assert arrivals == pytest.approx(delays, abs=20e-12)


def test_missed_injection_reads_none():
    arrivals, stray = run([7e-9, 7e-9, None, 7e-9])
    assert arrivals[2] is None
    assert arrivals[3] == pytest.approx(7e-9, abs=20e-12)
    assert stray == 0


def test_hole_like_firing_is_stray():
    # OUT fires 10 ns after the second rising INJECT edge
    second_rise = inject_edges()[1][0]
    arrivals, stray = run([7e-9] * 4, extra=[(second_rise + 10e-9, second_rise + 100e-9)])
    assert arrivals == pytest.approx([7e-9] * 4, abs=20e-12)
    assert stray == 1


def test_out_high_at_start_fails():
    time = sample_times(inject_edges())
    inject = pulses_wave(time, inject_edges())
    out = pulses_wave(time, [(START - 100e-9, START + 50e-9)])
    with pytest.raises(MeasureError, match="OUT is already high"):
        testmode.injection_pulses(time, inject, out, SUPPLY / 2, START)


def test_no_injection_fails():
    time = np.arange(0.0, STOP, 5e-9)
    with pytest.raises(MeasureError, match="never falls"):
        testmode.injection_pulses(time, np.zeros_like(time), np.zeros_like(time), SUPPLY / 2, START)


def write_setup(folder, **changes):
    resistance = 65e3
    current = bias.design_current(resistance, 27)
    values = {"supply_level": SUPPLY, "reference_drop": current * resistance,
              "replica_current": bias.REPLICA_VOLTAGE / resistance, "baseline": 0.4, "vbl": 0.4,
              "cinj": 5e-15, "injection_level": 0.32, "trip": 0.4, "gain": 27e-6, "threshold": 0.427,
              "half_point_fires": 1, "half_point_quiet": 0, "half_point_width": 0.1e-3,
              "half_point_rest_error": 0.2e-3,
              "burst_start": START}
    values.update(changes)
    (folder / "setup.txt").write_text("".join(f"{key} {value}\n" for key, value in values.items()
                                              if value is not None))


def write_wave(folder, arrivals):
    outs = out_edges(arrivals)
    time = sample_times(inject_edges() + outs)
    inject = pulses_wave(time, inject_edges())
    out = pulses_wave(time, outs)
    rows = "".join(f"{t:.9e} {o:.6e} {i:.6e}\n" for t, o, i in zip(time, out, inject))
    (folder / "testmode_wave").write_text("time v(out) v(burst_inject)\n" + rows)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path)
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.strip().splitlines())}


def test_bench_figures(folder, capsys):
    write_wave(folder, [7e-9, 8e-9, None, 9e-9])
    testmode.testmode(str(folder))
    found = figures(capsys.readouterr().out)
    assert found["injections"] == 4
    assert found["out_pulses"] == 3
    assert found["stray_pulses"] == 0
    assert found["toa_1_ns"] == pytest.approx(7, abs=0.02)
    assert found["toa_4_ns"] == pytest.approx(9, abs=0.02)
    assert "toa_3_ns" not in found
    assert found["cinj_ff"] == pytest.approx(5)
    assert found["vinj_mv"] == pytest.approx(320)
    assert found["iref_ua"] > 0


def test_missing_wave_fails(folder):
    with pytest.raises(MeasureError, match="missing table"):
        testmode.testmode(str(folder))


def test_missing_burst_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, burst_start=None)
    write_wave(tmp_path, [7e-9] * 4)
    with pytest.raises(MeasureError, match="burst_start"):
        testmode.testmode(str(tmp_path))


@pytest.mark.parametrize("key", ["half_point_fires", "half_point_quiet", "half_point_width",
                                 "half_point_rest_error"])
def test_threshold_without_its_search_fails(tmp_path, monkeypatch, key):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, **{key: None})
    write_wave(tmp_path, [7e-9] * 4)
    with pytest.raises(MeasureError, match=key):
        testmode.testmode(str(tmp_path))


@pytest.mark.parametrize("broken, message", [({"half_point_fires": 0}, "no bracket"),
                                             ({"half_point_quiet": 1}, "no bracket"),
                                             ({"half_point_width": 0.3e-3}, "0.3 mV wide"),
                                             ({"half_point_rest_error": 3e-3}, "another state")])
def test_open_bracket_fails(tmp_path, monkeypatch, broken, message):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, **broken)
    write_wave(tmp_path, [7e-9] * 4)
    with pytest.raises(MeasureError, match=message):
        testmode.testmode(str(tmp_path))


def test_garbled_setup_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, half_point_fires="$bracket_fires")
    write_wave(tmp_path, [7e-9] * 4)
    with pytest.raises(MeasureError, match="not a number"):
        testmode.testmode(str(tmp_path))


def test_garbled_wave_fails(folder):
    (folder / "testmode_wave").write_text("time v(out) v(burst_inject)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        testmode.testmode(str(folder))


def test_dead_bias_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, reference_drop=0.0)
    write_wave(tmp_path, [7e-9] * 4)
    with pytest.raises(MeasureError, match="reference current"):
        testmode.testmode(str(tmp_path))


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert testmode.main(["testmode"]) == 2
