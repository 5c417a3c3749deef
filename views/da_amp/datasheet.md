<!-- Generated 2026-12-16 by `tclsh bin/dalab grade 3 labs/3-amplifier/ref --out build/views-lab3` (copied from build/views-lab3/datasheet.md by `make views-datasheets`); do not edit. -->

# Datasheet: Lab 3, Distributed amplifier: S-parameters, compression, corners, temperature, mismatch

Produced by the checker from the rows of report.tsv.

| check | min | typ | max | unit | limit | brief's figure | worst condition |
|---|---|---|---|---|---|---|---|
| gain | 6.302 | 7.479 | 8.452 | dB | >= 5 dB | at least 5 dB | ss 125C 1.8 V |
| flatness | 0.628 | 0.6638 | 0.76 | dB | <= 1.5 dB | flat to within 1.5 dB | ff 125C 1.8 V |
| s11 | -15.66 | -15.48 | -15.05 | dB | <= -10 dB | at or below -10 dB | ff 125C 1.8 V |
| s22 | -21.98 | -18.15 | -15.61 | dB | <= -10 dB | at or below -10 dB | ff -40C 1.8 V |
| s12 | -27.03 | -26.66 | -26.16 | dB | <= -12 dB | at or below -12 dB | ff 125C 1.8 V |
| stability | 1.03 | 1.032 | 1.036 |  | >= 1 | - | ff -40C 1.8 V |
| current | 15.72 | 16.6 | 17.16 | mA | <= 20 mA | at most 20 mA | ff -40C 1.8 V |
| p1db | 2.418 | 3.011 | 3.337 | dBm | >= 0 dBm | at least 0 dBm | ss 125C 1.8 V |
| yield | 100 | 100 | 100 | % | >= 95 % | at least 95% | tt_mm 27C 1.62 V, 40 of 40 seeds |
