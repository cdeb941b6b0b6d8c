# The real-number model

`model/wento_osc_model.sv` is Wento's behavioural view: a SystemVerilog module with `real`
parameters that runs in Icarus (`iverilog -g2012`). It produces CLK one half period at a time,
each ramp in turn, and counts the charge that each ramp takes:

    T/2 = (C + C_p)·(VK + VTH + s_x·t_d) / I_DAC
    I_DAC = k(code, RANGE)·VR/R · (1 − LAMBDA·(V_IOUT(I) − VIOUT_REF))
    k(code, RANGE) = (K_BASE + Σ set bits' K_BITi) / RANGE_RATIO^RANGE

A ramp starts its charge VK below 0 V (the charge that its discharge switch and its steer pull out
of it as they change over), charges to its comparator's threshold VTH, and keeps charging for
t_d, the comparator and latch delay, until its own steer opens; s_x·t_d is its rise over that
time. IOUT's node (2.1 pF of drawn wiring plus the units' drains) comes back to the same level at
every crossing, so its charge cancels over a half period and has no term of its own, even though
it halves the ramp's slope near VREF once the steer is in triode (s_x about 10 mV/µs at tt against
I/C of 20 mV/µs). s_x and t_d are known at three currents and taken between them along straight
lines in ln(I_DAC), as is V_IOUT.

Ports: `VDD_OK` (the oscillator runs while it is 1), `VDDD_OK` (without the trim register's rail
the switch gates are low: RANGE 0, code 0), `RANGE`, `TRIM[7:0]`, `CLK` (high while ramp A
charges). Each ramp reads the setting as its steer turns on, so a setting written mid-ramp takes
effect at the next half period. An unknown setting gives an unknown CLK until it is known.
`JITTER_S` adds a Gaussian time of that rms to each half period (seeded by `SEED`), for the long
record; it is 0 elsewhere. The model has no parameter defaults: it stops with an error unless a
generated set is passed.

## Where each parameter comes from

`wento/model.py` makes every parameter from its own block simulation at the same corner, with the
header, models and netlist that the sign-off gives the model bench (the drawn DAC's extraction
where the configuration has it). No parameter is fitted to the ramp block's period, and every one
must be positive, or the bench fails.

| parameter | block simulation |
|---|---|
| C (CA_F, CB_F) | each ramp's MIM alone, as `circuits/wento_ramp.spice` draws it, `.ac` at 1 MHz |
| C_p (CPA_F, CPB_F) | the loaded ramp node: ramps with their switches held off, both comparators and the top's wire loads, `.ac` at 1 MHz at seven levels from 0 V to VREF; C_p is the mean capacitance over that swing less the MIM |
| R, VR | V-to-I loop and DAC at DC (bias, op-amp, DAC, RS, R as at the top), IOUT held: R = VR/I_R |
| K_BASE, K_BITi, RANGE_RATIO | the same loop: k = I_DAC/I_R at code 0, each bit alone, and code 128 in both ranges |
| LAMBDA, VIOUT_REF | the same loop at code 128 with IOUT 40 mV either side of the level it is held at |
| VTH (VTHA_V, VTHB_V) | ramps, both comparators and the latch on a slow ramp (1 nA, 0.5 mV/µs): the ramp's level as each comparator's output rises, two charges a side, after the bias has started |
| s_x, t_d (SXAi, TDAi, ...), VK, V_IOUT(I) | the same assembly fed a stand-in current with IOUT's capacitance from the loop's `.ac`, at the lowest, middle and highest current of the settings: t_d from each VTH crossing to its own steer opening, s_x·t_d the ramp's rise over it, VK the ramp's level below 0 V as its steer turns on, and IOUT's mean level over whole periods |

ngspice gives R without its TC, so at ss_cold and ff_hot the model carries the same offset against
a part as the transistor figures: a part runs about 6 % slower at 0 °C and 11 % faster at 70 °C
than both (docs/datasheet.md, Sources).

The ramp block's half periods then check the equation without feeding it: from the other ramp's
crossing to this one's, the source's charge goes into the other ramp for its t_d and into this
ramp from −VK to VTH, so the block's half period must equal
[(C + C_p)(VK + VTH) + (C + C_p)_other·s_x,other·t_d,other]/I. The largest miss at the three
currents is the bench's `residual_pct` (row model_residual, at most 0.2 %). Without VK, and with
s_x taken as the slope just below VTH, that check read 0.44 % at ff_hot (design notes).

## Agreement with the transistors (row model_agreement, at most 0.5 %)

The CI run on 638dd1c (docs/records/ci-638dd1c.md; DAC extracted, the other blocks schematic,
each corner at its own supply and temperature): the largest miss over codes 0, 128 and 255 of
both ranges is 0.067 % at tt, 0.130 % at ss_cold and 0.119 % at ff_hot, and the ramp block's
residual 0.017 %, 0.035 % and 0.060 %. The model runs slightly slow at every setting; the worst
points are RANGE 1 code 0 at tt and ff_hot and RANGE 0 code 128 at ss_cold.

## Known answers

`tests/test_model.py` runs the model in Icarus against its own equation at six settings, and holds
it to answers known without a simulation: every capacitance doubled halves f exactly (t_d's charge
scales with C too); t_d or s_x scaled by 1.5 adds (C + C_p)·s_x·Δt_d/I to each half period; a
ramp B MIM 0.2 pF larger adds that share of B's half period. The planted circuit fault
ramp_cb_mim_short (ramp B's MIM drawn 21.6 µm long, not 31.6 µm) moves the model's frequency at
RANGE 0, code 128 from 41518 Hz to 49049 Hz at tt (+18.1 %; `signoff sim benches/records.toml
model_params --corner tt` on a copy with the patch applied, against the model bench at tt on the
clean design, 2026-12-25), and the clk_duty row catches it on the transistors.

## Bench and records

- Bench `model` (`python3 -m wento.bench_model`, signoff/wento.toml): block simulations, then the
  model in Icarus at codes 0, 128 and 255 in both ranges (`model/wento_osc_model_tb.sv`), then the
  whole circuit at the same settings; prints `error_pct`, `residual_pct`, each point and every
  parameter. It writes the parameter set to `wento_osc_params.svh` in its run folder. About 6
  minutes a corner on one core.
- `make model-typical` keeps the tt set in `model/typical/wento_osc_params.svh` (generated; the
  logic benches use it).
- `make model-sweep` and `make model-long`: records too long for CI, in `docs/model-records.md`.
