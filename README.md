# Wento: a 32.768 kHz RC relaxation oscillator for SKY130

Wento is a hard macro that lets a wearable patch drop its watch crystal: a 32.768 kHz RC
relaxation oscillator in SKY130 running from 0.55 to 0.65 V over 0 to 70 °C at under 400 nW. Each
part is trimmed once on the production tester (a range bit and an 8-bit code); the patch's radio crystal
recalibrates the sleep count at each wake. A body-driven op-amp forces the 0.3 V reference across
one res_xhigh_po timing resistor; a current DAC copies that current into two 2 pF MIM capacitors
that charge in turn; two subthreshold comparators and a NOR latch hand the charge over. f ≈
k(code)/(2RC), and the reference cancels out. The setting sits in a 9-bit SPI register on the
always-on 1.8 V rail (`rtl/wento_trim.sv`), and a real-number SystemVerilog model
(`model/wento_osc_model.sv`) stands for the circuit in system simulation. Specification: the
customer's, with its locked limits in `signoff/wento.limits.toml`. Datasheet: `docs/datasheet.md`.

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

   SCK, SDI, CS_N, RST_N ─► wento_trim (SPI mode 0, 9 bits, double-buffered, on VDDD) ─► RANGE, T7..T0
```

The analog core and the trim register are two cells today; the macro's top cell that joins them
(RANGE and T0..T7 then become internal nets) is the next stage. Ports of the analog core
(`wento_osc`, `circuits/wento_osc.spice`):

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 0.55 to 0.65 V |
| VREF | in | the patch's 0.3 V reference (through its 10 kΩ) |
| T0..T7 | in | trim code, 0 or VDDD, from the trim register |
| RANGE | in | range bit, 0 or VDDD, stored with the code: at VDDD it adds the DAC's range segment (60 of MP's 181 units), which divides the DAC current by 1.49 to 1.50 and the frequency by 1.476 to 1.485 (by corner and code; figures below); VDDD off reads as RANGE 0, code 0 |
| CLK | out | 32.768 kHz, 0 to VDD, to the sleep counter on VDD |
| VDDD | supply | the trim register's 1.6 to 1.95 V rail (gates of the bit and range switches) |

Ports of the trim register (`wento_trim`, `rtl/wento_trim.sv`, on VDDD):

| port | direction | meaning |
|---|---|---|
| RST_N | in | asynchronous reset, active low: RANGE 0, code 128 |
| SCK, SDI, CS_N | in | SPI mode 0 write port: one 9-bit frame, RANGE then TRIM[7] to TRIM[0], loaded whole on CS_N's rising edge |
| RANGE, TRIM[7:0] | out | to the core's RANGE and T7..T0 |

One file a block in `circuits/` (hand-written SPICE subcircuits, reasons for sizes beside the
devices); the top `circuits/wento_osc.spice` wires them (nets: `docs/blocks.md`).

## Results

Every figure below comes from one run, "CI": `bash .ci/run` on a clean clone of commit 638dd1c with
an empty HOME and a copy of the shared folder beside it, 2026-12-25, on 8 cores; its record, made
by the run itself from the sign-off reports, is `docs/records/ci-638dd1c.md` (the commit, each
configuration's wall time and verdict, and every row's text). The run took 25 min 46 s in all
(pytest 259 passed; `signoff run` of wento.toml 1498 s and of wento_dac.toml 217 s, side by
side), exit 0: wento.toml SIGNOFF OPEN with 34 of 36 spec items met and the two out of reach on
`signoff/pending`, wento_dac.toml SIGNOFF OPEN with its row dac_step_drawn out of reach; all five
planted faults caught. One whole-circuit trim measurement took 27.8 s (median of the trim bench's
164 runs, 49.2 s the longest) on one core; a trim is 4 to 6 of them, and a nominal corner's bench
adds its spans.

**Extracted or schematic.** The DAC array is drawn (`layout/wento_dac.tcl`, 390.6 × 361.7 µm,
DRC clean, LVS match) and every bench that holds it runs Magic's capacitance-only extraction
("DAC extracted" below): dac, dac_write, loop, body, power, ramp, cmp_slope, jitter, trim, drift,
startup and the model. The bias, op-amp, ramps, comparators and latch are schematic with
wire-load estimates, so cmp, bias_start and the ramps' own figures are schematic. The model's
figure holds the model against the whole circuit; the logic rows come from Icarus, the flow rows
from the stock flow's routed block. Rows marked "own" are the project's (not in the locked file);
"printed" rows gate nothing.

| row | figure | limit | value (CI) | range, code | from | corner | status |
|---|---|---|---|---|---|---|---|
| trim_typical | trim.error_pct | ≤ 0.5 % | 0.100 % | RANGE 0, code 28 | DAC extracted | tt, 0.6 V, 27 °C | met |
| trim_every_corner | trim.error_pct | ≤ 0.5 % | 0.100 % worst (0.067 ss_cold, 0.011 ff_hot) | tt 0/28, ss_cold 0/143, ff_hot 1/69 | DAC extracted | tt, 0.6 V, 27 °C | met |
| trim_every_seed | trim.error_pct | ≤ 0.5 % | 0.103 % worst (tt sample 3) | tt 0/20-47, ss_cold 0/133-169, ff_hot 1/59-89 | DAC extracted | ten samples at each corner, 0.6 V, 27 °C | met |
| trim_span_down | trim.span_down_pct | ≥ 25 % | 26.9065 % worst (3 values from 26.907 to 27.2) | the range each corner trims to | DAC extracted | ss_cold, 0.6 V, 27 °C | met |
| trim_span_up | trim.span_up_pct | ≥ 25 % | 26.3977 % worst (3 values from 26.398 to 26.889) | the range each corner trims to | DAC extracted | ss_cold, 0.6 V, 27 °C | met |
| dac_step | dac.step_max_pct | ≤ 0.3 % | 0.2955971 % worst (3 values from 0.29546 to 0.2956) | every code of both ranges | DAC extracted | ff_hot | met |
| dac_step_seeds | dac.step_max_pct | ≤ 0.3 % | 0.470 % worst (0.315 to 0.470 % over the ten samples) | every code of both ranges | DAC extracted | ten tt samples | unmet, pending: out of reach by analysis (R5), three attempts |
| loop_phase_margin | loop.pm_deg | ≥ 55° | 60.68516 deg worst (3 values from 60.685 to 78.837) | both ranges, codes 0 and 255 | DAC extracted | ff_hot | met |
| loop_gain | loop.gain_db | ≥ 40 dB | 51.96214 dB worst (3 values from 51.962 to 72.062) | both ranges, codes 0 and 255 | DAC extracted | ff_hot | met |
| body_forward_bias | body.forward_mv | ≤ 150 mV | 124.599 mV worst (6 values from 98.912 to 124.6) | RANGE 0, code 32 | DAC extracted | ff_hot, 70 °C, 0.65 V | met |
| drift | drift.drift_pct | ≤ 7 % | 14.94 % worst (11.80 ff_hot, 13.02 tt) | trimmed setting held | DAC extracted, resistor TC restored | ss_cold | unmet, pending: out of reach by analysis (R14), three attempts |
| drift_stretch | drift.drift_pct | ≤ 4 % (stretch) | 14.9363 % worst (3 values from 11.799 to 14.936, 3 outside) | trimmed setting held | DAC extracted, resistor TC restored | ss_cold | missed (gates nothing) |
| power | power.power_nw | ≤ 400 nW | 129.048 nW | RANGE 0, code 255 | DAC extracted | tt, 0.6 V, 27 °C | met |
| power_stretch | power.power_nw | ≤ 200 nW (stretch) | 129.048 nW | RANGE 0, code 255 | DAC extracted | tt, 0.6 V, 27 °C | met |
| startup | startup.error_pct | ≤ 1 % | 0.21583 % worst (3 values from 0.099157 to 0.21583) | trimmed setting, 0.55 V | DAC extracted | ff_hot, 0.55 V | met |
| bias_startup | bias_start.settle_us | ≤ 1000 µs | 114.5 us worst (6 values from 101.5 to 114.5) |  | schematic | ss_cold, 0.55 V | met |
| model_agreement | model.error_pct | ≤ 0.5 % | 0.129967 % worst (3 values from 0.066624 to 0.12997) | codes 0, 128, 255 of both ranges | model against transistors (DAC extracted) | ss_cold | met |
| logic_bench | logic.failures | 0 | 0 | every bit, both ranges, frames of 0-25 bits, reset cases | RTL and model (Icarus) | tt | met |
| logic_reset | logic.reset_unknown_bits | 0 | 0 |  | RTL (Icarus) | tt | met |
| flow_route | flow.route_violations | 0 | 0 | 116 cells, 56.7 × 56.7 µm | flow (stock sky130hd) | tt | met |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 ns | 18.8501 ns | SCK 10 MHz, 5 % derate | flow, OpenSTA, ss 100 °C 1.60 V | tt | met |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 ns | 0.8907 ns | SCK 10 MHz, 5 % derate | flow, OpenSTA, ss 100 °C 1.60 V | tt | met |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 ns | 19.5417 ns | SCK 10 MHz, 5 % derate | flow, OpenSTA, ff −40 °C 1.95 V | tt | met |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 ns | 0.2101 ns | SCK 10 MHz, 5 % derate | flow, OpenSTA, ff −40 °C 1.95 V | tt | met |
| dac_step_drawn (wento_dac.toml) | dac_alone.step_max_pct | ≤ 0.3 % | 0.470 % worst (0.315 to 0.470 %) | every code of both ranges | DAC extracted, alone | ten tt samples | unmet, pending with dac_step_seeds |
| dac_span_down_dc (own) | dac.span_down_pct | ≥ 25 % | 27.37074 % worst (3 values from 27.371 to 27.384) | each range | DAC extracted | ss_cold | met |
| dac_span_up_dc (own) | dac.span_up_pct | ≥ 25 % | 27.15697 % worst (3 values from 27.157 to 27.17) | each range | DAC extracted | ss_cold | met |
| dac_write_settle (own) | dac_write.error_max_pct | ≤ 0.02 % | 0.01079719 % worst (3 values from 0.0006091 to 0.010797) | 128↔127, 0↔255, RANGE 0↔1, 2 ms after each | DAC extracted | tt | met |
| handover_overlap (own) | ramp.overlap_ns | ≤ 0 ns | 0 ns worst (3 values from 0 to 0) | the trimmed setting | schematic ramps, DAC extracted | tt | met |
| clk_duty (own) | ramp.duty_pct | 45 to 55 % | 49.6788 % worst (3 values from 49.679 to 49.996) | the trimmed setting | schematic ramps, DAC extracted | ss_cold | met |
| cmp_delay (own) | cmp_slope.td_us | ≤ 0.8 µs | 0.5625 us worst (3 values from 0.2195 to 0.5625) | the trimmed setting, the ramp's own slope | schematic comparator in the whole circuit | ss_cold | met |
| cmp_offset (own) | cmp.offset_mv | σ ≤ 10 mV | 4.642626 mV | ten tt samples | schematic | tt, sigma of 10 samples | met |
| cmp_stage1_gain (own) | cmp.stage1_gain_db | ≥ 20 dB | 21.2212 dB worst (3 values from 21.221 to 29.023) |  | schematic | ss_cold | met |
| cmp_idle (own) | cmp.idle_na | ≤ 40 nA | 27.6371 nA worst (3 values from 0.80303 to 27.637) | ramp held at 0 V | schematic | ff_hot | met |
| cmp_vref_load (own) | cmp.vref_load_na | ≤ 1 nA | 2.42002e-05 nA worst (3 values from 2.4233e-06 to 2.42e-05) | both comparators | schematic | ss_cold | met |
| cmp_forward (own, printed) | cmp.forward_mv | ≤ 150 mV (stretch) | 182.017 mV |  | schematic | ff_hot | missed (gates nothing) |
| opamp_offset (own) | body.vr_error_mv | σ ≤ 3 mV | 2.694686 mV | RANGE 0, code 32, ten tt samples | DAC extracted | tt, sigma of 10 samples | met |
| iout_headroom (own) | ramp.iout_margin_mv | ≥ 0 mV | 62.7088 mV | RANGE 0, code 160 | schematic ramps, DAC extracted | ss_cold | met |
| model_residual (own) | model.residual_pct | ≤ 0.2 % | 0.0601428 % worst (3 values from 0.016681 to 0.060143) | three currents | model against its ramp block | ff_hot | met |
| power_trimmed (own, printed) | power.power_nw | ≤ 400 nW (stretch) | 273.511 nW worst (3 values from 66.386 to 273.51) | each corner's trimmed setting | DAC extracted, resistor TC left out | ff_hot | met |
| cycle_jitter (own) | jitter.cycle_jitter_ppm | ≤ 5000 ppm | 2144.08 ppm worst (3 values from 1691.2 to 2144.1) | the trimmed setting | estimate from .noise (DAC extracted) | ff_hot | met |
| dac_centroid (own, wento_dac.toml) | centroid.worst_offset_pitch | ≤ 0.5 row pitch | 0.5 | every group | drawn GDS | tt | met |
| dac_ring_active (own, wento_dac.toml) | centroid.ring_active | 0 | 0 | the dummy ring | drawn GDS | tt | met |
| dac_ring_empty (own, wento_dac.toml) | centroid.ring_empty | 0 | 0 | the dummy ring | drawn GDS | tt | met |

The range bit: RANGE 1 adds 60 units to MP's 121, which divides the DAC current by 1.493 to 1.497
and the frequency by 1.476 to 1.485 over the corners and codes (the model bench's loop block and
transistor runs, `make datasheet-runs`), and the two ranges' DAC currents overlap by 17.2 to
17.5 % (dac bench, CI run on 638dd1c); tt and ss trim
in RANGE 0, ff in RANGE 1. Runs outside CI (crossing corners, VREF sequencing, the resistor TC
restored) are in `docs/listed-runs.md`, on the circuits before the comparator's p-well feed and the
DAC's source pull-downs. The drawn array: ![DAC layout](docs/wento_dac_layout.png)

## On a fresh machine

    make run      # trims the whole circuit at the typical corner; prints range, code and f_hz
    make test     # the Python tests (measurement, trim procedure, model, records, logic and flow parsing)

Both build `build/venv` first (the system Python with numpy, scipy, matplotlib and pytest from
PyPI); `make run` also draws the DAC array and merges its extraction (`make layout`, Magic and the
kit's tech files). CI runs `bash .ci/run`: it installs what it uses, runs `make test` and `make
layout`, then `signoff run` on each configuration in `signoff/` (`wento.toml`, the whole circuit,
the model, the trim register's benches and flow; `wento_dac.toml`, the drawn array's DRC, LVS,
extraction and its step row), and prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`): it runs the benches
of `signoff/wento.toml` at the locked corners (tt; ss, 0.55 V, 0 °C; ff, 0.65 V, 70 °C) and
mismatch samples, and holds each figure to the specification. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure stands on `signoff/pending` with its figure and
reason; the project is not signed off while it does.

