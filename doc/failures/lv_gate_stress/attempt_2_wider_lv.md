# Attempt 2: twice the lv width

Each lv slice was made 32 µm wide (gm 140 mS a half at 9 mA against 114 mS), and the balun was rescaled by 0.55
(power and sparam benches, schematic). At a given drive the gate swings 0.3 V less (VGS 1.64 V against 1.93 V at
ss_cold, 1.4 GHz, +10 dBm), but the expansion grows to 2.4 dB, so 1.75 GHz still needs +7.5 dBm and reaches
1.54 V there, while ff_cold still needs about +10 dBm. The doubled gate capacitance cost the input match its band:
S21 at 1.9 GHz fell to 11.8 dB with a 2.56 dB in-band drop at tt.
