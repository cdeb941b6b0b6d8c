# Wento: a 32.768 kHz RC relaxation oscillator for SKY130

Wento is a hard macro that lets a wearable patch drop its watch crystal: a 32.768 kHz RC
relaxation oscillator in SKY130 running from 0.55 to 0.65 V over 0 to 70 °C at under 400 nW. Each
part is trimmed once on the production tester (a range bit and an 8-bit code); the patch's radio crystal
recalibrates the sleep count at each wake. A body-driven op-amp forces the 0.3 V reference across
one res_xhigh_po timing resistor; a current DAC copies that current into two 2 pF MIM capacitors
that charge in turn; two subthreshold comparators and a NOR latch hand the charge over. f ≈
k(code)/(2RC), and the reference cancels out. Specification: the customer's, with its locked limits
in `signoff/wento.limits.toml`.

## Block diagram

```
              VREF (0.3 V, through the patch's 10 kohm)
                |
   VR ──►(+) wento_opamp (−)◄── VREF         VR up → VG up → MP conducts less → VR down (R1)
              (body-driven pfet_01v8_lvt pair, two-stage Miller)
                └─► VG ─► MP (pass) ─► VRP ─RS─► VR ─R (res_xhigh_po)─► VSS     I_R = VREF/R
                     └─► wento_dac: base + 8-bit binary units ◄── T0..T7 (1.8 V gates)
                         MP = 121 units, + 60 on RANGE ◄── RANGE (1.8 V gate; 0 = segment off)
                                └─► IOUT ─► wento_ramp: steer A | steer B ─► CA | CB (2 pF MIM)
   CA ─► wento_cmp A (+), VREF (−) ─► CMPA ┐
   CB ─► wento_cmp B (+), VREF (−) ─► CMPB ┴► wento_latch (NOR, A dominant, non-overlapping
                                               steer/discharge drives) ─► CLK (0/VDD)
   wento_bias (weak-inversion beta multiplier with start-up) ─► VBP to the op-amp, VBN to op-amp and comparators
```

Ports of the macro (`wento_osc`):

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 0.55 to 0.65 V |
| VREF | in | the patch's 0.3 V reference (through its 10 kΩ) |
| T0..T7 | in | trim code, 0 or VDDD, from the trim register |
| RANGE | in | range bit, 0 or VDDD, stored with the code: at VDDD it adds the DAC's range segment (60 of MP's 181 units), lowering f by about 1.49×; VDDD off reads as RANGE 0, code 0 |
| CLK | out | 32.768 kHz, 0 to VDD, to the sleep counter on VDD |
| VDDD | supply | the trim register's 1.6 to 1.95 V domain (gates of the bit and range switches) |

One file a block in `circuits/` (hand-written SPICE subcircuits, reasons for sizes beside the
devices); the top `circuits/wento_osc.spice` wires them (nets: `docs/blocks.md`).

## Results

Every figure below comes from one run, "CI": `bash .ci/run` on a clean clone of commit 1a3e458
with an empty HOME, 2026-12-25 07:21-07:27 UTC on 8 cores (5 min 55 s in all: pytest 77 passed,
`signoff run signoff/wento.toml` 336 s, verdict SIGNOFF OPEN, the planted fault caught). The same
CI on commit c5acb7a (07:31-07:37 UTC, 6 min, sign-off 346 s, SIGNOFF OPEN) gave the same figures
but power, 123.457 against 123.465 nW. All are
from the schematic with estimated wire loads; no block is drawn yet. Rows marked "own" are the
project's (not in the locked file). One whole-circuit trim measurement takes 8 to 13 s on one
core at tt (five such runs make a trim; R12's budget is 40 s a measurement; the trim bench's log
in that run).

