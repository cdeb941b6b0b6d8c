# Wento: how the design works

For a colleague joining the project. The specification and its locked limits are in
`signoff/wento.limits.toml`; what is not met yet is in `signoff/pending`; figures, with the runs
that made them, are in the README's results and in `docs/design-notes.md`. Every circuit file keeps
only short labels and the reason for each size beside its device; the reasoning behind them is here.

## Principle

Two 2 pF MIM capacitors charge in turn from a current I_dac. When the charging one reaches VREF
(0.3 V), its comparator trips, the latch flips, that capacitor is discharged and the other one
charges. With C_p the ramp's parasitic capacitance and t_d the comparator-plus-latch delay:

    T/2 = (C + C_p)·VREF/I_dac + t_d,      I_dac = k·I_R = k·VREF/R
    T/2 = (C + C_p)·R/k + t_d              f ≈ k/(2RC): VREF cancels

The V-to-I loop forces VREF across one res_xhigh_po timing resistor R, and the DAC copies that
current with a ratio k set by the trim setting:

    k(code, RANGE) = (B + code)/MP,        B = 336 units, MP = 121 units (RANGE 0) or 181 (RANGE 1)

One unit is a pfet_01v8_lvt W = 1 L = 20 throughout, so k is a ratio of unit counts.

## Blocks and ports

### wento_osc (circuits/wento_osc.spice): the top

| port | dir | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 0.55–0.65 V | analog core |
| VREF | in | 0.3 V | the patch's reference (benches feed it through 10 kΩ); loads: op-amp n-well, comparator gates |
| T0..T7 | in | 0 / VDDD | trim code from the trim register; only 1.8 V gates see it; VDDD off reads as code 0 |
| RANGE | in | 0 / VDDD | range bit, stored with the code; 1 switches MP's 60-unit segment on (k falls by 1.5); VDDD off reads as RANGE 0 |
| CLK | out | 0 / VDD | 32.768 kHz to the patch's sleep counter on VDD; bench load 20 fF plus one kit inverter on VDD |
| VDDD | supply | 1.6–1.95 V | the trim register's always-on rail; no analog device draws from it |

The top also carries the estimated wire loads of the schematic (VR, VRP, VREF, ramps, CLK). The
DAC's gate line and IOUT bus have none: the drawn array's extraction carries them.

### wento_bias: weak-inversion beta multiplier

| port | meaning |
|---|---|
| VDD, VSS | supply |
| VBN | gate of an nfet_01v8_lvt W = 1 L = 2 (source VSS) that sinks I_B |
| VBP | gate of a pfet_01v8_lvt W = 1 L = 2 (source VDD) that sources I_B |

I_B = n·U_T·ln(8)/R_B: 5.0 nA at tt, 3.3 nA at ss_cold, 9.4 nA at ff_hot (PTAT over a resistor
whose TC ngspice drops). Every user repeats the W = 1 L = 2 unit: the kit's model is binned in W,
and a wider device is not proportional (a pfet_01v8_lvt W = 11 L = 2 carries 0.36 of 11 units at
tt). The core's zero-current state is only weakly unstable, so a start-up branch pulls the PMOS
gate line down while a MIM kick holds X high during the supply ramp; once the core runs, a VBN
unit pulls X to VSS and the branch goes quiet (under 1 % of I_B). At ss_cold the VBP diode takes
0.43 V, so its VBN sink runs at 0.12 V and the VBP line gives 0.77 of VBN's current there; every
VBP user (op-amp tail and second stage) takes its currents from VBP alone, so the ratio between
them holds.

### wento_opamp: body-driven two-stage Miller op-amp

| port | top net | meaning |
|---|---|---|
| INP | VR | non-inverting input, on XMA's n-well |
| INN | VREF | inverting input, on XMB's n-well |
| OUT | VG | the DAC's gate line |
| VSR | VRP | MP's drain, VREF·(1 + RS/R) = VREF + 0.1 V: the gate replica's source |
| VBP, VBN | | bias lines |

The pfet_01v8_lvt pair takes its signal on the n-wells (bodies): g_mb = g_m·γ/(2√(2Φ_F + V_SB)),
after "Design and Fabrication of 0.5 V Two Stage Operational Amplifier Using Body-driven
Differential Input Stage and Self-cascode Structure" (2013), section 2.1; in weak inversion
g_m = I_D/(m·V_T) and g_mb = λ_B·I_D/(m·V_T), after "Design of OP-AMP using MOSFET of
Sub-threshold Region" (2016), section II, Table 1, so gain per stage is set by geometry. The
pair's gates sit at VGB from a replica (XMR) whose n-well is at VREF and whose source is at VSR =
VREF + 0.1 V, so the pair's common source stays near VREF + 0.1 V at every corner and no p+
junction is forward-biased by more than ~0.12 V at 70 °C. Raising a pfet's body raises |Vt|, so VR
up → less current in XMA → X1 down → XM2 sinks less → VG up → MP conducts less → VR down:
negative feedback with VR on INP.

