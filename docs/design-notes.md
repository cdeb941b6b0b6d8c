# Design notes: failures met, their causes and fixes

Each entry: symptom, cause, fix, and the run that showed it (command, corner, date).

## Comparator, ramps and latch (first cut; ngspice runs of benches/cmp.sp and benches/ramp.sp by hand at tt, ss_cold, ff_hot, 2026-12-25)
- **t_d 1.9 us at ss_cold.** Cause: an lvt NMOS pair with its gates at 0.3 V needs Vgs ~ 0.34 V
  there, so the tail node sat near 0 V. Fix: the pair's p-well on INN (forward body bias; the pair
  sits in an isolated p-well over deep n-well). Still open: the tail node sits at 18 mV at ss_cold,
  the tail is in triode and the comparator draws 21 nA instead of 33 nA.
- **t_d about 1 us at every corner.** Cause: N2 slewed 0.3 V on a few nA with the latch's load on it
  (cross-coupled loads gave 2.2 us, a longer NMOS mirror 1.4 us). Fix: smaller gate areas on X1/X2,
  an inverter buffer between N2 and the latch, a 15 nA tail.
- **ff_hot slowest (0.65 us).** Cause: N2 crossed the first inverter's threshold slowly. Fix: 5 nA
  of positive feedback limited by one VBP unit.
- **43 nA at ff_hot.** Cause: pfet_01v8_lvt at L = 0.75 leaked 4.3 nA while off. Fix: L = 1 (38 nA).
- **C_p 19-22 fF (over 1 % of C).** Cause: in weak inversion the pair's gate-to-body capacitance
  dominates. Fix: pair W = 6, steer W = 8: C_p 15-17 fF (0.72-0.95 %).
- **A stage 2 with no idle current gave t_d from 0.15 to 1.7 us by corner.** Cause: offset from Vds
  differences between the mirrors. Fix: reverted to the mirrored stage 2.
- **IOUT 482 mV at a handover at ss_cold (units need IOUT <= VDD - 0.1 V).** Cause: the PMOS
  steer's Vsg is V(IOUT), and IOUT charges its 0.3 pF during the (0,0) gap. Fix: wider steer and
  pull-ups on the handover path: 435 mV at 39 nA; still 456-460 mV at 52 nA (open).
- **Both comparators high resolved to QB = 1 at ff_hot.** Cause: whichever comparator released
  first overrode the latch's dominance. Fix: a dummy gate on CMPB (equal comparator loads) and a
  weaker discharge switch on B with a dummy that keeps C_p equal: Q = 1 at all three corners.
- **Steer-off path of four gates (170 ns at ss_cold).** Fix: the SA NAND form (0.65 -> 0.59 us);
  it lengthened the (0,0) gap.
- **Comparator offset under mismatch, sigma ~ 14 mV (tt_mismatch, seeds 1-8: t_d from -0.48 to
  +1.62 us).** Cause: lvt PMOS diode loads and mirrors (A_vt 10.9 mV um). Two to four times the
  mirror area gave ~9 mV and pushed t_d to 0.87-1.05 us. Open: about 3 % of frequency per part,
  against 1.3 % left for offsets in the range budget (auto-zero, one shared comparator, or range).

## Measurement and bench drivers (pytest and stand-in runs, 2026-12-25)
- **A settled run failed the 0.05 % settling check.** Cause: transient timestep error at
  reltol = 1e-4 alone (single periods 0.2 % short at code 255). Fix: `.options reltol=1e-4 trtol=1`
  in every whole-circuit deck (spread 0.0014 % at code 255, about 25 % more time a run).
- **`unknown subckt` under the sign-off tool.** Cause: SIGNOFF_NETLIST holds only the bench's
  listed cells. Fix: the command benches list all six blocks and the kit inverter.
- **A glitch at the start of each run.** Cause: in the op, CA sat at VDD through the open steer,
  so comparator A was high from the start. Fix: the stated start also holds CA = CB = 0.
- **A misnamed .ic node passed silently.** Cause: ngspice only warns ("IC on non-existent node").
  Fix: that warning is an error, and the stated nodes are checked in the initial solution.

## DAC, loop and integration (2026-12-25)
- **Mirror ratios set by W came out wrong.** Cause: the kit's model is binned in W, and wide
  devices are not proportional at these lengths (a pfet_01v8_lvt W = 11 L = 2 carried 0.36 x 11
  units at tt; an nfet_01v8_lvt W = 20 L = 4 about 2.2 x what W/L predicts; ngspice .op by hand).
  Fix: bias copies in the op-amp, the bias block and the comparators are repeated W = 1 L = 2
  instances; the DAC's groups are fingers of the unit (below).
- **The beta multiplier sat in its zero-current state for many ms.** Cause: at pA currents its
  loop gain is only K = 8 and leakage starts it slowly. Fix: a start-up branch (a MIM kick to X
  from the supply ramp, pulled back to VSS by a VBN copy once running): it settles 101-114 us
  after a 100 us ramp, and its current once running is under 0.04 nA (bias_start bench).
