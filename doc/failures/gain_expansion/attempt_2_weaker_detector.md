# Attempt 2: a weaker detector

The detector narrowed, with the cap device kept or widened. Probe sweeps on the extracted core at the case that
sets Psat and at the two that expand most:

| Detector a side, cap device | Psat, ss_hot, 1.4 GHz | Expansion, tt, 2.1 GHz | Expansion, ff_cold, 2.1 GHz |
|---|---|---|---|
| none | 15.37 dBm | 2.67 dB | 3.0 dB |
| 2 µm, 720 µm | | 2.18 dB | 2.09 dB |
| 3 µm, 720 µm | 14.37 dBm | 1.76 dB | 1.65 dB |
| 4 µm, 720 µm | 14.12 dBm | 1.47 dB | 1.36 dB |
| 6 µm, 720 µm | 13.82 dBm | 0.89 dB | 0.80 dB |
| 6 µm, 1000 µm | 13.66 dBm | 0.81 dB | 0.75 dB |
| 8 µm, 500 µm | 14.00 dBm | 0.86 dB | 0.82 dB |
| 10 µm, 720 µm | 13.74 dBm | 0.62 dB | 0.62 dB |

The row without a detector is the power bench of the design before it, in its last clean-clone CI run.
Psat at ss_hot and 1.4 GHz stays at or above 14 dBm only with 4 µm or less, which leaves about 1.5 dB of
expansion at tt and ff_cold. The crossing corner ss_hot with the bcs passives is harder still at 1.75 GHz:
14.32 dBm with 2 µm, 13.88 dBm with 3 µm and 13.60 dBm with 4 µm. The 2 µm detector is the one built.
