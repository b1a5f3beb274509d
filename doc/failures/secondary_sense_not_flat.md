# A reversed output secondary does not move the in-band drop

The planted fault that winds S2 against the primary was meant to be caught by row s21_flat. It costs 2.5 dB of
S21 at 1.9 GHz (12.85 to 10.35 dB at tt) but leaves the in-band drop at 0.92 dB, and a reversed S1 gives
1.68 dB. S1 couples with kp1 = 0.31 and carries a small share of the power, so its sense shifts the level more
than the shape. A network with both secondaries coupled at 0.55 or more was found to lose 0.4 dB more at its
worst in-band point, so the circuit was kept.

The planted fault is aimed at row s21_1g9, which it breaks at ss_hot (9.53 dB against 10 dB).