- **One whole-circuit run took over 130 s.** Cause: the DAC's 772 unit devices as separate
  instances (8 runs in parallel). A group of N units as one device of W = N is wrong in this kit
  (another W bin: at L = 20 a W = 8 device carried 0.44 of 8 units, and a trim at tt read a
  0.40 % step at 166 -> 167). First fix, since replaced: one device of N fingers (w = N, nf = N),
  0.995 of N units at tt and 11-13 s a run; but the kit scales each corner's Vt shift by the total
  width, so at ss_cold four fingers carried 1.065 of four units and at ff_hot 0.952, and the
  nominal dac step_max read 0.394 % at ss_cold and 0.327 % at ff_hot (0.2945 % and 0.2948 % with
  separate instances). Fix: each group is the unit with m = N and the kit's mult = N: 1.000 of N
  units at every corner, the mismatch spread of N summed units (30 tt seeds: 2.32 % against
  2.35 % for four instances; m alone, one shared draw, gave 4.51 %), and the nominal step_max
  back to 0.2945 / 0.2946 / 0.2948 % at ss_cold / tt / ff_hot (`signoff sim signoff/wento.toml
  dac`, 2026-12-25). CI's run on 56c6038 used the fingered DAC.
- **The dac bench's 256-point sweep took 100-230 s a run with 772 instances.** Cause: the DC
  solution of each code fell back to gmin stepping. With the m/mult groups the full sweep takes
  2-8 s, so the bench still solves every code.
- **Trimmed code 150 at tt with R = 2700 um (R4 asks 116 +/- 3).** Cause: R set from R*C alone.
  Fix: R = 2700 x 452/486 = 2511 um gave code 117 at tt; with the m/mult DAC 2508 um splits
  what the range leaves between the ss corner (code 255, 0.116 %) and ff (code 0, 0.210 %)
  (`signoff sim signoff/wento.toml trim`, 2026-12-25).
- **The planted DAC fault was not caught.** Cause: halving bit 7 lowers I(128), which raises the
  span above code 128 (31.9 %); only the span below falls (16 %). Fix: the fault aims at
  dac_span_down_dc.
- **The power bench stopped with "Undefined parameter [t1]".** Cause: a netlist .meas cannot
  bound another's window. Fix: the measures run in the control section, each checked.

## Trim procedure with the range bit (pytest and `signoff sim signoff/wento.toml trim --corner tt`, 2026-12-25)
- **The trim returned the second-best code on a table with a 5 % comparator delay.** Cause: with
  T/2 = a/(336 + code) + t_d, f bends below the straight line through f(0) and f(255), so
  interpolating f linearly in code predicted 130 for a crossing at 128.3; 130 and its neighbour
  129 both sat above the target and the rule returned 129 (0.7 of a step off, against 0.3 for
  128). Fix: interpolate 1/f linearly in x = 1/(336 + code), in which that form is a straight
  line: the same table gives 128 (tests/test_trim.py, known-answer test).

