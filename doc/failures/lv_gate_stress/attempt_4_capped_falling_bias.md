# Attempt 4: the linear core, with the bias falling under drive

An envelope detector of 4 µm a side (drains on VG, capped by a 720 µm device on VG; the one built is 2 µm, whose
figures are in the README) flattens the expansion to about 1.5 dB, and the stress rows now take the kit's limit of 1.6 V on the lv device. The maximum input power stays
+12 dBm, the least drive on the sweep's grid at which every case is compressed 3 dB. Probe sweeps on the
extracted core at the three cases that set the lv figures, at +12 dBm available:

| Case | lv VGS | lv VGD | gate low | lv drain high | 3 dB drive |
|---|---|---|---|---|---|
| ss_cold, 1.75 GHz | 2.41 V | 2.36 V | −1.38 V | 0.68 V | +5.3 dBm |
| ff_cold, 1.9 GHz | 1.97 V | 2.53 V | −1.50 V | 1.11 V | +9.1 dBm |
| tt, 1.9 GHz | 2.03 V | 2.37 V | −1.58 V | 0.93 V | +8.8 dBm |

The gate swing past compression is what it was. The 3-dB drives still spread from about +3.9 dBm (ss_cold,
1.4 GHz) to +10.6 dBm (ff_cold, 2.1 GHz), because Psat and the small-signal gain both change across the band and
with the supply, so the early cases are overdriven by about 8 dB at the maximum input power.
