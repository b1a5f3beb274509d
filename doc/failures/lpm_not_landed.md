# Low-power mode tried and not landed

The low-power bias was built with the comparator's reference halved, the scheme whose budget is ±10.9 % in the
README's table. MODE took two of the four IRF copy units and one of the two DAC feed units off the input diodes'
gate through a transmission gate, with a clamp to VSS, so IRF, the DAC's unit current and BIASN all halved. The
three units kept their places in the interdigitated mirror rows. bias_gen was drawn with the switch, DRC and LVS
clean, and every figure below comes from `signoff sim signoff/abeam_drive.toml` runs on the extracted blocks.

| Figure | tt | ss_cold | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| Core current after calibration, MODE high at reset release | 9.02 mA | 9.03 mA | 9.09 mA | 9.20 mA | 9 mA ± 10 %, met |
| Same, 20 mismatch samples at tt and 20 at ss_cold | 8.84 to 9.44 mA | | | | met |
| Clock cycles from reset release to DONE | 33.8 | 33.8 | 33.8 | 33.8 | ≤ 40, met |
| Searched code (full mode) | 6 (10) | 15 (17) | 11 (14) | 3 (6) | |
| S21 at 1.9 GHz | 8.20 dB | 9.32 dB | 6.72 dB | 9.38 dB | ≥ 7 dB, missed at ss_hot |
| Supply current at +4 dBm output over the full mode's | 0.81 | 0.81 | 0.85 | 0.82 | ≤ 0.75, missed |

## Causes

At half the current the lv devices' gm falls to about 0.6 of the full mode's, and S21 falls by 4.3 to 5.0 dB. At
ss_hot, where the full mode has the least gain (11.72 dB), that leaves 6.72 dB.

The current row rests on the quiescent current dominating at +4 dBm output, and in this core it does not. The
low-power mode needs about 5 dB more drive for the same output, and its class-AB core is then in expansion: at tt,
−4.2 dBm available gave 7.4 dBm out, 11.6 dB of gain against 8.2 dB small-signal. At +4 dBm output it drew 24.5 to
26.8 mA against 10.8 mA at idle, while the full mode rose from 21.8 mA at idle to 29.9 to 31.7 mA.

The mode's two benches (the calibration from reset with MODE high, 44 runs of about 25 s, and one bench of about
3 minutes a corner that drives both modes) would have added about 34 CPU minutes to a CI that already took 183.5.

## Status

Not landed. The low-power mode stays in `signoff/pending` as not built, with its four rows. A low-power bias that
keeps gm, for example a smaller share of the slices biased and the rest held off, would move both missed figures
and has not been tried.
