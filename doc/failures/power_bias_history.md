# Power bench: sweeps that started from the previous drive

The class-AB bias rises under drive and returns slowly once the drive stops. The power bench ran its four sweeps
back to back in one transient, so the sweeps at 1.75, 1.9 and 2.1 GHz each began right after the previous
frequency's +10 dBm step, before the bias had recovered. Their lowest step (−6 dBm) was also not small-signal,
because the core expands by about 1.5 dB before it compresses. P1dB and Psat were therefore judged against an
expanded gain.

## Symptom

At tt and 1.9 GHz, the bench's −6 dBm step drew 50 mA and showed 15.6 dB of gain. Started from idle, the same step
draws 35 mA and shows 13.5 dB, and a −20 dBm step shows 12.85 dB, against an S21 of 12.84 dB from the sparam bench.

## Fix

Each frequency has its own transient from the calibrated operating point (see "Power bench: false gain after the
first drive sweep"). Every sweep begins with 14 periods at −20 dBm, followed by 2 dB steps from −6 to +10 dBm of 7
periods each. The bench also runs an AC analysis at calibrated bias and prints the largest difference between the
gain of the lowest step and S21 at the four frequencies (gain_ss_error_db), which the own row gain_ss_match holds
within 0.2 dB.

The table gives the figures at tt from `signoff sim signoff/abeam_drive.toml power --corner tt` on the schematic,
before and after the fix.

| Figure | Before | After |
|---|---|---|
| gain of the lowest step, 1.9 GHz | 15.58 dB | 12.85 dB |
| op1db_dbm | 15.91 dBm | 17.66 dBm |
| psat_dbm | 17.60 dBm | 18.25 dBm |
| pae_sat_pct | 33.0 % | 33.6 % |
| psat_band_dbm | 16.26 dBm | 17.11 dBm |

Note that P1dB and Psat rise, because the small-signal gain that they are judged against is about 2.7 dB lower.
