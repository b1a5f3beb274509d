# Input balun resonated above the band

The first balun (secondary 9.2 nH, set from 0.9 pF of gate capacitance at 1.75 GHz) gave its best input match at
2.3 GHz. S21 rose from 10.0 dB at 1.4 GHz to 12.0 dB at 1.9 GHz, a 2.0 dB in-band drop, and S11 was -3.5 dB at
1.4 GHz. The gate capacitance seen through the feedback network and the Miller path is larger than the bare
gate figure.

Fix: both balun windings were scaled by 1.3 (secondary 12.0 nH), which moves the input resonance near 1.55 GHz.
The in-band drop fell to 0.8 dB at the cost of 0.3 dB of S21 at 1.9 GHz.
