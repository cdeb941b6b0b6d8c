# Wento: the project's review table

One line per finding of the plan's design review (R1-R14), of its second review (S1, S2; see
doc/design_review.rst), of the review of the first whole circuit (C1-C6) and of the review of the
revised plan (V1-V5): the test or run that would fail if the finding came back, and its result
now. "Pending" means that test or run is not built or not met yet; signoff/pending lists it.

| finding | test or run that fails if it comes back | result now |
|---|---|---|
| R1 (O) V-to-I loop wired for positive feedback | benches/loop.sp (rows loop_gain, loop_phase_margin): prints vr_error_mv, and pm_deg = -180, gain_db = -100 when the low-frequency loop gain is negative; the planted fault opamp_mirror_diode_swapped | met: 52.0 dB and 60.7 deg worst (ff_hot, DAC extracted; CI run on 0d6c039, 2026-12-25); the planted fault reads -100 dB / -180 deg and is caught |
| R2 (O) make-before-break handover | benches/ramp.sp: ca_start_mv, cb_start_mv, iout_handover_mv; bit switches on the source side (circuits/wento_dac.spice) | ramp starts within 0.6 mV of 0 at tt, ss_cold, ff_hot; IOUT at handover 329 mV at tt (ramp bench by hand and signoff sim, 2026-12-25) |
| R3 (O, B) DAC gate line too heavy | C_VG by .ac in the loop (30-31 pF against 50); row loop_phase_margin; row startup (f within 1 % by 2 ms) | met: PM 60.7 deg worst (ff_hot, DAC extracted), startup 0.297 % worst (CI run on 0d6c039, 2026-12-25), with the op-amp's power-on clamp of its pair gate line (1.16 % at ss_cold without it, `signoff sim signoff/wento.toml startup`, 2026-12-25); the VG preset is not built (vg_preset, pending) |
| R4 (O, B) R and range centred on R*C alone | R set from the whole-circuit trims at ss and ff (geometric mean of their needs, R = 3067 um); rows trim_span_down/up, trim_every_corner, trim_every_seed | tt RANGE 0 code 28, ss_cold RANGE 0 code 143, ff_hot RANGE 1 code 69; spans 26.37 % worst (CI run on 0d6c039, 2026-12-25) |
| R5 (O, L, B) dac_step without mismatch | row dac_step with samples = 10 (benches/dac.sp) | unmet, pending: 0.344-0.541 % over the samples, 0.295 % nominal at every corner; out of reach by analysis, attempt 1 of 3 |
| R6 (L) latch stuck at (0,0) | row startup (all nodes from 0 V, no .ic); `make vref-sequencing` (listed): VREF 1 ms late, VREF before VDD, a 50 us dip of VREF to 0.1 V at tt and ss_cold | startup met at every corner; the eight listed cases all run again, f within 0.28 % of the normal start over the last 450 us; VREF 1 ms late at ss_cold overshoots +1.08 % at ~1.5 ms (listed, vref_late_overshoot) (docs/listed-runs.md, 2026-12-25) |
| R7 (L, B) offsets at the range ends | own rows opamp_offset (sigma(VR - VREF) over ten tt samples <= 3 mV) and cmp_offset (<= 10 mV); row trim_every_seed (ten samples at ss_cold and ff_hot too) | met: op-amp 2.69 mV, comparator 6.98 mV; ss_cold samples trim to codes 126-159, every one within 0.094 % (`signoff sim`, 2026-12-25) |
| R8 (L) trim on bad or surprising measurements | tests/test_trim.py, tests/test_measure.py: tables out of range at each end, dead runs, a drifting run, not bracketed, garbled and missing files | pass (pytest) |
| R9 (L) start-up judged against its own end | benches/bias_start.sp (separate steady run, prints startup_na; a steady copy under 1 nA, one that never started, makes the run read its full length); wento/bench_startup.py (f_final from a separate steady run, exits non-zero with no crossings) | met: bias 114.5 us worst, start-up 0.297 % worst (CI run on 0d6c039, 2026-12-25) |
| R10 (L) CLK into a 1.8 V domain | power bench and command benches load CLK with 20 fF and a kit inverter on VDD | in place; level shifter listed as later work |
| R11 (B) comparator stack and delay | benches/cmp.sp, own rows cmp_delay (t_d <= 0.8 us), cmp_stage1_gain, cmp_offset | met: t_d 0.40 / 0.65 / 0.25 us at tt / ss_cold / ff_hot; the tail is twelve W = 1 VBN units and the stage idles while its ramp is low (`signoff sim signoff/wento.toml cmp`, 2026-12-25) |
| R12 (B) CI time | whole-circuit trim measurement timed in the trim bench's log; CI wall time printed by .ci/run | 24.6 s a measurement on one core (median of 264, 42.7 s longest), against 40 s; whole CI 32 min 49 s, sign-off 1902 s on 8 cores, with 30 trimmed samples, the extracted array, the model bench at three corners, the logic benches and the stock flow (CI run on 4f42681, 2026-12-25) |
| R13 (B) fixed gate bias of the body-driven pair | row body_forward_bias (benches/body.sp; replica source at VRP = VREF + 0.1 V) | met: 124.6 mV worst at ff_hot, 70 C (CI run on 0d6c039, 2026-12-25) |
| R14 (plan) resistor TC lost in ngspice | wento/restore_tc.py with tests/test_restore_tc.py (100 um reads 784.1 / 733.7 / 659.5 kohm at 0 / 27 / 70 C); row drift | TC restored; drift unmet, pending: 14.14 % worst, out of reach by analysis, attempt 1 of 3 |
| S1 trim range has no room for mismatch at the passive extremes | the range bit (C2); rows trim_every_corner and trim_every_seed | built: r = 1.49, overlap 17.4 %; ss_cold and ff_hot trim inside their ranges (codes 146 and 71) |
| S2 a ramp's steer and discharge overlap | own row handover_overlap (benches/ramp.sp, ramp.overlap_ns) | fixed: drives gated at the switch gates; 0 ns at every corner (CI run on 0d6c039, 2026-12-25) |
| C1 two locked rows judged less than they say | the lock's split rows: trim_every_corner and dac_step nominal at every corner, trim_every_seed (ten seeds at each corner) and dac_step_seeds (ten tt seeds), run by `signoff run` from signoff/wento.limits.toml | trim_every_corner met (0.014-0.063 %); trim_every_seed met on all 30 samples (0.130 % worst); dac_step met at every corner (0.2953 % worst); dac_step_seeds unmet, pending, attempt 3 of 3 (0.314-0.464 %) (CI run on 0d6c039, 2026-12-25) |
| C2 the process corners use the whole 8-bit range | RANGE segment (circuits/wento_dac.spice); rows trim_every_corner and trim_every_seed; the trim bench's range, code and both ranges' spans | tt RANGE 0 code 28, ss_cold RANGE 0 code 143, ff_hot RANGE 1 code 69; samples: tt 22-37, ss_cold 136-155 (RANGE 0), ff_hot 62-78 (RANGE 1), every one bracketed (CI run on 0d6c039, 2026-12-25) |
| C3 comparator offset ~23 mV sigma | own rows cmp_offset (sigma over ten tt seeds <= 10 mV) and cmp_stage1_gain (>= 20 dB), benches/cmp.sp | met: sigma 6.98 mV; gain 29.1 / 24.0 / 27.1 dB at tt / ss_cold / ff_hot (`signoff sim signoff/wento.toml cmp`, 2026-12-25) |
| C4 the resistor TC missing outside the drift bench | `make tc-restored` (listed, docs/listed-runs.md): loop, body, bias_start, startup at 0 or 70 C with the TC restored, beside the CI-style figure | no row moves by a third of its margin (loop_gain at ff_hot +1.29 dB of 3.99 the largest share; startup at ss_cold 0.134 -> 0.106 %) (2026-12-25) |
| C5 IOUT headroom at the slow corner's trimmed current | own row iout_headroom (benches/ramp.sp at ss_cold, 0.55 V, 52 nA: IOUT <= VDD - 0.1 V) | met: 4.2 mV of margin, peak 445.8 mV (`signoff sim signoff/wento.toml ramp --corner ss_cold --at iout_dc=52n`, 2026-12-25) |
| C6 the power row's largest current moves | power bench at RANGE 0 code 255 (the highest setting); loop at both ranges' codes 0 and 255; dac at every code of both ranges | power 129.7 nW; loop 52.0 dB / 60.7 deg worst (ff_hot); dac spans >= 27.08 % (CI run on 0d6c039, 2026-12-25) |
| V1 a 4 mV comparator can't stay fast; r = 1.25 too narrow | range segment of 60 of MP's 181 units (r = 1.49); own rows cmp_offset (<= 10 mV) and cmp_delay (<= 0.8 us); rows trim_every_seed | r 1.490, overlap 17.4 % (dac bench); t_d 0.40 / 0.65 / 0.25 us; sigma 6.98 mV (`signoff sim`, 2026-12-25) |
| V2 linear interpolation in code is biased by t_d | tests/test_trim.py: a table from T/2 = a/(336 + code) + t_d with t_d = 5 % of T/2, whose known answer the linear-in-code rule misses; targets in one range, the other, the overlap, below and above both | pass (pytest, 129 tests) |
| V3 current-source loads lose their operating point at ss_cold | benches/cmp.sp prints stage1_out_mv and stage1_gain_db; own row cmp_stage1_gain at every corner | mirror loads carry the tail's own halves: S1 at 110 mV and 24.0 dB at ss_cold (`signoff sim`, 2026-12-25) |
| V4 t_d eats the frequency span at ff | rows trim_span_down and trim_span_up on the range each corner trims to; own row cmp_delay | spans 26.37 % worst (ss_cold, span_up), 26.75 % at ff_hot; t_d 0.25 us at ff_hot (CI run on 0d6c039, 2026-12-25) |
| V5 VDDD off must not select a range | RANGE's switch is an nfet_01v8 on the segment's source, on only with the bit at VDDD (circuits/wento_dac.spice); the dac bench's RANGE 0 run with the bit at 0 | in place: with the bit at 0 the segment is off and the DAC gives the higher range, k = (336 + code)/121 (the dac bench's RANGE 0 run; ss_cold and tt trim there) |

