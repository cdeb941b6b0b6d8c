"""The real-number model's parameters from block simulations, and the model run in Icarus."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice

BITS = 8
AC_HZ = 1e6                # IOUT's and the MIMs' capacitance: far above the loop, below the switches
SETTINGS = [(r, c) for r in (0, 1) for c in (0, 128, 255)]   # the rows' settings (model_agreement)
RAMP_HALVES = (12, 15)     # ramp A's charge cycles averaged in the ramp block: the comparators' p-wells settle over ~10 periods
DV_IOUT = 0.04             # IOUT's step either side for the DAC's output conductance


class ModelError(RuntimeError):
    """A block result or model run that cannot be used."""


# Reading ngspice output

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def figures(log: str, names: list[str]) -> dict[str, float]:
    """The `name = number` lines of a log; every name asked for must be there once, finite."""
    found: dict[str, list[float]] = {}
    for name, value in _FIGURE.findall(log):
        found.setdefault(name, []).append(float(value))
    out = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise ModelError(f"the log has no line '{name} = ...'")
        if len(values) > 1:
            raise ModelError(f"the log has {len(values)} lines '{name} = ...'")
        if not math.isfinite(values[0]):
            raise ModelError(f"{name} = {values[0]}")
        out[name] = values[0]
    return out


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in one direction, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a, b = (v[:-1], v[1:]) if rising else (-v[:-1], -v[1:])
    lvl = level if rising else -level
    at = np.nonzero((a < lvl) & (b >= lvl))[0]
    return t[at] + (lvl - a[at]) / (b[at] - a[at]) * (t[at + 1] - t[at])


# Ramp block figures

@dataclass(frozen=True)
class Charge:
    slope: float       # s_x, V/s: the ramp's rise from its VTH crossing to its steer off, over t_d
    td_s: float        # VTH crossing to its own steer off
    v0_v: float        # the ramp's level as its steer turns on: below 0 V by the switches' charge
    half_s: float      # the other ramp's VTH crossing to this one's


def ramp_charges(t, ramp, steer, other_ramp, other_steer, vth: float, other_vth: float, vdd: float,
                 cycles: tuple[int, int] = RAMP_HALVES) -> list[Charge]:
    """One ramp's charge cycles cycles[0]..cycles[1] (1 = the first one after the other ramp's).

    Each runs from its steer turning on (steer gate falling through VDD/2) to its VTH crossing;
    t_d ends as its steer gate rises through VDD/2, and s_x t_d is the ramp's rise over it."""
    ons = crossings(t, steer, vdd / 2, rising=False)
    offs = crossings(t, steer, vdd / 2, rising=True)
    tops = crossings(t, ramp, vth, rising=True)
    other_ons = crossings(t, other_steer, vdd / 2, rising=False)
    other_tops = crossings(t, other_ramp, other_vth, rising=True)

    def first_after(times, moment):
        later = times[times > moment]
        return later[0] if len(later) else None

    charges = []
    for on in ons:
        before = other_ons[other_ons < on]
        if not len(before):
            continue
        top, off = first_after(tops, on), first_after(offs, on)
        prev_top = first_after(other_tops, before[-1])
        if None in (top, off, prev_top) or not top < off or prev_top > top:
            break
        charges.append(Charge(slope=(float(np.interp(off, t, ramp)) - vth) / (off - top), td_s=off - top,
                              v0_v=float(np.interp(on, t, ramp)), half_s=top - prev_top))
    first, last = cycles
    if len(charges) < last:
        raise ModelError(f"ramp block: {len(charges)} whole charge cycles, need {last}")
    return charges[first - 1:last]


def mean_charge(charges: list[Charge]) -> Charge:
    spread = max(c.half_s for c in charges) / min(c.half_s for c in charges) - 1
    if spread > 1e-3:
        raise ModelError(f"ramp block not settled: half periods differ by {spread * 100:.3f} %")
    return Charge(*(float(np.mean([getattr(c, f) for c in charges])) for f in Charge.__dataclass_fields__))


