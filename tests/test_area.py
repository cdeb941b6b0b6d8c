"""wento/area.py: the devices' own areas behind the datasheet's estimate."""

import pytest

from wento import area


def test_mos_counts_its_copies():
    line = "XB7 IOUT VG S7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 m=128 mult=128  $ w=9 in a comment"
    assert area.device_area_um2(line) == pytest.approx(1 * 20 * 128)


def test_mim_and_resistor():
    assert area.device_area_um2("XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=30") == pytest.approx(2100)
    assert area.device_area_um2("XR VR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3000") == pytest.approx(3000 * area.RES_PITCH_UM)


def test_npn_is_its_kit_cell():
    line = "XQW  VDD PW  T   VSS sky130_fd_pr__npn_05v5_W1p00L1p00  $ w=3 in a comment"
    assert area.device_area_um2(line) == pytest.approx(8.62 ** 2)


def test_other_lines_count_nothing_and_a_device_without_size_fails():
    assert area.device_area_um2("* XB7 a comment") == 0
    assert area.device_area_um2("Cw_ca CA VSS 15f") == 0
    with pytest.raises(ValueError):
        area.device_area_um2("XM1 a b c d sky130_fd_pr__nfet_01v8 as=1")
