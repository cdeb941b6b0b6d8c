# Listed runs outside CI

The runs that the specification and the plan (architecture.md, "Listed runs outside CI"; review
findings R6 and C4) ask for once, outside CI, with every figure and every failure. Each is a make
target over `benches/listed.toml`, which holds the three locked corners, four crossing corners and
the benches; it holds no rows, so CI never runs it. Each target ends in one table of figures
against the project's limits (`wento/listed_table.py`, written to `build/listed/MODE.md`) that
lists every failure.

These runs were made on the circuits before the comparator's p-well was fed from the bias and
before the DAC's off sources got their pull-downs, and have not been made again on the circuits
of the CI run on 638dd1c; their figures stand for that earlier design.

| target | what | status |
|---|---|---|
| `make crossings` | each block's shortest bench at the four crossing corners | run on the final comparator and op-amp: every row met; comparator current at ff 3 to 4 × the plan's budget (no row) |
| `make vref-sequencing` | whole circuit powered up with VREF late, early or dipping (R6), tt and ss_cold | run: met in all eight cases; VREF 1 ms late at ss_cold overshoots to +1.08 % before it settles |
| `make tc-restored` | rows at 0 or 70 °C beside the same with the resistor's TC restored (C4) | run for all four (startup, loop, body, bias_start): met, no row moves by a third of its margin |
| `signoff sim benches/listed.toml loop_start` | the V-to-I loop alone started from 0 V against a steady copy | diagnosis bench of the earlier start-up failure (design notes) |

All runs: 2026-12-25, on this machine, three cores at most (`JOBS=3`, one ngspice thread a run),
schematics with the kit's models from `$PDK_ROOT/sky130A/libs.tech/combined`, no mismatch samples.
Circuits as on main 5f0c56d (the comparator with a mirror-loaded first stage and twelve VBN tail
units, `wento_cmp VDD VSS INP INN OUT VBN`; the op-amp with its power-on clamp of VGB). No listed
deck carries the comparator's old VBP port. Makefile, decks and table of the commit named at each
run.

## Corners

| corner | transistors | passives (res_xhigh_po, MIM) | VDD | temp |
|---|---|---|---|---|
| tt | tt | typical | 0.60 V | 27 °C |
| ss_cold | ss | high, high | 0.55 V | 0 °C |
| ff_hot | ff | low, low | 0.65 V | 70 °C |
| ss_0c_550_rclow | ss | low, low (fast passives) | 0.55 V | 0 °C |
| ff_70c_650_rchigh | ff | high, high (slow passives) | 0.65 V | 70 °C |
| ff_70c_550_rclow | ff | low, low | 0.55 V (fast and hot at low supply) | 70 °C |
| ss_0c_650_rchigh | ss | high, high | 0.65 V (slow and cold at high supply) | 0 °C |

## Crossings (`make crossings JOBS=3`)

