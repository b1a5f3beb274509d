# Attempt 5: a pull cap that opens with the supply

These probes ran on the first terminated core, whose stacked primary had kh = 0.85; the core built has kh = 0.9.

The cases that need the pull sit at 1.5 and 1.65 V (tt, ff_cold), those that cannot afford it at 1.35 V (ss_hot,
ss_cold). A second 720 µm device in series with the cap device, gated from a fraction of VDD by a resistive
divider, was meant to cut the pull at 1.35 V, where its gate sits lower and its threshold at the ss corners is
higher, and to leave the VG-gated device in charge at 1.65 V. Probe sweeps of the power bench on the extracted
core with 6 µm a side, on the terminated core of attempt 4:

| Divider | Case | Psat (dBm) at 1.4 / 1.75 / 1.9 / 2.1 GHz | Flatness | Expansion, largest |
|---|---|---|---|---|
| none (attempt 4) | ss_hot | 15.02 / 15.29 / 15.93 / 16.23 | 1.22 dB | 0.43 dB |
| none (attempt 4) | ff_cold | 19.48 / 19.45 / 19.75 / 20.28 | 0.83 dB | 1.05 dB |
| 0.30 VDD | ss_hot | 15.35 / 15.59 / 16.16 / 16.35 | 0.99 dB | 0.57 dB |
| 0.30 VDD | ff_cold | 19.48 / 19.45 / 19.76 / 20.28 | 0.83 dB | 1.07 dB |
| 0.34 VDD | ss_hot | 15.12 / 15.39 / 15.99 / 16.26 | 1.14 dB | 0.44 dB |
| 0.34 VDD | ff_cold | 19.48 / 19.45 / 19.76 / 20.28 | 0.83 dB | 1.06 dB |

At 0.30 VDD the series device takes 0.23 dB off the spread at ss_hot, which then sits on the limit, and leaves
ff_cold as it was, 1.07 dB at 1.75 GHz. The divider cannot cut the pull further at 1.35 V without cutting it at
1.65 V too, because the pull that ff_cold needs comes at gate swings where VG has already fallen below the series
device's gate at every divider tried.