def trip_levels(t, ramp, out, vdd: float, after_s: float = 0.0) -> np.ndarray:
    """The ramp's level each time its comparator's output rises through VDD/2, after after_s."""
    rises = crossings(t, out, vdd / 2, rising=True)
    return np.interp(rises[rises > after_s], t, ramp)


# The model's parameters

@dataclass
class Params:
    r_ohm: float
    vr_v: float
    k_base: float
    k_bit: list[float]
    range_ratio: float
    lambda_per_v: float            # the DAC current's fall per volt of IOUT, relative
    v_iout_ref: float              # IOUT's level in the loop block
    i_points: list[float]          # the ramp block's three currents, rising
    v_iout: list[float]            # IOUT's mean level over whole periods at each
    c_f: dict[str, float]          # "A", "B": MIM alone
    cp_f: dict[str, float]         # the loaded ramp node beyond the MIM
    kick_v: dict[str, float]       # the ramp's level below 0 V as its steer turns on
    vth_v: dict[str, float]        # each comparator's threshold
    slope: dict[str, list[float]]  # s_x at each current, V/s
    td_s: dict[str, list[float]]   # t_d at each current
    extra: dict[str, float] = field(default_factory=dict)

    def check(self) -> None:
        """Every parameter a physical value: positive (LAMBDA may be either sign)."""
        named = {"r_ohm": self.r_ohm, "vr_v": self.vr_v, "k_base": self.k_base, "range_ratio": self.range_ratio,
                 "v_iout_ref": self.v_iout_ref}
        named.update({f"k_bit{b}": k for b, k in enumerate(self.k_bit)})
        named.update({f"i_point{i}": v for i, v in enumerate(self.i_points)})
        named.update({f"v_iout{i}": v for i, v in enumerate(self.v_iout)})
        for s in "AB":
            named.update({f"c_{s}": self.c_f[s], f"cp_{s}": self.cp_f[s], f"vth_{s}": self.vth_v[s],
                          f"kick_{s}": self.kick_v[s]})
            named.update({f"slope_{s}{i}": v for i, v in enumerate(self.slope[s])})
            named.update({f"td_{s}{i}": v for i, v in enumerate(self.td_s[s])})
        bad = {name: value for name, value in named.items() if not (math.isfinite(value) and value > 0)}
        if bad:
            raise ModelError("parameters not positive: " + ", ".join(f"{k} = {v:.4g}" for k, v in bad.items()))

    def half_s(self, side: str, i_dac: float) -> float:
        """The equation's half period of one ramp at a current (s_x and t_d interpolated in ln I)."""
        def at(values):
            x = [math.log(v) for v in self.i_points]
            j = 0 if i_dac <= self.i_points[1] else 1
            return values[j] + (values[j + 1] - values[j]) * (math.log(i_dac) - x[j]) / (x[j + 1] - x[j])
        return ((self.c_f[side] + self.cp_f[side]) * (self.kick_v[side] + self.vth_v[side]
                + at(self.slope[side]) * at(self.td_s[side])) / i_dac)

    def k(self, range_bit: int, code: int) -> float:
        k = self.k_base + sum(self.k_bit[b] for b in range(BITS) if code >> b & 1)
        return k / self.range_ratio if range_bit else k

    def svh(self, jitter_s: float = 0.0, seed: int = 1) -> str:
        """The model's parameter list as a macro, for `wento_osc_model #(`WENTO_OSC_PARAMS)`."""
        items = [("R_OHM", self.r_ohm), ("VR_V", self.vr_v), ("K_BASE", self.k_base)]
        items += [(f"K_BIT{b}", self.k_bit[b]) for b in range(BITS)]
        items += [("RANGE_RATIO", self.range_ratio), ("LAMBDA", self.lambda_per_v), ("VIOUT_REF", self.v_iout_ref)]
        items += [(f"IPT{i}", v) for i, v in enumerate(self.i_points)]
        items += [(f"VIOUT{i}", v) for i, v in enumerate(self.v_iout)]
        for side in "AB":
            items += [(f"C{side}_F", self.c_f[side]), (f"CP{side}_F", self.cp_f[side]),
                      (f"VK{side}_V", self.kick_v[side]), (f"VTH{side}_V", self.vth_v[side])]
            items += [(f"SX{side}{i}", s) for i, s in enumerate(self.slope[side])]
            items += [(f"TD{side}{i}", d) for i, d in enumerate(self.td_s[side])]
        items += [("JITTER_S", jitter_s)]
        body = ", \\\n    ".join([f".{name}({value:.9e})" for name, value in items] + [f".SEED({int(seed)})"])
        return f"`define WENTO_OSC_PARAMS \\\n    {body}\n"


