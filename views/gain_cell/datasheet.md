<!-- Generated 2026-12-16 by `tclsh bin/dalab grade 2 labs/2-gain-cell/ref --out build/views-lab2` (copied from build/views-lab2/datasheet.md by `make views-datasheets`); do not edit. -->

# Datasheet: Lab 2, Gain cell: operating point, gain budget, line inductance and cut-off

Produced by the checker from the rows of report.tsv.

| check | min | typ | max | unit | limit | brief's figure | worst condition |
|---|---|---|---|---|---|---|---|
| gain | 9.666 | 10.28 | 10.91 | dB | >= 5 dB | at least 5 dB | ss 27C 1.8 V |
| current | 16.34 | 16.78 | 17.24 | mA | <= 20 mA | at most 20 mA | ff 27C 1.8 V |
| gain | 8.869 | 9.472 | 10.08 | dB | >= 4 dB | 4 dB of gain | ss 27C 1.62 V |
| line_l | 9.107 | 9.107 | 9.107 | % | <= 40 % | - | tt 27C 1.8 V Zline 54.55 ohm vs Z0 50 ohm |
| cutoff | 4.842 | 4.842 | 4.842 |  | >= 2.3 | - | tt 27C 1.8 V fc (4) = 19.37 GHz |
