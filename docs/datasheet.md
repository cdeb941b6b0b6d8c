# Wento datasheet

Wento is a 32.768 kHz RC relaxation oscillator hard macro in SKY130 for a wearable patch's sleep
timer. It runs from 0.55 to 0.65 V over 0 to 70 °C, so the patch can drop its watch crystal: each
part is trimmed once on the production tester (a range bit and an 8-bit code, written through a
small SPI register on the always-on 1.8 V rail), and the patch's radio crystal recalibrates the
sleep count at each wake. f ≈ k(code, RANGE)/(2RC): one res_xhigh_po timing resistor, two 2 pF MIM
ramps, a body-driven V-to-I loop with an 8-bit current DAC, two subthreshold comparators and a NOR
latch.

**Sources.** Each figure says where it comes from: *transistor* (the whole circuit in ngspice on
the kit's models, the DAC array from its drawn layout's extraction, the other blocks schematic with
junction areas and wire-load estimates), *model* (the real-number SystemVerilog model, its
parameters from block simulations at the same corner, docs/model.md), *flow* (the trim register
through OpenROAD's stock flow), or *estimate*. Runs, all on 2026-12-25: "CI" is `bash .ci/run` on
a clean clone of commit 4f42681 (its figures are those of the earlier CI run on 0d6c039: the
circuits did not change between them);
"ds" is `make datasheet-runs` (`signoff sim signoff/wento.toml drift startup model power --corner
tt,ss_cold,ff_hot`), the model's figures from commit 44f4ca5; "records" is `make model-sweep` and
`make model-long` (docs/model-records.md); jitter from `signoff sim signoff/wento.toml jitter`
(docs/jitter.md). Corners: tt (0.6 V, 27 °C); ss_cold (ss, 0.55 V, 0 °C, slow passives); ff_hot
(ff, 0.65 V, 70 °C, fast passives).

## Pins

| pin | dir | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 0.55–0.65 V | the oscillator core |
| VREF | in | 0.3 V | the patch's reference, through up to 10 kΩ; loads: op-amp n-wells and comparator gates, no DC current |
| CLK | out | 0 / VDD | 32.768 kHz after trim, for a sleep counter on VDD; high while ramp A charges |
| VDDD | supply | 1.6–1.95 V | the always-on rail of the trim register and the DAC's switch gates |
| SCK, SDI, CS_N | in | VDDD | trim register write port, SPI mode 0, 9-bit frame: RANGE, then TRIM[7] down to TRIM[0] |
| RST_N | in | VDDD | asynchronous reset, active low: RANGE 0, code 128 |
| RANGE, TRIM[7:0] | internal | 0 / VDDD | the register's outputs to the DAC; VDDD off reads as RANGE 0, code 0 |

## Operating conditions

| item | min | typ | max |
|---|---|---|---|
| VDD | 0.55 V | 0.6 V | 0.65 V |
| VDDD | 1.6 V | 1.8 V | 1.95 V |
| temperature | 0 °C | 27 °C | 70 °C |
| VREF | | 0.3 V | source ≤ 10 kΩ |
| CLK load | | 20 fF plus one sky130_fd_sc_hd inverter on VDD | |
| SCK | | | 10 MHz (the rate the flow times; frame timings in docs/trim-flow.md) |

## Results

| item | figure | source, run |
|---|---|---|
| frequency after trim, 0.6 V 27 °C | within 0.014 % at tt (RANGE 0 code 28); 0.063 % worst over the three process corners; 0.130 % worst over ten mismatch samples at each corner (limit ±0.5 %) | transistor, CI |
| trim range, RANGE 0, tt | 30.30 to 52.61 kHz (codes 0 to 255) | transistor, ds (model bench) |
| trim range, RANGE 1, tt | 20.45 to 35.52 kHz, 1.491 times lower at every code (the model bench's loop block); the two ranges' DAC currents overlap by 17.4 % (dac bench) | transistor, ds; overlap CI |
| span about code 128 | at least 26.37 % down and up in the range each corner trims to, at 0.6 V, 27 °C (limit 25 %) | transistor, CI |
| span about code 128, each corner at its own supply and temperature | −27.06 / +26.61 % (RANGE 0), −27.15 / +26.77 % (RANGE 1) at tt; +25.94 % the least (ss_cold, RANGE 0, up) | model, records (sweep) |
| trim step | frequency: 0.291 % (RANGE 0) and 0.293 % (RANGE 1) largest at tt, 0.287-0.293 % over the corners, every step rising | model, records (sweep) |
| trim step, DAC current | 0.2953 % largest at every corner; 0.314 to 0.464 % over ten mismatch samples (limit 0.3 %: unmet, out of reach by analysis) | transistor, CI |
| which range | tt and ss trim in RANGE 0 (codes 28, 143), ff in RANGE 1 (code 69) | transistor, CI |
| drift, code held at its 27 °C, 0.6 V trim, over 0–70 °C and 0.55–0.65 V | 12.5 % (tt), 14.6 % (ss_cold), 11.8 % (ff_hot) worst; −7.5 % at 0 °C to +12.5 % at 70 °C at tt (limit ±7 %: unmet; the resistor's own TC gives −6.2 / +11.0 %, the analysis on signoff/pending) | transistor with the resistor's stated TC restored, ds |
| power at code 255, RANGE 0 (the highest current) | 129.7 nW at tt (0.6 V, 27 °C); 70.9 nW at ss_cold (0.55 V, 0 °C); 331.0 nW at ff_hot (0.65 V, 70 °C); limit 400 nW at tt | transistor, ds (power bench at each corner's own supply and temperature) |
| start-up, 100 µs supply ramp to 0.55 V | every period within 1 % of the final f from 0.69 ms (tt), 0.72 ms (ss_cold), 1.29 ms (ff_hot); at 2 ms within 0.102 / 0.168 / 0.297 % | transistor, ds |
| cycle jitter (estimate from .noise) | 51.2 ns rms per period, 1677 ppm, at tt; 49.5 ns (ss_cold), 49.9 ns (ff_hot); the DAC current's noise is most of it | estimate, jitter bench (docs/jitter.md) |
| frequency noise over longer times (model with that jitter) | Allan deviation 1680 ppm over one period, 166 ppm over 3 ms, 54 ppm over 31 ms, 11 ppm over 0.3 s | model, records (long) |
| model against the transistors | 0.166 % (tt), 0.089 % (ss_cold), 0.252 % (ff_hot) largest at codes 0, 128, 255 of both ranges (limit 0.5 %) | model, ds |
| area: DAC array | 390.6 × 357.1 µm, 0.139 mm² | drawn (layout/wento_dac.tcl) |
| area: trim register | 56.7 × 56.7 µm, 0.0032 mm², 116 cells | flow (docs/trim-flow.md) |
| area: bias, op-amp, ramps, comparators, latch, resistors | about 0.050 mm² | estimate: devices' own area × 3 (`python3 -m wento.area`) |
| area: macro | about 0.19 mm² | drawn + flow + estimate |

## Curves

f against code in both ranges at each corner (model lines, transistor points at codes 0, 128 and
255; each corner at its own supply and temperature): ![f against code](f_vs_code.png)

Drift with the code held at its 27 °C, 0.6 V trim (transistor, resistor TC restored): ![drift](drift.png)

Start-up after a 100 µs supply ramp to 0.55 V at the trimmed setting: ![start-up](startup.png)

Layout: the drawn DAC array (common-centroid units with a dummy ring) and the trim register from
the stock flow: ![DAC](wento_dac_layout.png) ![trim register](wento_trim_layout.png)

## Not met, and not built

- Drift: ±7 % is out of reach with one uncompensated res_xhigh_po (signoff/pending, three attempts).
- DAC step with mismatch: 0.3 % at every code of every part is out of reach with the units' area
  (signoff/pending, three attempts).
- Only the DAC array is drawn; the bias, op-amp, ramps, comparators and latch are schematic, so
  their area is an estimate and their parasitics are wire-load estimates.
- The jitter figure leaves out the latch's and switches' noise and supply noise (docs/jitter.md).
