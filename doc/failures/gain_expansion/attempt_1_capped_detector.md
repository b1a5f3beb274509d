# Attempt 1: a capped envelope detector strong enough to flatten every case

Two 10 µm lv devices on GA and GB with their drains on VG, on a common source held by a 720 µm device gated from
VG (72 fingers). Probe sweeps on the extracted core, one frequency a run, the drive grid of the power bench up
to +13 dBm:

| Case | Gain expansion | Psat | P1dB |
|---|---|---|---|
| tt, 1.4 / 1.75 / 1.9 / 2.1 GHz | 0.10 / 0.36 / 0.17 / 0.62 dB | 16.66 / 17.70 / 18.69 / 18.96 dBm | |
| ss_cold, 1.4 / 1.75 / 1.9 / 2.1 GHz | 0.00 / 0.06 / 0.00 / 0.00 dB | 14.77 / 16.65 / 17.31 / 17.65 dBm | 11.57 dBm at 1.4 GHz |
| ss_hot, 1.4 / 1.75 / 1.9 / 2.1 GHz | 0.00 / 0.11 / 0.03 / 0.00 dB | 13.74 / 15.22 / 15.91 / 16.19 dBm | 10.26 dBm at 1.4 GHz |
| ff_cold, 2.1 GHz | 0.62 dB | 20.23 dBm | |

The expansion is within 1 dB everywhere, but at ss_hot and 1.4 GHz Psat falls to 13.74 dBm against the 14 dBm
of the row main. That case expands only 1.37 dB without a detector (Psat 15.37 dBm), so most of what the
detector takes there is compression.
