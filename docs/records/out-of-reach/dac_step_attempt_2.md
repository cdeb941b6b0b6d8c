# DAC step over mismatch samples, attempt 2: the largest unit the gate line allows

Unit pfet_01v8_lvt W = 1.6, L = 20 (32 µm²; L = 32 has no model), C_VG about 48 pF against the
50 pF line: 0.309 to 0.500 % over the ten tt samples (`signoff sim signoff/wento.toml dac
--samples 10`, 2026-12-25). Not kept: 1.6 times the area lowers σ(unit) by 21 %, far from the factor
of 6 to 7 that the carry needs, and the line is then at its limit.
