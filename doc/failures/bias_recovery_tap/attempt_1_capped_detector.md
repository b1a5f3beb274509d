# Attempt 1: the capped envelope detector

Two lv devices on GA and GB with their drains on VG, on a common source held by a 720 µm device gated from VG.
The recovery bench at tt on the extracted core, in its earlier form (idle, +8 dBm for 64 periods, then −20 dBm),
put the centre tap 1.16 mV below idle 25 to 35 ns after the step with 4 µm a side, and 1.49 mV with 10 µm and a
300 µm cap device, against 1 mV.

With the drive falling to −60 dBm in place of −20 dBm the 10 µm detector left 0.17 mV at 25 ns and 0.01 mV at
80 ns, while with −20 dBm the tap was still 1.32 mV below idle 110 ns after the step. The residue is mostly the
level that the detector holds at −20 dBm, not memory of the step: a bias that cancels an expansion that grows as
the square of the gate amplitude must itself move as that square. The bench now settles at −20 dBm before the
step and prints the deviation from that level as well (rows bias_memory_tap and bias_memory_cascode).

The detector built, 2 µm a side, gives in the present bench:

| Corner | Against idle | Against the level at −20 dBm | Level at −20 dBm against idle |
|---|---|---|---|
| tt | 0.96 mV | 0.62 mV | −0.34 mV |
| ss_cold | 0.91 mV | 0.57 mV | −0.34 mV |
| ss_hot | 1.14 mV | 0.84 mV | −0.30 mV |
| ff_cold | 0.83 mV | 0.45 mV | −0.38 mV |

The part against the level at −20 dBm comes from the 140 mV that VG falls under drive and settles with the
centre tap's time constant and the DAC's PMOS cascode bias, which the step kicks.
