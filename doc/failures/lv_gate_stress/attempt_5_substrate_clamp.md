# Attempt 5: a substrate diode on each gate

Attempt 4 with a 20 µm by 20 µm dantenna (substrate anode on VSS, n+ cathode on the gate) on GA and on GB, to hold
the gate's negative peak near −0.7 V. Probe sweeps on the extracted core at +12 dBm available:

| Case | lv VGS | lv VGD | gate low | small-signal gain | Psat | PAE at Psat |
|---|---|---|---|---|---|---|
| ss_cold, 1.75 GHz | 2.15 V | 2.11 V | −1.16 V | 13.32 dB (−1.08) | 16.75 dBm | 34.7 % |
| ff_cold, 1.9 GHz | 1.76 V | 2.29 V | −1.26 V | 12.56 dB (−1.08) | 19.75 dBm | 34.8 % |
| tt, 1.9 GHz | 1.81 V | 2.10 V | −1.31 V | 11.73 dB (−1.10) | 18.62 dBm | 34.1 % |
| ss_hot, 1.4 GHz | 1.88 V | 1.83 V | −1.02 V | 11.12 dB | 14.19 dBm | 24.3 % |

The diode's junction capacitance detunes the balun's secondary and costs 1.1 dB of gain, and it conducts too
softly to hold the gate: the kit's model of this diode is fitted for reverse bias only. A diode large enough to
clamp at −0.7 V would add picofarads to each gate.
