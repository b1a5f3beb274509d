# Attempt 4: a wider detector on the core with the terminated second harmonic

These probes ran on the first terminated core, whose stacked primary had kh = 0.85; the core built has kh = 0.9.

With the drains' second harmonic terminated (stacked primary, centre tap decoupled on the chip) Psat at ss_hot and
1.4 GHz rose by about 1 dB, so the detector was widened again. Probe sweeps of the power bench on the extracted
core, the detector a schematic with its wire loads, the cap device 720 µm in 72 fingers; Psat and expansion at
1.4 / 1.75 / 1.9 / 2.1 GHz, flatness being the highest less the lowest Psat:

| Detector a side | Case | Psat (dBm) | Flatness | Expansion (dB) | Code |
|---|---|---|---|---|---|
| 2 µm | tt | 18.17 / 18.10 / 18.72 / 19.03 | 0.93 dB | 2.09 / 1.91 / 1.81 / 2.14 | 10 |
| 2 µm | ss_hot | 15.71 / 15.86 / 16.34 / 16.42 | 0.71 dB | 1.10 / 1.11 / 1.02 / 1.30 | 14 |
| 2 µm | ff_cold | 19.48 / 19.45 / 19.78 / 20.28 | 0.83 dB | 2.53 / 2.11 / 1.80 / 2.07 | 6 |
| 4 µm | tt | 18.11 / 18.06 / 18.68 / 19.02 | 0.96 dB | 1.40 / 1.37 / 1.21 / 1.54 | 13 |
| 4 µm | ss_hot | 15.21 / 15.44 / 16.03 / 16.27 | 1.06 dB | 0.57 / 0.73 / 0.58 / 0.83 | 18 |
| 4 µm | ff_cold | 19.47 / 19.45 / 19.75 / 20.28 | 0.84 dB | 1.63 / 1.45 / 1.12 / 1.40 | 9 |
| 6 µm | tt | 18.13 / 18.07 / 18.69 / 19.02 | 0.95 dB | 0.70 / 0.87 / 0.64 / 0.96 | 17 |
| 6 µm | ss_hot | 15.02 / 15.29 / 15.93 / 16.23 | 1.22 dB | 0.30 / 0.43 / 0.27 / 0.35 | 23 |
| 6 µm | ff_cold | 19.48 / 19.45 / 19.75 / 20.28 | 0.83 dB | 0.83 / 1.05 / 0.53 / 0.81 | 13 |
| 6 µm | ss_hot, bcs passives | 14.95 / 15.06 / 15.40 / 16.27 | 1.32 dB | 0.18 / 0.65 / 0.21 / 0.22 | 23 |
| 10 µm | tt | 18.16 / 18.09 / 18.71 / 19.03 | 0.94 dB | 0.08 / 0.41 / 0.06 / 0.70 | 27 |
| 10 µm | ss_hot | 15.22 / 15.50 / 16.19 / 16.36 | 1.14 dB | 0.00 / 0.17 / 0.05 / 0.02 | 31 |
| 10 µm | ff_cold | 19.52 / 19.50 / 19.82 / 20.30 | 0.81 dB | 0.79 / 0.57 / 0.18 / 0.79 | 21 |

The least Psat now holds 14 dBm with every width, the crossing with the bcs passives included, so Psat no longer
limits the detector. The flatness row does. At ss_hot the output at +12 dBm is the same with every detector
(16.63 dBm at 1.4 GHz, 16.80 dBm at 2.1 GHz): the detector only moves where the gain falls 3 dB below its
small-signal value. At 1.4 GHz the drain load is 22.5 + j17.6 ohm (36 ohm in parallel form, 38°) against
27.1 + j11.3 ohm (32 ohm, 23°) at 2.1 GHz (xfmr bench, tt), so the drain clips at a lower output and the knee is
softer, and a falling bias puts the 3 dB point earlier there than at 2.1 GHz. The width that holds ff_cold within
1 dB (6 µm and more) spreads Psat at ss_hot over 1.2 dB, and the width that keeps ss_hot within 1 dB (3 µm or
less) leaves about 1.5 dB of expansion at tt and ff_cold. The 10 µm detector also runs the search at ss_hot to code
31, beyond the DAC's range.
