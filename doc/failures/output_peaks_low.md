# Output network peaks sat below the band centre

With the tanks placed from the unloaded formula at 1.55 and 1.95 GHz, the loaded network (core drain capacitance
and 50 ohm load included) peaked at 1.43 and 1.91 GHz, centred on 1.67 GHz instead of 1.75 GHz. The drain
capacitance and the mutual inductance pull both resonances down.

Fix: Cs1 and Cs2 were lowered by 10 % (tanks at 1.63 and 2.06 GHz unloaded). The loaded peaks are now at 1.51 and
2.01 GHz with a 0.68 dB dip, and the in-band S21 drop is 0.87 dB at tt.