## Range bit, corners and mismatch (2026-12-25)
- **The process corners used the whole 8-bit range; seeds at ss_cold and ff_hot trimmed 4-9 %
  off.** Cause: the corners alone need k_max/k_min ~ 1.77, the 8-bit array gives 1.759, and the
  comparator offset spreads each corner's trimmed code by sigma ~ 7 % of f. Fix: a 60-unit
  segment of MP on a source switch (RANGE; 121 or 181 units), so the two ranges differ by
  r = 1.490 and overlap by 17.4 % at every corner (`signoff sim signoff/wento.toml dac`, tt,
  ss_cold, ff_hot). R re-centred from 2508 to 3067 um (x sqrt(4.884 x 1.856)/sqrt(3.265 x 1.856)
  in k): ss trims to RANGE 0 code 147 (k = 3.99), ff to RANGE 1 code 74 (k = 2.27), whose
  geometric mean 3.007 sits 0.1 % from the union's 3.011 (`signoff sim signoff/wento.toml trim
  --corner ss_cold,ff_hot --samples 0`, with the first comparator, 2026-12-25).
- **Op-amp offset sigma 6.55 mV over ten tt seeds (row opamp_offset: 3 mV).** Cause: a
  body-driven pair's sigmaVt counts x1/(n - 1) ~ 2.9 at its input; the NMOS load's share is
  about 3.5 mV, the pair's about 5.5 mV (from runs at x1 and x4 area). Fix: pair W*L 107 -> 643
  um2 and load 80 -> 461 um2: sigma 2.69 mV (`signoff sim signoff/wento.toml body --corner tt
  --samples 10`). The larger pair's n-well on VR and the load mirror's pole took the phase margin
  at ff_hot from 71 to 56 deg; Cc 55 x 55 -> 70 x 70 um brought it to 67 deg (`signoff sim ...
  loop --corner ff_hot`).
- **IOUT reached 461 mV at ss_cold, 0.55 V, 52 nA (limit VDD - 0.1 V = 450 mV).** Cause: the PMOS
  steer's Vsg is V(IOUT). Fix: steer W 8 -> 16 (L = 0.5): 446 mV at 52 nA; W = 12 gave 451 mV.
  The highest setting at ss_cold (58 nA) still reaches 453 mV (`signoff sim signoff/wento.toml ramp
  --corner ss_cold --at iout_dc=52n` and `=58n`). The wider steer adds ~3 fF to each ramp (the
  period at 52 nA moved by 0.16 %).
- **dac_step_seeds: 0.314-0.556 % over the ten tt seeds with the range bit (all ten above
  0.3 %).** Cause: the 8-bit binary array's carry DNL (R5). Attempt 2: unit W*L 20 -> 32 um2
  (W = 1.6, L = 20; L = 32 has no model in the kit): 0.309-0.500 %, all ten above 0.3 %, with
  C_VG near 48 pF of the 50 pF line; not kept. Attempt 3: a unit of pfet_01v8 (A_vt 5.9 against
  10.9 mV um, half the spread at equal area): its threshold is too high for the supply, the loop
  saturates with VG at VSS and I_dac reads 1.8-2.9 nA at tt and 0.28-0.31 nA at ss_cold against
  ~40 nA (`signoff sim signoff/wento.toml dac --samples 10` and `--samples 0` on copies of the
  project, 2026-12-25). The nominal step (0.295 % at every corner) already sits at the limit
  because +-25 % of span with 255 linear steps needs B <= 380, so any mismatch at the 0 -> 1 step
  or the 127 -> 128 carry exceeds 0.3 %.

## Comparator with gain: the first stage that waited at VDD
- Symptom: the first cut of the comparator with gain (mirror-loaded first stage, 29 dB at tt,
  output S1 on the ramp's side) had t_d of 1.43 µs at tt and 2.37 µs at ss_cold on the cmp bench
  (`signoff sim signoff/wento.toml cmp --corner tt,ss_cold,ff_hot`, 2026-12-25), against 0.8 µs;
  more tail units (five, eight), a smaller second-stage gate on S1 and other load sizes brought
  ss_cold only to 1.1 to 1.4 µs.
- Cause: a stage with gain rests against a rail while the ramp is far below VREF. With S1 on the
  ramp's side it rested at VDD and, after the crossing, had to fall ~0.35 V at ss_cold (to the
  diode's level, 0.11 to 0.14 V there) on a current that grows only with the overdrive: about
  sqrt(2·ΔV·C/(g_m·slope)) ≈ 1 µs for 7.5 fF on S1 and the ~10 nA that the starved tail gives.
- Fix: the diode on the ramp's side and S1 on VREF's side. A low ramp leaves the diode and so the
  mirror without current: S1 waits near the tail node, 50 to 60 mV under the balance level at
  ss_cold, and the stage idles. Because it draws its tail only near the crossing, twelve tail units
  cost little average power (the oscillator's power at code 255 fell from 130.1 to 119.6 nW, schematic DAC; `signoff sim signoff/wento.toml power --corner tt`, 2026-12-25). The
  second stage's sink is twice its replica, so N2 falls sooner. t_d 0.40 / 0.65 / 0.25 µs at tt /
  ss_cold / ff_hot; offset σ 6.98 mV over ten tt samples (same command, `--samples 10`).

## Start-up at ss_cold after the op-amp's pair grew
- Symptom: the locked startup row read 1.16 % at ss_cold, 0.55 V (limit 1 %; f +4.35 % at 1 ms,
  +1.17 % at 2 ms, +0.27 % at 3.3 ms), with tt and ff_hot at 0.35 % and 0.30 % (`signoff sim
  signoff/wento.toml startup --corner tt,ss_cold,ff_hot`, 2026-12-25, found first by the listed
  runs of docs/listed-runs.md).
- Cause: the op-amp's input pair grew from 107 to 643 µm² a device for the opamp_offset row. Its
  gate line VGB follows VRP's overshoot up through the replica diode at power-up and comes back
  down only through the replica's ~0.26 nA feed, which at ss_cold also sits in triode near 23 mV.
  A larger feed would speed it but it is drawn from VRP, so MP would carry it: 4 nA moved the
  ss_cold trim from code 146 to 62 and would add its PTAT/R slope to the drift.
- Fix: a power-on clamp in the op-amp. A 0.2 pF MIM lifts PO with the supply ramp and a
  0.26 nA VBN sink lets it fall over ~0.4 ms; while PO is high a small nfet_01v8 holds VGB at VSS,
  so VGB never waits above its level, and the replica diode lifts it to its level once PO falls.
  startup 0.115 / 0.134 / 0.224 % at tt / ss_cold / ff_hot; loop, body and opamp_offset unchanged
  (same command, and loop, body, body --samples 10, 2026-12-25).

## Listed runs (docs/listed-runs.md, 2026-12-25)
- **startup at ss_cold, 0.55 V: 1.167 % at 2 ms (limit 1 %; 0.011 % in the CI run on 1a3e458).**
  f runs high and settles over ms (+4.35 % at 1 ms, +0.27 % at 3.3 ms); the loop alone from 0 V
  shows it too (benches/loop_start.sp: I_dac +1.60 % at 2 ms). Cause: the op-amp's pair gate line
  VGB is pulled down by the replica's ~0.26 nA sink against the gates of the 643 µm² pair (grown
  from 107 µm² for offset), and at ss_cold that sink ends in triode at VGB = 23 mV; VGB is still
  170 mV off at 2 ms, and the op-amp's offset and the replica's share of MP's current move with
  it. The pair alone back at 107 µm² settles to 0.0004 % by 2 ms, but misses opamp_offset. Fix: the
  op-amp's power-on clamp of VGB (entry "Start-up at ss_cold after the op-amp's pair grew").
## Drawn DAC array (layout/wento_dac.tcl; `make layout`, `signoff run signoff/wento_dac.toml`, `signoff sim signoff/wento.toml loop` and `trim`, 2026-12-25)
- **Loop phase margin 49.0 deg at ff_hot with the extracted array (67.2 deg on the schematic;
  unity gain 3.6 kHz against 7.4 kHz).** Cause: MP's 181 units were spread over all 52 rows, so
  VRP ran an m2 track the width of every row, 0.36 um from the VDD and SR tracks: 2.59 pF on the
  loop's 30 Mohm node (RS + R), a pole near 2 kHz. Runs on edited copies of the extraction: VRP's
  capacitors removed gave 64.9 deg, scaled to 0.25 gave 57.4 deg, VG's removed gave 54.2 deg.
  Fix: MP and its range segment fill the 14 central rows (still point-symmetric; MP's ratio to
  the base only centres the range, which the trim takes out), and VRP rises on m3 straps over
  the band's drain columns to one m2 track: 0.27 pF, 60.6 deg. Joining the gate strips of
  neighbouring units on m1, so that a row's m2 VG line only reaches its first unit, took VG from
  7.9 to 6.4 pF and the margin to 61.0 deg; the rest of VG is the units' own gate contact strips.
- **The whole-circuit trim stopped at tt: "trim_r0_c255: not settled" (halves 0.065 % apart,
  limit 0.05 %); on the schematic it trimmed (code 32).** Cause: 0.42 pF from IOUT to VG, mostly
  each IOUT track's fringe to the next row's gate strips 0.7 um below it: every handover's step
  on IOUT kicks the gate line, and the loop takes longer than the run's window to settle. Runs
  with edited copies: IOUT-VG alone removed settles (code 29, 0.001 %), IOUT-VDD removed does
  not. One more micron of room (0.23 pF) settled at tt and ss_cold but not at ff_hot (r0 c128,
  0.053 %); three more (0.15 pF) settled everywhere at 30 % more height. Fix: one micron of room
  and a VDD line between each IOUT track and the next row: IOUT-VG 0.11 pF, IOUT 2.1 pF in all,
  the array still 390.6 x 357.1 um; trims at tt (RANGE 0 code 28, 0.097 %), ss_cold (RANGE 0
  code 143, 0.077 %) and ff_hot (RANGE 1 code 71, 0.036 %), all at 27 C and 0.6 V, nominal.
- **The layout fault's build failed, which signoff counts as no catch.** Cause: `make layout`
  merges the extraction from `signoff extract`, which refuses a layout that does not match the
  schematic. Fix: the fault's build remakes the GDS alone (`make build/layout/wento_dac.gds`),
  and LVS catches the extra device.
- **dac_step_drawn over the ten tt seeds: 0.327-0.514 % (limit 0.3 %), nominal 0.295 % at tt,
  ss_cold and ff_hot.** Cause: the unit's mismatch at the 0 -> 1 step and the 127 -> 128 carry,
  as dac_step_seeds on the schematic (0.31-0.56 %); the drawn array adds nothing at DC (the
  seeds' draws follow the order of the merged devices, so each redrawn map reads its own set).
  Open.
- **Comparator current at fast, hot corners: 131 to 170 nA a comparator with its ramp below VREF**
  (cmp bench at ff_hot and the two ff crossings; plan ≤ 40 nA; 24 nA at tt, 1.3 to 3 nA at ss; no
  row binds it, the power rows are at tt). Cause (operating point at ff, 70 °C, 0.55 V, INP at
  0.15 V): S1 is pulled to the tail node, so XM2 sits in triode and XM1, its body forward-biased
  at VREF, carries 13 of the 32 nA tail; D then rests at 0.405 V, not near VDD, so the replica XM6
  and the sink XM8 conduct and the second stage draws 58 nA; XM10 leaks 16 nA. The idle that the
  design counts on holds only where the tail is starved. Fix: open (comparator).
- **VREF 1 ms late at ss_cold: f overshoots to +1.08 % at 1.4 to 1.6 ms after VREF is up** (+0.66 %
  at 2 ms, +0.275 % at 3 ms, where R6 reads it and is met). Cause: the op-amp's power-on clamp of
  VGB follows VDD's ramp alone and has released when VREF arrives; VREF lifts VGB to ~228 mV through
  the replica diode and the ~0.26 nA feed brings it down at ~55 mV/ms, as in the start-up failure
  above. Fix: open (op-amp): a clamp that also follows VREF's or VRP's arrival.

## Trim over mismatch samples: unsettled runs and failed operating points
- Symptom: `signoff sim signoff/wento.toml trim --corner tt,ss_cold,ff_hot --samples 10`
  (2026-12-25, schematic DAC) gave a value on 23 of 30 samples: five stopped at the settling check
  (first- and second-half mean periods 0.050 to 0.070 % apart, limit 0.05 %) and two at the op
  ('Error: ... out of range for ^' in the op-amp's zero resistor, a res_xhigh_po behavioural body,
  during gmin stepping). A later ss_cold drift trim found a false op of 10 kV on a pair body node.
- Cause: after the op, VR still moves by ~0.3 mV for ~200 us (one ff_hot sample traced: VR 291.8 mV
  at 20 us, 292.4 mV at 100 us, 292.1 mV from 300 us): the op-amp's pair gate line is lifted fast
  by its replica diode and lowered slowly by the 0.26 nA feed, so it follows the running ripple on
  VRP over that time. The ops that fail depend on the sample and the setting; Newton from all nodes
  at the default start wanders through the resistor's expression.
- Fix: a steady run keeps its first 200 us out of the waveform (`tran ... tstart`), then discards 3
  cycles and averages 10 as before; the op starts from a guess of VR at VREF and VRP at
  VREF (1 + RS/R), and an op that fails or is absurd from that guess is run once more without it
  (the 10 kV case converges by source stepping then). The tt and ff_hot samples then all trim,
  0.123 % worst (`signoff sim signoff/wento.toml trim --corner tt,ff_hot --samples 10`,
  2026-12-25).

## The DAC's planted fault after extraction
- Symptom: the circuit fault dac_bit7_half_units no longer applied to circuits/wento_dac.spice once
  the range segment was added, and with the DAC array extracted in signoff/wento.toml a patch to its
  schematic moves no simulated figure.
- Fix: the circuit fault moved to the op-amp (tests/faults/opamp_mirror_diode_swapped.patch: the
  first-stage mirror's diode on the output side; the loop reads no gain at any corner, row
  loop_gain); the layout slip (one bit-7 unit in the dummy ring) is the drawn array's fault, caught
  by LVS in signoff/wento_dac.toml.

## Trim register through the stock flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then `signoff sim signoff/wento.toml flow --corner tt`, 2026-12-25)
- **CTS stopped the flow: 406 delay buffers, DPL-0036.** Cause: the tree builder found the count's
  clear (`RST_N & ~CS_N`) as a gated branch of CS_N and balanced its rising edge, which is CS_N's fall
  50 ns after its rise in the SDC's frame, against the load register's tree. `-delay_buffer_derate 0`
  did not stop it. Fix: `CTS_ARGS` with `-clk_nets {SCK CS_N}`: a tree on each root, none on the
  clear (0 delay buffers).
- **22 hold violations after the tree, −0.69 ns, that repair could not close.** Cause: 1 ns of clock
  uncertainty, meant for the tester's edge placement, applied to every register-to-register hold
  check. Fix: 0.1 ns; the tester's edges are in the frame timings and SDI's delays. No hold buffer
  was then needed.
- **The output load raced the count's clear, untimed.** Cause: CS_N's rising edge both loaded the
  outputs on `count == 9` and cleared the count; OpenSTA does not carry a clock through a clear-to-Q
  arc as data, so no check saw the race. Fix: the verdict is registered on SCK (`frame_ok`, reset by
  RST_N alone) and the load uses it; ports behave as before (an Icarus comparison of both versions,
  20 000 random frames, no mismatch).

## Trim register benches (benches/logic/; `python3 -m wento.bench_logic` and `signoff sim signoff/wento.toml logic --corner tt`, Icarus 13, 2026-12-25)
- **vvp stopped at time 0 with the model powered and the register not yet reset.** Cause: the
  model reads an x RANGE as k = 0, so T/2 = inf, and `#(inf)` never advances time. Fix: both
  benches power the model (VDD_OK) after the first reset, and the logic bench stops with a FAIL
  line if the outputs turn x or z while it is powered; the model is left as committed (reported).
