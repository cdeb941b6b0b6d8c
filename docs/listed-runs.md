# Listed runs outside CI

The runs that the specification and the plan (architecture.md, "Listed runs outside CI"; review
findings R6 and C4) ask for once, outside CI, with every figure and every failure. Each is a make
target over `benches/listed.toml`, which holds the three locked corners, four crossing corners and
the benches; it holds no rows, so CI never runs it. Each target ends in one table of figures
against the project's limits (`wento/listed_table.py`, written to `build/listed/MODE.md`) that
lists every failure.

| target | what | status |
|---|---|---|
| `make crossings` | each block's shortest bench at the four crossing corners | run; cmp and ramp carry the comparator that is being replaced and are to be rerun |
| `make tc-restored` | rows at 0 or 70 °C beside the same with the resistor's TC restored (C4) | run for loop, body, bias_start; startup to be run |
| `make vref-sequencing` | whole circuit powered up with VREF late, early or dipping (R6), tt and ss_cold | deck checked at tt (two of four cases); not run as a target |
| `signoff sim benches/listed.toml loop_start` | the V-to-I loop alone started from 0 V against a steady copy | run at tt, ss_cold, ff_hot, 0.55 V (diagnosis of the start-up failure below) |

The comparator (circuits/wento_cmp.spice) is being redesigned. Every bench that holds it (cmp, ramp,
startup, vref_seq) was run on the present one and is to be rerun on the new one; the rest (bias,
op-amp, DAC, resistors) does not depend on it.