# Block decks

def _head(setup: spice.Setup, title: str) -> str:
    return (f"* {title}{f', corner {setup.corner}' if setup.corner else ''}\n"
            f'.include "{setup.header}"\n'
            + "".join(f'.include "{path}"\n' for path in setup.extra)
            + f'.include "{setup.netlist}"\n.include "{setup.top}"\n')


def _device_line(path: Path, name: str) -> str:
    """An instance's kit device and its parameters, as the block file draws it (no comment)."""
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper() == name.upper():
            return " ".join(words[3:])
    raise ModelError(f"{path}: no instance {name}")


def mim_deck(setup: spice.Setup) -> str:
    ramp_file = setup.root / "circuits" / "wento_ramp.spice"
    lines = [_head(setup, "each ramp's MIM alone: C at 1 MHz")]
    for side in "AB":
        lines.append(f"V{side} n{side} 0 dc 0 ac 1\nXC{side} n{side} 0 {_device_line(ramp_file, 'XC' + side)}\n")
    lines.append(f".control\nac lin 1 {AC_HZ:g} {AC_HZ:g}\n"
                 + "".join(f"let c{s} = -imag(i(v{s.lower()}))/(2*pi*{AC_HZ:g})\necho \"c_{s.lower()}_f = $&c{s}\"\n"
                           for s in "AB")
                 + ".endc\n.end\n")
    return "".join(lines)


NODE_LEVELS = 7            # the ramp node's .ac levels, 0 V to VREF


def node_deck(setup: spice.Setup) -> str:
    """Both ramp nodes held by sources at levels from 0 to VREF, steer and discharge switches off,
    each with its comparator and the top's wire load: the capacitance at each level, MIM included."""
    levels = " ".join(f"{setup.vref * k / (NODE_LEVELS - 1):.6g}" for k in range(NODE_LEVELS))
    return (_head(setup, "the loaded ramp nodes, switches off")
            + "VDD vdd 0 {vdd}\nVREF0 vref0 0 {vref}\nRREF vref0 vref 10k\n"
            "XBIAS vdd 0 vbp vbn wento_bias\n"
            "VCA ca 0 dc 0 ac 1\nVCB cb 0 dc 0 ac 1\nVIOUT iout 0 {vref}\n"
            "VSOFF soff 0 {vdd}\nVDOFF doff 0 0\n"
            "Xramp vdd 0 iout ca cb soff doff soff doff wento_ramp\n"
            "XcmpA vdd 0 ca vref cmpa vbn wento_cmp\nXcmpB vdd 0 cb vref cmpb vbn wento_cmp\n"
            "Xlatch vdd 0 cmpa cmpb sa da sb db clk wento_latch\n"
            + _wire_loads(setup)
            + ".control\nlet k = 0\n"
            f"foreach level {levels}\n"
            "  alter vca dc = $level\n  alter vcb dc = $level\n"
            f"  ac lin 1 {AC_HZ:g} {AC_HZ:g}\n"
            f"  let ca_f = -imag(i(vca))/(2*pi*{AC_HZ:g})\n"
            f"  let cb_f = -imag(i(vcb))/(2*pi*{AC_HZ:g})\n"
            '  echo "node_a$&k = $&ca_f"\n  echo "node_b$&k = $&cb_f"\n'
            "  let k = k + 1\nend\n.endc\n.end\n")


