Wento: cases from the second review of the plan
================================================

Two cases were raised by reading the plan and the specification; neither came from a simulation.
Each is kept here in short, with what the project does about it. The first review's findings
(R1-R14) and the test or run that guards each one are in ``docs/review.md``, which also carries
these two as S1 and S2.

S1. Trim range has no room for mismatch at the passive extremes
----------------------------------------------------------------

The plan's named range factors multiply to 1.745 (1.7154 x 1.005 x 1.004 x 1.006 x 1.002), not
1.737, so the 8-bit array's 1.760 leaves about 0.87 %, some 0.43 % per end. An op-amp offset of
1 % of VREF moves I_R, and so the frequency, by 1 % without moving the comparator thresholds: a part
with slow R and C and a -1 sigma offset can sit outside +/-0.5 % at code 255. The locked row
trim_every_corner samples mismatch only at the typical corner, so it would not see this. Steps
cannot widen the range: 255 steps of at most 0.3 % give at most 1.765.

Status: still open, and listed (``range_bit`` and ``extreme_trim_seeds`` on ``signoff/pending``).
The first whole-circuit trims agree with the case: with the range centred on code 117 at tt, the
ss process corner needs code 256.3 before R was set and ends at code 255 after (0.22 % error),
and ff trims to code 2 (``signoff sim signoff/wento.toml trim``, 2026-12-25); with R at 2508 um
the CI run on commit 1a3e458 trimmed ss to code 255 (0.116 %) and ff to code 0 (0.210 %). A comparator offset
of sigma about 14 mV, found since, makes the case stronger.

S2. A ramp's steering and discharge switches overlap
----------------------------------------------------

With steer A = Q and discharge A = NOT Q, steer A closes while discharge A is still on for one
inverter delay, long at 0.55 V, and IOUT's stored charge (about 0.3 pF at 0.3 V) drains to VSS
through ramp A. Up to 2 us of a 15.3 us half period can be lost, moving with corner and
temperature, where the plan claimed it cancels. The (0,0) state of the latch separates ramp A from
ramp B, not a ramp's own two switches.

Status: fixed. Each ramp's drives are a non-overlapping pair sensed at the switch gates (steer A
on only while Q is high and discharge A's gate is low; discharge A on only while Q is low and the
steer's gate is off), and (0,0) still discharges both ramps. The project's own row
``handover_overlap`` (``ramp.overlap_ns``, at most 0 ns) reads 0 ns at tt, ss_cold and ff_hot.

Review of the first whole circuit (C1-C6)
-----------------------------------------

Held on the first circuit that trims at tt, by reading its netlists, benches and sign-off report and
by runs outside CI. Each case, what guards it now, and its result (runs named in ``docs/review.md``;
``signoff sim`` runs of 2026-12-25 unless said):

C1. *Two locked rows judged less than they say.* The lock now splits them: trim_every_corner and
dac_step nominal at every corner, trim_every_seed (ten samples at each corner) and dac_step_seeds
(ten tt samples). Result (CI run on commit 0d6c039): trim_every_corner met (0.014-0.063 %); trim_every_seed met
on all 30 samples (0.130 % worst); dac_step met (0.2953 %
worst); dac_step_seeds unmet and pending, out of reach by analysis after three attempts.

C2. *The process corners use the whole 8-bit range.* The RANGE segment (60 of MP's 181 units on a
source switch) and the trim's choice of range. Result: ss_cold trims to RANGE 0 code 143 and
ff_hot to RANGE 1 code 69; every sample bracketed (CI run on commit 0d6c039).

C3. *Comparator offset about 23 mV sigma.* A first stage with gain (mirror loads that carry the
tail's own halves) and the project's rows cmp_offset (sigma over ten tt samples, at most 10 mV) and
cmp_stage1_gain (at least 20 dB). Result: sigma 6.98 mV; gain 24.0 dB at ss_cold, 29.1 dB at tt;
t_d 0.65 us at ss_cold, the slowest corner.

C4. *The resistor TC is missing outside the drift bench.* ``make tc-restored`` runs loop, body,
bias_start and startup once with the TC restored, beside the CI figure (``docs/listed-runs.md``).
Result: no row moves by more than a third of its margin, so none takes the restored TC in CI.

C5. *IOUT headroom at the slow corner's trimmed current.* The project's row iout_headroom on the
ramp bench at ss_cold, 0.55 V and 52 nA. Result: met with the steering PMOS at W = 16 (IOUT peaks
at 445.8 mV against 450 mV).

C6. *The power row's largest current moves.* The power bench runs RANGE 0 code 255, the highest
setting; the loop bench runs both ranges at codes 0 and 255; the dac bench every code of both
ranges. Result: power 129.7 nW with the extracted DAC (CI run on commit 0d6c039).

Review of the revised plan (V1-V5)
----------------------------------

V1. *A 4 mV comparator cannot stay fast, and r = 1.25 is too narrow.* The range is sized for the
offset instead: r = 1.49 (60 of 181 units), overlap 17.4 %; the comparator holds 10 mV sigma at
0.8 us. Guarded by cmp_offset, cmp_delay and trim_every_seed.

V2. *Linear interpolation in code is biased by t_d.* The trim interpolates T/2 linearly in
1/(336 + code). Guarded by ``tests/test_trim.py``: a table built from T/2 = a/(336 + code) + t_d
with t_d = 5 % of T/2, whose known answer the linear-in-code rule misses. Result: passes.

V3. *Current-source loads lose their operating point at ss_cold.* The mirror loads follow the
tail's own current; the cmp bench prints the first stage's output level and gain, held by
cmp_stage1_gain at every corner. Result: S1 at 110 mV, 24.0 dB at ss_cold.

V4. *t_d eats the frequency span at ff.* The trim bench prints the spans of the range that each
corner trims to and of the other one; rows trim_span_down and trim_span_up. Result: spans 26.3 %
worst; t_d 0.25 us at ff_hot.

V5. *VDDD off must not select a range.* RANGE = 1 switches the segment on through an nfet_01v8 on
its sources, which conducts only with the bit at VDDD; VDDD off reads as RANGE 0, code 0.