Planted faults (`[[fault]]` entries: a patch that the sign-off applies to a copy, whose row must then fail):

| fault | slip | caught by (CI run on 638dd1c) |
|---|---|---|
| opamp_mirror_diode_swapped | the op-amp's mirror diode on the wrong side: positive feedback | loop_gain, −100 dB at every corner |
| ramp_cb_mim_short | ramp B's MIM drawn 21.6 µm long, not 31.6 µm; it also moves the model's frequency at RANGE 0, code 128 from 41518 to 49049 Hz at tt (docs/model.md) | clk_duty, 58.7 to 59.0 % |
| trim_lsb_first | the trim register shifts its frame in the wrong direction (bit order reversed) | logic_bench, 1106 failed checks |
| dac_bit7_unit_in_ring (wento_dac.toml) | one bit-7 unit of the drawn array left in the dummy ring | LVS |
| dac_centroid_slip (wento_dac.toml) | the layout script's pair slot loses its column mirror: bit 2's centroid moves 121 µm, bit 3's 55 µm, and LVS still matches | dac_centroid, 22.41 row pitches |

| make target | what it runs |
|---|---|
| `make signoff` | `signoff run` on every configuration in `signoff/`, one after the other (about 30 minutes on 8 cores; run it in the background) |
| `make layout`, `make layout-png` | the drawn DAC array and its merged extraction under `build/layout/`; the PNG in `docs/` |
| `make crossings`, `make vref-sequencing`, `make tc-restored` | the listed runs outside CI (`benches/listed.toml`, record in `docs/listed-runs.md`) |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner, no mismatch samples, while designing |
| `make model-sweep` | the model at all 512 settings at each corner and each of ten fixed-seed samples a corner: steps, monotonicity, spans, the setting each trims to (record in `docs/model-records.md`) |
| `make model-long` | the model for 10^5 periods at tt with the jitter estimate: period spread, Allan deviation (record in `docs/model-records.md`) |
| `make model-typical` | `model/typical/wento_osc_params.svh`, the model's tt parameters that the logic benches use (generated) |
| `make datasheet-runs`, `make plots` | the runs behind the datasheet, and its PNGs in `docs/` |
| `make flow` | the trim register through the stock OpenROAD flow by hand (`build/flow`) |
| `make run` | the trim bench at tt |
| `make test` | pytest |