def _bits(range_bit: int, code: int, vdig: float) -> str:
    lines = [f"alter vrange dc = {vdig if range_bit else 0}"]
    lines += [f"alter vt{b} dc = {vdig if code >> b & 1 else 0}" for b in range(BITS)]
    return "\n".join(lines) + "\n"


def loop_settings() -> list[tuple[int, int]]:
    """Code 0, each bit alone and code 255 in RANGE 0; codes 0, 128 and 255 in RANGE 1."""
    return [(0, 0)] + [(0, 1 << b) for b in range(BITS)] + [(0, 255), (1, 0), (1, 128), (1, 255)]


def loop_deck(setup: spice.Setup, v_iout: float, settings: list[tuple[int, int]]) -> str:
    sources = "".join(f"VT{b} t{b}s 0 0\nRT{b} t{b}s t{b} 1k\n" for b in range(BITS))
    text = (_head(setup, f"V-to-I loop and DAC at DC, IOUT at {v_iout * 1e3:.1f} mV")
            + ".options reltol=1e-5 abstol=1e-15 vntol=1e-9\n"
            "VDD vdd 0 {vdd}\nVREF0 vref0 0 {vref}\nRREF vref0 vref 10k\n"
            "XBIAS vdd 0 vbp vbn wento_bias\nXAMP vdd 0 vr vref vg vrp vbp vbn wento_opamp\n"
            "XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac\n"
            "XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l/3}\n"
            "XR vr rb 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}\nVRB rb 0 0\n"
            f"VIOUT iout 0 dc {v_iout:.6g} ac 1\n" + sources
            + "VRANGE ranges 0 0\nRRANGE ranges range 1k\n"
            ".nodeset v(vr)={vref} v(vrp)={vref*4/3}\n.control\n")
    for r, c in settings:
        tag = f"r{r}_c{c:03d}"
        text += (_bits(r, c, setup.vdig) + "op\n"
                 f"let idac = i(viout)\nlet ir = i(vrb)\nlet vr = v(vr)\n"
                 f'echo "idac_{tag} = $&idac"\necho "ir_{tag} = $&ir"\necho "vr_{tag} = $&vr"\n')
    # the DAC's output conductance: code 128 with IOUT DV_IOUT below and above
    for tag, dv in (("lo", -DV_IOUT), ("hi", DV_IOUT)):
        text += (_bits(0, 128, setup.vdig) + f"alter viout dc = {v_iout + dv:.6g}\nop\n"
                 f'let idac = i(viout)\necho "idac_{tag} = $&idac"\n')
    text += (f"alter viout dc = {v_iout:.6g}\n" + _bits(0, 128, setup.vdig) + f"ac lin 1 {AC_HZ:g} {AC_HZ:g}\n"
             f"let ciout = -imag(i(viout))/(2*pi*{AC_HZ:g})\n" 'echo "c_iout_f = $&ciout"\n.endc\n.end\n')
    return text


def _wire_loads(setup: spice.Setup) -> str:
    """The top's wire-load estimates on the two ramps, as the top draws them."""
    found = []
    for line in setup.top.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].upper() in ("CW_CA", "CW_CB"):
            found.append(f"{words[0]} {words[1].lower()} 0 {words[3]}")
    if len(found) != 2:
        raise ModelError(f"{setup.top}: expected the wire loads Cw_ca and Cw_cb, found {len(found)}")
    return "\n".join(found) + "\n"


