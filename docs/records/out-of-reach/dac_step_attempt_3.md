# DAC step over mismatch samples, attempt 3: units of pfet_01v8

Units of pfet_01v8 (σVt 5.9 against 10.9 mV·µm for pfet_01v8_lvt) for a lower σ(unit) at the same
area: the V-to-I loop saturates, I_dac 1.8 to 2.9 nA at tt and 0.28 to 0.31 nA at ss_cold against
the 28 to 52 nA that the ramps need (`signoff sim signoff/wento.toml dac`, 2026-12-25). Not kept.
