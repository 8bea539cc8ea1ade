import pytest

from measure import headroom
from measure.waveform import MeasureError

BLOCKS = """* two blocks
.subckt bias VBP VBN VDD VSS
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ diode
XMSS su_gate VBN VSS VSS sg13_lv_nmos w=1u l=2u
.ends
.subckt csa IN CSAOUT VBN VDD VSS
XRBN VBN vbn_f VSS rhigh w=0.5u l=250u
XMSNK CSAOUT vbn_f s1 VSS sg13_lv_nmos w=2u l=2u ng=2
XMLOW s1 vbn_f VSS VSS sg13_lv_nmos w=2u l=2u ng=2
XMIN CSAOUT IN VSS VSS sg13_lv_nmos
+ w=10u l=0.35u
.ends
"""
TOP = """.subckt channel IN CSAOUT VDD VSS
Xbias VBP VBN VDD VSS bias
Xpix IN CSAOUT VBN VDD VSS pixel
.ends
.subckt pixel IN CSAOUT VBN VDD VSS
Xcsa IN CSAOUT VBN VDD VSS csa
.ends
"""


def chosen():
    devices = headroom.transistors(headroom.read_subcircuits([BLOCKS, TOP]), "channel", "xch")
    return headroom.current_sources(devices)


def test_picks_sources_and_tops_of_stacks():
    paths = [device["path"] for device in chosen()]
    assert paths == ["xch.xbias.xmp1", "xch.xpix.xcsa.xmsnk"]


def test_the_hysteresis_source_is_left_out_and_a_like_source_is_kept():
    disc = """.subckt discriminator DISC decision VBP VDD VSS
XMPHS hysteresis_source VBP VDD VDD sg13_lv_pmos w=1u l=2.25u
XMPH decision DISC hysteresis_source VDD sg13_lv_pmos w=0.15u l=0.13u
XMKP follower_p VBP VDD VDD sg13_lv_pmos w=0.15u l=3u
.ends
.subckt top DISC decision VBP VDD VSS
Xdisc DISC decision VBP VDD VSS discriminator
.ends
"""
    devices = headroom.transistors(headroom.read_subcircuits([disc]), "top", "x")
    paths = [device["path"] for device in headroom.current_sources(devices)]
    assert paths == ["x.xdisc.xmkp"]


def test_probe_names_the_model_instance():
    device = chosen()[1]
    assert headroom.probe(device, "vdss") == "@n.xch.xpix.xcsa.xmsnk.nsg13_lv_nmos[vdss]"


def listing(first, second):
    values = {}
    for code in (0, 31):
        for index, (vds, vdss, ids) in enumerate((first, second)):
            values.update({f"c{code}_d{index}_vds": vds, f"c{code}_d{index}_vdss": vdss,
                           f"c{code}_d{index}_ids": ids})
    return values


def test_smallest_margin_in_either_order():
    devices = chosen()
    margin, path, _ = headroom.smallest(listing((0.30, 0.10, 1e-6), (0.20, 0.12, 2e-6)), devices, (0, 31))
    assert margin == pytest.approx(0.08)
    assert path == "xch.xpix.xcsa.xmsnk"
    margin, path, _ = headroom.smallest(listing((0.20, 0.12, 2e-6), (0.30, 0.10, 1e-6)), devices, (0, 31))
    assert margin == pytest.approx(0.08)
    assert path == "xch.xbias.xmp1"


def test_smallest_within_one_block():
    devices = chosen()
    values = listing((0.30, 0.10, 1e-6), (0.20, 0.12, 2e-6))
    assert headroom.smallest(values, devices, (0, 31), "bias")[0] == pytest.approx(0.20)
    assert headroom.smallest(values, devices, (0, 31), "csa")[0] == pytest.approx(0.08)
    with pytest.raises(MeasureError):
        headroom.smallest(values, devices, (0, 31), "trim_dac")


def test_switched_off_devices_are_left_out_and_a_negative_margin_counts():
    devices = chosen()
    margin, path, _ = headroom.smallest(listing((0.01, 0.10, 1e-12), (0.05, 0.12, 2e-6)), devices, (0, 31))
    assert margin == pytest.approx(-0.07)
    assert path == "xch.xpix.xcsa.xmsnk"


def test_missing_values_or_netlist_fail():
    devices = chosen()
    values = listing((0.3, 0.1, 1e-6), (0.2, 0.1, 1e-6))
    del values["c31_d1_vdss"]
    with pytest.raises(MeasureError):
        headroom.smallest(values, devices, (0, 31))
    with pytest.raises(MeasureError):
        headroom.transistors(headroom.read_subcircuits([BLOCKS]), "channel", "xch")
    with pytest.raises(MeasureError):
        headroom.current_sources([])
    with pytest.raises(MeasureError):
        headroom.read_subcircuits(["+ w=1u\n"])


def test_swapped_ends_of_an_extracted_device():
    extracted = BLOCKS.replace("XMSNK CSAOUT vbn_f s1 VSS", "X4 s1 vbn_f CSAOUT VSS").replace(
        "XMLOW s1 vbn_f VSS VSS", "X9 VSS vbn_f s1 VSS")
    devices = headroom.current_sources(
        headroom.transistors(headroom.read_subcircuits([extracted, TOP]), "channel", "xch"))
    assert [device["path"] for device in devices] == ["xch.xbias.xmp1", "xch.xpix.xcsa.x4"]
    # Vds reads negative on a swapped device, and its margin is that of its magnitude
    margin, path, _ = headroom.smallest(listing((0.30, 0.10, 1e-6), (-0.20, 0.12, -2e-6)), devices, (0, 31))
    assert margin == pytest.approx(0.08)
    assert path == "xch.xpix.xcsa.x4"