def ramp_deck(setup: spice.Setup, i_a: float, c_iout: float, name: str, stop_s: float,
              step_s: float = 5e-9) -> str:
    return (_head(setup, f"ramps, comparators and latch fed {i_a * 1e9:.3f} nA")
            + spice.ACCURACY
            + "VDD vdd 0 {vdd}\nVREF0 vref0 0 {vref}\nRREF vref0 vref 10k\n"
            "XBIAS vdd 0 vbp vbn wento_bias\n"
            f"IDAC vdd iout {i_a:.9e}\nCIOUT iout 0 {c_iout:.6e}\n"
            "Xramp vdd 0 iout ca cb sa da sb db wento_ramp\n"
            "XcmpA vdd 0 ca vref cmpa vbn wento_cmp\nXcmpB vdd 0 cb vref cmpb vbn wento_cmp\n"
            "Xlatch vdd 0 cmpa cmpb sa da sb db clk wento_latch\n"
            + _wire_loads(setup)
            + spice.CLK_LOAD.replace("VSS", "0").replace("VDD", "vdd").replace("CLK", "clk")
            + ".ic v(xlatch.q)={vdd} v(xlatch.qb)=0 v(ca)=0 v(cb)=0 v(iout)=0\n"
            f".control\nset filetype=ascii\nsave v(ca) v(cb) v(sa) v(sb) v(iout) v(vref) v(cmpa) v(cmpb)\n"
            f"tran {step_s:.3g} {stop_s:.6g} 0 {step_s:.3g} uic\n"
            f"wrdata {name}.txt v(ca) v(cb) v(sa) v(sb) v(iout) v(vref) v(cmpa) v(cmpb)\n.endc\n.end\n")


# Running the blocks

def _run(setup: spice.Setup, name: str, text: str) -> str:
    log, _ = spice.run_deck(setup, spice.unique_name(setup, name), text)
    return log


def run_mim(setup: spice.Setup) -> dict[str, float]:
    got = figures(_run(setup, "model_mim", mim_deck(setup)), ["c_a_f", "c_b_f"])
    return {"A": got["c_a_f"], "B": got["c_b_f"]}


def run_loop(setup: spice.Setup, v_iout: float, settings: list[tuple[int, int]]) -> dict:
    log = _run(setup, "model_loop", loop_deck(setup, v_iout, settings))
    names = [f"{q}_r{r}_c{c:03d}" for r, c in settings for q in ("idac", "ir", "vr")] + ["c_iout_f", "idac_lo", "idac_hi"]
    got = figures(log, names)
    for r, c in settings:
        for q in ("idac", "ir"):
            if not got[f"{q}_r{r}_c{c:03d}"] > 0:
                raise ModelError(f"loop block: {q} = {got[f'{q}_r{r}_c{c:03d}']} A at RANGE {r} code {c}")
        if abs(got[f"vr_r{r}_c{c:03d}"] - setup.vref) > 0.05:
            raise ModelError(f"loop block: VR = {got[f'vr_r{r}_c{c:03d}']} V at RANGE {r} code {c}, "
                             f"VREF {setup.vref} V: the loop does not hold")
    return got


def run_node(setup: spice.Setup, c_mim: dict[str, float]) -> dict[str, float]:
    """C_p of each ramp: the loaded node's mean capacitance over 0 to VREF, less its MIM."""
    log = _run(setup, "model_node", node_deck(setup))
    got = figures(log, [f"node_{s}{k}" for s in "ab" for k in range(NODE_LEVELS)])
    cp = {}
    for side in "AB":
        c = np.array([got[f"node_{side.lower()}{k}"] for k in range(NODE_LEVELS)])
        cp[side] = float(np.trapezoid(c, dx=1.0) / (NODE_LEVELS - 1)) - c_mim[side]
    return cp


def _ramp_waveform(setup: spice.Setup, i_a: float, c_iout: float, tag: str, stop: float, step: float):
    name = spice.unique_name(setup, f"model_{tag}_{i_a * 1e9:.2f}n".replace(".", "p"))
    spice.run_deck(setup, name, ramp_deck(setup, i_a, c_iout, name, stop, step))
    cols = [measure.read_wrdata(setup.run_dir / f"{name}.txt", k) for k in range(8)]
    return cols[0][0], {key: c[1] for key, c in zip(("ca", "cb", "sa", "sb", "iout", "vref", "cmpa", "cmpb"), cols)}


