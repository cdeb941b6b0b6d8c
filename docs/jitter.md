# Cycle jitter: an estimate from .noise

ngspice has no periodic noise analysis, and its devices are silent in transient. Wento's cycle
jitter is therefore an **estimate** from small-signal `.noise` at operating points, not a simulated
jitter: `benches/jitter.sp` (bench `jitter`, row `cycle_jitter` in `signoff/wento.toml`) computes it
from the two noise sources that set when a half period ends: the comparator's input noise at its
crossing, and the noise of the DAC current that charges the ramp.

## Method

The deck holds four disjoint circuits at the corner's supply and temperature.

**Setting.** A trimmed part runs at T = 1/32.768 kHz, so its ramp needs
I = (C + C_p)·VREF / (T/2 − t_d). C + C_p (the MIM, the comparator's input and the top's 15 fF
wire estimate) is read from INP's admittance at 10 kHz; t_d = 0.4 µs (cmp.td_us at tt; its
0.33-0.65 µs spread over the corners moves the slope by under 2 %). The deck reads the DAC current
at both end codes of both ranges and sets the code, interpolated, that gives I: code 27 at tt,
137 at ss_cold, RANGE 1 code 67 at ff_hot (the trim bench finds 28, 143 and 1/69, at 27 °C and
0.6 V).

**Comparator** (as in `benches/cmp.sp`: one wento_cmp, INN at VREF through the patch's 10 kΩ, its bias
from wento_bias, OUT loaded by the latch; INP held at VREF through 1 Ω). `.noise` with the output at the first
stage S1 and the input source at INP, 1 Hz to 1 GHz, 50 points a decade. The output noise is
integrated and divided by the low-frequency gain squared:

    v_n² = (1/A0²) ∫ S_S1(f) df  =  S_in × ENBW,   ENBW = ∫ |H(f)|² df / A0²

that is, the input-referred noise over the first stage's noise bandwidth (cmp_enbw_hz, about 1.2 to
1.4 times its −3 dB frequency cmp_pole_hz). The later stages' noise, divided by A0 = 24 to 29 dB, is
left out. A crossing's timing error is δt_cmp = v_n / s, with s the ramp's slope at its crossing.

**Ramp slope** (ramps, both comparators and the latch, fed the trimmed setting's DAC current by a
stand-in source beside IOUT's capacitance, which the loop circuit's `.ac` at 1 MHz gives: 2.28 to
2.34 pF with the drawn array). Once the steer is in triode IOUT charges with the ramp, so the
slope at VREF is well under I_dac/(C + C_p): 9.6 mV/µs at tt and 8.8 mV/µs at ff_hot against
20.2 mV/µs, 17.7 mV/µs at ss_cold, where the steer stays saturated. A transient of 110 µs gives it
over the last 10 mV below VREF of ramp A's third charge; the stand-in source is then set back to
0, so that the later operating points hold no charging ramp.

**V-to-I loop and DAC** (as in `benches/dac.sp`: bias, op-amp, DAC, RS and R; IOUT held at 0.15 V). `.noise` of
IOUT's current (read as a voltage by a noiseless CCVS, 1 V/nA), 1 Hz to 10 MHz, 100 points a decade.
A window τ of charging collects the charge error δq = ∫ i_n dt over τ, whose variance is

    σ_q²(τ) = ∫ S_i(f) · [sin(π f τ) / (π f)]² df

(white S_i gives S_i·τ/2; flicker is weighted by the same window). The sweep follows sin² up to
4/τ and takes its mean 1/2 above, where the log sweep is too coarse for it. δt = σ_q / I_dac:
loop_jitter_ps for τ = T/2 (one half period), loop_period_jitter_ps for τ = T (one period: both
halves draw the same DAC current in turn, so its flicker adds in step).

**One period.** The two half periods end at crossings of two comparators, independent; each ramp
restarts from VSS, so a half period's length holds its own crossing's error only:

    σ_T² = 2·δt_cmp² + σ_q²(T) / I_dac²,   cycle_jitter_ppm = σ_T / T × 10⁶

**Band.** The lower limit 1 Hz assumes at least one wake a second: slower noise is a frequency
error that the recalibration at each wake takes out. The upper limits are checked: the deck fails if
S1's noise has not rolled off by 1 GHz (tail over 1 % of the integral) or the loop's weighted noise
by 10 MHz (over 0.1 %).

**res_xhigh_po's thermal noise.** The kit's res_xhigh_po body is a behavioural resistor, which
ngspice turns into a B source with no thermal noise (known traps). The deck checks it on one
res_xhigh_po of the timing resistor's size alone, fed 13 nA: its noise density over 4kT/R is
res_noise_ratio = 9.9e-6 (1.93 nV/√Hz against 612 nV/√Hz at tt), which is the two ~110 Ω heads alone. An
ordinary resistor of the same value reads res_ref_ratio = 1.000, which checks the 4kT/R reference.
Where the body is silent (ratio under 0.5) the deck adds the body's noise: an ordinary resistor of the
body's value, shorted by a 0 V source, whose noise current an F source copies across each
res_xhigh_po's terminals (R, RS, the bias's R_B and the op-amp's R_Z; values scaled by length from
the checked one). This changes no DC or AC solution; the checked resistor then reads
res_added_ratio = 1.000. The added noise raises loop_jitter_ps from 23.6 to 26.3 ns at tt
(loop_jitter_nores_ps is the figure without it).

