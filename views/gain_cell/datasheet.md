<!-- Generated 2026-12-16 by `tclsh bin/dalab grade 2 labs/2-gain-cell/ref --out build/views-lab2` (copied from build/views-lab2/datasheet.md by `make views-datasheets`); do not edit. -->

# Datasheet: Lab 2, Gain cell: operating point, gain budget, line inductance and cut-off

Produced by the checker from the rows of report.tsv.

| check | min | typ | max | unit | limit | brief's figure | worst condition |
|---|---|---|---|---|---|---|---|
| gain | 10.69 | 11.27 | 11.86 | dB | >= 5 dB | at least 5 dB | ss 27C 1.8 V |
| current | 17.03 | 17.42 | 17.81 | mA | <= 20 mA | at most 20 mA | ff 27C 1.8 V |
| gain | 9.85 | 10.42 | 10.98 | dB | >= 4 dB | 4 dB of gain | ss 27C 1.62 V |
| line_l | 19.02 | 19.02 | 19.02 | % | <= 40 % | - | tt 27C 1.8 V Zline 59.51 ohm vs Z0 50 ohm |
| cutoff | 3.688 | 3.688 | 3.688 |  | >= 2.3 | - | tt 27C 1.8 V fc (4) = 14.75 GHz |