- **The x watch fired on known outputs (RANGE 0, code 0).** Cause: Icarus 13's `$isunknown`
  returns 1 for the concatenation of a 1-bit and an 8-bit known value. Fix: the XOR of the
  vector compared with x, and bit-by-bit tests in the reset test.

## Model against the transistors (`signoff sim signoff/wento.toml model`, 2026-12-25)
- **The first model read 15-16 % fast at tt.** Cause: C + C_p and V0 were taken from the ramp's
  slope between VTH/3 and 5·VTH/6 and its intercept; but IOUT carries 2.3 pF (the drawn array's
  drains and wiring), which gives its charge to the new ramp at the handover and takes it back as
  the steer enters triode near VTH, so the ramp is far from a straight line. Fix: a charge balance
  between two VTH crossings, where IOUT's node is back at the same level and its charge cancels.
- **C + C_p from that balance moved by 1.4 % between the lowest and highest current at tt.** Cause:
  the handover's own time (the steer opening, IOUT's charge moving) does not scale with the
  current, so no single capacitance holds. Fix: C + C_p from the middle current, and t_d at each
  current as the rest of the half period, interpolated in 1/slope (it is close to linear there).
- **0.46 % slow at ss_cold, RANGE 1, code 0.** Cause: the DAC units' output conductance. At
  ss_cold they have 0.18 V at the loop's IOUT level, and the current falls by about 14 % per volt
  of IOUT; at the lowest current the steer needs less Vsg, IOUT sits 26 mV lower and the units give
  0.36 % more. Fix: LAMBDA from the loop block and IOUT's running level against the current from
  the ramp block: 0.089 / 0.166 / 0.252 % at ss_cold / tt / ff_hot.

