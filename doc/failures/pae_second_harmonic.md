# PAE lost to the common mode of the output primary

With the primary halves coupled at kh = 0.6, each drain sees Lh(1 - kh) = 0.42 nH in common mode, which with the
core's drain capacitance leaves 16 to 23 ohm at the second harmonic instead of a short. PAE at 1.9 GHz was
28.4 % at tt and 24.4 % at ss_hot, against 25 %. The same network with kh = 0.95 gave 34.0 % at tt, so the
second-harmonic impedance cost about 5.6 points.

Fix: a series trap (2.5 nH and 0.70 pF, resonant at 3.8 GHz) from each drain to VSS, and the output network
searched again with the traps in place. Each drain now sees 2.9 ohm of common mode at 3.8 GHz. PAE at 1.9 GHz is
33.0 % at tt and 26.3 % at ss_hot. Because the trap is narrow, the common mode near 2.8 GHz rises to 26 ohm, and
PAE at 1.4 GHz stays near 22 % at ss_hot, where the specification sets no PAE row.