THRESHOLD_A = 1e-9          # the slow ramp: 0.5 mV/us into 2 pF, so t_d adds about 0.3 mV
# From every node at 0 V the comparators' outputs may pulse while the bias starts (114 us at
# ss_cold): trips before this are not thresholds. The first charge alone takes over 1 ms.
THRESHOLD_SKIP_S = 200e-6


def run_threshold(setup: spice.Setup, c_iout: float) -> dict[str, float]:
    """Each comparator's VTH: the ramp's level at its output's rise, on a slow ramp (the second and
    third charges of each side)."""
    stop = 2 * 2.6e-12 * setup.vref / THRESHOLD_A * 3
    t, w = _ramp_waveform(setup, THRESHOLD_A, c_iout, "threshold", stop, 0.2e-6)
    vth = {}
    for side, ramp, out in (("A", w["ca"], w["cmpa"]), ("B", w["cb"], w["cmpb"])):
        levels = trip_levels(t, ramp, out, setup.vdd, THRESHOLD_SKIP_S)
        if len(levels) < 2:
            raise ModelError(f"threshold block: comparator {side} tripped {len(levels)} times, need 2")
        if abs(levels[1] - levels[0]) > 2e-3:
            raise ModelError(f"threshold block: comparator {side} trips at {levels[0]:.4f} and {levels[1]:.4f} V")
        vth[side] = float(np.mean(levels[:2]))
    return vth


def run_ramp(setup: spice.Setup, i_a: float, c_iout: float, vth: dict[str, float]) -> dict:
    """Both ramps' Charge means and IOUT's mean level over whole periods, at one current."""
    # run length: long enough for the slowest corner's capacitance (MIM high, 2.3 pF) and t_d (1 us)
    period_guess = 2 * (2.6e-12 * setup.vref / i_a + 1e-6)
    stop = (RAMP_HALVES[1] + 2) * period_guess
    t, w = _ramp_waveform(setup, i_a, c_iout, "ramp", stop, 5e-9)
    a = mean_charge(ramp_charges(t, w["ca"], w["sa"], w["cb"], w["sb"], vth["A"], vth["B"], setup.vdd))
    b = mean_charge(ramp_charges(t, w["cb"], w["sb"], w["ca"], w["sa"], vth["B"], vth["A"], setup.vdd))
    tops = crossings(t, w["ca"], vth["A"], rising=True)
    if len(tops) < RAMP_HALVES[1]:
        raise ModelError("ramp block: too few cycles for IOUT's level")
    window = (t >= tops[RAMP_HALVES[0] - 1]) & (t <= tops[RAMP_HALVES[1] - 1])
    return {"A": a, "B": b, "v_iout": float(np.trapezoid(w["iout"][window], t[window]) /
                                             (t[window][-1] - t[window][0]))}


def residuals(params: Params, ramps: list[dict]) -> list[float]:
    """The ramp block's half periods against the equation at each current, relative: A's half runs
    from B's crossing to A's, so it holds B's t_d at B's slope and A's charge to its VTH."""
    out = []
    for i_a, r in zip(params.i_points, ramps):
        for side, other in (("A", "B"), ("B", "A")):
            c_tot = {s: params.c_f[s] + params.cp_f[s] for s in "AB"}
            half = (c_tot[side] * (params.kick_v[side] + params.vth_v[side])
                    + c_tot[other] * r[other].slope * r[other].td_s) / i_a
            out.append(half / r[side].half_s - 1)
    return out


