Wento: design review
====================

This table holds every finding of the design reviews held on Wento: on the plan (R1-R14, and S1 and
S2 from a second reading of it), on the first whole circuit (C1-C6), on the revised plan (V1-V5), on
the built specification (D1-D9), on the plan of the drawn core (E1-E5) and on the documents (F1).
Each row gives the failing case as the review found it, its severity, what was done about it, the
test or run that would fail if it came back, and its result now. "Pending" means the item is listed
on ``signoff/pending``. "CI run on 638dd1c" is ``bash .ci/run`` on a clean clone of commit 638dd1c,
2026-12-25, 25 min 46 s on 8 cores, whose record is ``docs/records/ci-638dd1c.md`` and whose figures
the README's results table carries.
``docs/review.md`` maps each finding to its guard alone.

Severity is given on one scale. Critical means the part does not work or a locked row fails,
major means a locked row passes for the wrong reason or loses its margin, and minor concerns a
document, a margin or the reach of a check.

.. list-table::
   :header-rows: 1
   :widths: 11 25 7 20 16 21

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - R1, V-to-I loop wired for positive feedback
     - VREF on (+) and VR on (-): at power-up VR = 0 drives VG to VDD, MP is off and I_R stays 0.
     - critical
     - VR on the non-inverting input. The loop bench reads a negative low-frequency loop gain as
       gain_db = -100 and pm_deg = -180.
     - Rows loop_gain and loop_phase_margin (``benches/loop.sp``), planted fault
       opamp_mirror_diode_swapped.
     - Met: 52.0 dB and 60.7° worst, at ff_hot. The fault reads -100 dB at every corner and is caught
       (CI run on 638dd1c).
   * - R2, make-before-break handover corrupts the ramps
     - The overlap grounds IOUT (0.35-0.7 pF) or shorts CA onto CB, so a new ramp starts mV to tens
       of mV up, moving with corner and temperature.
     - major
     - Break-before-make from the latch's (0,0) passage, and the bit switches on the source side.
     - ``benches/ramp.sp`` prints ca_start_mv, cb_start_mv and iout_handover_mv (no row judges
       them). Row handover_overlap (S2).
     - handover_overlap 0 ns at every corner, with the ramp bench fed by the drawn DAC at each
       corner's trimmed setting (CI run on 638dd1c); ca_start_mv and cb_start_mv are printed, within
       0.3 mV of 0 V at tt (ramp bench, signoff sim, 2026-12-25).
   * - R3, DAC gate line too heavy for a plain Miller stage
     - Units sized for σ(unit) of 5 % give C_VG of about 90 pF, so VG settles in 2.6 ms at tt and 4.9 ms at
       ss_cold against the 2 ms startup row.
     - critical
     - C_VG at most 50 pF, a nulling resistor, and the op-amp's power-on clamp of its pair gate
       line. The VG preset is not built, as the startup row is met without it.
     - Rows loop_phase_margin and startup.
     - Met: 60.7° worst, start-up 0.216 % worst (CI run on 638dd1c). vg_preset is pending, and so is
       startup_chatter (CLK toggles for the first 0.5 ms at ff_hot, 0.55 V).
   * - R4, R and the range centred on R·C alone
     - With t_d and C_p at about 3 % of T/2 each, ss_cold needs k/k0 of about 1.83 against 1.76,
       so trim_every_corner fails there.
     - critical
     - R chosen from T/2 = (C + C_p)R/k + t_d and set from the whole-circuit trims at ss and ff
       (3067 µm), with the range bit (C2).
     - Rows trim_every_corner, trim_every_seed, trim_span_down and trim_span_up.
     - Met: tt at RANGE 0 code 28, ss_cold at RANGE 0 code 143, ff_hot at RANGE 1 code 69, error 0.100
       % worst, spans 26.40 % worst (CI run on 638dd1c).
   * - R5, dac_step without mismatch hides the binary array's DNL
     - With σ(unit) of 5 % the 0 → 1 and 127 → 128 steps together miss 0.3 % on about 9 parts in
       10, while the nominal figure always passes.
     - critical
     - The rows run the fixed-seed samples as well. No fix, because 0.3 % at the 127 → 128 carry
       needs σ(unit) near 0.8 %, about 40 times the unit area that the gate line allows. The row
       is out of reach by analysis after three attempts, as the lock records.
     - Rows dac_step and dac_step_seeds (``benches/dac.sp``), dac_step_drawn
       (``signoff/wento_dac.toml``).
     - dac_step met, 0.2956 % worst. dac_step_seeds and dac_step_drawn unmet and pending, out of reach
       by analysis: 0.315 to 0.470 % over the ten tt samples (CI run on 638dd1c).
   * - R6, latch stuck with both outputs low
     - Both ramps above VREF (comparators unbiased during the supply ramp, VREF late or dipping)
       give S = R = 1 and Q = QB = 0, nothing discharges and CLK stops for good.
     - critical
     - The (0,0) state discharges both ramps and clears itself, and one latch side is dominant.
     - Row startup (every node from 0 V, no .ic). ``make vref-sequencing`` (listed): VREF 1 ms
       late, VREF before VDD and a 50 µs dip to 0.1 V, at tt and ss_cold.
     - Startup met, 0.216 % worst (CI run on 638dd1c). The eight listed VREF cases ran on the circuits
       before the comparator's p-well feed, f within 0.28 %, with the overshoot of VREF 1 ms late at
       ss_cold pending (vref_late_overshoot; docs/listed-runs.md).
   * - R7, offsets not budgeted at the range ends
     - A body-driven pair's offset is about 2.9 times the gate figure (8 mV, 2.7 % of 0.3 V, in
       one paper), while only about 1.4 % is left per end at ss_cold and ff_hot.
     - critical
     - The range closed with named factors, the op-amp's σVos at most 1 % of VREF, and later the
       range bit (C2, V1).
     - Rows opamp_offset (σ at most 3 mV), cmp_offset (σ at most 10 mV) and trim_every_seed (ten
       samples at every corner).
     - Met: op-amp 2.69 mV, comparator 4.64 mV, every sample within 0.103 %, ss_cold samples at RANGE
       0 codes 133-169 and ff_hot samples at RANGE 1 codes 59-89 (CI run on 638dd1c).
   * - R8, trim procedure on bad or surprising measurements
     - Interpolation past the ends wraps (code 263 or -1 in 8 bits), a dead run (f = 0 or NaN)
       becomes a code, and an unsettled run biases every f(code).
     - major
     - Clamp to the range and report the end error, fail on too few crossings or on half-run mean
       periods that differ by over 0.05 %, report a pair that does not bracket, start from a
       checked operating point and discard 3 cycles.
     - ``tests/test_trim.py`` and ``tests/test_measure.py``.
     - Pass (pytest, 259 passed, CI run on 638dd1c).
   * - R9, start-up figures judged against their own end values
     - A bias that never starts reads flat leakage and "settles", and a slowly drifting
       oscillator moves its own f_final.
     - major
     - Both benches judge against a separate steady run started in the running state, and the
       start-up bench exits non-zero with no crossings.
     - Rows bias_startup (``benches/bias_start.sp``, at 0.55 and 0.65 V) and startup
       (``wento/bench_startup.py``).
     - Met: bias 114.5 µs worst, start-up 0.216 % worst (CI run on 638dd1c).
   * - R10, CLK at 0.6 V into a 1.8 V domain
     - A kit gate on VDDD never reads 0.6 V as 1 and draws µA of crowbar current, more than the
       whole power budget.
     - critical
     - CLK serves the sleep counter on VDD, and the power bench and the command benches load CLK
       with a kit inverter on VDD. A level shifter to 1.8 V is left to later work.
     - Row power (``benches/power.sp``, CLK loaded by a kit inverter on VDD).
     - Met: 129.0 nW with that load (CI run on 638dd1c).
   * - R11, comparator stack and delay do not close
     - PMOS inputs need a source above 0.62 V at ss_cold, a diode-loaded NMOS pair gives t_d of
       about 1.5 µs, and at t_d = 1 µs span_up reads 24.5 % at ff_hot.
     - critical
     - An nfet_01v8_lvt pair with current-source loads (mirror loads since V3), t_d at most
       0.8 µs at every corner.
     - Rows cmp_delay (``benches/cmp_slope.sp``) and cmp_stage1_gain (``benches/cmp.sp``), trim_span_up.
     - Met: t_d 0.563 µs worst at ss_cold at the whole circuit's slope there (CI run on 638dd1c; 0.46
       µs at tt, 0.22 µs at ff_hot, row cmp_delay).
   * - R12, CI time
     - About 171 whole-circuit transients of 60 s each, and about ten times slower with the
       extracted array: 3 to 4 hours.
     - minor
     - At most 40 s a trim measurement, a 3.5 ms start-up run, an extraction that merges each
       bit's units, and faults aimed at the short benches.
     - The trim bench's time for each measurement, and CI's wall time in the run log of
       ``.ci/run``.
     - 27.8 s a measurement (median of 164 in the trim bench, 49.2 s the longest), CI 25 min 46 s on 8
       cores (CI run on 638dd1c).
   * - R13, a fixed gate bias on the body-driven pair
     - The pair's Vt magnitude of 0.60 V at ss_cold and 0.28 V at ff_hot moves its source by about
       0.3 V, so a bias set for ss_cold leaves the pair out of saturation at ff_hot and loop_gain
       fails.
     - critical
     - Gate bias from a replica pair device with its n-well at VREF and its source held at
       VREF + 0.10 V.
     - Rows body_forward_bias (``benches/body.sp``) and loop_gain.
     - Met: 124.6 mV worst at ff_hot, 70 °C, 0.65 V, and loop gain 52.0 dB worst (CI run on 638dd1c).
   * - R14, the resistor's temperature coefficient is lost in ngspice
     - The kit's res_xhigh_po body is behavioural and ngspice ignores its tc1 and tc2 (100 µm
       reads 737.38 kΩ at 0, 27 and 70 °C), so drift reads 1-3 % where the stated TC gives +11 %
       at 70 °C.
     - critical
     - The drift bench restores the stated TC, generated at run time from the kit's file
       (``wento/restore_tc.py``). The drift row itself has no fix in this architecture and is out
       of reach by analysis after three attempts, as the lock records.
     - ``tests/test_restore_tc.py`` (100 µm reads 784.1, 733.7 and 659.5 kΩ at 0, 27 and
       70 °C), row drift.
     - Tests pass. drift unmet and pending, out of reach by analysis: 14.94 % worst at ss_cold (CI run
       on 638dd1c).
   * - S1, trim range has no room for mismatch at the passive extremes
     - The plan's range factors multiply to 1.745 against the array's 1.760, about 0.43 % per end,
       so a slow part with a -1σ op-amp offset sits outside ±0.5 % at code 255. trim_every_corner,
       with mismatch at tt alone, would not see it.
     - critical
     - The range bit (C2) and ten samples at every corner (C1).
     - Rows trim_every_corner and trim_every_seed.
     - Met: 0.100 % worst over the corners, 0.103 % worst over the 30 samples (CI run on 638dd1c).
   * - S2, a ramp's steer and discharge switches overlap
     - Steer A closes while discharge A is still on for one inverter delay, IOUT's charge drains
       through ramp A, and up to 2 µs of a 15.3 µs half period is lost, moving with corner and
       temperature.
     - major
     - Each ramp's drives are a non-overlapping pair sensed at the switch gates, and (0,0) still
       discharges both ramps.
     - Row handover_overlap (``benches/ramp.sp``).
     - Met: 0 ns at every corner, the ramps fed by the drawn DAC (CI run on 638dd1c).
   * - C1, two locked rows judged less than they say
     - trim_every_corner and dac_step carried samples, so sign-off ran ten tt seeds and no other
       corner, and the ss_cold and ff_hot trims (codes 255 and 0) were judged by no row.
     - major
     - The lock splits them: trim_every_corner and dac_step nominal at every corner,
       trim_every_seed on ten samples at every corner, dac_step_seeds on ten tt samples.
     - The split rows of ``signoff/wento.limits.toml``.
     - trim_every_corner met (0.100 % worst), trim_every_seed met (0.103 % worst), dac_step met
       (0.2956 % worst), dac_step_seeds unmet and pending as in R5 (CI run on 638dd1c).
   * - C2, the process corners use the whole 8-bit range
     - ss trims to code 255 and ff to code 0. With mismatch, 2 of 4 ss_cold seeds trim 7.41 % and
       4.3 % off, and 1 of 3 ff_hot seeds 9.34 % off.
     - critical
     - A static range bit that adds a 60-unit segment to MP's 121 units (a ratio of 1.490, stored
       with the code), and a trim that chooses the range from the end codes.
     - Rows trim_every_corner and trim_every_seed. The trim bench prints range, code and both
       ranges' spans.
     - tt at RANGE 0 code 28, ss_cold at RANGE 0 code 143, ff_hot at RANGE 1 code 69. Samples at tt
       codes 20-47, ss_cold codes 133-169, ff_hot RANGE 1 codes 59-89 (CI run on 638dd1c).
   * - C3, comparator offset of about 23 mV σ
     - Over ten tt seeds t_d runs from -1.94 to +2.68 µs (σ 1.19 µs), as the diode-loaded first
       stage has a gain near 1, and the whole circuit's tt seeds trim to codes 74-181.
     - critical
     - A first stage with gain, its mirror loads carrying the tail's own halves, pair and loads
       sized by area.
     - Rows cmp_offset (σ over ten tt samples, at most 10 mV) and cmp_stage1_gain (at least
       20 dB).
     - Met: σ 4.64 mV, gain 21.2 dB worst at ss_cold and 29.0 dB at tt (CI run on 638dd1c).
   * - C4, the resistor's TC is missing outside the drift bench
     - Loop, body, bias_start and startup run at 0 and 70 °C with R at its 27 °C value, about
       11 % high at 70 °C.
     - major
     - Each of these rows run once with the TC restored. A row that moved by more than a third of
       its margin would take the restored TC in CI.
     - ``make tc-restored`` (listed, ``docs/listed-runs.md``).
     - No row moves by a third of its margin. The largest share is loop_gain at ff_hot, +1.29 dB
       against 3.99 dB (``make tc-restored``, tree of 1c788d9, 2026-12-25).
   * - C5, IOUT headroom at the slow corner's trimmed current
     - At ss_cold, 0.55 V and 52 nA, IOUT reaches 0.456-0.460 V against VDD - 0.1 V, so the units'
       VSD falls under 4 U_T and I_dac starts to follow VDD.
     - major
     - The steering PMOS sized at W = 16.
     - Row iout_headroom (``benches/ramp.sp`` at ss_cold and 0.55 V, fed by the drawn DAC at
       RANGE 0 code 160).
     - Met: 62.7 mV of margin at ss_cold, RANGE 0 code 160, the ramps fed by the drawn DAC (CI run on
       638dd1c); slow-corner samples trim as high as code 169, nine codes above the row's setting.
   * - C6, the power row's largest current moves
     - The power bench runs code 255, which with the range bit is no longer the largest I_dac.
     - major
     - Power runs RANGE 0 code 255 (the highest setting), the loop both ranges at codes 0 and 255,
       the dac bench every code of both ranges.
     - Rows power, loop_gain, loop_phase_margin, dac_span_down_dc and dac_span_up_dc.
     - Met: power 129.0 nW at code 255, loop 52.0 dB and 60.7° worst at ff_hot, DAC spans 27.16 %
       worst (CI run on 638dd1c).
   * - V1, σVos of 4 mV cannot keep t_d, and a range ratio of 1.25 is too narrow
     - 4 mV needs 10 µm² a pair device and gives t_d of about 1.0 µs at ss_cold, and a ratio of
       1.25 leaves ±10-11.5 % per end against a worst of ten samples near 10.8 %.
     - critical
     - The range sized for the offset: a 60-unit segment (ratio 1.490, overlap 17.4 %), R centred
       on √(k_ss·k_ff), and a fast comparator with σVos at most 10 mV.
     - Rows cmp_offset, cmp_delay and trim_every_seed. The dac bench prints the ratio and the
       overlap.
     - Met: σ 4.64 mV, t_d 0.563 µs worst, every sample within 0.103 %, current ratio 1.493-1.497 (CI
       run on 638dd1c; the ratio from make datasheet-runs).
   * - V2, linear interpolation in code is biased by t_d
     - T/2 = a/(336 + code) + t_d is not linear in code, so the prediction runs 0.7-2.2 codes high
       and the rule returns the second-best code. At t_d = 1.0 µs 0.47 % of parts exceed 0.5 %
       (Monte Carlo of 3000 parts).
     - major
     - T/2 interpolated linearly in 1/(336 + code).
     - ``tests/test_trim.py``: a table built from that form with t_d = 5 % of T/2, whose known
       answer the linear-in-code rule misses.
     - Pass (pytest, 259 passed, CI run on 638dd1c).
   * - V3, current-source loads lose their operating point at ss_cold
     - The tail node sits near 20 mV, so loads that balance at tt ask 35 % more than the tail
       passes, the outputs go to the rail and the gain falls to about 7 dB.
     - major
     - Mirror loads that follow the tail's own current.
     - Row cmp_stage1_gain at every corner. The cmp bench prints stage1_out_mv.
     - Met: 21.2 dB at ss_cold (CI run on 638dd1c).
   * - V4, t_d eats the frequency span at ff
     - span_up of 25 % needs t_d at most 7.45 % of T_c, and with T_c of 11.6 µs at ff a t_d of
       0.8 µs gives 24.95-25.16 %.
     - critical
     - t_d at most 6 % of T_c in the range each corner trims to (about 0.6 µs at ff), and the
       trim bench prints both ranges' spans.
     - Rows trim_span_down, trim_span_up and cmp_delay.
     - Met: span_up 26.40 % worst at ss_cold, t_d 0.22 µs at ff_hot (CI run on 638dd1c).
   * - V5, VDDD off must not select a range
     - With "1 switches the segment off" and an NMOS source switch, an absent VDDD turns the
       segment off, which reads as RANGE 1.
     - minor
     - RANGE = 1 switches the segment on through an nfet_01v8 that conducts only with the bit at
       VDDD, so VDDD off reads as RANGE 0, code 0.
     - The dac bench's RANGE 0 runs, with the bit at 0 and the segment off (``benches/dac.sp``).
     - In place: RANGE 0 gives k = (336 + code)/121, and tt and ss_cold trim there (CI run on
       638dd1c).
   * - D1, the comparator pair's p-well is forward-biased by 0.3 V
     - With the p-well on INN (VREF) and the sources at a few mV while the ramp is low, the
       junction sits at 300 mV idle, VREF supplies 4.6 nA at 70 °C, a comparator idles at 170 nA at
       ff_hot, and the well junctions are not in the schematic.
     - major
     - The forward body stays (E2) with its costs bounded: idle current, VREF's DC load, and the
       p-well/deep-n-well junction and vertical NPN in the schematic.
     - Project rows cmp_idle (at most 40 nA at every corner) and cmp_vref_load (at most 1 nA at
       70 °C) on ``benches/cmp.sp``, which prints the forward bias.
     - Met: idle 27.6 nA worst at ff_hot, VREF's load of both comparators 2.4e-5 nA worst, forward
       bias printed (182 mV at ff_hot, a stretch row at 150 mV, missed), t_d 0.563 µs worst (CI run on
       638dd1c). cmp_pwell and cmp_idle_ff stay pending.
   * - D2, a trim write settles for milliseconds on the drawn DAC
     - Code 128 → 127 on the extracted array reads +3.67 % at 50 µs, +0.61 % at 200 µs and
       +0.037 % at 2 ms, as the off bit's source (2.11 pF of wiring) drains through its 128 off
       units.
     - major
     - An off bit's source held at a defined level, or less wiring on it, and the wait after a
       write stated in the datasheet and the trim recipe.
     - Project row dac_write_settle: within 0.02 % by 2 ms after a write (128 ↔ 127, 0 ↔ 255,
       RANGE 0 ↔ 1) at every corner.
     - Met: 0.0108 % worst at 2 ms (tt, RANGE 0 to 1), with a pull-down on each off source; the spans
       27.16 % worst (CI run on 638dd1c).
   * - D3, the model's C_p and t_d are a fitted residual
     - Doubling the MIM's C or C + C_p, or moving VTH by 50 mV, changes no model frequency, the
       typical set has C_p = -20.2 fF, and ramp_cb_mim_short moves a parameter that no model
       output depends on.
     - major
     - The model counts each ramp's charge, T/2 = (C + C_p)(VTH + s_x t_d)/I_DAC, with C from the
       MIM block and C_p from the loaded ramp node, no parameter negative, and the residual as a
       check.
     - Row model_residual (at most 0.2 %), row model_agreement, the known-answer tests of
       ``tests/test_model.py`` (every capacitance doubled halves f exactly, t_d or s_x scaled adds
       (C + C_p) s_x Δt_d / I), planted fault ramp_cb_mim_short.
     - Met: model_residual 0.060 % worst and model_agreement 0.130 % worst (CI run on 638dd1c); the
       known-answer tests pass; ramp_cb_mim_short moves the model's frequency at RANGE 0 code 128 from
       41518 to 49049 Hz at tt (docs/model.md).
   * - D4, benches assume twice the ramp slope at the crossing
     - At tt with the extracted DAC the ramp rises 23.1 mV/µs at 0.1-0.2 V but 9.75 mV/µs at
       0.28-0.30 V, as the steer enters triode and IOUT's 2.1 pF charges with the ramp, while the
       cmp and jitter benches drive 19.5 mV/µs.
     - major
     - The ramp bench is fed by the drawn DAC in its V-to-I loop at the setting each corner trims
       to, the jitter bench takes its comparator slope from a transient of the ramps with IOUT's
       capacitance, and the cmp bench runs at the whole circuit's slope.
     - ``benches/ramp.sp`` (slope_mv_us), row cycle_jitter (``benches/jitter.sp``), row cmp_delay
       (``benches/cmp_slope.sp``).
     - Met: cmp_delay 0.563 µs worst at the whole circuit's slope; slopes at VREF 9.5 / 17.5 / 8.7
       mV/µs at tt / ss_cold / ff_hot against an I/C of 20.2 mV/µs; cycle jitter 2144 ppm worst (CI
       run on 638dd1c).
   * - D5, the documented macro does not exist
     - README and datasheet give wento_osc the pins SCK, SDI, CS_N and RST_N, but the cell has
       VDD VSS VREF T0..T7 RANGE CLK VDDD and nothing joins it to wento_trim.
     - minor
     - The two cells' ports listed apart until the macro's top cell joins them.
     - No test. The port tables of the README and ``docs/datasheet.md``.
     - Done: README and the datasheet list wento_osc and wento_trim apart.
   * - D6, nothing checks the array's common centroid
     - A one-token slip in the layout script's pair slot moves bit 2's centroid by -121 µm and
       bit 3's by +55 µm, yet LVS matches. The merged extraction keeps the same devices, and its
       wiring capacitances move by 22 fF at most.
     - minor
     - The command bench centroid (``wento/bench_centroid.py``) reads each group's centroid and
       the dummy ring from Magic's flat extraction of the drawn GDS.
     - Rows dac_centroid (at most 0.5 row pitch), dac_ring_active and dac_ring_empty
       (``signoff/wento_dac.toml``), planted fault dac_centroid_slip, ``tests/test_centroid.py``.
     - Met: worst group 0.5000 row pitch (bit 0, the one unit on the centre slot), ring 0 active
       and 0 empty (``signoff sim signoff/wento_dac.toml centroid``, 2026-12-25). The slip is
       caught at 22.41 pitches (``signoff run signoff/wento_dac.toml --only faults`` on 9599cb0,
       2026-12-25).
   * - D7, review tables and figures stale or untraceable
     - R5 and R14 read "attempt 1 of 3" with old figures, the review document was prose without
       severity, the datasheet cited a CI run without the model, logic or flow bench, and no CI
       run left a committed record.
     - minor
     - This table, and a committed record of each cited run generated from the sign-off reports
       by ``wento/ci_record.py`` (``docs/records/``).
     - ``tests/test_ci_record.py``, the committed records.
     - Done: this table, and the record of the CI run on 638dd1c (docs/records/ci-638dd1c.md), which
       README, datasheet and this table cite.
   * - D8, the trim register's bench never sees frame_ok's reset value
     - A register that resets frame_ok to 1 passes all 1375 checks and the reset test, then
       loads code 0 on one CS_N pulse without SCK.
     - minor
     - The case "reset, CS_N pulse with no SCK, then a 1-bit frame: the setting stays RANGE 0,
       code 128" in the self-checking bench, and a 10 ms watchdog in the reset test.
     - Rows logic_bench and logic_reset (``benches/logic/``).
     - 0 failed of 1383 checks. A copy with frame_ok reset to 1 fails 26 of 1383 (``signoff sim
       signoff/wento.toml logic``, bench on 38a4495, 2026-12-25).
   * - D9, the datasheet lacks what an integrator needs
     - No min/typ/max table over the corners, power only at code 255, no VREF load, current per
       supply, wait after a write or reset setting, and RANGE 1 given as 1.491 times in frequency
       where the transistors give 1.470-1.482.
     - minor
     - An electrical-characteristics table with conditions and sources, and integration notes.
     - ``docs/datasheet.md`` and its runs (``make datasheet-runs``).
     - Done: docs/datasheet.md (CI run on 638dd1c and make datasheet-runs on the same circuits).
   * - E1, the drawn resistor extracts under another name
     - Magic extracts ``sky130_fd_pr__res_xhigh_po_0p35``, a separate class in netgen, so LVS
       fails, and the TC restore misses that name, so drift would silently lose the timing
       resistor's +11 %. Both names read 22.62 MΩ at l = 3067 in the combined library.
     - major
     - The schematic uses the drawn name, and the restore covers it and fails unless the timing
       resistor is among the restored instances.
     - The drawn resistor's LVS, and the drift bench's restore.
     - Not built yet (the drawn resistor comes next), listed.
   * - E2, none of the three comparator-body options keeps t_d
     - At ss_cold and 19.5 mV/µs the body on the tail gives 2.22 µs, a plain p-well 1.22-1.58 µs
       and a body at tail + 0.15 V 0.77-1.11 µs, and at 9.75 mV/µs even the last reads 0.90 µs.
     - major
     - The forward body stays with its costs bounded (D1), sized at the whole circuit's slope.
     - As D1, and row cmp_delay at the whole circuit's slope.
     - As D1: cmp_delay 0.563 µs worst at ss_cold at the whole circuit's slope (CI run on 638dd1c).
   * - E3, an off bit's source tied to VG leaves the units on at ff_hot
     - The units run at a VSG of 60-80 mV at ff_hot, so a tied unit carries 11-19 % of an on unit
       and span_up at ff_hot, RANGE 1 falls to 21 %. A write moves 0.84 pC into VG at ss_cold.
     - critical
     - The VG tie is not used. Pulling the source to VSS makes the units conduct backwards at
       ss_cold, so the fix is made under D2.
     - As D2, and rows dac_span_down_dc and dac_span_up_dc at ff_hot.
     - As D2: the off sources are pulled to VSS, and the spans at ff_hot hold (27.17 % up in RANGE 0;
       CI run on 638dd1c).
   * - E4, the model counts t_d in full, the circuit about half
     - IOUT's charge cancels in steady state, so T/2 = C(VREF + s_x t_d)/I with s_x about half of
       I/C at tt, and the full t_d overstates T/2 by 1.5, 2.5 and 1.0 % at tt, ss_cold and ff_hot
       against the 0.5 % row.
     - critical
     - As D3, with s_x from the whole circuit.
     - As D3.
     - As D3.
   * - E5, CI budget and the single rows
     - CI took 2076 s on the last full run and four more configurations add 12-17 minutes, a loop
       row on the op-amp's own configuration with a schematic DAC reads 6.5° high, and a macro
       trim takes 24-32 minutes on one core.
     - minor
     - CI at most 30 minutes on 8 cores by cheaper measurements, never by fewer seeds, corners or
       rows. Loop phase margin stays in the main configuration, and the macro's full trim is a
       make target.
     - CI's wall time in the run log of ``.ci/run``.
     - Met: CI 25 min 46 s on 8 cores, the two configurations side by side (CI run on 638dd1c).
       Unmet on a host where the trim bench's median run took 3.6 times as long: 81 min 34 s (CI run
       on 2c09a28, 2026-12-26), pending ci_time.
   * - F1, three conditions the documents left out
     - Corner figures without the resistor's TC, VREF late at the fs corner, and the RTL's first
       frame after power-up.
     - minor
     - Stated in the datasheet, design, model and trim-register documents.
     - None, documents alone.
     - Stated.
