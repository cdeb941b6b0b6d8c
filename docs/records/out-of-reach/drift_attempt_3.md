# Drift, attempt 3: a flatter comparator delay over temperature

Comparator pair W = 6 → 10, for a flatter t_d over temperature (at ss 0.57 / 0.42 / 0.33 µs at
0 / 27 / 70 °C against 0.65 / 0.45 / 0.33 µs): 11.89 / 12.56 / 14.57 % against 11.82 / 12.52 /
14.58 % without it (`signoff sim signoff/wento.toml drift`, extracted DAC, 2026-12-25). Not kept:
the worst figure moved by 0.01 %.
