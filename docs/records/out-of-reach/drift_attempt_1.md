# Drift, attempt 1: the first comparator

Row drift: with the code held at its 27 °C, 0.6 V trim, f within ±7 % of the trimmed frequency
over 0 to 70 °C and 0.55 to 0.65 V, at every corner, with the resistor's stated TC restored.

The kit's stated TC of the one res_xhigh_po timing resistor (tc1 about −2.47e-3 /K, tc2 2.7e-6 /K²)
alone moves f by about +11 % at 70 °C and −6 % at 0 °C against 27 °C, and the specification leaves
it uncompensated, so ±7 % is out of reach by analysis in this architecture. With the first
comparator: 12.5 to 14.1 %, worst 14.14 % at ss_cold (CI run on 1a3e458, 2026-12-25).

As kept today (comparator p-well fed from the bias): 11.80 / 13.02 / 14.94 % at ff_hot / tt /
ss_cold (CI run on 638dd1c, docs/records/ci-638dd1c.md).
