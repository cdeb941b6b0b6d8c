# Model records: the full sweep and the long record

Records too long for CI, on the real-number model (docs/model.md); every figure here comes from the
model. They were made on the model as it was before it counted each ramp's charge (its C_p and t_d
then a fit to the ramp block's period) and on the circuits before the comparator's p-well feed,
and have not been made again since. Run on 2026-12-25 on commit 44f4ca5's model and benches (later commits change only docs, the
Makefile's targets and the generated typical parameters): the parameters of each corner and of
ten fixed-seed mismatch samples at each corner from the model bench's block simulations alone
(`signoff sim benches/records.toml model_params --corner tt,ss_cold,ff_hot`, with and without
`--samples 10`; DAC extracted), then `python3 -m wento.records sweep` and `python3 -m
wento.records long`. `make model-sweep` and `make model-long` run the same.

Each corner and sample runs at its own supply and temperature (tt 0.6 V, 27 °C; ss_cold 0.55 V,
0 °C; ff_hot 0.65 V, 70 °C), so the setting it trims to here is not the one the transistor trim
bench finds at 0.6 V, 27 °C (ss 143, ff RANGE 1 code 69); at tt both give RANGE 0, code 28.

## Misses

- **Step.** Every mismatch sample misses 0.3 % somewhere: its largest frequency step is 0.31 to
  0.461 % (ss_cold sample 10, RANGE 1, the step from code 31), against 0.287 to 0.293 % at the three corners without
  mismatch. This is the DAC's unmet row dac_step_seeds (out of reach by analysis,
  signoff/pending) seen in frequency.
- **Monotonicity.** Samples 4 and 7 have steps where f does not rise, at every corner and in both
  ranges: two in sample 4 and one in sample 7 (the same mismatch draw at each corner). The trim
  procedure takes the closer of the predicted code and its neighbour, and every sample still trims
  within 0.166 % on the model.
- **Span.** None: 25.66 % is the least (ss_cold sample 3, up), against the 25 % of the spec rows.

## Sweep of all 512 settings

Largest step |f(n+1)/f(n) − 1| with the code where it starts, the count of steps where f does not rise, the spans about code 128, and the setting the trim procedure picks on the model with its error.

