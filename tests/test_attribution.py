import math

import pytest

from binwell import attribution
from binwell.measure import MeasureError

NETLIST = """* two cells
.subckt comparator PD VREF TAIL VBN VDDH VSS
XM1 MIRROR PD TAIL VSS sg13_hv_nmos w=4u l=2u ; pair
XM3 MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=2u l=1u
XM5 TAIL VBN VSS VSS sg13_hv_nmos w=1.5u l=2u
Cw1 TAIL VSS 5f
.ends comparator
.subckt bias VBN VSS
XM1 VBN VBN VSS VSS sg13_hv_nmos w=1u l=2u
.ends bias
"""
KIT = """* mismatch
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
"""


def test_devices_with_sizes():
    found = attribution.devices(NETLIST, "comparator")
    assert [device.name for device in found] == ["XM1", "XM3", "XM5"]
    assert found[0].gate == "PD" and found[0].width_um == 4 and found[0].length_um == 2
    assert found[1].model == "sg13_hv_pmos"
    assert attribution.devices(NETLIST, "bias")[0].key == "bias.XM1"
    with pytest.raises(MeasureError, match="no subcircuit follower"):
        attribution.devices(NETLIST, "follower")


def test_sigma_from_the_kit_over_root_area(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT)
    sigmas = attribution.kit_sigmas(path)
    tail, reference = attribution.devices(NETLIST, "comparator")[2], attribution.devices(NETLIST, "bias")[0]
    assert attribution.sigma_vt(tail, sigmas) == pytest.approx(0.007 / math.sqrt(3))
    assert attribution.sigma_vt(reference, sigmas) == pytest.approx(0.007 / math.sqrt(2))
    mirror = attribution.devices(NETLIST, "comparator")[1]
    assert attribution.sigma_vt(mirror, sigmas) == pytest.approx(0.0045 / math.sqrt(2))
    path.write_text(KIT.splitlines()[1] + "\n")
    with pytest.raises(MeasureError, match="no sg13g2_hv_pmos_delvto_mm"):
        attribution.kit_sigmas(path)


def test_shift_lowers_one_gate_in_its_own_cell():
    device = attribution.devices(NETLIST, "bias")[0]
    place = attribution.placements(NETLIST, [device], {})[device.key]
    text = attribution.shifted(NETLIST, place, 0.005, "bias_XM1")
    body = text.split(".subckt bias")[1]
    assert "XM1 VBN bias_XM1_shifted_gate VSS VSS sg13_hv_nmos w=1u l=2u" in body
    assert "Vshift_bias_XM1 bias_XM1_shifted_gate VBN -0.005" in body  # the gate sits 5 mV below VBN
    assert "XM1 MIRROR PD TAIL VSS" in text.split(".subckt bias")[0]  # the comparator's XM1 is untouched
    missing = attribution.Placement("bias", ("XM9",), "VBN")
    with pytest.raises(MeasureError, match="bias: 0 of the lines XM9 found"):
        attribution.shifted(NETLIST, missing, 0.005, "bias_XM9")


FLAT = """.subckt top IN REF BIAS VDD GND
X3 xamp_mirror IN xamp_tail GND sg13_hv_nmos w=2u l=2u
X7 xamp_tail IN xamp_mirror GND sg13_hv_nmos w=2u l=2u
X9 GND BIAS xamp_tail GND sg13_hv_nmos w=1.5u l=2u
X4 xamp_mirror xamp_mirror VDD VDD sg13_hv_pmos w=2u l=1u
.ends top
"""
SCHEMATIC = """.subckt top IN REF BIAS VDD GND
Xamp IN REF BIAS VDD GND comparator
.ends top
"""
BLOCK = """.subckt comparator PD VREF VBN VDDH VSS
XM1 MIRROR PD TAIL VSS sg13_hv_nmos w=4u l=2u
XM3 MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=2u l=1u
XM5 TAIL VBN VSS VSS sg13_hv_nmos w=1.5u l=2u
.ends comparator
"""


def test_drawn_devices_found_by_nets_in_halves():
    drawn = attribution.instances(SCHEMATIC, "top", BLOCK)
    assert drawn == {"comparator": ("top", "xamp", {"pd": "in", "vref": "ref", "vbn": "bias", "vddh": "vdd", "vss": "gnd"})}
    found = attribution.devices(BLOCK, "comparator")
    places = attribution.placements(FLAT + BLOCK, found, drawn)
    assert places["comparator.XM1"] == attribution.Placement("top", ("X3", "X7"), "in")
    assert places["comparator.XM5"].names == ("X9",) and places["comparator.XM5"].gate == "bias"
    text = attribution.shifted(FLAT, places["comparator.XM1"], 0.002, "comparator_XM1")
    assert text.count("comparator_XM1_shifted_gate xamp_mirror") == 1 and "Vshift_comparator_XM1 comparator_XM1_shifted_gate in -0.002" in text
    short = FLAT.replace("X7 xamp_tail IN xamp_mirror GND sg13_hv_nmos w=2u", "X7 xamp_tail IN xamp_mirror GND sg13_hv_nmos w=1u")
    with pytest.raises(MeasureError, match="comparator.XM1: drawn as 2 devices of 3 um in all in top, not 4 um"):
        attribution.placements(short + BLOCK, found, drawn)


def test_root_sum_square():
    assert attribution.root_sum_square([3e-9, -4e-9]) == pytest.approx(5e-9)
