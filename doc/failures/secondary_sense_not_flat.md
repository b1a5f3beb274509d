# A reversed output secondary hardly moves the in-band drop

The planted fault that winds S2 against the primary was meant to be caught by row s21_flat. With the network as
built it costs 3.9 dB of S21 at 1.9 GHz (12.84 to 8.98 dB at tt) but raises the in-band drop only to 2.87 dB at tt
and 2.00 dB at ss_hot, both inside the 3 dB row. S1 couples with kp1 = 0.30 and carries a small share of the
power, so the sense of S2 against S1 shifts the level more than the shape. A network with both secondaries
coupled at 0.55 or more lost 0.4 dB more at its worst in-band point, so the circuit was kept.

The planted fault is aimed at row s21_1g9, which it breaks at every corner (8.98 dB at tt, 8.31 dB at ss_hot).