## Common centroid of the drawn DAC array (`signoff sim signoff/wento_dac.toml centroid --corner tt`, `signoff run signoff/wento_dac.toml --only faults`, 2026-12-25)
- **A slip in make_map's pair slot went unseen.** Pairing each dealt slot (r, c) with (51 - r, c)
  instead of (51 - r, 14 - c) moves bit 2's centroid 121 um left and bit 3's 55 um right, yet LVS
  matches and the merged extraction holds the same devices (its wiring capacitances move by 22 fF
  at most). Cause: a capacitance-only extraction makes each net one node, so no check saw where a
  unit sits. Fix: the command bench `centroid` (wento/bench_centroid.py) extracts the GDS flat in
  Magic, tells the groups apart by their source and drain nets and the slots by their positions,
  and holds the worst group's centroid to half a row pitch (row dac_centroid) and the ring to
  dummies on VDD with no empty slot (dac_ring_active, dac_ring_empty). The slip is now the planted
  fault dac_centroid_slip: 22.41 row pitches against 0.5 (faults run on 9599cb0).
- **The sign-off refused the first cut of the bench.** Its figures were "not this circuit's",
  because a command bench of a drawn block must read `$SIGNOFF_NETLIST`, and the first cut read
  only the GDS. Fix: the bench counts every group's units and the dummies in that netlist too,
  and fails unless they equal the GDS's counts, so a stale GDS cannot stand in for the layout
  that was extracted.