Command: `signoff sim benches/listed.toml bias_start loop dac cmp ramp body --corner
ss_0c_550_rclow,ff_70c_650_rchigh,ff_70c_550_rclow,ss_0c_650_rchigh -j 3 --out
build/listed/crossings`, then `python3 -m wento.listed_table crossings build/listed/crossings`.
Tree of 1c788d9 (the table's cmp_stage1_gain line as committed in d949447), 2026-12-25
10:33–10:37 UTC, 206 s wall. Table verdict: no failure.

| bench: figure (limit) | ss_0c_550_rclow | ff_70c_650_rchigh | ff_70c_550_rclow | ss_0c_650_rchigh |
|---|---|---|---|---|
| bias_start: settle_us (≤ 1000) | 107.5 | 102.5 | 101.5 | 108.5 |
| loop: gain_db (≥ 40) | 66.67 | **47.64** | 51.70 | 69.77 |
| loop: pm_deg (≥ 55) | 78.54 | 72.04 | 71.68 | 85.29 |
| dac: step_max_pct (≤ 0.3) | 0.2957 | 0.2945 | 0.2957 | 0.2945 |
| dac: span_down_pct (≥ 25) | 27.36 | 27.23 | 27.36 | 27.23 |
| dac: span_up_pct (≥ 25) | 27.15 | 27.02 | 27.15 | 27.02 |
| body: forward_mv (≤ 150), at the corner's own temperature | 112.5 | 124.2 | 120.9 | 112.1 |
| cmp: td_us (≤ 0.8) | 0.572 | 0.298 | 0.217 | **0.728** |
| cmp: stage1_gain_db (≥ 20) | 23.61 | 26.55 | 26.30 | 29.24 |
| ramp: overlap_ns (≤ 0) | 0 | 0 | 0 | 0 |

Other figures of the same runs, judged by no row here:

| figure | ss_0c_550_rclow | ff_70c_650_rchigh | ff_70c_550_rclow | ss_0c_650_rchigh |
|---|---|---|---|---|
| cmp: iq_na, ramp at 0.1–0.2 V (plan ≤ 40 nA a comparator) | 3.0 | **130.8** | **154.1** | 1.5 |
| cmp: iq_trip_na, through the crossing and after | 60.2 | 193.9 | 207.0 | 53.5 |
| cmp: offset_mv, no mismatch (row cmp_offset is σ over tt samples) | +0.44 | −0.67 | −0.65 | +0.25 |
| cmp: stage1_out_mv (S1 at balance) | 104.0 | 451.0 | 341.3 | 206.3 |
| ramp (39 nA): t_d, comparator and latch (µs) | 0.631 | 0.298 | 0.224 | 0.752 |
| ramp (39 nA): iout_margin_mv | 21.8 | 209.7 | 115.7 | 132.9 |
| ramp (39 nA): i_avg_na, two comparators, ramps and latch | 16.7 | 182.0 | 186.9 | 15.4 |
| loop: op-amp A0 (dB), RANGE 1 code 0 | 51.8 | 31.9 | 36.6 | 53.9 |
| loop: vr_error_mv | −2.82 | −0.60 | −0.95 | −2.40 |
| body: VG (V) | 0.139 | 0.585 | 0.470 | 0.252 |
| body: I_R (nA) | 15.46 | 11.51 | 15.55 | 11.44 |

The same cmp bench at the locked corners, for reference (`signoff sim benches/listed.toml cmp
--corner tt,ss_cold,ff_hot -j 1 --out build/listed/cmp_locked`, tree of d949447, 10:54 UTC, 23 s):

| corner | td_us | stage1_gain_db | iq_na | iq_trip_na | offset_mv |
|---|---|---|---|---|---|
| tt | 0.400 | 29.12 | 24.2 | 105.7 | −0.11 |
| ss_cold | 0.649 | 24.03 | 1.3 | 42.4 | +0.35 |
| ff_hot | 0.248 | 27.05 | **169.8** | 230.4 | −0.63 |

No block stops working at a crossing and no row is missed, so no crossing becomes a row of
`signoff/wento.toml`. Where the margins are thin, or a plan figure is missed:

- **Comparator delay at slow, cold transistors with slow passives and the high supply: 0.728 µs
  against 0.8 (72 ns left; 0.649 at ss_cold, 0.572 at the same transistors with fast passives and
  0.55 V).** The high MIM corner slows the bench's ramp (39 nA into a 2 pF MIM that reads more), and
  at 0.65 V the second stage and the inverter have a wider swing to cover on the same VBN current.
  With the latch the same crossing gives 0.752 µs (ramp bench). This is the corner to watch when
  the comparator is drawn and its wiring adds capacitance.
- **Comparator current at fast, hot transistors: 131 to 170 nA a comparator with its ramp below
  VREF (ff_70c_650_rchigh, ff_70c_550_rclow, ff_hot), against the plan's ≤ 40 nA** (24 nA at tt,
  1.3 to 3 nA at the ss corners). No row binds it: the power rows hold at tt alone. In the circuit
  the ramps, both comparators and the latch draw 182 to 187 nA on average at the two ff crossings
  (ramp bench), against 16 nA at the ss ones. Likely cause, from an operating point of the cmp deck
  at ff_70c_550_rclow with INP held at 0.15 V (copy of the run deck, build/listed/diag_cmp, 104 nA
  in all): the first stage does not idle there. S1 is pulled to the tail node (12 mV), so XM2 sits
  in deep triode (V_DS 1.7 mV) and XM1, its gate 150 mV under INN but with the body forward-biased
  at VREF, carries 13 nA of the 32 nA tail; the diode XM3 then holds D at 0.405 V instead of near
  VDD, so the replica XM6 and the sink XM8 conduct and the second stage draws 33 nA through XM5
  (its gate on S1, fully on) plus 25 nA in XM6–XM7; XM10 (pfet W = 0.84, L = 0.5, V_SG of 3 mV)
  leaks another 16 nA into the inverter. At the ss corners the tail is starved and the leakages are
  small, so the same idle works. Not mended here (design notes, "Comparator current at fast, hot
  corners").
- **Loop gain at fast transistors with slow passives: 47.64 dB against 40 (7.6 dB left; 51.96 dB
  at ff_hot).** The high resistor lowers I_R to 11.5 nA, so MP needs less gate drive and VG rises
  to 0.585 V, 65 mV under VDD; the op-amp's second-stage load leaves saturation and its own gain
  falls to 31.9 dB (the open item opamp_gain). Unchanged by the power-on clamp (47.64 dB before it).
- **DAC step 0.2957 % against 0.3 % at both 0.55 V crossings.** The largest step is 0 → 1 (one unit
  over the base's 336); it follows the unit count, not the process.
- The ramp bench runs at 39 nA, its default; the trimmed current at ss_0c_550_rclow is lower (fast
  passives: C about 11 % low), so its 21.8 mV of IOUT headroom bounds that corner.

## VREF sequencing, R6 (`make vref-sequencing JOBS=2`)

The whole oscillator from 0 V (`benches/vref_seq.sp`: every node at 0 V, uic; VDD, VDDD and the set
bits ramp in 100 µs; VREF through 10 kΩ, ramped in 100 µs) at the setting each corner trims to
(RANGE 0; code 31 at tt, 146 at ss_cold, the codes that the start-up bench's trim picks at 27 °C,
0.6 V), in four cases: 0 normal; 1 VREF's ramp 1 ms after VDD's; 2 VREF up by 100 µs and VDD's ramp
from 150 µs; 3 as 0, then VREF to 0.1 V for 50 µs at 2 ms (1 µs edges). The limit: CLK runs again
(at least 11 rising edges in the last 450 µs) and f there is within 1 % of case 0's. f at 1 ms and
2 ms after the event (VDD and VREF both up, or VREF back from the dip) is shown beside it, against
the same case 0 figure, as the startup row reads f at 2 ms; no limit judges those.

Commands (`make vref-sequencing JOBS=2`): `signoff sim benches/listed.toml vref_seq --corner tt --at
rng=0 --at code=31 --at case=0,1,2,3 -j 2 --out build/listed/vref_seq_tt`, the same at `--corner
ss_cold --at code=146`, then `python3 -m wento.listed_table vref_seq build/listed/vref_seq_tt
build/listed/vref_seq_ss_cold`. Tree of f3c1bf3, 2026-12-25 11:00–11:07 UTC, 450 s wall at two
jobs (a third core was still on the C4 start-up run). Table verdict: no failure.

| corner | setting | case | f (Hz) | error vs normal (%) | at 1 ms after event (%) | at 2 ms after (%) | edges after event | edges in window | status |
|---|---|---|---|---|---|---|---|---|---|
| tt | RANGE 0, code 31 | 0 normal | 32788.1 | +0.000 | -0.506 | -0.159 | 203 | 15 | pass |
| tt | RANGE 0, code 31 | 1 VREF 1 ms late | 32785.4 | -0.008 | -0.338 | -0.071 | 104 | 15 | pass |
| tt | RANGE 0, code 31 | 2 VREF before VDD | 32790.9 | +0.009 | -0.516 | -0.160 | 203 | 14 | pass |
| tt | RANGE 0, code 31 | 3 VREF dip to 0.1 V, 50 us | 32796.6 | +0.026 | -0.017 | +0.026 | 80 | 15 | pass |
| ss_cold | RANGE 0, code 146 | 0 normal | 32012.3 | +0.000 | +0.200 | +0.093 | 134 | 14 | pass |
| ss_cold | RANGE 0, code 146 | 1 VREF 1 ms late | 32100.4 | +0.275 | -0.539 | +0.642 | 97 | 15 | pass |
| ss_cold | RANGE 0, code 146 | 2 VREF before VDD | 32012.9 | +0.002 | +0.222 | +0.139 | 130 | 15 | pass |
| ss_cold | RANGE 0, code 146 | 3 VREF dip to 0.1 V, 50 us | 32027.5 | +0.047 | +0.082 | +0.047 | 78 | 14 | pass |

CLK runs again and returns within 1 % in every case, at both corners: the largest end-window
error is +0.275 % (ss_cold, VREF late), the dip is back within 0.1 % of the normal start by 1 ms at both corners,
and VREF before VDD is indistinguishable from the normal start. The end-window figures are the
same as those of a first run of the deck without the 1 ms and 2 ms figures (tree of 1c788d9,
10:37–10:43 UTC, 402 s wall at three jobs).

**VREF 1 ms late at ss_cold overshoots past 1 % before it settles.** The end window (3.0 ms after
VREF is up) reads +0.275 %, within the limit, but f does not approach from below as it does in the
normal start. f over 10 periods from each time after the event, against case 0's end window
(32012.3 Hz), from copies of the two ss_cold run decks that save VGB and VR (build/listed/diag_vref,
a raw file read by a short script, not committed; 10:50–10:57 UTC, one core):

| after the event | 0.2 ms | 0.6 ms | 1.0 ms | 1.4 ms | 1.6 ms | 2.0 ms | 2.4 ms | 3.0 ms |
|---|---|---|---|---|---|---|---|---|
| case 1, VREF late: f error | −28.5 % | −8.3 % | −0.68 % | **+1.08 %** | **+1.07 %** | +0.66 % | +0.43 % | +0.16 % |
| case 1: VGB (mV) | 145 | 223 | 225 | 207 | 196 | 173 | 149 | 115 |
| case 0, normal: f error | −2.1 % | +0.04 % | +0.13 % | +0.11 % | +0.05 % | +0.07 % | +0.00 % | −0.01 % |
| case 0: VGB (mV) | 45 | 123 | 102 | 81 | 72 | 56 | 43 | 31 |

(VGB is the op-amp's pair gate line, whose settled value at ss_cold is about 23 mV.) Likely cause:
the op-amp's power-on clamp is set off by VDD's ramp alone. With VREF 1 ms late the clamp has
released long before VREF comes up; VREF then lifts VRP and, through the replica diode, VGB to
about 228 mV, and VGB comes back down only through the replica's ~0.26 nA feed, about 55 mV/ms: the
slow tail of the earlier start-up failure (design notes, "Start-up at ss_cold after the op-amp's
pair grew") returns, with f high while VGB is high. The R6 limit is met; a start-up judged as the
startup row judges it (f at 2 ms) reads +0.64 % here (the table's 2 ms column; the hand-read
series above starts its windows a few µs apart and reads within 0.14 % of the deck where f moves
fast), against +0.09 % for the normal start of the same deck. A clamp that also follows VREF's arrival (or the VRP line) would cover it.

## Resistor TC restored, C4 (`make tc-restored`)

Commands (one `signoff sim` a bench, each beside its `_tc` copy, whose every res_xhigh_po points at
the copy of the kit's resistor with its stated tc1, tc2 restored, `wento/bench_tc.py`):

    make tc-restored TC_RUNS=startup JOBS=3
      signoff sim benches/listed.toml startup startup_tc --corner ss_cold,ff_hot --at vdd=0.55 -j 3 --out build/listed/tc_startup
    make tc-restored TC_RUNS="loop body bias_start" JOBS=3
      signoff sim benches/listed.toml loop loop_tc --corner ss_cold,ff_hot -j 3 --out build/listed/tc_loop
      signoff sim benches/listed.toml body body_tc --corner tt,ss_cold,ff_hot --at temp=70 --at vdd=0.55,0.65 -j 3 --out build/listed/tc_body
      signoff sim benches/listed.toml bias_start bias_start_tc --corner ss_cold,ff_hot --at vdd=0.55,0.65 -j 3 --out build/listed/tc_bias_start
    each followed by python3 -m wento.listed_table tc OUT ...

Tree of 1c788d9 (circuits of main 5f0c56d), 2026-12-25: startup 10:43–11:01 UTC, 1078 s wall (the
ff_hot start-up transients set it); the other three 11:01, 12 s. The restored TC is on 4
res_xhigh_po instances in the start-up runs (bias, op-amp nulling resistor, RS, R) and on 6 in the
loop and body decks. Each start-up run trims first (27 °C, 0.6 V, as the row does), so the restored
copy trims to its own code: 146 → 144 at ss_cold, 71 → 69 at ff_hot (RANGE 1). The CI figure column
is the same bench without the TC, run here; the startup figures equal the locked row's (0.134 % at
ss_cold, 0.224 % at ff_hot).

| row | run | limit | CI figure (no TC) | TC restored | change | a third of the margin | moves > a third? |
|---|---|---|---|---|---|---|---|
| startup | ss_cold, 0.55 V | ≤ 1 % | 0.134 | 0.106 | −0.028 | 0.289 | no |
| startup | ff_hot, 0.55 V | ≤ 1 % | 0.224 | 0.129 | −0.095 | 0.259 | no |
| loop_gain | ss_cold (0 °C) | ≥ 40 dB | 67.96 | 68.24 | +0.28 | 9.32 | no |
| loop_gain | ff_hot (70 °C) | ≥ 40 dB | 51.96 | 53.25 | +1.29 | 3.99 | no |
| loop_phase_margin | ss_cold | ≥ 55° | 87.01 | 87.02 | +0.01 | 10.67 | no |
| loop_phase_margin | ff_hot | ≥ 55° | 67.17 | 67.60 | +0.42 | 4.06 | no |
| body_forward_bias | tt, 70 °C, 0.55 V | ≤ 150 mV | 110.6 | 110.6 | +0.02 | 13.15 | no |
| body_forward_bias | tt, 70 °C, 0.65 V | ≤ 150 mV | 113.9 | 114.0 | +0.04 | 12.03 | no |
| body_forward_bias | ss_cold, 70 °C, 0.55 V | ≤ 150 mV | 98.91 | 98.95 | +0.04 | 17.03 | no |
| body_forward_bias | ss_cold, 70 °C, 0.65 V | ≤ 150 mV | 102.1 | 102.2 | +0.06 | 15.96 | no |
| body_forward_bias | ff_hot, 70 °C, 0.55 V | ≤ 150 mV | 120.9 | 120.9 | +0.08 | 9.71 | no |
| body_forward_bias | ff_hot, 70 °C, 0.65 V | ≤ 150 mV | 124.6 | 124.7 | +0.10 | 8.47 | no |
| bias_startup | ss_cold, 0.55 V | ≤ 1000 µs | 114.5 | 116.5 | +2.0 | 295.2 | no |
| bias_startup | ss_cold, 0.65 V | ≤ 1000 µs | 108.5 | 109.5 | +1.0 | 297.2 | no |
| bias_startup | ff_hot, 0.55 V | ≤ 1000 µs | 101.5 | 100.7 | −0.8 | 299.5 | no |
| bias_startup | ff_hot, 0.65 V | ≤ 1000 µs | 101.5 | 101.5 | 0 | 299.5 | no |

No row moves by more than a third of its margin; the largest share is loop_gain at ff_hot, +1.29
dB against 3.99. So every CI deck keeps the kit's resistor without its TC for these rows. Against
the same runs before the op-amp's clamp and the bias_start deck's present loads, the figures
without the TC moved by at most 0.16 mV (body) and 1 µs (bias_start). With the TC restored,
f_final at ff_hot reads 36.7 kHz against 33.3 kHz: the drift of the open item drift, which the
startup row's error (f at 2 ms against the same part's own final f) does not see. The startup row
at tt is not in the C4 run (27 °C, where the TC does nothing); its locked figure is 0.115 %.

## The listed benches

### vref_seq (`benches/vref_seq.sp`)

Every node starts at 0 V (uic, no .ic); VDD, VDDD and the set bits ramp from 0 in 100 us at tvdd; VREF (through 10 kohm) ramps from 0 in 100 us at tvref.

- case 0  normal: VDD and VREF together at t = 0
- case 1  VREF late: VREF's ramp starts 1 ms after VDD's
- case 2  VREF first: VREF up by 100 us, VDD's ramp starts at 150 us
- case 3  dip: as case 0, then VREF falls to 0.1 V for 50 us at 2 ms (1 us edges)

Prints f_hz (mean over 10 whole periods in the last 450 us, rising crossings of CLK at VDD/2, interpolated), edges_after (rising CLK edges after the event ends: VDD and VREF both up, or VREF back from the dip, at tev_us), edges_end (rising edges in the measuring window), f_ev1_hz and f_ev2_hz (10 whole periods from 1 ms and 2 ms after the event, as the startup row reads f at 2 ms; 0 when CLK gives fewer than 11 edges there), and the setting. A case whose CLK gives fewer than 11 rising edges in the window prints f_hz = 0. The error against case 0 is taken by wento/listed_table.py.

### loop_start (`benches/loop_start.sp`)

Copy A: bias, op-amp, the whole DAC, RS and R as at the top, with VDD, VREF and the set bits ramped 0 -> final in 100 us and every node at 0 V (the operating point at t = 0 has the supply at 0; no .ic). Copy B: the same on steady supplies, started from its own operating point, the running state. IOUT is held at mid-ramp (0.15 V) in both; RANGE 0, code 32 (the setting tt trims to). No ramp, comparator or latch: what the loop alone adds to start-up. Prints the DAC current's error err_Nms_pct = (I_A/I_B - 1) x 100 averaged over 200 us windows at 1, 1.5, 2, 2.5 and 3 ms; at 2 ms also VR_A - VR_B and the op-amp's pair gate line VGB_A - VGB_B (mV); and copy B's current, VGB and VR at the end, to check its operating point. Window means are time-weighted (trapezoids); an empty window prints its figure as 1e9.
