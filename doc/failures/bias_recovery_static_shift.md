# Centre tap held below idle at −20 dBm by the envelope detector

The row bias_recovery_tap asks that the balun's centre tap be within 1 mV of idle 25 to 35 ns after a step from
+8 to −20 dBm. With the envelope detector the tap stayed 1.2 to 1.5 mV below idle (recovery bench, tt).

## Cause

The detector cancels an expansion that grows as the square of the gate amplitude, so its own pull grows as that
square too, and at −20 dBm it holds the tap about 1.3 mV below idle for as long as the drive lasts. With the
drive falling to −60 dBm in place of −20 dBm the tap was back within 0.17 mV at 25 ns. A slower part of about
0.2 mV comes from the DAC's PMOS cascode bias, which the large step kicks.

## Fix and status

The recovery bench now drives −20 dBm for 40 periods before the step, and prints the deviation from that level
(rows bias_memory_tap and bias_memory_cascode, 1 mV) beside the deviation from idle, and the shift at −20 dBm
itself. The detector built is 2 µm a side, for Psat at 1.35 V (doc/failures/gain_expansion.md), which holds the tap
0.3 to 0.4 mV below idle at −20 dBm. What remains after the step at ss_hot (1.14 mV against idle, 0.84 mV against
the level at −20 dBm) comes from the 140 mV that VG falls under drive. The row bias_recovery_tap stays open after
three recorded attempts in `doc/failures/bias_recovery_tap/`: a detector that does not move at −20 dBm also
misses most of the expansion it is there to take out.
