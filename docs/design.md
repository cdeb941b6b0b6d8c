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
dummies, every group point-symmetric about the centre, and the nine switches below it. MP and its
range segment fill the 14 central rows, so that VRP, the loop's 30 MΩ node, needs no track through
the other rows; a VDD line under each IOUT track keeps IOUT off the next row's gates. Extracted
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
| VBP, VBN | | bias lines |

See the comparator section below.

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
lines):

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
  without a preset at every corner (the start-up row).
- **VDDD off**: every bit and RANGE read 0, so the oscillator runs at RANGE 0, code 0.

## Known limits

- **Drift**: the timing resistor's TC (tc1 = −2.47e-3 /K, tc2 = 2.7e-6 /K²), left uncompensated by
  the specification, moves f by about +11 % at 70 °C and −6 % at 0 °C against 27 °C; the ±7 % row
  is out of reach in this architecture. ngspice drops that TC; the drift bench restores it.
- **Step under mismatch**: 0.3 % at every code on every part needs σ(unit) ≲ 0.8 % at the
  127 → 128 carry, about 40 times the unit area the gate line allows; the units are sized for trim
  accuracy and the trim takes non-monotonic steps.
- **Junctions**: the comparator pair's p-well over deep n-well is not modelled in the schematic.
