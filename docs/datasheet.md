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
through OpenROAD's stock flow), or *estimate*. Transistor figures leave out the timing resistor's
temperature coefficient, which ngspice drops, except in the rows marked resistor TC restored. With
it, f is about 6 % lower at 0 °C and 11 % higher at 70 °C than the f rows show (the kit's stated
tc1 and tc2, docs/design.md, Known limits), and the power at ff_hot is higher than given. Runs, all
on 2026-12-25: "CI" is `bash .ci/run` on a clean clone of commit 638dd1c, whose record is
`docs/records/ci-638dd1c.md`; "ds" is `make datasheet-runs` on the circuits, benches and model of
that commit (run from 7951db1: drift, start-up, model and power at each corner's own supply and
temperature); "records" is `make model-sweep` and `make model-long` on the model before it counted
the ramps' charge (commit 44f4ca5, docs/model-records.md). Corners: tt (0.6 V, 27 °C); ss_cold (ss,
0.55 V, 0 °C, slow passives); ff_hot (ff, 0.65 V, 70 °C, fast passives).

## Cells and pins

The analog core and the trim register are two cells today; the macro's top cell, which joins them
and makes RANGE and T0..T7 internal nets, is the next stage.

`wento_osc`, the analog core:

| pin | dir | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 0.55–0.65 V | the oscillator core |
| VREF | in | 0.3 V | the patch's reference, through up to 10 kΩ; loads: op-amp n-wells and comparator gates |
| T0..T7, RANGE | in | 0 / VDDD | the trim register's outputs; only 1.8 V switch gates see them |
| CLK | out | 0 / VDD | 32.768 kHz after trim, for a sleep counter on VDD; high while ramp A charges |
| VDDD | supply | 1.6–1.95 V | the trim register's rail, the DAC switches' gate level |

`wento_trim`, the trim register (on VDDD):

| pin | dir | meaning |
|---|---|---|
| RST_N | in | asynchronous reset, active low: RANGE 0, code 128 |
| SCK, SDI, CS_N | in | SPI mode 0 write port: one 9-bit frame, RANGE then TRIM[7] to TRIM[0], loaded whole on CS_N's rising edge; any other length changes nothing |
| RANGE, TRIM[7:0] | out | to the core's RANGE and T7..T0 |

## Operating conditions

| item | min | typ | max |
|---|---|---|---|
| VDD | 0.55 V | 0.6 V | 0.65 V |
| VDDD | 1.6 V | 1.8 V | 1.95 V |
| temperature | 0 °C | 27 °C | 70 °C |
| VREF | | 0.3 V | source ≤ 10 kΩ |
| CLK load | | 20 fF plus one sky130_fd_sc_hd inverter on VDD | |
| SCK | | | 10 MHz (the rate the flow times; frame timings in docs/trim-flow.md) |

## Electrical characteristics

Min, typ and max are over the three corners; typ is tt.

