# Attempt 2: narrower and wider detectors

The residue at −20 dBm scales with the detector's width, and the expansion that is left grows as the width
falls. The recovery deck in its earlier form and one-frequency power sweeps, on the extracted core at tt:

| Detector a side, cap device | Centre tap against idle, 25 to 35 ns after the step | Gain expansion at 2.1 GHz |
|---|---|---|
| 10 µm, 300 µm in 30 fingers | 1.49 mV | 1.17 dB |
| 6 µm, 700 µm | 1.34 mV | 0.75 dB |
| 5 µm, 500 µm | 1.19 mV | 1.12 dB |
| 5 µm, 500 µm, 2 pF on the DAC's cascode bias | 1.11 mV | |
| 4 µm, 720 µm | 1.16 mV | 1.47 dB |

A wider cap device lets VG fall further under drive (145 mV at +8 dBm with 720 µm), which adds a slow part from
the DAC's PMOS cascode bias, so the residue does not fall in proportion to the width. The 2 pF on that node takes
out less than 0.1 mV.
