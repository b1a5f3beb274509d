# Attempt 6: a stiffer drain load at the low band edge

These probes ran on the first terminated core, whose stacked primary had kh = 0.85; the core built has kh = 0.9.

Attempt 4 traced the spread of Psat at ss_hot to the drain load at 1.4 GHz, which is inductive (38°) and higher
than at 2.1 GHz, so the drain clips at a lower output. A capacitor across the drains makes the load less reactive
across the band. Probe runs on the terminated core, the capacitor ideal, sparam at four corners and power at the
cases that limit:

| Change | S21 drop in band, worst corner | Case | Psat (dBm) at 1.4 / 1.75 / 1.9 / 2.1 GHz | Flatness | Expansion, largest |
|---|---|---|---|---|---|
| 0.8 pF across the drains, 4 µm detector | 2.70 dB (tt) | ss_hot | 15.41 / 15.13 / 15.59 / 15.77 | 0.63 dB | 0.81 dB |
| 0.8 pF, 6 µm detector | 2.90 dB (ss_cold) | ss_hot | 15.19 / 15.00 / 15.48 / 15.73 | 0.72 dB | 0.40 dB |
| 0.8 pF, 6 µm detector | | ff_cold | 19.53 / 19.46 / 19.62 / 20.14 | 0.68 dB | 1.04 dB |
| 0.8 pF, Cs2 24.5 µm square (0.90 pF), 7 µm detector | 2.43 dB (ss_cold) | tt | 18.11 / 17.52 / 18.13 / 18.69 | 1.17 dB | 0.76 dB |
| same | | ss_cold | 16.51 / 16.11 / 16.86 / 17.44 | 1.33 dB | 0.27 dB |
| same | | ss_hot | 15.01 / 14.76 / 15.38 / 15.76 | 1.00 dB | 0.20 dB |
| same | | ff_cold | 19.43 / 19.16 / 19.20 / 19.89 | 0.73 dB | 0.96 dB |

The capacitor flattens Psat at ss_hot by lowering 1.9 and 2.1 GHz (by 0.5 to 0.9 dB, with PAE at 1.9 GHz lower in
step) and takes the in-band S21 drop to 2.9 dB at ss_cold. Moving the upper tank up with a smaller Cs2 restores
the S21 drop but deepens the network's mid-band dip, so 1.75 GHz becomes the lowest case and the spread at tt and
ss_cold exceeds 1 dB, while the 7 µm detector needs code 29 of 31 at ss_cold. Holding both rows needs the output
network searched again for a drain load that is flat in magnitude and phase across the band at the 3 dB point,
which this attempt did not do.
