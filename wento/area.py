"""Area estimate of the blocks not drawn yet (python3 -m wento.area), for the datasheet.

An estimate, not a layout: for each circuit file, the devices' own areas (MOS W x L x copies, MIM
w x l, res_xhigh_po l x RES_PITCH_UM), times SPREAD for wells, spacing, contacts and wiring; the
drawn DAC array's figure comes from its layout (layout/wento_dac.tcl), not from here.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

SPREAD = 3.0         # block area over the devices' own area, an assumption for these small blocks
RES_PITCH_UM = 1.0   # a 0.35 um poly strip with its spacing and share of the bends
NPN_UM2 = 8.62 ** 2  # the kit's npn_05v5_W1p00L1p00 cell, its deep n-well and ring included
BLOCKS = ("wento_bias", "wento_opamp", "wento_ramp", "wento_cmp", "wento_latch")

_PARAM = re.compile(r"\b(w|l|m|mult)\s*=\s*([0-9.]+)", re.I)


def device_area_um2(line: str) -> float:
    """Own area of one instance line of a kit device (0 for anything else)."""
    words = line.split("$")[0].split()
    model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
    if not words or not words[0].upper().startswith("X") or model is None:
        return 0.0
    p = {k.lower(): float(v) for k, v in _PARAM.findall(line.split("$")[0])}
    if "npn_05v5_W1p00L1p00" in model:
        return NPN_UM2 * p.get("mult", 1.0)
    if "w" not in p or "l" not in p:
        raise ValueError(f"no w or l in: {line.strip()[:80]}")
    copies = p.get("mult", 1.0)
    if "res_xhigh_po" in model:
        return p["l"] * RES_PITCH_UM * copies
    return p["w"] * p["l"] * copies


def block_area_um2(path: Path) -> float:
    return sum(device_area_um2(line) for line in path.read_text().splitlines())


def main(argv: list[str] | None = None) -> int:
    root = Path(argv[0]) if argv else Path(".")
    total = 0.0
    for block in BLOCKS:
        own = block_area_um2(root / "circuits" / f"{block}.spice")
        copies = 2 if block == "wento_cmp" else 1
        print(f"{block}_um2 = {own * SPREAD * copies:.0f}")
        total += own * SPREAD * copies
    top = root / "circuits" / "wento_osc.spice"
    r_um = sum(float(m) for m in re.findall(r"^\.param\s+wento_r_l\s*=\s*([0-9.]+)", top.read_text(), re.M))
    if not r_um:
        raise SystemExit("no wento_r_l in the top")
    resistors = (r_um + r_um / 3) * RES_PITCH_UM * SPREAD
    print(f"resistors_um2 = {resistors:.0f}")
    print(f"undrawn_total_um2 = {total + resistors:.0f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
