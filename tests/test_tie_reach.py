import os
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import tie_reach
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TIE = (0.0, 0.0, 1.0, 1.0)


def test_far_end_of_a_row():
    distance, x, y = tie_reach.farthest([(5.0, 0.0, 20.0, 1.0)], [TIE])
    assert distance == pytest.approx(19.0, abs=1e-9)
    assert x == pytest.approx(20.0)
    assert tie_reach.within_reach([(5.0, 0.0, 20.0, 1.0)], [TIE])
    assert not tie_reach.within_reach([(5.0, 0.0, 22.0, 1.0)], [TIE])


def test_distance_is_straight_line():
    distance, _, _ = tie_reach.farthest([(13.0, 13.0, 13.1, 13.1)], [TIE])
    assert distance == pytest.approx(12.1 * 2 ** 0.5, abs=1e-9)


def test_nearest_tie_counts_in_either_order():
    ties = [TIE, (30.0, 0.0, 31.0, 1.0)]
    for order in (ties, ties[::-1]):
        distance, x, _ = tie_reach.farthest([(2.0, 0.0, 29.0, 1.0)], order)
        assert distance == pytest.approx(14.5, abs=0.03)
        assert x == pytest.approx(15.5, abs=0.03)


def test_worst_box_in_either_order():
    near, far = (5.0, 0.0, 11.0, 1.0), (5.0, 5.0, 6.0, 19.0)
    for boxes in ([near, far], [far, near]):
        distance, x, y = tie_reach.farthest(boxes, [TIE])
        assert distance == pytest.approx((5.0 ** 2 + 18.0 ** 2) ** 0.5, abs=1e-9)
        assert (x, y) == pytest.approx((6.0, 19.0))


def test_grid_error_counts_against_the_reach():
    assert not tie_reach.within_reach([(5.0, 0.0, 20.99, 1.0)], [TIE])


@pytest.mark.parametrize("nplus, ties", [([(5.0, 0.0, 6.0, 1.0)], []), ([], [TIE]),
                                         ([(5.0, 0.0, 5.0, 1.0)], [TIE])])
def test_missing_or_empty_input_fails(nplus, ties):
    with pytest.raises(MeasureError):
        tie_reach.farthest(nplus, ties)


def run_check(*paths):
    return subprocess.run([KLAYOUT_PYTHON, "-m", "measure.tie_reach", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def draw_trim_dac(tmp_path, patch=None):
    script = tmp_path / "layout" / "draw_core.py"
    script.parent.mkdir()
    shutil.copy(ROOT / "layout" / "draw_core.py", script)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                       check=True, capture_output=True)
    subprocess.run([KLAYOUT_PYTHON, str(script), "--out", str(tmp_path / "gds"), "trim_dac"],
                   check=True, capture_output=True, timeout=120)
    return tmp_path / "gds" / "trim_dac.gds"


def test_drawn_trim_dac_is_within_reach(tmp_path):
    result = run_check(draw_trim_dac(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert ": met" in result.stdout


def test_trim_dac_without_its_left_tie_fails(tmp_path):
    result = run_check(draw_trim_dac(tmp_path, "trim_dac_left_tie.patch"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISSED" in result.stdout
    distance = float(result.stdout.split("farthest N+ active ")[1].split()[0])
    assert 27.0 < distance < 29.0


def test_missing_gds_fails(tmp_path):
    result = run_check(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "error" in result.stderr


def test_gds_without_the_layers_fails(tmp_path):
    path = tmp_path / "bare.gds"
    subprocess.run([KLAYOUT_PYTHON, "-c", "import klayout.db as db, sys\n"
                    "layout = db.Layout(); top = layout.create_cell('bare')\n"
                    "top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))\n"
                    "layout.write(sys.argv[1])", str(path)], check=True, timeout=60)
    result = run_check(path)
    assert result.returncode == 2
    assert "no layer" in result.stderr