**Solver.** KLU breaks .noise (known traps). signoff's header (`.option seed=1 reltol=1e-4`) and
its `.spiceinit` (`set num_threads=1`, no solver option) leave ngspice on Sparse 1.3, as its log says;
the deck states `.options sparse` too. The same deck run with `.options klu` read values such as
1e158 and exited 1 (a one-off run of the tt deck from its run folder, 2026-12-25).

**Checks.** The deck exits 1 when an operating point is off (VR − VREF over 5 mV, S1 under
1 mV, the checked resistor under 1 MΩ), when a .noise run yields no spectrum, when the 4kT/R
reference or the added noise is off, when S1's gain has no −3 dB point, when the bands fall short,
and when the integration misses its known answers on the run's own sweep (one pole at 100 kHz:
ENBW π/2·100 kHz within 1 %; white noise through each window: τ/2 within 1 %).

## Figures

`signoff sim signoff/wento.toml jitter --corner tt,ss_cold,ff_hot --samples 0` on the repaired
comparator (merge 5ef4951), 2026-12-25. DAC extracted; bias, op-amp, comparator, latch and ramps
schematic. No mismatch samples were run. The CI run's figures are in its record (docs/records/).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| setting (RANGE/code), I_dac | 0/25, 41.0 nA | 0/135, 46.1 nA | 1/66, 36.4 nA |
| C + C_p, IOUT's capacitance | 2.029 pF, 2.339 pF | 2.281 pF, 2.300 pF | 1.802 pF, 2.283 pF |
| ramp slope at VREF (I_dac/(C + C_p)) | 9.65 (20.20) mV/µs | 17.67 (20.20) mV/µs | 8.80 (20.19) mV/µs |
| res_noise_ratio (before adding) | 9.9e-6 | 9.7e-6 | 9.7e-6 |
| S1 gain, −3 dB, ENBW | 29.0 dB, 437 kHz, 546 kHz | 21.2 dB, 417 kHz, 536 kHz | 27.1 dB, 1.05 MHz, 1.28 MHz |
| cmp input density at 1 kHz | 370 nV/√Hz | 445 nV/√Hz | 321 nV/√Hz |
| cmp_vn_uv (rms, per comparator) | 234.8 µV | 297.2 µV | 294.1 µV |
| cmp_jitter_ps (per crossing) | 24.33 ns | 16.82 ns | 33.41 ns |
| I_dac noise at 10 Hz / 10 kHz | 498 / 434 fA/√Hz | 718 / 327 fA/√Hz | 363 / 596 fA/√Hz |
| loop_jitter_ps (per half period) | 26.33 ns | 24.28 ns | 26.30 ns |
| loop_period_jitter_ps (per period) | 48.40 ns | 45.80 ns | 45.27 ns |
| **cycle_jitter_ps** | **59.4 ns** | **51.6 ns** | **65.4 ns** |
| **cycle_jitter_ppm** | **1946 ppm** | **1691 ppm** | **2144 ppm** |

At the ramp's real slope the comparators' share doubles against the I/C slope that the first
estimate used (11.8 ns a crossing at tt then, 24.3 ns now), and at ff_hot it is now as large as
the DAC's.

The DAC current's noise sets most of it: at 40 nA a half period carries about 4 × 10⁶ electrons,
so shot noise alone gives 5 × 10⁻⁴ of a half period; the noise at the mirror's input (pass device,
op-amp, R) reaches IOUT with the mirror's current gain of about 3 (41.2 nA from 13.3 nA at tt). The comparators add 17 to 33 ns a crossing.

**Row.** `cycle_jitter`, at most 5000 ppm (project row, loose). The timer counts periods; over one
second of sleep (32768 periods, one wake a second assumed, the specification states no interval)
white period noise adds up to σ_T·√32768 = 181·σ_T, and 5000 ppm keeps that under one count. At
2144 ppm (ff_hot) it is 11.9 µs, under half a count. The row also makes `signoff run` run the bench: signoff
skips a bench that no row uses.

## What the estimate leaves out

- The latch, the steering and discharge switches, and the comparator stages after S1 (their noise
  divided by the first stage's gain). The discharge switch leaves kT/C on the ramp when it opens,
  about 45 µV rms on 2 pF, about 2 ns; not included.
- The comparator's operating point moving with the ramp: the noise is taken at INP = INN = VREF,
  small-signal, with the stage's bandwidth at balance.
- IOUT held at 0.15 V (mid-ramp) rather than ramping from 0 to 0.3 V.
- Supply noise, and the patch's reference noise beyond its 10 kΩ: VREF feeds both comparators and
  the op-amp, so its noise is correlated between them and partly cancels (f ∝ k/(RC) has no VREF); the
  10 kΩ's noise is counted separately in each circuit, as if independent.
- Flicker below 1 Hz (left to the recalibration at each wake).
- res_xhigh_po's temperature coefficient (ignored by ngspice, known traps): at 0 and 70 °C the
  resistors and their added noise take their 27 °C values.
- Mismatch: samples 0, nominal devices only.