## Trim register benches: frame_ok's reset value (`signoff sim signoff/wento.toml logic`, on copies with the RTL changed, 2026-12-25)
- **A register whose frame_ok reset to 1 passed every check.** The bench as it was gave 0 failures
  of 1375 checks and the reset test 0 unknown bits, yet that register loads code 0 on one CS_N
  pulse without SCK. Cause: every frame in the bench sets frame_ok on its own SCK edges before
  CS_N rises, so no case saw its reset value. Fix: a case straight after reset, a CS_N pulse with
  SCK idle and then a 1-bit frame, with RANGE 0, code 128 required after each. The same register
  now fails 26 of 1383 checks, 13 at each SCK rate (bench on 38a4495).
- **The reset test ended without a word when CLK never came.** With RANGE left out of the reset,
  the model never starts CLK, the test waits on its first edge, and vvp ran out of events with
  no final line. The command bench already failed on the missing line, but the test gave no
  reason. Fix: a watchdog at 10 ms of simulated time (the test takes about 0.09 ms) prints a FAIL
  line and ends the test before its final line.

## The model as the charge it counts (`signoff sim signoff/wento.toml model` and `benches/records.toml model_params`, 2026-12-25)
- **The residual model saw no wrong capacitance.** C_p and t_d were what was left of the ramp
  block's half periods (C_p = -20.2 fF in the typical set), so doubling the MIM's C moved no model
  frequency. Cause: a fit absorbs any error of its own inputs. Fix: every term now comes from its
  own block (C from the MIM, C_p from the loaded ramp node's .ac over 0 to VREF, VTH from a slow
  ramp, s_x and t_d from the ramp block at the crossing), and the ramp block's half periods only
  check the equation (row model_residual, at most 0.2 %).
