<!-- Generated 2026-12-16 by `tclsh bin/dalab grade 3 labs/3-amplifier/ref --out build/views-lab3` (copied from build/views-lab3/datasheet.md by `make views-datasheets`); do not edit. -->

# Datasheet: Lab 3, Distributed amplifier: S-parameters, compression, corners, temperature, mismatch

Produced by the checker from the rows of report.tsv.

| check | min | typ | max | unit | limit | brief's figure | worst condition |
|---|---|---|---|---|---|---|---|
| gain | 7.437 | 8.576 | 9.496 | dB | >= 5 dB | at least 5 dB | ss 125C 1.8 V |
| flatness | 0.291 | 0.3344 | 0.472 | dB | <= 1.5 dB | flat to within 1.5 dB | ff 125C 1.8 V |
| s11 | -15.57 | -15.35 | -14.85 | dB | <= -10 dB | at or below -10 dB | ff 125C 1.8 V |
| s22 | -16.9 | -16.24 | -15.65 | dB | <= -10 dB | at or below -10 dB | ff -40C 1.8 V |
| s12 | -25.28 | -24.94 | -24.49 | dB | <= -12 dB | at or below -12 dB | ff 125C 1.8 V |
| stability | 1.031 | 1.034 | 1.037 |  | >= 1 | - | ff -40C 1.8 V |
| current | 16.31 | 17.12 | 17.57 | mA | <= 20 mA | at most 20 mA | sf -40C 1.8 V |
| p1db | 2.674 | 3.209 | 3.571 | dBm | >= 0 dBm | at least 0 dBm | ss 125C 1.8 V |
| yield | 100 | 100 | 100 | % | >= 95 % | at least 95% | tt_mm 27C 1.62 V, 40 of 40 seeds |
