import subprocess

import pytest

from measure import curves
from measure.waveform import MeasureError
from test_posts import write_out, write_setup


@pytest.fixture
def folder(tmp_path):
    write_setup(tmp_path)
    return tmp_path


def test_pulses_keep_toa_and_tot_apart(folder):
    for kilo in curves.posts.TOT_CHARGES:
        write_out(folder, f"tot_{kilo}", [(100e-9 + 30e-9 / kilo, 100e-9 + 30e-9 / kilo + kilo * 16e-9)], 900e-9)
    charges, arrivals, widths = curves.corner_pulses(str(folder))
    assert charges[0] == 2 and charges[-1] == 20
    assert arrivals[0] == pytest.approx(15.0, abs=0.01)
    assert arrivals[-1] == pytest.approx(1.5, abs=0.01)
    assert widths[0] == pytest.approx(32.0, abs=0.01)
    assert widths[-1] == pytest.approx(320.0, abs=0.01)


def test_pulses_without_setup_fail(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        curves.corner_pulses(str(tmp_path))


def test_failed_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "SIGNOFF", ""))
    with pytest.raises(MeasureError):
        curves.run_bench("tot", "tt", str(tmp_path))


def test_bench_without_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(MeasureError):
        curves.run_bench("tot", "tt", str(tmp_path))