| run | range | step max % (code) | falling steps | span down % | span up % | trims to | error % |
|---|---|---|---|---|---|---|---|
| ff_hot | 0 | 0.2923 (0) | 0 | 27.14 | 26.73 | RANGE 1 code 65 | 0.081 |
|  | 1 | 0.2933 (0) | 0 | 27.22 | 26.87 |  |  |
| ss_cold | 0 | 0.2870 (0) | 0 | 26.65 | 25.94 | RANGE 0 code 157 | 0.062 |
|  | 1 | 0.2896 (0) | 0 | 26.83 | 26.25 |  |  |
| tt | 0 | 0.2914 (0) | 0 | 27.06 | 26.61 | RANGE 0 code 28 | 0.001 |
|  | 1 | 0.2927 (0) | 0 | 27.15 | 26.77 |  |  |
| ff_hot_sample_1 | 0 | 0.3099 (0) | 0 | 27.18 | 26.81 | RANGE 1 code 73 | 0.023 |
|  | 1 | 0.3110 (0) | 0 | 27.26 | 26.95 |  |  |
| ff_hot_sample_10 | 0 | 0.4394 (31) | 0 | 27.10 | 26.84 | RANGE 1 code 74 | 0.029 |
|  | 1 | 0.4409 (31) | 0 | 27.19 | 26.99 |  |  |
| ff_hot_sample_2 | 0 | 0.3288 (31) | 0 | 27.03 | 26.69 | RANGE 1 code 80 | 0.101 |
|  | 1 | 0.3301 (31) | 0 | 27.13 | 26.86 |  |  |
| ff_hot_sample_3 | 0 | 0.3647 (63) | 0 | 27.08 | 26.50 | RANGE 1 code 62 | 0.102 |
|  | 1 | 0.3661 (63) | 0 | 27.17 | 26.66 |  |  |
| ff_hot_sample_4 | 0 | 0.3556 (3) | 2 | 27.14 | 26.84 | RANGE 1 code 82 | 0.046 |
|  | 1 | 0.3568 (3) | 2 | 27.23 | 26.98 |  |  |
| ff_hot_sample_5 | 0 | 0.3386 (7) | 0 | 27.09 | 26.74 | RANGE 1 code 70 | 0.083 |
|  | 1 | 0.3397 (7) | 0 | 27.16 | 26.87 |  |  |
| ff_hot_sample_6 | 0 | 0.3536 (63) | 0 | 27.07 | 26.75 | RANGE 1 code 50 | 0.035 |
|  | 1 | 0.3549 (63) | 0 | 27.15 | 26.90 |  |  |
| ff_hot_sample_7 | 0 | 0.3715 (7) | 1 | 27.01 | 26.85 | RANGE 1 code 55 | 0.121 |
|  | 1 | 0.3728 (7) | 1 | 27.09 | 27.00 |  |  |
| ff_hot_sample_8 | 0 | 0.4312 (127) | 0 | 27.21 | 26.59 | RANGE 1 code 61 | 0.049 |
|  | 1 | 0.4329 (127) | 0 | 27.29 | 26.73 |  |  |
| ff_hot_sample_9 | 0 | 0.3543 (3) | 0 | 27.12 | 26.83 | RANGE 1 code 54 | 0.051 |
|  | 1 | 0.3556 (3) | 0 | 27.21 | 26.98 |  |  |
| ss_cold_sample_1 | 0 | 0.3077 (0) | 0 | 26.74 | 26.10 | RANGE 0 code 161 | 0.056 |
|  | 1 | 0.3103 (0) | 0 | 26.92 | 26.40 |  |  |
| ss_cold_sample_10 | 0 | 0.4575 (31) | 0 | 26.58 | 26.04 | RANGE 0 code 171 | 0.001 |
|  | 1 | 0.4609 (31) | 0 | 26.78 | 26.37 |  |  |
| ss_cold_sample_2 | 0 | 0.3309 (31) | 0 | 26.46 | 25.80 | RANGE 0 code 179 | 0.065 |
|  | 1 | 0.3335 (31) | 0 | 26.67 | 26.16 |  |  |
| ss_cold_sample_3 | 0 | 0.3755 (63) | 0 | 26.56 | 25.66 | RANGE 0 code 150 | 0.094 |
|  | 1 | 0.3786 (63) | 0 | 26.76 | 25.99 |  |  |
| ss_cold_sample_4 | 0 | 0.3587 (3) | 2 | 26.65 | 26.07 | RANGE 0 code 177 | 0.013 |
|  | 1 | 0.3620 (3) | 2 | 26.84 | 26.38 |  |  |
| ss_cold_sample_5 | 0 | 0.3398 (7) | 0 | 26.58 | 25.94 | RANGE 0 code 164 | 0.015 |
|  | 1 | 0.3428 (7) | 0 | 26.77 | 26.25 |  |  |
| ss_cold_sample_6 | 0 | 0.3624 (63) | 0 | 26.48 | 25.83 | RANGE 0 code 143 | 0.087 |
|  | 1 | 0.3654 (63) | 0 | 26.68 | 26.18 |  |  |
| ss_cold_sample_7 | 0 | 0.3761 (7) | 1 | 26.42 | 25.96 | RANGE 0 code 149 | 0.001 |
|  | 1 | 0.3799 (7) | 1 | 26.63 | 26.31 |  |  |
| ss_cold_sample_8 | 0 | 0.4563 (127) | 0 | 26.74 | 25.79 | RANGE 0 code 152 | 0.077 |
|  | 1 | 0.4602 (127) | 0 | 26.92 | 26.10 |  |  |
| ss_cold_sample_9 | 0 | 0.3587 (31) | 0 | 26.61 | 26.03 | RANGE 0 code 145 | 0.064 |
|  | 1 | 0.3613 (31) | 0 | 26.80 | 26.36 |  |  |
| tt_sample_1 | 0 | 0.3106 (0) | 0 | 27.12 | 26.72 | RANGE 0 code 33 | 0.138 |
|  | 1 | 0.3119 (0) | 0 | 27.21 | 26.87 |  |  |
| tt_sample_10 | 0 | 0.4552 (31) | 0 | 27.01 | 26.73 | RANGE 0 code 38 | 0.065 |
|  | 1 | 0.4569 (31) | 0 | 27.11 | 26.89 |  |  |
| tt_sample_2 | 0 | 0.3328 (31) | 0 | 26.92 | 26.53 | RANGE 0 code 42 | 0.042 |
|  | 1 | 0.3342 (31) | 0 | 27.03 | 26.72 |  |  |
| tt_sample_3 | 0 | 0.3754 (63) | 0 | 26.99 | 26.36 | RANGE 0 code 25 | 0.120 |
|  | 1 | 0.3770 (63) | 0 | 27.09 | 26.53 |  |  |
| tt_sample_4 | 0 | 0.3605 (3) | 2 | 27.06 | 26.73 | RANGE 0 code 43 | 0.018 |
|  | 1 | 0.3621 (3) | 2 | 27.15 | 26.89 |  |  |
| tt_sample_5 | 0 | 0.3421 (7) | 0 | 27.01 | 26.63 | RANGE 0 code 33 | 0.115 |
|  | 1 | 0.3434 (7) | 0 | 27.09 | 26.77 |  |  |
| tt_sample_6 | 0 | 0.3620 (63) | 0 | 26.95 | 26.59 | RANGE 0 code 15 | 0.069 |
|  | 1 | 0.3636 (63) | 0 | 27.05 | 26.76 |  |  |
| tt_sample_7 | 0 | 0.3778 (7) | 1 | 26.89 | 26.71 | RANGE 0 code 19 | 0.166 |
|  | 1 | 0.3796 (7) | 1 | 26.99 | 26.88 |  |  |
| tt_sample_8 | 0 | 0.4501 (127) | 0 | 27.14 | 26.45 | RANGE 0 code 25 | 0.041 |
|  | 1 | 0.4520 (127) | 0 | 27.23 | 26.61 |  |  |
| tt_sample_9 | 0 | 0.3593 (31) | 0 | 27.03 | 26.70 | RANGE 0 code 19 | 0.019 |
|  | 1 | 0.3607 (3) | 0 | 27.13 | 26.87 |  |  |

## Long record

RANGE 0 code 28 (the setting the trim procedure picks on the model), 100000 periods, cycle jitter 51.18 ns rms per period from the jitter bench (an estimate from .noise), added as 36.19 ns to each half period, seed 7.

- mean frequency: 32767.593 Hz
- period spread: 1678.4 ppm rms, 14278 ppm peak to peak

| averaging (periods) | tau (s) | Allan deviation (ppm) |
|---|---|---|
| 1 | 3.052e-05 | 1679.999 |
| 10 | 0.0003052 | 526.555 |
| 100 | 0.003052 | 166.238 |
| 1000 | 0.03052 | 53.625 |
| 10000 | 0.3052 | 10.572 |

The jitter is the bench's estimate (docs/jitter.md) drawn as white noise on each half period; the
model has no flicker or drift, so the Allan deviation falls as 1/√τ, and its last row rests on ten
blocks of 10^4 periods. Over the 0.03 to 0.3 s of a wake interval the estimate gives 54 to 11 ppm.
