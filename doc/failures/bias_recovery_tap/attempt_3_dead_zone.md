# Attempt 3: a detector with a dead zone

A detector that does not respond to small swings leaves no residue at −20 dBm. Three were tried on the extracted
core at tt, with a 300 µm cap device (500 µm for the pair).

| Detector | Centre tap against idle, 25 to 35 ns | Gain expansion at 2.1 GHz | Small-signal gain at 2.1 GHz |
|---|---|---|---|
| lv, 10 µm a side, gates on GA and GB | 1.49 mV | 1.17 dB | 11.53 dB |
| lv, 30 µm a side, gates through 200 fF and biased at 0.8 of VG | 1.85 mV | 1.18 dB | 11.33 dB |
| hv, 40 µm at L = 0.45 µm a side, gates on GA and GB | 0.69 mV | 2.25 dB | 11.36 dB |
| hv 40 µm with lv 4 µm, cap device 500 µm | 1.09 mV | 1.10 dB | 11.30 dB |

The lower gate bias puts the lv device in weak inversion, where its rectified current relative to its idle
current grows as (A/nVt)², so the residue did not fall. The hv device, with its threshold near 0.75 V against a
VG of 0.48 V, meets the row but starts to pull only above about +1 dBm, after most of the expansion has
happened. None meets both rows.
