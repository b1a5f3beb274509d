# Attempt 1: a lower maximum input power

The top of the drive sweep was lowered on 1 dB and 2 dB grids at every corner (power bench, schematic). Every
stress figure holds at +6 dBm available, and the lv gate passes 1.65 V from about +7 dBm (VGS 1.651 V at ss_cold,
1.75 GHz). At +8 dBm seven of the sixteen sweeps have not yet compressed 3 dB, and once the bias feeds were made
fast, ff_cold at 2.1 GHz had compressed only 2.96 dB at +10 dBm. No single maximum input power reaches Psat at
every corner and frequency while it keeps the gate within 1.65 V.