- **The first charge equation missed 0.44 % at ff_hot.** With T/2 = (C + C_p)(VTH + s_x t_d)/I and
  s_x taken over the last 10 mV below VTH, the residual read 0.14 % at tt and 0.44 % at ff_hot
  (equation short). Cause: each ramp starts its charge below 0 V (0.26 mV at tt, 0.41 mV at
  ff_hot), pulled down by the charge of its discharge switch turning off and its steer turning
  on, and the slope through t_d is not the slope just below VTH. Fix: a start level VK (positive,
  the ramp's level below 0 V as its steer turns on) and s_x t_d taken as the ramp's rise from its
  VTH crossing to its steer off. Residual 0.036 % at ss_cold, 0.070 % at ff_hot; agreement with
  the transistors 0.11 % at ss_cold, 0.19 % at ff_hot.
- **The slow-ramp threshold block ran out of charges at ss_cold.** Comparator B had tripped once
  where two were needed: the first charge also fills IOUT's 2.3 pF from 0 V, so it takes twice as
  long. Fix: a run of three charge times of each side, not 2.2.

## DAC write settling (`signoff sim signoff/wento.toml dac_write --corner tt|ss_cold|ff_hot --samples 0`, 2026-12-25)
- **The drawn array missed 0.02 % 2 ms after a write: 0.047 / 0.044 / 0.048 % at tt / ss_cold /
  ff_hot (commit 6519fee), the worst write 255 to 0 (+0.047 % at tt), 128 to 127 at +0.041 %.**
  Cause: an off bit's source floated, and its wiring (s7 2.12 pF, s6 1.70 pF, all eight 6.0 pF)
  drained through the bit's off units into IOUT. A floating source falls by U_T in ln(I) for each
  U_T, so after a few hundred µs its current is about C·U_T/t whatever it started from: 5 pA at 2 ms
  for 0.4 pF, which is 0.02 % of code 0 in RANGE 1 (25.6 nA). Less wiring would have had to reach
  0.4 pF for all eight sources together, so it was not tried. Fix: each source net (S0..S7, SR)
  has a pfet_01v8_lvt pull-down (W 1, L 0.5) to VSS, gated by its own bit: when the bit is off the
  source sits within a few mV of VSS, where an off unit carries about 1e-7 of an on unit in either
  direction at IOUT = 0.15 V. Result (commit a17842c): 0.0108 / 0.0088 / 0.0006 %, the worst now
  RANGE 0 to 1, which is the V-to-I loop taking up the range segment's 60 units (1.7 ms to stay
  within 0.02 % at tt). The pull-downs add 2 to 3 fF to each source net and leave IOUT (2.10 pF),
  VG (6.53 pF) and VRP (0.29 pF) as they were.
- **The held source's current alternated by ±20 % on every other step after a write, while every
  node voltage stood still.** Cause: trapezoidal integration rings in the current of a voltage
  source that holds a node with capacitance on it. Fix: the bench runs with method=gear; the
  setting held from the op to 1 ms then reads within 1e-5 % of its op at every corner.
- **With the pull-downs in the netlist, dac_step_drawn's ten samples read 0.311 to 0.507 %
  (before: 0.314 to 0.464 %).** Cause: the merged netlist listed the new devices among the units,
  so every unit drew another mismatch value at the same seed. Fix: layout/merge_extracted.py puts
  the pull-downs last. The same ten parts then read 0.315 to 0.470 % (`signoff sim
  signoff/wento_dac.toml dac_alone --corner tt --samples 10`): each sample's largest step, always a
  carry, grows by 0.0004 to 0.006 %, because a floating off source used to leak a little of its
  switch's current into IOUT through the off units.

## Comparator body (`signoff sim signoff/wento.toml cmp` and `cmp_slope`, 2026-12-25)
- **VREF fed the pair's p-well and the comparator idled at 170 nA at ff_hot.** Cause: the p-well
  sat on INN while the sources fall to a few mV with the ramp low, so every n+ junction of the pair
  was forward-biased by 0.3 V (4.6 nA from VREF a comparator at 70 °C). Fix: the p-well takes
  I_B/128 from a mirror of unit devices and rests one forward junction above the sources, 0.33 V
  at ss_cold, 0.25 V at tt and 0.17 V at ff_hot with the ramp held; INN now carries gates alone.
