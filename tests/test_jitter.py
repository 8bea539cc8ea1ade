import pytest

from measure import jitter
from measure.waveform import MeasureError

RAW = """Title: sweep
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(xch.xpix.xdisc.cmp)\tvoltage
\t2\tv(n.xch.xpix.xdisc.xmn9.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vsupply)\tcurrent
\t4\tv(disc_end)\tvoltage dims=1
Values:
 0\t0.42
\t0.55
\t0.5
\t-2e-5
\t1.2
 1\t0.41
\t0.51
\t0.49
\t-2.1e-5
\t1.2
"""


def test_last_point_of_the_sweep(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW)
    voltages = jitter.read_last_point(raw)
    assert voltages["v(xch.xpix.xdisc.cmp)"] == pytest.approx(0.51)
    assert voltages["v(v-sweep)"] == pytest.approx(0.41)
    assert "i(vsupply)" not in voltages
    assert "v(disc_end)" not in voltages


def test_nodeset_holds_circuit_nodes_only(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW)
    lines = jitter.nodeset_lines(jitter.read_last_point(raw)).splitlines()
    assert lines == [".nodeset v(xch.xpix.xdisc.cmp)=0.51"]


def test_truncated_sweep_fails(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW[:RAW.rindex("\t-2.1e-5")])
    with pytest.raises(MeasureError):
        jitter.read_last_point(raw)


def test_garbled_or_missing_sweep_fails(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW.replace(" 1\t0.41", " x\t0.41"))
    with pytest.raises(MeasureError):
        jitter.read_last_point(raw)
    with pytest.raises(MeasureError):
        jitter.read_last_point(tmp_path / "absent.raw")
    with pytest.raises(MeasureError):
        jitter.nodeset_lines({})
