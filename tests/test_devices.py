import pytest

from measure import devices
from measure.waveform import MeasureError

# an extracted discriminator: renumbered devices, one follower in two fingers, ends swapped on some
EXTRACTED = """* discriminator, extracted
.subckt discriminator CSAOUT VTH ITRIM_P ITRIM_N DISC FB_OUT FB_IN VBP VBN VCP VCN VDD VSS
X3 cmp drive_low follower_p VDD sg13_lv_pmos ad=0.19p pd=1.38u w=1u l=0.5u
X7 follower_n FB_IN cmp VSS sg13_lv_nmos w=1u l=0.5u
X12 ITRIM_N VCN mirror VSS sg13_lv_nmos w=1u l=0.5u
X17 follower_p drive_low cmp VDD sg13_lv_pmos w=1u
+ l=0.5u
X20 cmp VCN ITRIM_P VSS sg13_lv_nmos w=1u l=0.5u
X31 VSS decision DISC VSS sg13_lv_nmos w=0.5u l=0.13u
X40 cmp drive_low follower_n VDD sg13_lv_pmos w=1u l=0.5u
.ends
.subckt other A B
X1 cmp drive_low follower_p VDD sg13_lv_pmos w=1u l=0.5u
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    return str(path)


def test_roles_found_by_nets_with_swapped_ends(netlist):
    probes = devices.disc_probes(netlist)
    assert probes["follower_p"] == ["@n.xch.xpix.xdisc.x3.nsg13_lv_pmos[ids]",
                                    "@n.xch.xpix.xdisc.x17.nsg13_lv_pmos[ids]"]
    assert probes["follower_n"] == ["@n.xch.xpix.xdisc.x7.nsg13_lv_nmos[ids]"]
    # the +31 side is the branch under the mirror, the -31 side the one under cmp
    assert probes["branch_n"] == ["@n.xch.xpix.xdisc.x12.nsg13_lv_nmos[ids]"]
    assert probes["branch_p"] == ["@n.xch.xpix.xdisc.x20.nsg13_lv_nmos[ids]"]
    assert probes["output_nmos"] == ["@n.xch.xpix.xdisc.x31.nsg13_lv_nmos[ids]"]


def test_magnitude_sum_of_fingers():
    assert devices.magnitude_sum(["@a[ids]", "@b[ids]"]) == "abs(@a[ids]) + abs(@b[ids])"


def test_missing_role_or_netlist_fails(tmp_path, netlist):
    path = tmp_path / "short.spice"
    path.write_text(EXTRACTED.replace("X31 VSS decision DISC", "X31 VSS decision other"))
    with pytest.raises(MeasureError):
        devices.disc_probes(str(path))
    with pytest.raises(MeasureError):
        devices.disc_probes(str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError):
        devices.disc_probes(None)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other A\n.ends\n")
    with pytest.raises(MeasureError):
        devices.disc_probes(str(empty))
