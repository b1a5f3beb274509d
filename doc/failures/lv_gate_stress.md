# Thin-oxide gate swing beyond 1.6 V at the maximum input power

The kit's safe operating area allows the lv devices 1.6 V between any two terminals (the plan first took 1.65 V),
and the rows judge it at the stated maximum input power. Psat is the
output power at 3 dB of gain compression against the small-signal gain, and the class-AB core first expands by
1.5 to 3 dB, so it compresses 3 dB only 4.5 to 6 dB past its peak gain. The drive that this takes spreads over
4 dB across the corners and the band: +6 dBm available at ss_cold and 1.4 GHz, about +10 dBm at ff_cold and
2.1 GHz. Past its own compression point the gate swing grows by about 0.25 V for every 2 dB, so no single
maximum input power both reaches Psat everywhere and keeps the gate within 1.65 V. At ff_cold the gate-drain
voltage is the larger one (the gate at −1.0 V while the lv drain sits near 1.0 V).

All figures are from the power bench on the schematic. The top step is the stated maximum input power. Each
attempt has its record in `doc/failures/lv_gate_stress/`, which the two lv rows name.

| Attempt | Result |
|---|---|
| 1. Lower the maximum input power (1 dB and 2 dB grids, every corner) | Every stress figure holds at +6 dBm, and the lv gate passes 1.65 V from about +7 dBm (VGS 1.651 V at ss_cold, 1.75 GHz). At +8 dBm seven of the sixteen sweeps have not yet compressed 3 dB, and once the bias feeds were made fast, ff_cold at 2.1 GHz had compressed only 2.96 dB at +10 dBm. |
| 2. Twice the lv width (32 µm a slice, gm 140 mS a half at 9 mA against 114 mS), balun rescaled by 0.55 | At a given drive the gate swings 0.3 V less (VGS 1.64 V against 1.93 V at ss_cold, 1.4 GHz, +10 dBm), but the expansion grows to 2.4 dB, so 1.75 GHz still needs +7.5 dBm and reaches 1.54 V there, while ff_cold still needs about +10 dBm. The doubled gate capacitance cost the input match its band: S21 at 1.9 GHz fell to 11.8 dB with a 2.56 dB in-band drop at tt. |
| 3. Heavier feedback (Rf 1.3 kΩ against 2.6 kΩ) | The expansion at ff_cold falls only from 3.1 to 2.9 dB at 1.4 GHz. At +12 dBm the gate-drain voltage is still 2.24 V at ff_cold, 1.9 GHz, and the small-signal gain falls by 0.6 to 0.9 dB. |

The drive sweep therefore ends at +12 dBm, which reaches 3 dB of compression at every corner and frequency with
one step to spare, and the two lv rows stay open with their figures. The hv device and the lv drain stay within
their limits at +12 dBm (hv VDS 3.55 V at ff_cold against 3.6 V). The remaining ways to meet the row all change
the plan: a quiescent current above 18 mA (less expansion), a bias that falls with the drive, or a cascode gate
held below VDD at high supply (less swing, so ff_cold compresses at a lower drive).

## On the linear core

The envelope detector takes about 0.6 dB off the expansion as built, and 1.2 dB with twice its width, but the spread of the 3-dB drive stays,
because Psat and the small-signal gain both change across the band and with the supply: in the clean-clone CI
run of commit 94a193d the earliest case compresses 3 dB at +4.35 dBm (ss_cold, 1.4 GHz) and the latest at
+10.59 dBm (ff_cold, 2.1 GHz). The maximum input power stays +12 dBm, so the early cases are overdriven by up to
7.7 dB there, where the gate reaches 2.41 V against its source and 2.53 V against its drain, and past its own compression point the gate swing keeps growing with the drive. Three more attempts on
the linear core are recorded as attempts 4 to 6 in `doc/failures/lv_gate_stress/`, which the two lv rows now
name: the detector itself, a substrate diode on each gate, and those diodes with the cascode gates held at 1.3 V.
None brings either figure near 1.6 V. What would is a limiter that holds each gate's amplitude near 1.05 V from
the compression point on at every corner, stiff enough not to load the gate below it.