## Layout of the repository

| path | what |
|---|---|
| `circuits/` | the blocks (hand-written ngspice subcircuits) and the top |
| `benches/` | plain ngspice decks, one a row or design check; `logic/` the trim register's Icarus benches; `listed.toml`, `records.toml` the configurations of the runs outside CI |
| `rtl/` | the trim register (SystemVerilog) |
| `model/` | the real-number model, its testbenches, the generated typical parameters |
| `flow/` | the trim register's stock-flow configuration, SDC and per-corner timing script |
| `layout/` | the drawn DAC array (Magic Tcl from the kit's generators), the merge of its extraction, its PNG |
| `wento/` | Python: `measure.py` (interpolated crossings, mean period, settling check), `trim.py` (the trim procedure), `spice.py` and `bench_*.py` (command benches of the sign-off), `restore_tc.py` (the resistor's stated TC, R14), `model.py` (the model's parameters from block simulations), `records.py` (the model's sweep and long record), `plots.py` and `area.py` (the datasheet's curves and area estimate), `ci_record.py` (a CI run's record from its sign-off reports), `bench_centroid.py` (the drawn array's centroids) |
| `tests/` | pytest, inputs it writes in `tests/cases/`; `tests/faults/` planted faults (patches) |
| `signoff/` | sign-off configuration, the locked limits (equal copies of the lock), `pending` |
| `docs/` | `design.md` (how the design works, its benches), `measurement-code.md` (what each Python module does), `review.md` (each finding and the test or run that guards it), `records/` (the record of each CI run that a document cites, generated), `design-notes.md` (failures met), `blocks.md` (nets), `listed-runs.md` (runs outside CI), `datasheet.md`, `model.md`, `model-records.md`, `jitter.md`, `trim-register.md`, `trim-flow.md`, the PNGs |
| `doc/design_review.rst` | the design-review table: every finding of every review, with its severity, fix, the test or run that covers it and its result |
