# DAC step over mismatch samples, attempt 1: the units as sized

Row dac_step_seeds (and dac_step_drawn, the same units and carry): the largest frequency step of the
DAC current over all 255 codes of both ranges, at each of ten fixed-seed tt samples, at most 0.3 %.

Units of pfet_01v8_lvt W = 1, L = 20 (20 µm², σ(unit) about 5.3 %), sized for trim accuracy and a
gate line of about 30 pF. Result: 0.344 to 0.541 % over the ten samples (CI run on 1a3e458,
2026-12-25, schematic array), 0.295 % without mismatch. Analysis: 0.3 % at the 127 → 128 carry on
every part needs σ(unit) of about 0.8 %, some 40 times the unit area that the 50 pF gate line
allows; the span rows hold the base to about 380 units, which leaves about 0.1 % of step for
mismatch at that carry.

As kept today (extracted array, off sources pulled to VSS): 0.315 to 0.470 % over the ten samples,
0.2956 % without mismatch (CI run on 638dd1c, docs/records/ci-638dd1c.md).
