"""wento/restore_tc.py (R14): the kit resistor's stated TC, restored in a renamed copy.

The ngspice check needs ngspice and the kit under PDK_ROOT; without them it fails (a check that
can't run fails). Expected figures, measured on this kit (shared known-traps.md): a 100 um
res_xhigh_po (w = 0.35) reads 737.38 kohm at 0, 27 and 70 C as the kit has it, and 784.1, 733.7
and 659.5 kohm with the TC restored.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wento import restore_tc

KIT_KOHM = 737.38
RESTORED_KOHM = {0: 784.1, 27: 733.7, 70: 659.5}
TT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


def test_copy_text():
    text = restore_tc.restored_subckt()
    assert re.search(r"^\.subckt\s+wento_res_xhigh_po_tc\s", text, re.M)
    assert re.search(r"^\.ends\s+wento_res_xhigh_po_tc\s*$", text, re.M)
    assert not re.search(r"^\.(subckt|ends)\s+sky130_fd_pr__res_xhigh_po\b", text, re.M)
    body = [line for line in text.splitlines() if line.startswith("rbody ")]
    assert len(body) == 1
    assert "*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(2)+(2.7e-6)*(2)*(2))}" in body[0]
    assert "+ tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6" in text


def test_rewrite_instances_only():
    netlist = "\n".join([
        "* sky130_fd_pr__res_xhigh_po in a comment stays",
        "XR VR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}",
        "XRS VRP VR VSS",
        "+ sky130_fd_pr__res_xhigh_po w=0.35 l=900",
        "XP a b c sky130_fd_pr__res_xhigh_po_0p35 l=10",
        "XM d g s b sky130_fd_pr__nfet_01v8_lvt W=1 L=2",
    ])
    text, count = restore_tc.rewrite(netlist)
    assert count == 2
    lines = text.split("\n")
    assert lines[0] == "* sky130_fd_pr__res_xhigh_po in a comment stays"
    assert lines[1] == "XR VR VSS VSS wento_res_xhigh_po_tc w=0.35 l={wento_r_l}"
    assert lines[3] == "+ wento_res_xhigh_po_tc w=0.35 l=900"
    assert lines[4].endswith("sky130_fd_pr__res_xhigh_po_0p35 l=10")


def test_rewrite_file_follows_includes(tmp_path):
    (tmp_path / "src").mkdir()
    (tmp_path / "out").mkdir()
    (tmp_path / "src" / "leaf.spice").write_text("XR a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10\n")
    (tmp_path / "src" / "top.spice").write_text('.include leaf.spice\nXR2 b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5\n')
    path, count = restore_tc.rewrite_file(tmp_path / "src" / "top.spice", tmp_path / "out")
    assert count == 2
    include = path.read_text().splitlines()[0]
    assert include.startswith(".include ") and "out" in include
    assert "wento_res_xhigh_po_tc" in Path(include.split()[1].strip('"')).read_text()


def run_resistors(folder: Path, temp: int) -> tuple[float, float]:
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    copy = folder / "copy.spice"
    copy.write_text(restore_tc.restored_subckt())
    header = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {kit / name}" for name in TT_FILES]
    deck = folder / f"r{temp}.sp"
    deck.write_text("\n".join([f"* 100 um res_xhigh_po, kit and restored, {temp} C", *header, f".temp {temp}",
                               f'.include "{copy}"',
                               "V1 a 0 0.1", "XR a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100",
                               "V2 b 0 0.1", "XRT b 0 0 wento_res_xhigh_po_tc w=0.35 l=100",
                               ".control", "op", "print 0.1/(-i(v1)) 0.1/(-i(v2))", ".endc", ".end", ""]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env,
                          timeout=300)
    values = re.findall(r"^0\.1/\(-i\(v[12]\)\) = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(values) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    return float(values[0]) / 1e3, float(values[1]) / 1e3


@pytest.mark.parametrize("temp", [0, 27, 70])
def test_restored_tc_in_ngspice(tmp_path, temp):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for this check"
    kit_kohm, restored_kohm = run_resistors(tmp_path, temp)
    assert kit_kohm == pytest.approx(KIT_KOHM, rel=1e-3)            # the trap: no TC at all
    assert restored_kohm == pytest.approx(RESTORED_KOHM[temp], rel=1e-3)
