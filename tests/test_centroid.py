"""wento/bench_centroid.py: group centroids and the dummy ring from a flat Magic extraction."""

import pytest

from wento import bench_centroid as bc
from wento.bench_centroid import CentroidError

# a small array: 8 x 10 slots with the ring, 22 um by 5.4 um at 5 nm a unit, as drawn
COLUMNS, ROWS = 8, 10
PX, PY = 4400, 1080
X0, Y0 = -2000, -136
UM = 0.005

# switched source nets as Magic names them (no label on them)
SOURCE = {"SR": "a_2770_n6264#", **{f"S{k}": f"a_{k}30_n1{k}76#" for k in range(8)}}
GATE = {"SR": "RANGE", **{f"S{k}": f"T{k}" for k in range(8)}}
NAMES = list(bc.GROUPS)

HEADER = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
parameters sky130_fd_pr__pfet_01v8_lvt l=l w=w a1=as p1=ps a2=ad p2=pd
port "VG" 3 -2554 57204 -2434 57404 m3
node "T7" 0 0 2140 -1183 m1 0 0 0 0
equiv "VDD" "a_n2000_n136#"
"""


def net(name):
    return SOURCE.get(name, name)


def unit(c, r, gate, drain, source, body="VDD"):
    x, y = X0 + c * PX, Y0 + r * PY
    return (f'device msubckt sky130_fd_pr__pfet_01v8_lvt {x} {y} {x + 1} {y + 1} l=4000 w=200 "{body}" '
            f'"{gate}" 8000 0 "{source}" 400 11600,516 "{drain}" 400 11600,516')


def switch(name, i):
    x = 510 + 540 * i
    return (f'device msubckt sky130_fd_pr__nfet_01v8 {x} -2568 {x + 1} -2567 l=100 w=1344 "VSS" "{GATE[name]}" '
            f'200 0 "VDD" 1344 77952,2804 "{SOURCE[name]}" 1344 77952,2804')


def centred(names):
    """Each group one point-symmetric pair, dealt along the lower core rows."""
    lower = [(c, r) for r in range(1, ROWS // 2) for c in range(1, COLUMNS - 1)]
    slots = {}
    for name, (c, r) in zip(names, lower):
        slots[(c, r)] = slots[(COLUMNS - 1 - c, ROWS - 1 - r)] = name
    return slots


def pulldown(name, i):
    x = 510 + 540 * i
    return (f'device msubckt sky130_fd_pr__pfet_01v8_lvt {x} -3568 {x + 1} -3567 l=100 w=200 "VDD" "{GATE[name]}" '
            f'200 0 "{SOURCE[name]}" 400 11600,516 "VSS" 400 11600,516')


def ext(slots, ring=None, skip_ring=(), switches=tuple(SOURCE), pulldowns=()):
    """An .ext text: the groups at their slots, dummies everywhere else (ring dummies on VDD's alias),
    and each named source's pull-down below the array."""
    lines = [HEADER.rstrip("\n")]
    for i, name in enumerate(switches):
        lines.append(switch(name, i))
    for i, name in enumerate(pulldowns):
        lines.append(pulldown(name, i))
    for r in range(ROWS):
        for c in range(COLUMNS):
            edge = c in (0, COLUMNS - 1) or r in (0, ROWS - 1)
            if (c, r) in skip_ring:
                continue
            if ring and (c, r) in ring:
                lines.append(unit(c, r, *ring[(c, r)]))
            elif (c, r) in slots:
                drain, source = bc.GROUPS[slots[(c, r)]]
                lines.append(unit(c, r, "VG", drain, net(source)))
            else:
                vdd = "a_n2000_n136#" if edge else "VDD"
                lines.append(unit(c, r, vdd, vdd, vdd, vdd))
    return "\n".join(lines) + "\n"


def run(case, name, text, um=UM):
    return bc.measure(bc.parse_ext(case(name, text).read_text()), um)


# Known answers

def test_centred_array_reads_zero(case):
    result = run(case, "centroid_centred.ext", ext(centred(NAMES)))
    for group in NAMES:
        assert result.offsets[group] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert result.worst_um == pytest.approx(0.0, abs=1e-9)
    assert result.row_pitch_um == pytest.approx(5.4)
    assert (result.ring_active, result.ring_empty) == (0, 0)


def test_source_pull_downs_are_not_units(case):
    # the same kit device, off the array's grid, with a diffusion on VSS
    result = run(case, "centroid_pull_downs.ext", ext(centred(NAMES), pulldowns=tuple(SOURCE)))
    assert result.worst_um == pytest.approx(0.0, abs=1e-9)
    assert (result.ring_active, result.ring_empty) == (0, 0)


def test_known_centroid(case):
    # bit 3 on (5, 3), (6, 3), (6, 4) against the centre (3.5, 4.5): +47.667 um, -6.3 um
    slots = centred([n for n in NAMES if n != "bit3"])
    for slot in ((5, 3), (6, 3), (6, 4)):
        slots[slot] = "bit3"
    result = run(case, "centroid_bit3_off.ext", ext(slots))
    dx, dy = result.offsets["bit3"]
    assert dx == pytest.approx(47.667, abs=1e-3)
    assert dy == pytest.approx(-6.300, abs=1e-3)
    assert result.worst_group == "bit3"
    assert result.worst_um == pytest.approx(48.081, abs=1e-3)
    assert result.worst_pitch == pytest.approx(8.904, abs=1e-3)
    assert result.offsets["base"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_figures_printed(case):
    result = run(case, "centroid_centred.ext", ext(centred(NAMES)))
    names = [name for name, _ in bc.figures(result)]
    assert names[:2] == ["base_dx_um", "base_dy_um"]
    assert names[-5:] == ["worst_offset_um", "row_pitch_um", "worst_offset_pitch", "ring_active", "ring_empty"]
    assert len(names) == 2 * 11 + 5


@pytest.mark.parametrize("name, far, near", [
    ("centroid_worst_last.ext", "bit7", "base"),
    ("centroid_worst_first.ext", "base", "bit7"),
])
def test_worst_in_both_orders(case, name, far, near):
    # far: (1, 3) and (1, 6), 55 um left; near: (3, 3) and (4, 5), 2.7 um down
    slots = centred([n for n in NAMES if n not in ("base", "bit7")])
    slots[(1, 3)] = slots[(1, 6)] = far
    slots[(3, 3)] = slots[(4, 5)] = near
    result = run(case, name, ext(slots))
    assert result.offsets[far] == pytest.approx((-55.0, 0.0), abs=1e-9)
    assert result.offsets[near] == pytest.approx((0.0, -2.7), abs=1e-9)
    assert result.worst_group == far
    assert result.worst_um == pytest.approx(55.0)
    assert result.worst_pitch == pytest.approx(55.0 / 5.4)


def test_ring_counts(case):
    # a bit 7 unit with its drain on VDD, a dummy whose gate is on VG, and a slot left empty
    ring = {(0, 4): ("VG", "VDD", net("S7")), (5, 9): ("VG", "VDD", "VDD")}
    result = run(case, "centroid_ring_faults.ext", ext(centred(NAMES), ring=ring, skip_ring=[(7, 2)]))
    assert (result.ring_active, result.ring_empty) == (2, 1)
    assert result.worst_um == pytest.approx(0.0, abs=1e-9)


def merged(units=None, continued=False):
    """A merged netlist as the sign-off simulates it: one kit device a group, with m."""
    units = units or {"base": 336, "pass": 121, "range": 60, **{f"bit{k}": 2 ** k for k in range(8)}}
    lines = [".subckt wento_dac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7 RANGE",
             "X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.49 ps=13.2 w=1 l=20 m=146 mult=146"]
    for i, (group, m) in enumerate(units.items(), 1):
        drain, source = bc.GROUPS[group]
        source = source if source == "VDD" else source.lower()
        lines.append(f"X{i} {drain} VG {source} VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 "
                     f"ps=2.58 w=1 l=20 m={m} mult={m}")
    for i, name in enumerate(SOURCE, 20):
        lines.append(f"X{i} VDD {GATE[name]} {name.lower()} VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 "
                     f"ps=1.42 w=0.42 l=0.5 m=1 mult=1")
    if continued:
        lines[-1:] = lines[-1].split(" ad=", 1)[0], "+ ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1"
    lines += ["Cw0 IOUT VDD 1.3347e-12", ".ends wento_dac"]
    return "\n".join(lines) + "\n"


def test_netlist_counts(case):
    netlist = bc.parse_netlist(case("centroid_merged.spice", merged(continued=True)).read_text())
    assert bc.counts(bc.classify(netlist)) == {"base": 336, "pass": 121, "range": 60, "bit0": 1, "bit1": 2,
                                               "bit2": 4, "bit3": 8, "bit4": 16, "bit5": 32, "bit6": 64,
                                               "bit7": 128, "dummy": 146}


def test_gds_against_netlist(case):
    drawn = bc.counts(bc.classify(bc.parse_ext(case("centroid_centred.ext", ext(centred(NAMES))).read_text())))
    two = {group: 2 for group in NAMES}
    same = bc.parse_netlist(case("centroid_merged_two.spice", merged(two)).read_text())
    bc.same_units({**drawn, "dummy": 146}, bc.counts(bc.classify(same)))
    other = bc.parse_netlist(case("centroid_merged_bit3.spice", merged({**two, "bit3": 4})).read_text())
    with pytest.raises(CentroidError, match="bit3 2 against 4"):
        bc.same_units({**drawn, "dummy": 146}, bc.counts(bc.classify(other)))


@pytest.mark.parametrize("name, text, why", [
    ("centroid_three_nodes.spice", "X1 IOUT VG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20\n", "four nodes"),
    ("centroid_m_word.spice", "X1 IOUT VG s3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=eight\n", "not a count"),
    ("centroid_m_zero.spice", "X1 IOUT VG s3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=0\n", "not a count"),
    ("centroid_bare_word.spice", "X1 IOUT VG s3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 8\n", "cannot read"),
    ("centroid_plus_first.spice", "+ w=1 l=20\n", "continuation"),
])
def test_garbled_netlist_fails(case, name, text, why):
    with pytest.raises(CentroidError, match=why):
        bc.parse_netlist(case(name, text).read_text())


def test_units_file():
    assert bc.parse_units("0.004999999888241291\n") == 0.005


# Missing or garbled input

@pytest.mark.parametrize("name, text, why", [
    ("centroid_use.ext", HEADER + 'use wento_dac_pu wento_dac_pu_0 0\n', "unknown record"),
    ("centroid_position.ext", HEADER + unit(1, 1, "VG", "IOUT", "VDD").replace(" 2400 ", " 2.4e3 ", 1),
     "four integers"),
    ("centroid_terminal.ext", HEADER + unit(1, 1, "VG", "IOUT", "VDD").rsplit(' "IOUT"', 1)[0], "three terminals"),
    ("centroid_unquoted.ext", HEADER + unit(1, 1, "VG", "IOUT", "VDD").replace('"VG"', "VG"), "quoted"),
    ("centroid_fet.ext", HEADER + "fet pfet 0 0 1 1 40 40 \"VDD\" \"VG\" 8 0\n", "unknown record"),
    ("centroid_equiv.ext", HEADER + 'equiv "VDD"\n', "cannot read"),
])
def test_garbled_ext_fails(case, name, text, why):
    with pytest.raises(CentroidError, match=why):
        bc.parse_ext(case(name, text).read_text())


@pytest.mark.parametrize("text", ["", "0.005 0.005", "five", "0", "nan", "-0.005"])
def test_garbled_units_fail(text):
    with pytest.raises(CentroidError):
        bc.parse_units(text)


def test_empty_extraction_fails(case):
    with pytest.raises(CentroidError, match="no sky130_fd_pr__pfet_01v8_lvt"):
        run(case, "centroid_header_only.ext", HEADER)


def test_group_with_no_unit_fails(case):
    with pytest.raises(CentroidError, match="no unit found for bit5"):
        run(case, "centroid_no_bit5.ext", ext(centred([n for n in NAMES if n != "bit5"])))


def test_missing_switch_fails(case):
    with pytest.raises(CentroidError, match="0 switches with the gate on T4"):
        run(case, "centroid_no_switch.ext", ext(centred(NAMES), switches=[n for n in SOURCE if n != "S4"]))


def test_unit_of_no_group_fails(case):
    slots = centred(NAMES)
    text = ext(slots).replace(unit(3, 5, "VDD", "VDD", "VDD", "VDD"), unit(3, 5, "VG", "VRP", "IOUT"))
    with pytest.raises(CentroidError, match="belong to no group"):
        run(case, "centroid_stray_unit.ext", text)


def test_off_grid_fails(case):
    text = ext(centred(NAMES)).replace(unit(3, 5, "VDD", "VDD", "VDD", "VDD"),
                                       unit(3, 5, "VDD", "VDD", "VDD", "VDD").replace(f" {Y0 + 5 * PY} ", " 7000 ", 1))
    with pytest.raises(CentroidError, match="regular grid"):
        run(case, "centroid_off_grid.ext", text)


def test_two_units_on_one_slot_fails(case):
    text = ext(centred(NAMES)) + unit(3, 5, "VDD", "VDD", "VDD", "VDD") + "\n"
    with pytest.raises(CentroidError, match="two units"):
        run(case, "centroid_twice.ext", text)


def test_no_vdd_label_fails(case):
    text = ext(centred(NAMES)).replace('"VDD"', '"a_9_9#"').replace('equiv "a_9_9#"', 'equiv "a_9_8#"')
    with pytest.raises(CentroidError, match="VDD"):
        run(case, "centroid_no_vdd.ext", text)


def test_missing_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CentroidError, match="missing .*wento_dac.gds"):
        bc.extract(tmp_path, tmp_path)


def test_no_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(CentroidError, match="SIGNOFF_NETLIST"):
        bc.main()


def test_no_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(CentroidError, match="SIGNOFF_DIR"):
        bc.main()
