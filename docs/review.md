# Wento: review findings and their guards

Each finding of the design reviews is listed with the test or run that would fail if it came
back. The failing cases, severities, fixes and results now are in `doc/design_review.rst`.

| finding | test or run |
|---|---|
| R1 V-to-I loop wired for positive feedback | rows loop_gain and loop_phase_margin (`benches/loop.sp`), planted fault opamp_mirror_diode_swapped |
| R2 make-before-break handover | `benches/ramp.sp` prints each ramp's start and IOUT at handover, row handover_overlap |
| R3 DAC gate line too heavy | rows loop_phase_margin and startup |
| R4 R and range centred on R·C alone | rows trim_every_corner, trim_every_seed, trim_span_down, trim_span_up |
| R5 dac_step without mismatch | rows dac_step, dac_step_seeds, dac_step_drawn |
| R6 latch stuck at (0,0) | row startup, `make vref-sequencing` (listed) |
| R7 offsets at the range ends | rows opamp_offset, cmp_offset, trim_every_seed |
| R8 trim on bad or surprising measurements | `tests/test_trim.py`, `tests/test_measure.py` |
| R9 start-up judged against its own end | rows bias_startup and startup |
| R10 CLK into a 1.8 V domain | row power, CLK loaded by a kit inverter on VDD |
| R11 comparator stack and delay | rows cmp_delay, cmp_stage1_gain, trim_span_up |
| R12 CI time | the trim bench's time a measurement, CI's wall time in the run log of `.ci/run` |
| R13 fixed gate bias of the body-driven pair | rows body_forward_bias and loop_gain |
| R14 resistor TC lost in ngspice | `tests/test_restore_tc.py`, row drift |
| S1 no trim range left for mismatch | rows trim_every_corner and trim_every_seed |
| S2 a ramp's steer and discharge overlap | row handover_overlap |
| C1 two locked rows judged less than they say | the split rows of `signoff/wento.limits.toml` |
| C2 the corners use the whole 8-bit range | rows trim_every_corner and trim_every_seed |
| C3 comparator offset | rows cmp_offset and cmp_stage1_gain |
| C4 resistor TC missing outside the drift bench | `make tc-restored` (listed) |
| C5 IOUT headroom at the slow corner | row iout_headroom |
| C6 the power row's largest current moves | rows power, loop_gain, loop_phase_margin, dac_span_down_dc, dac_span_up_dc |
| V1 fast comparator and a wide enough range | rows cmp_offset, cmp_delay, trim_every_seed |
| V2 interpolation in code biased by t_d | `tests/test_trim.py` |
| V3 comparator loads at ss_cold | row cmp_stage1_gain |
| V4 t_d eats the span at ff | rows trim_span_down, trim_span_up, cmp_delay |
| V5 VDDD off must not select a range | the dac bench's RANGE 0 runs |
| D1 comparator pair's p-well forward-biased | rows cmp_idle and cmp_vref_load (`benches/cmp.sp`) |
| D2 a trim write settles for milliseconds | row dac_write_settle |
| D3 model parameters fitted as a residual | rows model_residual and model_agreement, `tests/test_model.py`, planted fault ramp_cb_mim_short |
| D4 benches assume twice the ramp slope | `benches/ramp.sp` (slope_mv_us), row cycle_jitter, row cmp_delay |
| D5 the documented macro does not exist | none yet, the port tables of the README and datasheet |
| D6 nothing checks the common centroid | rows dac_centroid, dac_ring_active, dac_ring_empty, planted fault dac_centroid_slip, `tests/test_centroid.py` |
| D7 review tables and figures stale | `tests/test_ci_record.py`, the committed records |
| D8 frame_ok's reset value unseen | rows logic_bench and logic_reset |
| D9 the datasheet lacks integration data | `docs/datasheet.md` and `make datasheet-runs` |
| E1 the drawn resistor's extracted name | the drawn resistor's LVS, the drift bench's restore |
| E2 comparator body options and t_d | as D1, row cmp_delay |
| E3 an off bit's source tied to VG | as D2, rows dac_span_down_dc and dac_span_up_dc |
| E4 the model counts t_d in full | as D3 |
| E5 CI budget and the single rows | CI's wall time in the run log of `.ci/run` |
| F1 three conditions the documents left out | none, the datasheet's Sources and VREF note, design.md's VREF-late case, model.md, trim-register.md |
