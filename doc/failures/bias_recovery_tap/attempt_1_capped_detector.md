# Attempt 1: the capped envelope detector as built

Two 4 µm lv devices on GA and GB with their drains on VG, on a common source held by a 720 µm device gated from
VG. The recovery bench at tt on the extracted core, in its earlier form (idle, +8 dBm for 64 periods, then
−20 dBm), puts the centre tap 1.16 mV below idle 25 to 35 ns after the step, against 1 mV. With a 10 µm detector
and a 300 µm cap device in 30 fingers it was 1.49 mV.

With the drive falling to −60 dBm in place of −20 dBm the 10 µm detector leaves 0.17 mV at 25 ns and 0.01 mV at
80 ns, while with −20 dBm the tap is still 1.32 mV below idle 110 ns after the step. The residue is the level
that the detector holds at −20 dBm, not memory of the step: a bias that cancels an expansion that grows as the
square of the gate amplitude must itself move as that square, and at −20 dBm that is about a millivolt. The
bench now settles at −20 dBm before the step and prints the deviation from that level as well (rows
bias_memory_tap and bias_memory_cascode).