def block_params(setup: spice.Setup) -> Params:
    """Every parameter of the model from block simulations at the setup's corner."""
    c_mim = run_mim(setup)
    c_p = run_node(setup, c_mim)
    # IOUT's level and capacitance first from a guess, then the loop again at the level the ramps hold
    first = run_loop(setup, setup.vdd - 0.2, [(0, 128)])
    vth = run_threshold(setup, first["c_iout_f"])
    mid = run_ramp(setup, first["idac_r0_c128"], first["c_iout_f"], vth)
    loop = run_loop(setup, mid["v_iout"], loop_settings())
    c_iout = loop["c_iout_f"]

    def k_of(r, c):
        return loop[f"idac_r{r}_c{c:03d}"] / loop[f"ir_r{r}_c{c:03d}"]

    k_base = k_of(0, 0)
    k_bit = [k_of(0, 1 << b) - k_base for b in range(BITS)]
    range_ratio = k_of(0, 128) / k_of(1, 128)
    ir, vr = loop["ir_r0_c128"], loop["vr_r0_c128"]
    currents = sorted(k * ir for k in (k_base, k_base + sum(k_bit),
                                       k_base / range_ratio, (k_base + sum(k_bit)) / range_ratio))
    points = [currents[0], math.sqrt(currents[0] * currents[-1]), currents[-1]]
    ramps = [run_ramp(setup, i_a, c_iout, vth) for i_a in points]
    lam = -(loop["idac_hi"] - loop["idac_lo"]) / (loop["idac_r0_c128"] * 2 * DV_IOUT)
    params = Params(
        r_ohm=vr / ir, vr_v=vr, k_base=k_base, k_bit=k_bit, range_ratio=range_ratio,
        lambda_per_v=lam, v_iout_ref=mid["v_iout"], i_points=points, v_iout=[r["v_iout"] for r in ramps],
        c_f=c_mim, cp_f=c_p, vth_v=vth, kick_v={s: -float(np.mean([r[s].v0_v for r in ramps])) for s in "AB"},
        slope={s: [r[s].slope for r in ramps] for s in "AB"},
        td_s={s: [r[s].td_s for r in ramps] for s in "AB"},
        extra={"c_iout_f": c_iout, "v_iout_v": mid["v_iout"],
               "k_check_r0_c255": k_of(0, 255), "k_check_r1_c000": k_of(1, 0), "k_check_r1_c255": k_of(1, 255)})
    params.check()
    res = residuals(params, ramps)
    params.extra["residual_pct"] = max(abs(x) for x in res) * 100
    for i, x in enumerate(res):
        params.extra[f"residual{i}_pct"] = x * 100
    return params


# The model in Icarus

MODEL = Path("model/wento_osc_model.sv")
TESTBENCH = Path("model/wento_osc_model_tb.sv")
LONG_TESTBENCH = Path("model/wento_osc_long_tb.sv")
_F_LINE = re.compile(r"^f\s+range=(\d)\s+code=(\d+)\s+f_hz=([-+0-9.eE]+)\s*$", re.M)


def run_testbench(root: Path, folder: Path, testbench: Path, args: list[str]) -> str:
    """Compile the model with a testbench (iverilog -g2012, the folder's wento_osc_params.svh) and run it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    folder = folder.resolve()
    binary = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                            str(root / MODEL), str(root / testbench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise ModelError(f"vvp failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def run_model(root: Path, folder: Path, params_svh: str, settings: list[tuple[int, int]],
              cycles: int = 20) -> dict[tuple[int, int], float]:
    """f of each setting from the model in Icarus; the model's own CLK edges."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wento_osc_params.svh").write_text(params_svh)
    (folder / "settings.txt").write_text("".join(f"{r} {c}\n" for r, c in settings))
    out = run_testbench(root, folder, TESTBENCH, [f"+settings={folder / 'settings.txt'}", f"+cycles={cycles}"])
    found = {(int(r), int(c)): float(f) for r, c, f in _F_LINE.findall(out)}
    missing = [s for s in settings if s not in found]
    if missing or len(found) != len(set(settings)):
        raise ModelError(f"the model printed {len(found)} settings of {len(set(settings))}; missing {missing[:4]}")
    bad = [s for s, f in found.items() if not (math.isfinite(f) and f > 0)]
    if bad:
        raise ModelError(f"the model gave no frequency at {bad[:4]}")
    return found
