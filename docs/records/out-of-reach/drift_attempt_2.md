# Drift, attempt 2: the comparator with gain

The comparator with a mirror-loaded first stage (t_d 0.40 / 0.65 / 0.25 µs at tt / ss_cold /
ff_hot): 12.04 / 12.84 / 14.53 % at ff_hot / tt / ss_cold (`signoff sim signoff/wento.toml drift`,
schematic DAC, 2026-12-25). The resistor's own TC still sets most of it.
