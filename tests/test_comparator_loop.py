import pytest

from measure import comparator_loop
from measure.waveform import MeasureError

PROBES = {
    "follower_n": ["@n.xch.xpix.xdisc.x7.nsg13_lv_nmos[ids]"],
    "follower_p": ["@n.xch.xpix.xdisc.x3.nsg13_lv_pmos[ids]", "@n.xch.xpix.xdisc.x17.nsg13_lv_pmos[ids]"],
    "output_nmos": ["@n.xch.xpix.xdisc.x31.nsg13_lv_nmos[ids]"],
}


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_deck_uses_the_probe_frame(signoff_files):
    text = comparator_loop.deck("* body\n", "op\n")
    assert "benches/comparator_frame.inc" in text
    assert "benches/frame.inc" not in text


def test_deck_without_the_tied_frame_fails(signoff_files, monkeypatch):
    monkeypatch.setattr(comparator_loop.threshold, "deck", lambda body, control: "no frame\n")
    with pytest.raises(MeasureError):
        comparator_loop.deck("* body\n", "op\n")


def test_probe_control_holds_the_offset_and_silences_the_sensor():
    control = comparator_loop.probe_control(0.4012, 0.4002, PROBES)
    assert "alter isignal ac = 0" in control
    assert "alter vthreshold dc = 0.4012" in control
    assert "let offset = 0.001" in control
    # both probe runs, each reading DISC from its own operating point
    assert control.count("ac dec 20 1k 10G") == 2
    assert "disc_voltage_run" in control and "disc_current_run" in control
    assert "let disc_voltage_run = abs(@n.xch.xpix.xdisc.x31.nsg13_lv_nmos[vds])" in control
    assert "abs(@n.xch.xpix.xdisc.x3.nsg13_lv_pmos[ids]) + abs(@n.xch.xpix.xdisc.x17.nsg13_lv_pmos[ids])" in control


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert comparator_loop.main(["comparator_loop"]) == 2
