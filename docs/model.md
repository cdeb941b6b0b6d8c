# The real-number model

`model/wento_osc_model.sv` is Wento's behavioural view: a SystemVerilog module with `real`
parameters that runs in Icarus (`iverilog -g2012`). It produces CLK one half period at a time,
each ramp in turn:

    T/2 = (C + C_p)·(VTH − V0) / I_DAC + t_d(slope)
    I_DAC = k(code, RANGE)·VR/R · (1 − LAMBDA·(V_IOUT(I) − VIOUT_REF))
    k(code, RANGE) = (K_BASE + Σ set bits' K_BITi) / RANGE_RATIO^RANGE
    slope = I_DAC / (C + C_p)

Ports: `VDD_OK` (the oscillator runs while it is 1), `VDDD_OK` (without the trim register's rail
the switch gates are low: RANGE 0, code 0), `RANGE`, `TRIM[7:0]`, `CLK` (high while ramp A
charges). Each ramp reads the setting as its steer turns on, so a setting written mid-ramp takes
effect at the next half period (the circuit's DAC changes at once; the difference is one half
period). An unknown setting gives an unknown CLK until it is known. `JITTER_S` adds a Gaussian
time of that rms to each half period (seeded by `SEED`), for the long record; it is 0 elsewhere.
The model has no parameter defaults: it stops with an error unless a generated set is passed.

## Where each parameter comes from

`wento/model.py` makes every parameter from block simulations at the same corner, with the
header, models and netlist the sign-off gives the model bench (the drawn DAC's extraction where
the configuration has it):

| parameter | block simulation |
|---|---|
| C (CA_F, CB_F) | each ramp's MIM alone, as `circuits/wento_ramp.spice` draws it, `.ac` at 1 MHz |
| R, VR | V-to-I loop and DAC at DC (bias, op-amp, DAC, RS, R as at the top), IOUT held: R = VR/I_R |
| K_BASE, K_BITi, RANGE_RATIO | the same loop: k = I_DAC/I_R at code 0, each bit alone, and code 128 in both ranges |
| LAMBDA, VIOUT_REF | the same loop at code 128 with IOUT 40 mV either side of the level it is held at |
| C_p, V0, t_d(slope), V_IOUT(I) | ramps, both comparators and the latch (with the top's ramp wire loads), fed a stand-in DC current with IOUT's capacitance from the loop's `.ac`, at the lowest, middle and highest current of the six settings |

In the ramp block each half period is read from the waveform: V0 is the ramp's level as its
steer turns on; between one ramp's VTH crossing and the next, IOUT's node comes back to the same
level, so its 2.3 pF (the drawn array's drains and wiring) gives its charge back and
I·(T/2 − t_d,other) = (C + C_p)(VTH − V0). C + C_p comes from that balance at the middle current;
t_d at each current is then the rest of the half period (comparator, latch and handover
together), interpolated in 1/slope. VTH's crossing is extrapolated from the ramp's crossings of
VTH − 60 mV and VTH − 30 mV, so a comparator whose offset trips it below VTH (a mismatch sample)
gives a negative t_d rather than no crossing. C_p is therefore an effective figure, not the
ramp node's parasitic alone: the ramp bends over its last 60 mV (the steer enters triode and IOUT's
2.3 pF follows the ramp), and that time is split between C_p and t_d. It reads −20.2 fF at tt,
9.4 fF at ss_cold and 16.1 fF at ff_hot, with t_d 0.90 / 0.64 / 0.47 µs at tt's three slopes; only
their sum, the half period, is held to the block, at the three currents exactly and between them by
the interpolation. The DAC units see IOUT's running level, not the held one: the ramp block
gives IOUT's mean over whole periods at each current (0.34 to 0.38 V at ss_cold), and the loop
block the DAC's output conductance (LAMBDA 0.072 /V at tt, 0.144 /V at ss_cold, where the units
have 0.18 V, 0.061 /V at ff_hot).
Without that term the model read 0.46 % slow at ss_cold's RANGE 1, code 0 (design-notes).

## Agreement with the transistors (row model_agreement, at most 0.5 %)

`signoff sim signoff/wento.toml model --corner ss_cold,tt,ff_hot -j 3`, commit 44f4ca5, 2026-12-25
(DAC extracted, the other blocks schematic). Figures from the model against the whole transistor
circuit at the same settings; f in Hz.

| corner | RANGE 0 code 0 | 0 / 128 | 0 / 255 | 1 / 0 | 1 / 128 | 1 / 255 | worst |
|---|---|---|---|---|---|---|---|
| tt | 30302 / 30301 | 41541 / 41534 | 52595 / 52612 | 20415 / 20449 | 28023 / 28034 | 35524 / 35523 | 0.166 % |
| ss_cold | 22697 / 22693 | 30941 / 30938 | 38967 / 38984 | 15376 / 15389 | 21014 / 21015 | 26531 / 26529 | 0.089 % |
| ff_hot | 40881 / 40875 | 56108 / 56082 | 71106 / 71089 | 27509 / 27578 | 37799 / 37843 | 47957 / 47980 | 0.252 % |

The largest miss is RANGE 1, code 0 at every corner, the model slow by 0.09 to 0.25 %. About
0.1 % of it is the range ratio: taken at code 128, it gives k at RANGE 1, code 0 0.08 to 0.10 %
under the loop's own figure (k_check_r1_c000 in the bench's output); the rest was not traced.
The bench prints every parameter beside the figures.

## Bench and records

- Bench `model` (`python3 -m wento.bench_model`, signoff/wento.toml): block simulations, then the
  model in Icarus at codes 0, 128 and 255 in both ranges (`model/wento_osc_model_tb.sv`), then the
  whole circuit at the same settings; prints `error_pct` and each point. It writes the parameter
  set to `wento_osc_params.svh` in its run folder. About 7 minutes a corner on one core.
- `make model-typical` keeps the tt set in `model/typical/wento_osc_params.svh` (generated; the
  logic benches use it).
- `make model-sweep` and `make model-long`: records too long for CI, in `docs/model-records.md`.