| item | conditions | min | typ | max | source, run |
|---|---|---|---|---|---|
| frequency after trim, error to 32.768 kHz | 0.6 V, 27 °C, trimmed on the transistors | 0.011 % (ff) | 0.100 % | 0.100 % over the corners; 0.103 % over ten mismatch samples at each corner (limit 0.5 %) | transistor, CI |
| setting each corner trims to | 0.6 V, 27 °C | | RANGE 0 code 28 | ss RANGE 0 code 143; ff RANGE 1 code 69 | transistor, CI |
| f at codes 0 to 255, RANGE 0 | each corner's own supply and temperature, resistor TC left out (see Sources) | 22.81–39.33 kHz (ss_cold) | 30.31–52.71 kHz | 40.91–71.24 kHz (ff_hot) | transistor, ds (model bench) |
| f at codes 0 to 255, RANGE 1 | the same, resistor TC left out (see Sources) | 15.40–26.65 kHz (ss_cold) | 20.41–35.54 kHz | 27.54–48.01 kHz (ff_hot) | transistor, ds (model bench) |
| range ratio, DAC current | I(RANGE 0)/I(RANGE 1) at code 128 | 1.493 (ff_hot) | 1.494 | 1.497 (ss_cold) | transistor, ds (model bench's loop block) |
| range ratio, frequency | f(RANGE 0)/f(RANGE 1) at codes 0, 128, 255 | 1.476 (ss_cold, code 255) | 1.483–1.485 | 1.485 (ff_hot) | transistor, ds (model bench) |
| span about code 128 | the range each corner trims to, 0.6 V, 27 °C | 26.40 % | | | transistor, CI (limit 25 %) |
| trim step, DAC current | every code of both ranges | | 0.2955 % | 0.2956 % without mismatch; 0.315 to 0.470 % over ten tt samples (limit 0.3 %: unmet, out of reach by analysis) | transistor, CI (the samples from its dac_step_seeds values) |
| drift, code held at its 27 °C, 0.6 V trim | 0 to 70 °C, 0.55 to 0.65 V | 11.80 % (ff_hot) | 13.02 % (−7.2 % at 0 °C to +12.0 % at 70 °C, 0.6 V) | 14.94 % (ss_cold) | transistor, resistor TC restored, ds (limit ±7 %: unmet, out of reach by analysis) |
| power at the trimmed setting | each corner's own supply and temperature, resistor TC left out (see Sources) | 66.4 nW (ss_cold) | 112.2 nW | 273.5 nW (ff_hot) | transistor, ds (power bench, row power_trimmed) |
| power at code 255, RANGE 0 | 0.6 V, 27 °C | | 129.0 nW | | transistor, CI (limit 400 nW, stretch 200 nW) |
| VDD supply current, trimmed setting | each corner's own supply and temperature, resistor TC left out (see Sources) | 121 nA (ss_cold) | 187 nA | 421 nA (ff_hot) | transistor, ds (power bench) |
| VDDD supply current | the same, bits driven from VDDD through 1 kΩ | | under 1 pA | under 1 pA | transistor, ds (power bench; the gate leakage of the switches, at the simulator's resolution) |
| VREF DC load | the same | | −0.6 pA | −7.6 pA (ff_hot) | transistor, ds (power bench: the op-amp's n-well junctions return current into VREF); both comparators under 1e-4 nA (row cmp_vref_load, cmp bench) |
| CLK duty cycle (high while ramp A charges) | the trimmed setting | 49.68 % (ss_cold) | 49.97 % | 50.00 % (ff_hot) | schematic ramps and comparators, DAC extracted; CI (ramp bench, row clk_duty 45–55 %) |
| cycle jitter, an estimate from .noise | the trimmed setting | 1691 ppm (ss_cold) | 1946 ppm (59.4 ns) | 2144 ppm (ff_hot) | estimate, CI (jitter bench, docs/jitter.md) |
| comparator and latch delay t_d | the trimmed setting, the ramp's own slope | 0.22 µs (ff_hot) | 0.46 µs | 0.55 µs (ss_cold) | schematic comparator in the whole circuit, CI (row cmp_delay ≤ 0.8 µs) |
| start-up, 100 µs supply ramp to 0.55 V | trimmed setting | | every period within 1 % from 0.83 ms; 0.099 % at 2 ms | from 1.28 ms (ff_hot); 0.216 % at 2 ms | transistor, ds (limit 1 % by 2 ms) |
| wait after a trim write | any of 128↔127, 0↔255, RANGE 0↔1 | | 2 ms: within 0.011 % of the settled DAC current | | transistor (V-to-I loop and extracted DAC), CI (row dac_write_settle ≤ 0.02 %) |
| V-to-I loop phase margin, gain | both ranges, codes 0 and 255 | 60.7°, 52.0 dB (ff_hot) | | | transistor, CI (limits 55°, 40 dB) |
| model against the transistors | codes 0, 128, 255 of both ranges, each corner's own conditions | | 0.067 % | 0.130 % (ss_cold) | model, ds (limit 0.5 %) |
| area: DAC array | drawn | | 390.6 × 361.7 µm, 0.141 mm² | | drawn (layout/wento_dac.tcl) |
| area: trim register | routed | | 56.7 × 56.7 µm, 0.0032 mm², 116 cells | | flow (docs/trim-flow.md) |
| area: bias, op-amp, ramps, comparators, latch, resistors | not drawn | | about 0.050 mm² | | estimate: devices' own area × 3 (`python3 -m wento.area`) |
| area: macro | | | about 0.195 mm² | | drawn + flow + estimate |

## Integration notes

- **Reset setting.** RST_N gives RANGE 0, code 128: 41.59 kHz at tt, about 27 % fast, until the
  part's trimmed setting is written (transistor, ds model bench).
- **VDDD lost.** The switch gates fall and the core reads RANGE 0, code 0: 30.31 kHz at tt, about
  7.5 % slow (transistor, ds model bench); it keeps running on VDD.
- **Wait after a write.** Measure (or count) 2 ms or more after each write: the DAC current then
  lies within 0.02 % of its settled value after any write at every corner (row dac_write_settle;
  the slowest, RANGE 0 to 1 at tt, needs 1.7 ms). The tester's recipe does the same (wento/trim.py).
- **CLK after power-up.** After a 100 µs supply ramp CLK runs, but a sleep counter should ignore
  it for the first 1.3 ms: every period lies within 1 % of the final frequency from 0.83 ms (tt),
  0.72 ms (ss_cold) and 1.28 ms (ff_hot) at 0.55 V (transistor, ds), and at ff_hot CLK toggles at about 2.5 MHz for
  the first half millisecond (a 0.4 ms run of the startup deck, 2026-12-25; signoff/pending,
  startup_chatter).
- **CLK level.** CLK swings 0 to VDD. A 1.8 V domain needs a level shifter, which is not part of
  the macro; a kit gate on VDDD never reads 0.6 V as 1 and draws crowbar current.
- **VREF.** VREF must be present by the end of VDD's ramp. With VREF 1 ms late, CLK recovers at
  tt and ss_cold, but at the fs corner at 0 and 27 °C the V-to-I loop can stay in a low state, and
  CLK then runs far slow or stops (docs/design.md, Special cases). Its source sees no DC load from
  the comparators (their p-wells are fed from the bias, not from VREF; cmp bench, CI); the op-amp's
  n-well junctions return 0.4 to 7.6 pA into it (power bench, ds).

## Curves

f against code in both ranges at each corner (model lines from the records, on the model before it
counted the ramps' charge; transistor points at codes 0, 128 and 255 of that run):
![f against code](f_vs_code.png)

Drift with the code held at its 27 °C, 0.6 V trim (transistor, resistor TC restored, ds): ![drift](drift.png)

Start-up after a 100 µs supply ramp to 0.55 V at the trimmed setting (ds): ![start-up](startup.png)

Layout: the drawn DAC array (common-centroid units with a dummy ring, the source pull-downs below)
and the trim register from the stock flow: ![DAC](wento_dac_layout.png) ![trim register](wento_trim_layout.png)

## Not met, and not built

- Drift: ±7 % is out of reach with one uncompensated res_xhigh_po (signoff/pending, three attempts).
- DAC step with mismatch: 0.3 % at every code of every part is out of reach with the units' area
  (signoff/pending, three attempts).
- Only the DAC array is drawn; the bias, op-amp, ramps, comparators and latch are schematic, so
  their area is an estimate and their parasitics are wire-load estimates.
- The jitter figure leaves out the latch's and switches' noise and supply noise (docs/jitter.md).
- The model's full sweep and long record (docs/model-records.md) were made on the model before it
  counted the ramps' charge, and have not been run again on it.
