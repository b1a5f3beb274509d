# Sense replica gate settled too slowly on the drawn core

On the schematic the sense replica gate (VSG) settled to 1 % in 59 ns at ss_cold after a full-scale code step. On
the drawn core it took 153 ns against the 150 ns row (settle bench, extracted). The VSG track runs through every
row of both halves to reach the sixteen sense slices, and it adds 0.72 pF of wiring to a node that the 17.7 kΩ
rhigh feed from VG charges.

Fix: the feed is 8 kΩ (rhigh 1 µm by 6 µm). VSG carries no RF and no DC current, so only the settling time
depends on it. It now settles in 72 ns at ss_cold on the extracted core (own row vsg_settle).
