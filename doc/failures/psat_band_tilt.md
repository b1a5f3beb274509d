# Saturated output tilted across the band by the drains' second harmonic

Psat rose across the band by 1.6 to 2.2 dB at every corner (clean-clone CI run of 462acb5: 16.82 dBm at 1.4 GHz
against 18.95 dBm at 2.1 GHz at tt, 14.72 against 16.32 dBm at ss_hot), and the low band edge at 1.35 V was the
case that limited the envelope detector.

## Cause

The second harmonic of the drain current is common mode. trap_2f is series resonant at 3.8 GHz only, and the
primary's halves, coupled by kh = 0.6, left 0.40 nH a drain to the centre tap, which resonates with the drain's
3.1 pF near 4.5 GHz. Each drain therefore saw up to 28 ohm of common mode between 2.8 and 4.2 GHz (lumped network
with 3.1 pF a drain), and 42 ohm at 4.2 GHz with VDDPA through a 1 nH bond wire. In the power bench at tt and
+12 dBm, drain DA carried 0.24 V of second harmonic at 1.4 GHz against 0.02 V at 1.9 GHz, so it peaked at 3.15 V
for 1.30 V of fundamental and the core saturated early.

## Fix

The primary's two turns are stacked on TopMetal2 and TopMetal1 (kh = 0.9, same differential inductance and
same couplings to S1 and S2 for the differential mode), which leaves 0.084 nH a drain in common mode, and the
centre tap is decoupled on the chip by 40 pF of cap_cmim behind 1 ohm of rppd (`circuits/tap_decap.spice`). The
xfmr bench gives 3.1 ohm at worst from 2.8 to 4.2 GHz with the tap on the supply and 4.0 ohm through the bond wire
(tt, extracted core). In probe runs of the power bench on the extracted core with kh = 0.85 the second harmonic
at 1.4 GHz fell from 0.24 to 0.06 V at tt, Psat at 1.4 GHz rose from 16.82 to 18.17 dBm, and the spread of Psat
over the band fell from 2.13 to 0.93 dB at tt and from 1.60 to 0.71 dB at ss_hot. kh = 0.85 left 0.93 dB at tt and
0.95 dB at ss_cold, so the turns are 20 µm wide for kh = 0.9, which gave 0.78 and 0.90 dB there.

A differential choke between the drains was weighed first. With Q = 10 for the whole winding its series
resistance is ωL(1 + k)/10 a half, so a choke light enough to leave the fundamental alone (8 to 16 nH across the
drains) leaves 5 to 10 ohm of resistance in the common mode, and one of 4 nH loads the drains like 3.5 pF of
negative capacitance that the network would have to absorb again.