Offset: a body-driven pair's offset is its σVt divided by (n − 1) ≈ 0.35, so the pair is large
(W·L = 643 µm², σVt 0.43 mV) and so is the NMOS load (461 µm²); the ten tt samples of the body
bench give σ(VR − VREF) against the 3 mV (1 % of VREF) row opamp_offset. The large pair's n-well
loads VR (R ≈ 23 MΩ), a pole near the loop's crossover, so Cc is 70 × 70 µm (~9.8 pF) with the
nulling resistor XRZ (~7.4 MΩ) putting the zero just under the second pole gm2/C_VG.

Power-on clamp: the large pair makes the gate line VGB heavy, and its only pull-down is the
replica's ~0.26 nA feed (a larger feed would be drawn from VRP and carried by MP, so it would move
I_dac and add its PTAT/R slope to the drift). At power-up VRP overshoots and VGB follows it up
through the replica diode. A 0.2 pF MIM lifts node PO with the supply ramp; a 0.26 nA VBN sink lets
PO fall over ~0.4 ms, and while PO is high a small nfet_01v8 (XMCL) holds VGB at VSS. The replica
diode then lifts VGB to its level. In the running state PO sits at VSS and XMCL is off.

### wento_dac: pass device, range segment, base mirror and 8-bit array

| port | meaning |
|---|---|
| VG | gate line from the op-amp |
| VRP | MP's drain (to RS, then R) |
| IOUT | the DAC's output, to the ramps' steering switches |
| T0..T7, RANGE | bits, 0 or VDDD, on nfet_01v8 source switches |

| group | units | source | drain |
|---|---|---|---|
| MP, fixed | 121 | VDD | VRP |
| MP, range segment | 60 | SR (switch XSR, gate RANGE) | VRP |
| base | 336 | VDD | IOUT |
| bit k | 2^k | S_k (switch XS_k, gate T_k) | IOUT |

I_dac = I_MP·(336 + code)/MP: in each range code 0 → 255 spans 591/336 = 1.759 in steps of
1/(336 + code) ≤ 0.298 %. RANGE acts on the mirror's input, so both ranges keep the same span and
steps; r = 181/121 = 1.50, and the two ranges overlap by about 17 % (union about 2.63 in k).
Every switch is 0.42 µm a unit (L = 0.5), so every unit sees the same drop; a bit at 0 leaves its
sources floating below VDD. VDDD off reads as RANGE 0, code 0.

In the schematic a group of N units is one kit device of the unit with m = N and the kit's mult =
N: m copies the unit (the same W bin and corner shift), mult divides the kit's mismatch σ by √N,
so the group's one draw has the spread of N units. Forms that were measured and are not used:
one device of W = N (another W bin), N fingers (the kit scales each corner's Vt shift by the total
width), 772 separate instances (right, but slow to simulate). Unit W·L = 20 µm² gives σ(unit) ≈
5 % and a gate line C_VG ≈ 30 pF (limit 50 pF).

