# Attempt 6: the substrate diodes with the cascode gates held at 1.3 V

Attempt 5 with the cascode gates fed from min(VDD, 1.3 V) (an ideal level in place of VDD at the cascode feed), so
that the lv drain's upper excursion, which sets VGD with the gate's negative peak, stops rising with the supply.
Probe sweeps on the extracted core at +12 dBm available:

| Case | lv VGS | lv VGD | lv drain high | Psat | PAE at Psat | P1dB |
|---|---|---|---|---|---|---|
| ss_cold, 1.75 GHz | 2.16 V | 2.11 V | 0.61 V | 16.36 dBm | 33.5 % | 15.04 dBm |
| ff_cold, 1.9 GHz | 1.82 V | 1.98 V | 0.77 V | 19.29 dBm | 35.8 % | 18.41 dBm |
| tt, 1.9 GHz | 1.85 V | 1.92 V | 0.73 V | 17.86 dBm | 32.9 % | 16.84 dBm |
| ss_hot, 1.4 GHz | 1.89 V | 1.83 V | 0.71 V | 13.70 dBm | 22.9 % | 12.55 dBm |

The drain ceiling falls by 0.3 V at ff_cold and VGD with it, but the gate's own swing (VGS) is untouched and both
stay near 2 V. At ss_hot the 50 mV taken from the cascode gate at 1.35 V takes Psat at 1.4 GHz below 14 dBm. No
part of the attempt comes near 1.6 V, because the gate amplitude at the maximum input power is set by the 8 dB
overdrive of the early cases, which only a limiter that holds about 1.05 V a gate could remove.