All runs: 2026-12-25, on this machine, three cores (`JOBS=3`, one ngspice thread a run), on the
circuits and benches of commit 31a4b30 (circuits as on main e9593c7; the crossings ran on 30dd476,
whose tree differs from 31a4b30 in the Makefile's tc-restored target alone). Schematics with the
kit's models from `$PDK_ROOT/sky130A/libs.tech/combined`; no mismatch samples.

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
Commit 30dd476, 2026-12-25 09:41 UTC, 2 min 18 s wall (314 s CPU). Table verdict: no failure.

| bench: figure (limit) | ss_0c_550_rclow | ff_70c_650_rchigh | ff_70c_550_rclow | ss_0c_650_rchigh |
|---|---|---|---|---|
| bias_start: settle_us (≤ 1000) | 105.5 | 102.5 | 101.5 | 108.5 |
| loop: gain_db (≥ 40) | 66.67 | **47.64** | 51.70 | 69.77 |
| loop: pm_deg (≥ 55) | 78.54 | 72.02 | 71.67 | 85.29 |
| dac: step_max_pct (≤ 0.3) | 0.2957 | 0.2945 | 0.2957 | 0.2945 |
| dac: span_down_pct (≥ 25) | 27.36 | 27.23 | 27.36 | 27.23 |
| dac: span_up_pct (≥ 25) | 27.15 | 27.02 | 27.15 | 27.02 |
| body: forward_mv (≤ 150), at the corner's own temperature | 112.6 | 124.4 | 121.0 | 112.1 |
| cmp: td_us (≤ 0.8), present comparator | 0.539 | 0.418 | 0.290 | 0.610 |
| ramp: overlap_ns (≤ 0), present comparator | 0 | 0 | 0 | 0 |

Other figures of the same runs, judged by no row here:

| figure | ss_0c_550_rclow | ff_70c_650_rchigh | ff_70c_550_rclow | ss_0c_650_rchigh |
|---|---|---|---|---|
| loop: op-amp A0 (dB), code 0 | 51.8 | 31.9 | 36.6 | 53.9 |
| loop: vr_error_mv | −2.82 | −0.60 | −0.95 | −2.40 |
| body: VG (V) | 0.139 | 0.586 | 0.470 | 0.252 |
| body: I_R (nA) | 15.46 | 11.51 | 15.55 | 11.44 |
| bias_start: start-up branch at the end (nA) | 0.0008 | 0.041 | 0.011 | 0.0010 |
| dac: range ratio | 1.491 | 1.487 | 1.491 | 1.489 |
| ramp (39 nA): iout_margin_mv, present comparator | 21.9 | 207.9 | 114.4 | 133.3 |
| ramp (39 nA): t_d (µs), present comparator | 0.593 | 0.432 | 0.299 | 0.629 |
| cmp: quiescent current (nA, budget ≤ 40), present comparator | 19.3 | 47.6 | **53.7** | 18.8 |

No block stops working at a crossing and no row is missed, so no crossing becomes a row of
`signoff/wento.toml`. Where the margins are thin:

- **Loop gain at fast transistors with slow passives: 47.64 dB against 40 (7.6 dB left; 51.96 dB
  at ff_hot).** The high resistor lowers I_R to 11.5 nA, so MP needs less gate drive and VG rises
  to 0.586 V, 64 mV under VDD; the second stage's current-source load leaves saturation and the
  op-amp's own gain falls to 31.9 dB (the open item opamp_gain). RANGE 1 is the worst setting
  there (181 MP units, less current a unit, VG higher still).
- **DAC step 0.2957 % against 0.3 % at both 0.55 V crossings.** The largest step is 0 → 1
  (one unit over the base's 336, 1/338 with output conductance); it follows the unit count, not
  the process (ss and ff read the same to four digits; the currents differ by 3–4 %).
- **Comparator current at ff_70c_550_rclow: 53.7 nA against the plan's ≤ 40 nA a comparator**
  (47.6 nA at ff_70c_650_rchigh; no row binds it). Present comparator; to be judged on the new one.
- The ramp bench runs at 39 nA, its default; the trimmed current at ss_0c_550_rclow is lower
  (fast passives: C about 11 % low), so its 21.9 mV of IOUT headroom bounds that corner.

To rerun on the new comparator: `make crossings` (whole; or `signoff sim benches/listed.toml cmp
ramp --corner ... `), about 1.5 min of the 2.3.

## Resistor TC restored, C4 (`make tc-restored TC_RUNS="loop body bias_start" JOBS=3`)

Commands (one `signoff sim` a bench, each beside its `_tc` copy, whose every res_xhigh_po points at
the copy of the kit's resistor with its stated tc1, tc2 restored, `wento/bench_tc.py`):

    signoff sim benches/listed.toml loop loop_tc --corner ss_cold,ff_hot -j 3 --out build/listed/tc_loop
    signoff sim benches/listed.toml body body_tc --corner tt,ss_cold,ff_hot --at temp=70 --at vdd=0.55,0.65 -j 3 --out build/listed/tc_body
    signoff sim benches/listed.toml bias_start bias_start_tc --corner ss_cold,ff_hot --at vdd=0.55,0.65 -j 3 --out build/listed/tc_bias_start
    python3 -m wento.listed_table tc build/listed/tc_loop build/listed/tc_body build/listed/tc_bias_start

Tree of 31a4b30, 2026-12-25 09:44 UTC, 10 s wall. Restored on 6 instances in the loop and body
decks (bias, op-amp nulling resistor, and RS and R twice: the top's and the deck's own), on 1 in
bias_start (the bias resistor). The restored TC moves I_R as the kit's card says: +11.0 % at
70 °C (body, ff_hot, 0.55 V: 15.55 → 17.26 nA) and −6.2 % at 0 °C (loop, ss_cold, code 255:
57.59 → 54.00 nA of I_dac).

| row | run | limit | CI figure (no TC) | TC restored | change | a third of the margin | |
|---|---|---|---|---|---|---|---|
| loop_gain | ss_cold (0 °C) | ≥ 40 dB | 67.96 | 68.24 | +0.28 | 9.32 | pass |
| loop_gain | ff_hot (70 °C) | ≥ 40 dB | 51.96 | 53.25 | +1.29 | 3.99 | pass |
| loop_phase_margin | ss_cold | ≥ 55° | 87.01 | 87.02 | +0.01 | 10.67 | pass |
| loop_phase_margin | ff_hot | ≥ 55° | 67.16 | 67.59 | +0.43 | 4.05 | pass |
| body_forward_bias | tt, 70 °C, 0.55 V | ≤ 150 mV | 110.70 | 110.71 | +0.01 | 13.10 | pass |
| body_forward_bias | tt, 70 °C, 0.65 V | ≤ 150 mV | 114.06 | 114.08 | +0.02 | 11.98 | pass |
| body_forward_bias | ss_cold, 70 °C, 0.55 V | ≤ 150 mV | 99.05 | 99.08 | +0.03 | 16.98 | pass |
| body_forward_bias | ss_cold, 70 °C, 0.65 V | ≤ 150 mV | 102.25 | 102.30 | +0.05 | 15.92 | pass |
| body_forward_bias | ff_hot, 70 °C, 0.55 V | ≤ 150 mV | 121.00 | 121.07 | +0.07 | 9.67 | pass |
| body_forward_bias | ff_hot, 70 °C, 0.65 V | ≤ 150 mV | 124.73 | 124.82 | +0.09 | 8.42 | pass |
| bias_startup | ss_cold, 0.55 V | ≤ 1000 µs | 113.5 | 114.5 | +1.0 | 295.5 | pass |
| bias_startup | ss_cold, 0.65 V | ≤ 1000 µs | 108.5 | 109.5 | +1.0 | 297.2 | pass |
| bias_startup | ff_hot, 0.55 V | ≤ 1000 µs | 101.5 | 101.5 | 0 | 299.5 | pass |
| bias_startup | ff_hot, 0.65 V | ≤ 1000 µs | 101.5 | 101.5 | 0 | 299.5 | pass |

No row moves by more than a third of its margin; the largest share is loop_gain at ff_hot, +1.29 dB
against 3.99 dB (a third of that third). So loop, body and bias_start keep their CI decks without
the TC. The startup row (C4's fourth) is not judged yet: `startup_tc` ran once at tt, 0.6 V, as a
check of the command (below).

## Start-up, and the loop alone from 0 V

The startup bench holds the comparator, so its rows are for the rerun. It ran here to check the
command bench and, at 0.55 V, the row's condition:

| run (command, `--out` under build/listed) | corner, VDD | setting | error_pct (≤ 1) | f(2 ms) | f_final | wall |
|---|---|---|---|---|---|---|
| `signoff sim benches/listed.toml startup --corner tt` (p1_startup_tt) | tt, 0.60 V | RANGE 0, 32 | 0.467 | 32614.1 | 32767.2 | 274 s |
| `... startup_tc --corner tt` (p1_startup_tc_tt), TC restored | tt, 0.60 V | RANGE 0, 30 | 0.457 | 32606.1 | 32755.8 | 264 s |
| `... startup --corner tt --at vdd=0.55` (p1_startup_tt055) | tt, 0.55 V | RANGE 0, 32 | 0.346 | 32784 | 32897 | 232 s |
| `... startup --corner ss_cold,ff_hot --at vdd=0.55 -j 2` (p1_startup_corners) | ss_cold, 0.55 V | RANGE 0, 147 | **1.167 FAIL** | 32371 | 31997.6 | 648 s for both |
| same | ff_hot, 0.55 V | RANGE 1, 74 | 0.307 | 33341.4 | 33444.1 | (its start-up transient alone 504 s) |

(Tree of 31a4b30, 2026-12-25 09:44–10:10 UTC, present comparator. With the TC restored the trim at
27 °C picks code 30, not 32: the restored copy reads 0.5 % less at 27 °C than the kit's body,
which keeps its 25 °C value.)

**Failure: startup at ss_cold, 0.55 V, 1.167 % against 1 % (0.17 points over).** f is 1.17 % high
at 2 ms and still settling: +4.35 % at 1.0 ms, +2.67 % at 1.5 ms, +0.58 % at 2.5 ms, +0.27 % at
3.3 ms (means of 10 periods of the same run). At tt the same slow tail reads −0.47 % at 2 ms
(0.6 V), against 0.011 % worst in the CI run on 1a3e458. The cause lies outside the comparator:
the loop alone shows it.

`signoff sim benches/listed.toml loop_start --corner tt,ss_cold,ff_hot --at vdd=0.55 -j 1 --out
build/listed/loop_start` (deck as committed in 1411928, 2026-12-25 10:05 UTC, 25 s):
bias, op-amp, the whole DAC, RS and R, IOUT held at 0.15 V, code 32, from 0 V against a steady
copy. The DAC current's error (I_A/I_B − 1, 200 µs means):

| corner, 0.55 V | 1 ms | 1.5 ms | 2 ms | 2.5 ms | 3 ms | VR − VR_steady at 2 ms | VGB − VGB_steady at 2 ms | VGB steady |
|---|---|---|---|---|---|---|---|---|
| tt | +4.19 % | −0.43 % | −0.40 % | −0.25 % | −0.12 % | +0.32 mV | +42.8 mV | 144.1 mV |
| ss_cold | +4.53 % | +3.42 % | **+1.60 %** | +0.75 % | +0.41 % | +5.28 mV | +170.3 mV | 23.3 mV |
| ff_hot | +91.9 % | −0.85 % | −0.36 % | −0.07 % | −0.01 % | −0.01 mV | +14.1 mV | 302.9 mV |

The bias lines settle within 0.02 mV by 1 ms (probed in a copy of the tt start-up deck); the loop's
own poles (unity gain at 1.6–8 kHz) would settle in tens of µs. What is slow is the op-amp's pair
gate line VGB: it starts high and is pulled down only by the replica's sink XMRS (about 0.26 nA at
tt) against the gates of the two 643 µm² pair devices (a few pF), about 80 mV/ms at tt. At ss_cold
its steady value is 23 mV, where XMRS runs in triode and sinks less still, so it is still 170 mV
off at 2 ms. While VGB settles, the pair's source and the op-amp's offset move (VR 5.3 mV, 1.8 %,
high at 2 ms at ss_cold), and the replica's share of MP's current is short (XMR takes its current
from VRP, which MP feeds and the DAC mirrors but R does not carry). The ss_cold whole-circuit error
(+1.17 % in f) follows the loop-alone error (+1.60 % in I_dac; t_d takes part of each half period).

Two diagnostic runs of the same deck on copies of the cells (build/listed/diag, not committed; the
same command with a configuration whose `schematic` points at the copies, tt, ss_cold, ff_hot,
0.55 V, 2026-12-25 10:12 UTC):

| op-amp in the copy | DAC current error at 2 ms: tt | ss_cold | ff_hot | VGB − VGB_steady at 2 ms, ss_cold |
|---|---|---|---|---|
| present (pair W = 32.8, L = 19.6, 643 µm²) | −0.40 % | +1.60 % | −0.36 % | +170.3 mV |
| present, the pair alone back to W = 13.4, L = 8 (107 µm²) | +0.00001 % | +0.0004 % | −0.0005 % | +0.002 mV |
| as on 1a3e458 (107 µm² pair, smaller load and Cc) | −0.0000004 % | +0.000005 % | −0.00009 % | +0.0002 mV |

So the pair's gate area on VGB, grown from 107 to 643 µm² for the op-amp's offset in 6a1947b
(design notes, "Op-amp offset sigma"), after the CI run on 1a3e458 that read 0.011 %, is what
slows start-up. Not mended here: it trades against the opamp_offset row (σ 2.69 mV against 3 mV
with the large pair). Ways open to the op-amp's owner: a larger replica feed (XMRS, with the
replica XMR widened in step so that VGB keeps its value) or a pre-charge of VGB toward its running
value at power-up. `loop_start` reproduces the case in 9 s a corner.

## VREF sequencing, R6 (`make vref-sequencing`)

Not run as a target: it holds the comparator. The deck was checked at tt with two of its four
cases: `signoff sim benches/listed.toml vref_seq --corner tt --at rng=0 --at code=32 --at case=0,3
-j 2 --out build/listed/p1_vref_seq_tt` (tree of 31a4b30, 2026-12-25 09:44 UTC, 142 s wall):

| case | f (Hz), 4.05–4.5 ms | against case 0 | rising CLK edges after the event | in the window |
|---|---|---|---|---|
| 0 normal | 32777.4 | — | 219 (after 100 µs) | 15 |
| 3 VREF to 0.1 V for 50 µs at 2 ms | 32775.5 | −0.006 % | 80 (after 2052 µs) | 15 |

Cases 1 (VREF 1 ms late) and 2 (VREF before VDD), and all four at ss_cold (code 147), are for the
rerun. The codes in the Makefile (TT_CODE = 32, SS_CODE = 147, RANGE 0) are what the start-up
bench's trim picked at tt and ss_cold above.

## Not run, for the rerun on the new comparator

- `make crossings` (cmp and ramp rows; the others need not change).
- `make vref-sequencing`: eight runs of about 2.5–4 min, about 10–12 min on three cores.
- `make tc-restored TC_RUNS=startup`: startup and startup_tc at ss_cold and ff_hot, 0.55 V, about
  12 min on three cores (the ff_hot start-up transient alone took 504 s here); the startup row's C4 judgement (its figure moves with the TC at 0 and
  70 °C only through I_R and the bias).
- The startup failure at ss_cold above stays with the op-amp whatever the comparator; expect it in
  the rerun until the pair gate line is mended.
