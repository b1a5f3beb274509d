# Expansion onset of the behavioural model

The two-tone check of the ACLR bench drives the whole amplifier and the fitted model with two equal tones at 1.895 and 1.905 GHz and
compares their third-order products, each against the tone next to it. With the model as it stood (expansion
E = 1 + expansion · r² / (vexp² + r²), fitted to a staircase of −20, −4, 0, 3, 6, 9 and 12 dBm available), the
products at tt were:

| Both tones below the transistors' P1dB | Transistors, lower / upper | Model, lower / upper | Difference, worse side |
|---|---|---|---|
| 3 dB | −27.11 / −27.25 dBc | −27.32 / −27.43 dBc | 0.21 dB |
| 9 dB | −28.08 / −28.16 dBc | −29.96 / −30.05 dBc | 1.89 dB |
| 15 dB | −35.78 / −35.77 dBc | −33.71 / −33.79 dBc | 2.07 dB |

These come from one two-tone transient of the extracted core at tt (trap, 48 points a period, levels in falling
order), against the model fitted by the model bench on the same core. Against the row's 2 dB, the model missed at
15 dB back-off and came within 0.1 dB of it at 9 dB.

## Cause

The misses have opposite signs at 9 and 15 dB back-off, which points at the shape of the static gain curve rather
than at memory. Three probes tell the two apart, all at tt on the extracted core.

| Probe | Result |
|---|---|
| Gain along the envelope at 3 dB back-off, rising against falling side, one period at a time | the transistors' gain differs by about 0.3 dB between the two sides at the same envelope, 0.07 dB at 9 dB back-off |
| A staircase of 13 drives from −20 to +12 dBm, the transistors' settled gain and phase interpolated in r², products from an envelope calculation | within 0.06, 0.18 and 0.63 dB of the transistors' two-tone products at 3, 9 and 15 dB back-off |
| The old model with a first-order state that lags r² by 2.6 or 5 ns and adds 0.3 to 1.0 times (r² − state) to E | products moved by 0.6 dB at most, 0.3 dB at most at 9 and 15 dB back-off |

The envelope calculation is `abeam.behaviour` applied to the complex envelope over one period of the tones. On the
old model it matched the bench's model run within 0.05 dB. The transistors' products therefore follow their settled
gain curve, and the centre tap's lag (2.6 ns after a rise in drive, 4 to 6 ns after a fall, read from the staircase)
moves them by a few tenths of a dB at a 10 MHz envelope. The staircase had no step between −20 and −4 dBm, where a
two-tone drive 15 dB below P1dB spends its whole envelope. There the old model's gain rose too early, 0.17 dB above
the transistors' at −4 dBm, and a fit to the 13-step staircase with the same form still missed by 1.8 dB.

## Fix

The onset of the expansion got its own sharpness, u = (r² / vexp²)^sharpness and E = 1 + expansion · u / (1 + u),
which is the old form at sharpness 1, and the staircase a step at −10 dBm. The fit gives a sharpness of 1.52 at tt
and 1.44 to 1.70 at the other corners. The two-tone check then gave 0.42 dB at worst (README, Two-tone check), and
the model rows hold at every corner. The model stays quasi-static, because no envelope state is needed to meet the
row. The extra step costs the model and ACLR benches 43 periods of the transistor transient each.

The sharper onset also raised the model's leakage between 5 and 8 dBm of output, where its ACLR lies within
1 dB of −33 dBc, so the ACLR bench's output at −33 dBc moved from 11.61 to 5.10 dBm at tt (README, ACLR).
