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
