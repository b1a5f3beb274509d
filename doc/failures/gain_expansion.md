# Gain expansion left by a detector that Psat at ss_hot allows

At 18 mA the lv devices sit at 8.4 µA/µm, where a3/gm is about 9 V⁻² (doc/gmid.png), so the transconductance
rises as (1 + 0.75 (a3/gm) A²) with the gate amplitude A until the devices compress. The power bench measured
2.4 to 3.0 dB of expansion before any change. An envelope detector on the gates (circuits/pa_core.spice)
pulls VG down as the drive rises and is capped by a device gated from VG, so that VG stops falling at high
drive.

The expansion is not the same in every case. At 1.35 V the core compresses early and expands least (1.37 dB at
ss_hot and 1.4 GHz), while at 1.5 and 1.65 V, and most at 2.1 GHz, it expands up to +4 dBm. Psat, the output at
3 dB below the small-signal gain, includes what the expansion adds. At ss_hot and 1.4 GHz the core without
expansion reaches only about 14 dBm at 3 dB of compression (15.37 dBm with its 1.37 dB of expansion), which is
the limit of the row main.

## Cause

A detector that senses the gate swing pulls as hard at ss_hot and 1.4 GHz as at tt and 2.1 GHz for the same
swing, but only the second needs it. Every detector strong enough to hold tt and ff_cold within 1 dB took Psat at
ss_hot and 1.4 GHz below 14 dBm.

## Fix and status

The detector was first sized for Psat at 1.35 V. With 4 µm a side Psat at ss_hot and 1.4 GHz held 14.1 dBm, but
the crossing corner ss_hot with the bcs passives fell to 13.57 dBm at 1.75 GHz (`make crossings`), so the detector
built was 2 µm a side (14.3 dBm there in probe sweeps), which left about 2.1 dB of expansion at tt and ff_cold.
Attempts 1 to 3 in `doc/failures/gain_expansion/` record that design.

Terminating the drains' second harmonic on the chip (note 'Saturated output tilted across the band by the drains'
second harmonic') raised Psat at the low band edge by about 1 dB, so the least Psat no longer limits the detector.
The row psat_band_flatness does: at ss_hot the detector moves the 3 dB point at 1.4 GHz, where the drain load is
inductive and clips first, further than at 2.1 GHz. Attempts 4 to 6 on that core (a wider detector, a pull cap
that opens with the supply, a capacitor across the drains) found no design that holds the expansion within 1 dB
at tt and ff_cold and the spread of Psat within 1 dB at ss_hot and ss_cold together. The detector stays at 2 µm a
side, which keeps the flatness row with the most margin, and the row gain_expansion stays open with attempts 4
to 6 recorded. Meeting both needs an output network searched again for a drain load whose magnitude and phase
stay flat across the band.
