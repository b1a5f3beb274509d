# Attempt 3: a pull that grows with the supply or the frequency

The cases that need the most correction sit at 1.5 and 1.65 V and at 2.1 GHz, the one that can afford the least
at 1.35 V and 1.4 GHz. Four changes tried to give the detector that dependence, each probed on the extracted core:

| Change | Psat, ss_hot, 1.4 GHz | Expansion, tt, 2.1 GHz | Expansion, ff_cold, 2.1 GHz |
|---|---|---|---|
| cascode gates from min(VDD, 1.35 V), ideal level, 4 µm detector | | 1.22 dB | 1.59 dB |
| cascode gates from min(VDD, 1.3 V), ideal level, 4 µm detector | 13.66 dBm | 1.15 dB | 1.46 dB |
| cap device gated from 0.32 VDD in place of VG, 10 µm detector | 12.06 dBm | 0.00 dB | 0.00 dB |
| 150 µm cap on VG beside 600 µm gated from 0.31 VDD, 8 µm detector | 13.23 dBm | 0.21 dB | 0.14 dB |
| detector gates through 40 fF with 2 kΩ to VG (high-pass near 1.8 GHz), 12 µm | 14.63 dBm | 1.69 dB | 1.72 dB |

A lower cascode level hardly moves the expansion at ff_cold. A cap device gated from the supply no longer
limits itself as VG falls, so at 1.35 V the pull still collapses Psat. The high-pass does not separate the
frequencies, because at tt the 1.4 GHz case expands as much as the 2.1 GHz one (1.86 dB). The expansion row
stays open with the 2 µm detector of attempt 2.