- **The kit's p-well/deep-n-well diode stopped every transient.** Cause:
  `sky130_fd_pr__model__parasitic__diode_pw2dn` carries rs = 9e-10 Ω, which ngspice divides by
  the unscaled area (60 µm² gives 6.7e10 S), so a current-fed p-well node reads as a singular
  matrix ("check node pw", then "Timestep too small"); `diode_pw2nd_05v5` is the n+/p-well diode
  and has the same rs. Fix: the junction is carried by the kit's vertical NPN, whose base-collector
  junction is the p-well over deep n-well (cjc 17 fF, about the pair's p-well).
- **With a kit NPN on every n+ region, t_d at tt rose from 0.43 to 0.77 µs at 9.75 mV/µs.**
  Cause: each W1p00L1p00 unit brings its own 7 fF emitter junction, which the pair's ad and pd
  already count, so D and S1 carried 14 fF each twice over. Fix: one NPN on the shared source T,
  the n+ region that is forward-biased longest; its collector current stays in the pA range.
- **A W = 0.42 feed gave 18 pA at ss_cold and 464 pA at ff_hot.** Cause: a W = 0.42, L = 8 sink
  against W = 1 units, and a narrow mirror, do not keep their ratio across corners. Fix: a stack
  of four VBN units into eight parallel PMOS units, and a stack of four PMOS units out (I_B/128):
  21 / 37 / 153 pA at ss_cold / tt / ff_hot (the
  PMOS stack's junctions leak into the p-well at 70 °C).
- **cmp_stage1_gain read 19.8 dB at ss_cold with I_B/64.** Cause: the more forward body lowers
  the pair's threshold, the tail delivers more, the loads take more VSG and S1 falls toward T, so
  XM2 runs at about 80 mV of VDS. Fix: half the feed (I_B/128), 21.2 dB at ss_cold.
- **The first slope figure read 3.2 mV/µs.** Cause: it was a difference over 1 µs centred on the
  crossing, and the latch starts the discharge about 0.45 µs after it. Fix: a difference over the
  0.5 µs before the crossing.
- **The model bench failed at ss_cold: "ramp block not settled: half periods differ by 0.205 %".**
  Cause: the model's ramp block (wento/model.py, ramp_deck) starts with `uic`, so each p-well
  starts at 0 V and climbs to its level on 21 pA over the whole record (0.28 V at 20 µs, still
  rising at 280 µs), and t_d drifts with it. Fix, outside the comparator: the ramp block starts from
  an operating point with the latch stated, as the steady whole-circuit runs do; the p-well then
  repeats its cycle from the first period, and a copy with `uic` dropped read model_agreement
  0.090 % at ss_cold. The start-up row, which powers up from 0 V, is met (0.170 % at ss_cold).

## Start-up at ff_hot, 0.55 V (a 0.4 ms run of the startup deck saving the ramps and VR, 2026-12-25)
- **CLK chatters for half a millisecond after the supply ramp.** The startup bench's run at ff_hot
  took 574 s against 97 s at ss_cold, with 240 000 time points, 170 000 of them in the first
  0.5 ms. Saving the ramps showed CLK toggling at about 2.5 MHz from 100 to 250 µs: VR overshoots
  to 0.41 V (VREF 0.3 V), IOUT rises to 0.5 V, and neither ramp discharges fully between flips.
  The comparator as it was before its p-well feed gives the same (152 000 points in 0.4 ms against
  150 000). Cause, not traced further: the V-to-I loop starts at too much current (VR above VREF
  for over 0.3 ms), so both ramps sit near or above VREF between flips. Not fixed: the startup row (f within 1 % by 2 ms) is met, the datasheet
  says when CLK is valid, and the VG preset on signoff/pending is the fix that the plan holds.

## The centroid check after the source pull-downs (`bash .ci/run` on a clean clone of 5443d5f, 2026-12-25; its wento_dac.toml run failed, and its reports were not kept)
- **The centroid bench found the array off its grid.** With the nine source pull-downs drawn below
  the buses, the bench read "unit columns are not evenly spaced" and the rows dac_centroid,
  dac_ring_active and dac_ring_empty had no value, so the planted slip could catch nothing. Cause:
  the pull-downs are the units' kit device (pfet_01v8_lvt), and the bench took every such device
  for a unit; the check and the pull-downs were built side by side and first met in that run.
  Fix: a device with a diffusion on VSS is not a unit (no unit touches VSS), with a test case that
  holds pull-downs beside a centred array.

## The model bench on a slower host (`bash .ci/run` on a clean clone of 2c09a28, 2026-12-26 06:54 to 08:16 UTC, 8 cores; record docs/records/ci-2c09a28.md)
- **model_agreement and model_residual had no value: the model bench had not finished after 20
  minutes at any corner.** The circuits were those of the CI run on 638dd1c (the model bench about
  6 minutes a corner there, as docs/model.md gives it). Cause: this host is slower a core. The
  trim bench's 164 runs took a median of 101 s under CI's load, against 27.8 s in the CI run on
  638dd1c, and one of them (RANGE 0, code 128, tt) took 72 s alone when its deck was run again
  with `ngspice -b` and the run's .spiceinit (one thread) after CI had ended. The model bench's four
  ramp blocks alone took 16 minutes at tt, and the whole run 4894 s. The other benches finished
  inside their time-outs, the slowest being startup at ff_hot (2220 s of 45 minutes). Fix: the
  model bench's time-out is 45 minutes, as drift's and startup's are. It guards against a hung run
  and judges no figure.