**Drawn array** (`layout/wento_dac.tcl`, `make layout`; ![layout](wento_dac_layout.png)). 390.6 ×
357.1 µm: the 780 unit slots (772 units, 8 filler dummies) in a 15 × 52 array inside one ring of
dummies, every group point-symmetric about the centre, and the nine switches below it. The map
is made by the script (make_map) from the group sizes, and `build/layout/wento_dac.map` holds the
drawn copy. Every slot (r, c) pairs with (51 − r, 14 − c), and both slots of a pair carry the same
group, so each group's centroid is the array's centre and a linear gradient of Vt or oxide cancels
in every ratio (MP : base + code, in both ranges). The odd units (bit 0, MP's 121st) are the one
pair split between groups, on the two centre slots. MP and its range segment fill the 14 central
rows (topped up with base pairs), so that VRP, the loop's 30 MΩ node, needs no track through the
other rows. Elsewhere pairs are dealt along a serpentine to the group furthest behind its share,
so the base and every bit are spread over the outer rows and interleaved. The dummy ring gives
the edge units the same neighbours as the inner ones; dummies and fillers have gate, source and
drain on VDD. Wiring: the gate strips of neighbouring units are joined on m1, and each run's
first unit vias to one m2 VG line a row; each unit's source and drain columns drop on m1 to the m2
track of their net under the row, and the tracks reach m3 spines left of the array. A VDD line
under each IOUT track keeps IOUT off the next row's gates. VRP rises on m3 straps over the band's
drain columns to one m2 track. The bit, range and VDD spines run down to m2 buses on the switches'
columns below the array; under the buses each source net has its pull-down pfet in one n-well
strip, its gate taken from its switch's gate on m3, so that an off bit's sources sit at VSS
instead of floating (a floating source and its 0.1 to 2.1 pF of wiring drained into IOUT for
milliseconds after a write). Extracted
wiring (Magic, capacitance only): VG 6.5 pF (on top of the units' ~30 pF of gate), IOUT 2.1 pF
(0.11 pF of it to VG), VRP 0.29 pF, SR 0.59 pF. Every bench of `signoff/wento.toml` that holds the
DAC runs this extraction, with each group of parallel units merged into one kit device with m = N
and mult = N (`layout/merge_extracted.py`); the schematic's estimated VG and IOUT wire loads are
gone. Extracted against schematic at 27 °C, 0.6 V (`signoff sim`, 2026-12-25): dac step_max
0.295 % either way; loop phase margin at ff_hot 60.7° against 67.2°, at tt 69.7°, at ss_cold 78.8°.

### wento_ramp: timing capacitors and switches

| port | meaning |
|---|---|
| IOUT | from the DAC |
| CA, CB | the ramps (2 pF each) |
| SA, SB | steer gates, PMOS, low = on |
| DA, DB | discharge gates, NMOS, high = on |

The steer is a pfet_01v8_lvt with its source and n-well on IOUT: with the gate at VSS its Vsg is
V(IOUT), so IOUT sits at the Vsg that the DAC current needs while a ramp starts and about 0.1 V
above the ramp at its end. An NMOS steer would have only VDD − 0.3 V of Vgs with 0.3 V of body
bias and would need mm of W at ss_cold. The DAC units need IOUT ≤ VDD − 0.1 V: at ss_cold, 0.55 V
and 52 nA (the slow corner's trimmed current) a W = 8 steer let IOUT reach 461 mV; W = 16 keeps it
under 450 mV (row iout_headroom). B's discharge switch is weaker than A's (with an off dummy so
C_p matches): when both ramps sit above VREF, A releases first and the latch resolves to Q = 1.

### wento_cmp: subthreshold two-stage comparator (×2)

| port | top net | meaning |
|---|---|---|
| INP | CA or CB | the ramp |
| INN | VREF | threshold |
| OUT | CMPA or CMPB | to the latch; high when INP > INN |
| VBN | | bias line: 13 units (tail 12, feedback 1) |

**First stage.** An nfet_01v8_lvt pair (W = 6, L = 0.42) on twelve VBN units, loaded by a
pfet_01v8_lvt mirror (W = 3, L = 2). The mirror's diode sits on the ramp's side (D) and the output
S1 on VREF's side. Gain from INP to S1 at balance: 29.0 dB at tt, 21.2 dB at ss_cold, 27.1 dB at
ff_hot (`signoff sim signoff/wento.toml cmp`, 2026-12-25); the row cmp_stage1_gain holds it at
20 dB or more. The loads carry the tail's own halves, so S1 sits at the diode's level at balance
at every corner, also at ss_cold where the tail node is at ~20 mV and the tail delivers less than
its units.

**The pair's body.** The pair sits in its own p-well (PW) over a deep n-well on VDD. A forward
body is what lets 0.3 V on the gates carry the tail at ss_cold (a pair with its body on the tail,
or plain p-well, reaches only 1.2 to 2.2 µs of t_d there), but a p-well tied to VREF was
forward-biased by 0.3 V for most of each half period: VREF supplied 4.6 nA a comparator at 70 °C,
and the comparator idled at 170 nA at ff_hot. PW is now fed a bounded current instead, I_B/128
from the VBN line through unit devices (a stack of four NMOS units, eight PMOS units in parallel
into a stack of four): 21 / 37 / 153 pA at ss_cold / tt / ff_hot. PW then rests one forward
junction above the pair's sources, 0.33 / 0.25 / 0.17 V with the ramp held low, so its forward
bias falls as the junction warms and the cold corner keeps its speed. INN now drives XM2's gate
alone: VREF's DC load of both comparators is under 1e-4 nA (row cmp_vref_load, ≤ 1 nA). The
vertical NPN that the p-well makes with the pair's n+ sources (emitter) and the deep n-well
(collector) is in the schematic as one kit `sky130_fd_pr__npn_05v5_W1p00L1p00` on T; its
base-collector junction also stands for the p-well/deep-n-well diode, since the kit's own
parasitic diode model makes the matrix singular on a current-fed node (signoff/pending,
cmp_pwell). The fed p-well is slow: after a start or a change of duty it settles over about ten
periods, which the model's ramp block waits out.

Why the diode on the ramp's side: a first stage with gain rests against a rail while the ramp is
far below VREF, and after the crossing its output has to travel from that rail to the balance
level on a current that grows only with the overdrive. With the output on the ramp's side (first
cut) S1 rested at VDD and had ~0.35 V to travel at ss_cold: t_d 1.4 to 2.4 µs there. With the diode
on the ramp's side, a low ramp leaves the diode, and so the mirror, without current: S1 rests near
the tail node, tens of mV under the balance level, and the whole stage idles (with the p-well fed
from the bias, 0.8 / 1.7 / 27.6 nA at ss_cold / tt / ff_hot with the ramp held at 0 V, CI run on
638dd1c). Since it draws its
tail only near the crossing, the tail can be large (12 units, ~47 nA at tt) at little average
power: the oscillator's power at code 255 fell from 130.1 to 119.6 nW with this comparator
(schematic DAC; `signoff sim signoff/wento.toml power --corner tt`, 2026-12-25), and reads 129.0 nW
with the extracted array and the fed p-well (CI run on 638dd1c).

**Second stage.** XM5 (gate S1) against its replica XM6 (gate D), XM6's current mirrored into N2 by
XM7/XM8: N2's threshold is S1 = D, whatever the tail's current. XM8 is twice XM7, which trips N2 a
little early (n·U_T·ln 2 at S1, about 1 mV at the input) and makes N2 fall faster. Before the
crossing XM5 holds N2 at VDD and XM8 carries XM6's current, nothing while the stage idles.

**Back end.** An inverter (high threshold, so the falling N2 trips it early), a feedback device
that sinks one VBN unit from N2 once N3 rises, and two inverters to OUT.

**Figures** (`signoff sim signoff/wento.toml cmp cmp_slope --corner tt,ss_cold,ff_hot`,
2026-12-25): t_d 0.46 / 0.55 / 0.22 µs at tt / ss_cold / ff_hot in the whole oscillator at each
corner's trimmed setting, where the ramp's slope at VREF is 9.5 / 17.5 / 8.7 mV/µs (row cmp_delay,
≤ 0.8 µs); idle current with the ramp held at 0 V 1.7 / 0.8 / 27.6 nA (row cmp_idle, ≤ 40 nA);
input offset σ 4.64 mV over the ten tt mismatch samples (row cmp_offset, ≤ 10 mV); ~10 fF of gate
on the ramp. The largest forward bias of a comparator junction is printed (forward_mv: 270 / 343
/ 182 mV); the stretch row cmp_forward holds 70 °C to 150 mV and is missed.

### wento_latch: NOR latch, switch drives, CLK buffer

| port | meaning |
|---|---|
| CMPA, CMPB | comparator outputs: CMPA resets Q, CMPB resets QB |
| SA, DA, SB, DB | switch gates of the ramps |
| CLK | output buffer |

Q = NOR(CMPA, QB), QB = NOR(CMPB, Q); Q high means ramp A charges. Q's pull-up is 1.33 times
QB's, so (0,0) resolves to Q = 1. Per ramp (A shown): SA = NAND(Q, NOT DA), DA = NOR(Q, NOT SA):
the steer is on only while Q = 1 and the discharge gate is low, the discharge only while Q = 0 and
the steer gate is off. Both interlocks read the switch gates themselves, so a ramp's steer and
discharge are never on together, and in (0,0) both steers are off and both ramps discharge
(break-before-make). Logic devices are nfet_01v8_lvt L = 0.42 and pfet_01v8_lvt L = 1 (L = 0.35
leaks 100 nA/µm at ff_hot).

## The trim

Once on the production tester (wento/trim.py; the tester's file holds "range code frequency_hz"
lines). Each setting is measured 2 ms or more after it is written: by then the DAC current lies
within 0.02 % of its settled value after any write, in either range and at every corner (row
dac_write_settle; the slowest write, RANGE 0 to 1, needs 1.7 ms at tt while the V-to-I loop takes
up the range segment's current).

1. Measure codes 0 and 255 of RANGE 0 (the register's reset range). If 32.768 kHz lies beyond
   them, measure codes 0 and 255 of RANGE 1.
2. In the range whose ends bracket the target, interpolate the half period linearly in
   x = 1/(336 + code): T/2 = a/(336 + code) + t_d is exactly linear in x, so a long t_d does not
   bias the prediction (linear interpolation in code ran 0.7–2.2 codes high).
3. Measure the predicted code and its neighbour toward the error; return the closer, with its
   range. A pair that does not bracket the target (a non-monotonic step of the binary array) is
   flagged.
4. A target outside both ranges returns the nearest end setting, flagged as not bracketed. A dead
   or garbled measurement fails; it never becomes a code.

R is centred on the geometric mean of what the slow and fast corners need (not on tt), so both
extremes keep the same room for mismatch; the typical part lands in the overlap.

## Special cases

- **Both comparators high** (VREF late or dipping, a supply ramp): the latch's (0,0) discharges
  both ramps and clears itself; A's stronger discharge and Q's dominant pull-up make it resolve to
  Q = 1 every time.
- **Start-up**: from all nodes at 0 V the bias starts within ~0.1 ms of a 100 µs ramp; VG settles
  without a preset at every corner, with the op-amp's power-on clamp holding its pair gate line
  low for the first ~0.4 ms (the start-up row).
- **VREF late**: the clamp is set off by VDD's ramp alone, so VREF must be present by the end of
  VDD's ramp. VREF 1 ms late was run at tt and ss_cold, where CLK recovers; at ss_cold f
  overshoots by about 1 % some 1.5 ms after VREF arrives and is back within 0.3 % by 3 ms
  (`make vref-sequencing` on the circuits before the comparator's p-well feed,
  docs/listed-runs.md). At the kit's fs corner (fast nfet, slow pfet; not one of the
  specification's corners) at 0 and 27 °C, the same delay can leave the V-to-I loop low: VGB sits
  at 0 V once the clamp releases, the replica XMR cannot lift it while VRP is below its threshold,
  so VR stays far below VREF and CLK runs far slow or stops. This comes from the whole-circuit runs
  behind review finding F1, not from a listed run; their figures are in the message of commit
  d41d8de.
- **VDDD off**: every bit and RANGE read 0, so the oscillator runs at RANGE 0, code 0.

## Known limits

- **Drift**: the timing resistor's TC (tc1 = −2.47e-3 /K, tc2 = 2.7e-6 /K²), left uncompensated by
  the specification, moves f by about +11 % at 70 °C and −6 % at 0 °C against 27 °C; the ±7 % row
  is out of reach in this architecture. ngspice drops that TC; the drift bench restores it.
- **Step under mismatch**: 0.3 % at every code on every part needs σ(unit) ≲ 0.8 % at the
  127 → 128 carry, about 40 times the unit area the gate line allows; the units are sized for trim
  accuracy and the trim takes non-monotonic steps.
- **Junctions**: the comparator pair's p-well/deep-n-well diode is carried by its vertical NPN's
  base-collector junction, since the kit's own diode model cannot run on the fed p-well.
- **Comparator current at ff_hot**: held at 0 V the comparator idles at 27.6 nA at ff_hot, but
  with its ramp rising through 0.1-0.2 V the forward-biased pair already conducts (81 nA); power is
  judged at tt.
- **Settling after an operating point**: VR moves by ~0.3 mV over the first ~200 µs after an op,
  as the pair gate line follows the running ripple; steady runs keep those 200 µs out of their
  waveforms.

## Benches

Plain ngspice decks in `benches/`, run by `signoff sim signoff/wento.toml BENCH` (or `make sim
BENCH=...`): the sign-off tool prepends the models, `.temp` and the parameters `vdd`, `vref` and
`vdig` of each corner, and supplies the cells. Every bench feeds VREF through the patch's 10 kΩ and,
where it sets trim bits, drives each bit and RANGE from `{vdig}` through 1 kΩ, the trim register's
output. The rows that each figure feeds, with their corners, are in `signoff/wento.limits.toml` and
`signoff/wento.toml`; the review findings that the benches guard are in `docs/review.md`. The
command benches (trim, drift, startup) are Python modules in `wento/`; each module's opening
docstring says what it runs and prints, and The trim above gives the procedure.

### bias_start: bias start-up

Two copies of `wento_bias`, each loaded as in the circuit, in one transient of 2000 µs at 1 µs.
Copy A's supply ramps from 0 to `{vdd}` in 100 µs with every node at 0 V (its operating point at
t = 0 has the supply at 0, and there is no `.ic`); copy B sits on a steady supply and starts from
its own operating point, the running state. Each copy's bias lines carry 20 fF of wire and the
users' devices, drains at the far rail so that they draw from the supply, not from the bias:

- VBP: 13 units of pfet_01v8_lvt W = 1 L = 2, the op-amp's (tail 2, second stage 11);
- VBN: 26 units of nfet_01v8_lvt W = 1 L = 2, the two comparators' 13 each (tail 12, feedback 1),
  and the op-amp's replica feed (nfet_01v8_lvt W = 0.42 L = 20).

The output current is read through a unit sink on VBN and a unit source on VBP, each through an
ammeter to half the supply. The start-up branch (XMS and XMXP of `wento_bias`) is read through
bench replicas of those two devices, driven from copy A's own nets by ideal followers: device
probes are renumbered in sign-off runs, so the replicas must be kept in step with the cell.

| figure | unit | meaning |
|---|---|---|
| settle_us | µs | from the start of the ramp, the last time at which either of copy A's output currents lies outside 1 % of copy B's; the row bias_startup (≤ 1000 µs, half of the start-up row's 2 ms) |
| settle_n_us, settle_p_us | µs | the same for the VBN sink and the VBP source alone |
| startup_na | nA | current of the start-up branch (XMS plus XMXP) at the end of copy A's run: it must be quiet once the core runs |
| iout_na | nA | copy B's VBN unit current at the end, for reference |

A run whose end lies outside the band reads 2000 µs, its full length. A steady copy that never
started (unit current under 1 nA, against 3.3 to 9.4 nA for a running bias over the corners) is
no reference, so that run also reads 2000 µs (R9). The row runs at both ends of the supply,
0.55 and 0.65 V, at every corner.

### body: forward bias of the op-amp's input pair

One `.op` of the whole V-to-I loop as at the top: bias, op-amp (INP = VR, INN = VREF, OUT = VG,
VSR = VRP), the whole DAC with IOUT held at mid-ramp (0.15 V), RS and R with the top's lengths
(`wento_r_l`, `wento_rs_l`, from `circuits/wento_osc.spice`), at RANGE 0, code 32 (0010 0000),
near the typical trimmed setting. Bias, op-amp and DAC each have their own ammeter from VDD.

The pair's p+ regions sit in n-wells that carry the signal: XMA's source VS and drain X1 over its
well INP (= VR), XMB's source VS and drain Y1 over its well INN (= VREF).

| figure | unit | meaning |
|---|---|---|
| forward_mv | mV | the largest of the four p+-over-well voltages below; negative when every junction is reverse-biased; the row body_forward_bias (≤ 150 mV) |
| fa_s, fa_d, fb_s, fb_d | mV | V(VS) − V(VR), V(X1) − V(VR), V(VS) − V(VREF), V(Y1) − V(VREF) |
| replica_mv | mV | the replica's source over its well, VSR − VREF (not a pair device; ~100 mV by design) |
| vs_v, vg_v | V | the pair's common source and the DAC gate line |
| vr_error_mv | mV | VR − VREF: the loop's error, the op-amp's offset under mismatch; row opamp_offset (σ ≤ 3 mV over ten tt samples) |
| i_amp_na, i_bias_na, i_dac_na | nA | supply current of the op-amp, the bias and the DAC (with MP) |
| i_r_na, i_out_na | nA | current in R and into IOUT |

body_forward_bias holds at 70 °C, 0.55 and 0.65 V, at every corner: the hottest junctions turn on
at the lowest forward voltage (R13).

### dac: DAC steps and spans at DC

The V-to-I loop as at the top (as in body, without the ammeters), IOUT held at mid-ramp (0.15 V).
One control voltage, swept by `.dc` from 0 to 255 in steps of 1, sets the eight bits through
behavioural decoders; the range bit comes from a second control voltage. Tolerances are tight
(reltol 1e-5, abstol 1e-15 A, vntol 1e-9 V) because a step of 0.3 % of a few tens of nA is
about 100 pA. The `.control` block sweeps each range, finds each range's figures, then takes the
worse range.

| figure | unit | meaning |
|---|---|---|
| step_max_pct | % | the largest \|I(n+1)/I(n) − 1\| × 100 over the 255 steps, worse range; rows dac_step (≤ 0.3 %) and dac_step_seeds |
| span_down_pct | % | (1 − I(0)/I(128)) × 100, worse range; row dac_span_down_dc (≥ 25 %) |
| span_up_pct | % | (I(255)/I(128) − 1) × 100, worse range; row dac_span_up_dc (≥ 25 %) |
| range_ratio | | I(128) at RANGE 0 over I(128) at RANGE 1 (181/121 by unit count) |
| overlap_pct | % | (I(255) at RANGE 1 / I(0) at RANGE 0 − 1) × 100: how far RANGE 1's top reaches into RANGE 0 |
| step_max_rN_pct, step_code_rN | %, code | range N's largest step and the code n at which it starts (n → n + 1) |
| span_down_rN_pct, span_up_rN_pct | % | range N's spans |
| i0_rN_na, i128_rN_na, i255_rN_na | nA | range N's output current at codes 0, 128 and 255 |

The current step bounds the frequency step from above, and the DC spans move with the trim's
(rows trim_span_down/up), so a DAC slip shows here in seconds. In signoff/wento.toml the bench runs
the extracted array; a slip in the drawn array is caught by LVS in signoff/wento_dac.toml (its
planted fault, one bit-7 unit left in the dummy ring).

### loop: V-to-I loop gain and phase margin

The whole loop as at the top, at codes 0 and 255 (every bit at 0 or at `{vdig}`) of both ranges:
bias, op-amp, the whole DAC with IOUT held at mid-ramp (0.15 V), RS and R with the top's lengths.
The loop is broken by Middlebrook's double injection, exact for an ideal probe and equal to Tian's
method: the probe sits in series between the op-amp's output (vo) and the DAC gate line (vg).

    run 1, voltage injected (VPRB ac 1):          Tv = −v(vo)/v(vg)
    run 2, current injected into vg (IPRB ac 1):   Ti = −i(VPRB)/(1 + i(VPRB))
    T = (Tv·Ti − 1)/(Tv + Ti + 2)                  T > 0 at low frequency for negative feedback

Each setting takes an `.op` (for its DC figures) and two `.ac` runs from 0.1 mHz to 10 MHz at 20
points a decade. The unity-gain crossing is interpolated between the two points around |T| = 1,
linearly in ln|T| for the phase and geometrically in frequency.

| figure | unit | meaning |
|---|---|---|
| gain_db | dB | \|T\| at 0.1 mHz, the worst of the four settings; row loop_gain (≥ 40 dB) |
| pm_deg | deg | 180 + phase of T where \|T\| falls through 1, the worst of the four; row loop_phase_margin (≥ 55°) |
| vr_error_mv | mV | VR − VREF at DC, the largest in size of the four (sign kept) |
| gain_rRcC_db, pm_rRcC_deg | dB, deg | each setting's gain and margin (r0c0: RANGE 0 code 0, r0c255, r1c0, r1c255) |
| ugf_rRcC_hz | Hz | each setting's unity-gain frequency |
| vre_rRcC_mv, iout_rRcC_na | mV, nA | each setting's VR − VREF and output current at DC |
| amp_a0_db | dB | the op-amp's own gain, \|v(vo)/(v(vr) − v(vref))\| at 0.1 mHz in the voltage-injected run at RANGE 1, code 0 |
| mp_gain_db | dB | the MP stage's gain, \|v(vr)/v(vg)\|, same run |

A loop whose low-frequency T is negative (positive feedback) or that never falls through 0 dB
inside 0.1 mHz to 10 MHz prints pm_deg = −180 and gain_db = −100 (R1). A copy of the bench with
INP and INN swapped printed −180 and −100 at both codes, with vr_error_mv = −297. Codes 0 and 255
of each range are the ends of the DAC's load on the gate line and of the loop's current; the
worst of the four sets the rows.

### power: oscillator power

The whole oscillator, `wento_osc`, at code 255 of RANGE 0, the largest DAC current, which bounds
every trimmed code; with `trimmed = 1` (row power_trimmed) at the setting each corner trims to
(RANGE 0 code 28 at tt, RANGE 0 code 143 at ss_cold, RANGE 1 code 69 at ff_hot, picked from the
corner's supply). Each bit is tied to VDDD or VSS through 1 kΩ, as the register's output drives it,
so VDDD's current is the switches' gate leakage. CLK is loaded by 20 fF and one kit inverter on
VDD. The latch starts from a stated state, as in the trim runs: Q high (ramp A charging) and both
ramps empty. A transient of 420 µs at a 0.2 µs step; the measures run in `.control`, where one
measure can bound the next, and each is checked, since a failed `meas` keeps its old value. The
window runs from the 3rd to the 13th rising CLK edge (interpolated crossings of VDD/2): ten whole
cycles, after the start's. Each source's current flows into its + node, so charge drawn from a
supply reads negative and the power is −Q·V/window.

| figure | unit | meaning |
|---|---|---|
| power_nw | nW | mean power from VDD, VDDD and VREF together; rows power (≤ 400 nW) and power_stretch (≤ 200 nW) at tt, code 255; power_trimmed (printed) at each corner's trimmed setting |
| vdd_nw, vddd_nw, vref_nw | nW | each supply's share |
| i_vdd_na, i_vddd_pa, i_vref_pa | nA, pA | each supply's mean current |
| f_khz | kHz | the frequency over the window |

The specification gives power at tt, 0.6 V, 27 °C alone; power_trimmed gates nothing.

### ramp: ramps, comparators and latch

`wento_ramp`, two `wento_cmp` and `wento_latch` on VDDC, fed by the drawn DAC in its V-to-I loop
(bias, op-amp, DAC, RS and R on VDDX, wired as the top wires them), at the setting each corner
trims to (RANGE 0 code 28 at tt, RANGE 0 code 143 at ss_cold, RANGE 1 code 69 at ff_hot, picked
from the corner's supply; a row may set `code` and `rng`). IOUT therefore carries its extracted
2.1 pF and the DAC's own output conductance, and the ramp has the whole circuit's slope at the
crossing: once the steer enters triode IOUT charges with the ramp, and the slope at VREF is about
half of I/C (9.5 mV/µs at tt against 20 mV/µs lower down). The CLK load (20 fF and one kit
inverter on VDD) sits on VDDX, so VDDC's current is that of the blocks under test alone; it is
integrated on 1 nF (1 V = 1 nC). The latch starts with Q = 1 (ramp A charging) and both ramps at
0; the loop's operating point starts from VR at VREF. The transient runs 520 µs at a 0.1 µs
maximum step; the first three whole cycles are discarded, and the means are taken over the next
ten, between the 4th and the 14th rising CLK edge.

| figure | unit | meaning |
|---|---|---|
| period_us, freq_khz | µs, kHz | mean period and frequency over the ten cycles |
| ca_start_mv, cb_start_mv | mV | each ramp's voltage as its steer turns on (its PMOS gate falls through VDD/2, 5th time): near 0 when the discharge has finished first (R2, make-before-break) |
| ca_resid_mv, cb_resid_mv | mV | each ramp's voltage as its discharge gate falls through VDD/2: what the discharge left |
| iout_handover_mv | mV | the highest IOUT at a steer turning on, cycles 5 to 7 of both ramps |
| iout_peak_mv | mV | the highest IOUT from 120 µs to the end |
| iout_margin_mv | mV | VDD − 0.1 V − the highest IOUT: the DAC units need IOUT ≤ VDD − 0.1 V; row iout_headroom (≥ 0) |
| slope_mv_us | mV/µs | ramp A's rise over its last 10 mV below VREF, 5th charge: the slope the comparator sees |
| td_us | µs | ramp A's 5th crossing of VREF to Q falling through VDD/2: comparator and latch delay |
| tsteer_us | µs | the same crossing to steer A opening (SA rising through VDD/2), which ends the charge into CA |
| i_avg_na | nA | mean VDDC current of ramps, comparators and latch over the ten cycles |
| overlap_ns | ns | time after the first 20 µs in which a ramp's steer gate is on (below VDD/2) while its own discharge gate is on (above VDD/2), both ramps summed; row handover_overlap (≤ 0 ns, S2) |
| duty_pct | % | share of the period with CLK high (ramp A charging), mean of cycles 5 and 10; row clk_duty (45 to 55 %): the two sides alike, as the model's per-side parameters assume. The planted fault ramp_cb_mim_short (ramp B's MIM drawn 21.6 µm long) reads 58.4 to 59.0 % |

At ff_hot the steer already conducts before its gate reaches VDD/2, so ca_start and cb_start there
include the first part of IOUT's charge moving over. The start, residual and current figures may
read slightly negative, so the sign-off takes them as printed. iout_headroom runs at ss_cold at
RANGE 0 code 160, near the top of the codes that slow-corner samples trim to (133 to 169 in the
CI run on 638dd1c), where IOUT rises highest.

### cmp: one comparator

One `wento_cmp` whose INP is a 2 pF MIM ramp, held at 0 V for 20 µs by a kit switch like the ramp
block's discharge device and then fed 20 nA; INN at VREF through 10 kΩ; OUT loaded by the latch's
CMPA input and its switches; the bias from the circuit's own `wento_bias`. The comparator has its
own supply (VDDC) so that its current is read alone, and VREF's source current is read too. The
currents come from a transient, never from an operating point (a failed op silently becomes a
transient one).

| figure | unit | meaning |
|---|---|---|
| stage1_out_mv | mV | S1 at the operating point with INP = INN = VREF |
| stage1_gain_db | dB | low-frequency gain from INP to S1 at that point (row cmp_stage1_gain, ≥ 20 dB) |
| idle_na | nA | mean VDDC current from 10 to 20 µs, the ramp held at 0 V (row cmp_idle, ≤ 40 nA) |
| idle_ramp_na | nA | mean VDDC current while the rising ramp crosses 0.1 to 0.2 V |
| vref_load_held_na, vref_load_ramp_na | nA | VREF's DC current into both comparators (twice one INN), ramp held and rising |
| vref_load_na | nA | the larger of the two (row cmp_vref_load, ≤ 1 nA) |
| forward_mv | mV | the largest forward bias of the p-well to the pair's sources, drains or deep n-well, from 10 µs on (stretch row cmp_forward at ff_hot, 150 mV) |
| offset_mv | mV | on a 1 nA ramp (0.5 mV/µs) from 0.25 V, INP at OUT's rising edge less INN (row cmp_offset, σ over ten tt samples, ≤ 10 mV) |

### cmp_slope: the comparator in the whole oscillator

`wento_osc` at the setting each corner trims to (RANGE 0 code 28 at tt, RANGE 0 code 143 at
ss_cold, RANGE 1 code 69 at ff_hot, picked from the corner's supply), CLK loaded as in the trim
runs, from the stated latch state. Ramp A's fourth crossing of VREF (three cycles discarded) to
CMPA crossing VDD/2 gives `td_us` (row cmp_delay, ≤ 0.8 µs) at the ramp's own slope there,
`slope_mv_us`, taken over the 0.5 µs before the crossing; `td_b_us` is ramp B's. It also prints
the mean power over the two periods before the crossing (`power_nw`) and `f_khz`.

## Beyond the analog core

Each has its own document:

- `docs/model.md`: the real-number model, where each parameter comes from, the model bench
  (row model_agreement) and its figures; `docs/model-records.md`: the sweep of all 512 settings and
  the long record with the jitter estimate.
- `docs/jitter.md`: the cycle-jitter estimate from .noise (bench jitter, own row cycle_jitter).
- `docs/trim-register.md`: the trim register, its self-checking bench around the model, the reset
  test and the planted logic fault (bench logic, rows logic_bench and logic_reset).
- `docs/trim-flow.md`: the trim register through the stock OpenROAD flow (bench flow, rows
  flow_route and flow_setup/hold_slow/fast).
- `docs/datasheet.md`: what a user of the macro needs, each figure with its source and run.

