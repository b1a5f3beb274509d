# Attempt 3: heavier feedback

Rf was halved to 1.3 kΩ (power bench, schematic). The expansion at ff_cold falls only from 3.1 to 2.9 dB at
1.4 GHz. At +12 dBm available the gate-drain voltage is still 2.24 V at ff_cold and 1.9 GHz, and the small-signal
gain falls by 0.6 to 0.9 dB.
