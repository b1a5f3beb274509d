# DAC units scaled by their width ratio carry less than that ratio

The envelope detector draws current at VG, which the DAC must supply on top of the replica's. The DAC units were
first widened from 6 µm to 8 µm for 4/3 of IREF/22, and the DAC bench gave 1.317 in place of 1.333.

## Cause

The units and the reference diode are narrow enough that the kit's narrow-width terms matter: the current grows
as about W + 0.31 µm, not as W.

## Fix

Each unit is sized from that fit, 6.74 µm for 1.12 times IREF/22, and placed mid-way between the DAC's two range
rows at their worst corners (dac_range_low at ss_hot, dac_range_high at ff_cold).
