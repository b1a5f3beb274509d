# Bias memory at a 10 MHz envelope

The plan asks that the bias nodes follow a 10 MHz envelope (a 100 ns period) without memory. The model bench steps
the drive at 1.9 GHz from idle to +12 dBm available and fits an exponential to one-period averages of the balun
centre tap (vgb) and the cascode gate. The centre tap is the slower node at every corner. Its kick is the value of
the fit extrapolated back to the step, and its shift is where it settles against idle.

| Figure, centre tap | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| time constant | 4.79 ns | 4.78 ns | 4.87 ns | 4.60 ns |
| kick | −74.0 mV | −68.3 mV | −58.8 mV | −89.1 mV |
| settled shift | −1.51 mV | −0.74 mV | −0.72 mV | −3.47 mV |
| deviation from the settled response at 10 MHz | 21.3 mV | 19.6 mV | 17.2 mV | 24.7 mV |
| cascode gate time constant | 2.09 ns | 2.48 ns | 2.44 ns | 1.72 ns |

The figures come from `signoff sim signoff/abeam_drive.toml model --corner CORNER` on the extracted core. The last
row is the kick times ωτ/√(1 + (ωτ)²) at 10 MHz, for an envelope that swings between idle and +12 dBm.

## Cause

Under drive the gates' non-linear charge moves. The centre tap returns through its 125 Ω feed and the bias
replica's 1/gm at VG, into the capacitance that the tap carries at baseband (its bypass, both gates and both Cf).
The recovery rows still hold, because the kick has fallen below 1 mV 25 ns after a step (0.21 mV at tt in the
recovery bench).

## Status

No fix was made, because every row holds. The behavioural model is quasi-static, so neither its P1dB nor its ACLR
shows this memory, and its header says so. A faster centre tap would need a buffer at VG or less capacitance on the
tap.