| row | figure | limit | value | from | corner | status (run: CI) |
|---|---|---|---|---|---|---|
| trim_typical | trim.error_pct | ≤ 0.5 % | 0.098 % (code 115) | schematic | tt, 0.6 V, 27 °C | met |
| trim_every_corner | trim.error_pct | ≤ 0.5 % | 0.201 % worst (tt sample 8); ss code 255, ff code 0 | schematic | tt, ss_cold, ff_hot at 0.6 V 27 °C; 10 tt mismatch samples | met |
| trim_span_down | trim.span_down_pct | ≥ 25 % | 26.74 % worst | schematic | ss_cold (27 °C, 0.6 V) | met |
| trim_span_up | trim.span_up_pct | ≥ 25 % | 26.20 % worst | schematic | ss_cold (27 °C, 0.6 V) | met |
| dac_step | dac.step_max_pct | ≤ 0.3 % | 0.541 % worst (0.344 to 0.541 %; 0.295 % without mismatch) | schematic | 10 tt mismatch samples | unmet, pending (out of reach by analysis, R5) |
| loop_phase_margin | loop.pm_deg | ≥ 55° | 75.6° worst | schematic | ff_hot | met |
| loop_gain | loop.gain_db | ≥ 40 dB | 54.3 dB worst | schematic | ff_hot | met |
| body_forward_bias | body.forward_mv | ≤ 150 mV | 124.6 mV worst | schematic | ff_hot, 70 °C, 0.65 V | met |
| drift | drift.drift_pct | ≤ 7 % | 14.14 % worst (12.5 to 14.1 %) | schematic, resistor TC restored | ss_cold | unmet, pending (out of reach by analysis, R14) |
| drift_stretch | drift.drift_pct | ≤ 4 % (stretch) | 14.14 % | schematic | ss_cold | missed (stretch, gates nothing) |
| power | power.power_nw | ≤ 400 nW | 123.5 nW at code 255 | schematic | tt, 0.6 V, 27 °C | met |
| power_stretch | power.power_nw | ≤ 200 nW (stretch) | 123.5 nW | schematic | tt | met |
| startup | startup.error_pct | ≤ 1 % | 0.011 % worst | schematic | ff_hot, 0.55 V | met |
| bias_startup | bias_start.settle_us | ≤ 1000 µs | 113.5 µs worst | schematic | ss_cold, 0.55 V | met |
| model_agreement | model.error_pct | ≤ 0.5 % | — | model | — | not built, pending |
| logic_bench, logic_reset | logic.* | 0 | — | RTL | — | not built, pending |
| flow_route, flow_*_slow/fast | flow.* | 0 / ≥ 0 ns | — | flow | — | not built, pending |
| dac_span_down_dc (own) | dac.span_down_pct | ≥ 25 % | 27.34 % worst | schematic | ss_cold | met |
| dac_span_up_dc (own) | dac.span_up_pct | ≥ 25 % | 27.13 % worst | schematic | ss_cold | met |
| handover_overlap (own, S2) | ramp.overlap_ns | ≤ 0 ns | 0 ns | schematic | tt, ss_cold, ff_hot | met |
| cmp_delay (own, R11) | cmp.td_us | ≤ 0.8 µs | 0.66 µs worst (0.47 at tt, 0.35 at ff_hot) | schematic | ss_cold | met |

## On a fresh machine

    make run      # trims the whole circuit at the typical corner; prints code and f_hz
    make test     # the Python tests of the measurement and trim code

Both build `build/venv` first (the system Python with numpy, scipy and pytest from PyPI). CI runs
`bash .ci/run`: it installs what it uses, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`): it runs the benches
of `signoff/wento.toml` at the locked corners (tt; ss, 0.55 V, 0 °C; ff, 0.65 V, 70 °C) and
mismatch samples, and holds each figure to the specification. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure stands on `signoff/pending` with its figure and
reason; the project is not signed off while it does.

| make target | what it runs |
|---|---|
| `make signoff` | `signoff run` on every configuration in `signoff/` (several minutes; run it in the background) |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner, no mismatch samples, while designing |
| `make run` | the trim bench at tt |
| `make test` | pytest |

## Layout of the repository

| path | what |
|---|---|
| `circuits/` | the blocks (hand-written ngspice subcircuits) and the top |
| `benches/` | plain ngspice decks, one a row or design check |
| `layout/` | the drawn DAC array (Magic Tcl from the kit's generators), the merge of its extraction, its PNG |
| `wento/` | Python: `measure.py` (interpolated crossings, mean period, settling check), `trim.py` (the trim procedure), `spice.py` and `bench_*.py` (command benches of the sign-off), `restore_tc.py` (the resistor's stated TC, R14) |
| `tests/` | pytest, inputs it writes in `tests/cases/`; `tests/faults/` planted faults (patches) |
| `signoff/` | sign-off configuration, the locked limits (equal copies of the lock), `pending` |
| `docs/` | `review.md` (findings and the tests that guard them), `design-notes.md` (failures met), `blocks.md` |
| `doc/design_review.rst` | cases of the second review of the plan |
