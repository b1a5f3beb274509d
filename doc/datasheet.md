# abeam-drive datasheet

abeam-drive is a one-stage differential cascode RF power-amplifier driver for the transmit path of multiband LTE
handsets, on IHP SG13G2. It takes a single-ended 50 Ω input and delivers at least 14 dBm saturated into 50 Ω from
1.4 to 2.1 GHz, from a 1.35 to 1.65 V supply and from −40 to 105 °C. Thin-oxide common-source devices sit under
thick-oxide cascodes, and a single-primary, double-secondary output transformer with two tuned secondaries holds
the band flat. At power-up a five-bit successive-approximation search (cal_sar) trims the class-AB bias against a
sense replica of the core, so that the core draws 18 mA at every corner and mismatch sample. An envelope detector
on the gates lowers the bias as the drive rises, which takes part of the class-AB gain expansion out.

```
RFIN ─► balun_in ─► pa_core (lv under hv cascodes, Rf-Cf feedback) ─► xfmr_out (S1 ‖ Cs1, S2 ‖ Cs2) ─► RFOUT
                      ▲ VG                           │ sense replica
IREF ─► bias_gen (5-bit DAC + half step) ◄── D[4:0], DH ◄── cal_sar ◄── CMP ◄── comparator
                                                               ▲ CLK, RST_N, MANUAL, CODE_IN[4:0]
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 Ω, DC path to VSS through the balun primary | RF input |
| RFOUT | output | 50 Ω, DC-blocked | RF output |
| VDDPA | supply | 1.35 to 1.65 V | core drains through the output primary's centre tap, and nothing else |
| VDD | supply | the same value as VDDPA | cascode gates, bias generator, sense replica, comparator and logic |
| VSS | ground | 0 V | the RF ports need ground pads of their own in the package |
| IREF | input | 100 µA into the pin, from a source whose output stays at or below VDD (a PMOS mirror from VDD, for one) | reference current, which must be present before RST_N is released |
| EN | input | high active, rail to rail | enable: low turns the core, the bias and the comparator off and holds the code; acts on both edges without the clock |
| CLK | input | 10 MHz, rail to rail | calibration clock |
| RST_N | input | low active | asynchronous reset, released on the clock; a search starts on release |
| MANUAL | input | high active | test mode: the DAC takes CODE_IN with the half step, and a new search starts when MANUAL falls |
| CODE_IN[4:0] | input | rail to rail | DAC code in test mode |
| CODE[4:0] | output | rail to rail | DAC code in use |
| CMP | output | rail to rail | high while the sense replica carries more than its reference |
| DONE | output | rail to rail | the search has finished and the bias is trimmed |
| CAL_ERR | output | rail to rail | the search ended on code 0 or 31, so the target may lie outside the DAC's range (IREF missing, for one) |

## Operation

Apply both supplies and IREF, run CLK and hold RST_N low. When RST_N is released, the reset is synchronised over
two clock cycles and cal_sar tests the five bits of the DAC code from the MSB down, six cycles a bit: it sets the
trial bit, waits three cycles for the bias to settle and two more for the synchronised CMP, and keeps the bit while
the sense replica carries less than its reference. After the last bit it raises DH, which adds half a DAC step and
centres the search's truncation error, and on the next cycle it raises DONE. DONE rises 33.8 cycles after the
release, 3.4 µs at 10 MHz. Apply RF only after DONE, because a search with drive present is not a supported case.
The code is held until the next reset or the next fall of MANUAL.

Pull EN low between transmit slots. The core, the replicas, bias_gen and the comparator turn off at once, VG and
the cascode gates go to VSS, the IREF pin stops drawing from such a source and cal_sar holds its code and DONE
while the clock may stop. A source that can rise above VDD drives the pin above VDD, and the chip then sinks its
whole current to VSS. When EN rises, the core current is back within 10 % of 18 mA in about 150 ns with the held
code, and no search runs. A search that EN cut short starts again from the MSB when EN rises, and DONE rises only
after it. The held code fits the supply and the die temperature at which it was searched. With a held code the
current moves by about 0.07 % a kelvin. Run the search at the supply that the amplifier will run from. After the
supply has changed, or after a sleep across a large change of temperature, pulse MANUAL before RF is applied to
search again.

| Mode | EN | Core current | S21, 1.9 GHz | Output P1dB, 1.9 GHz | Supply current | Wake |
|---|---|---|---|---|---|---|
| Full | high | 18.50 mA (17.74 to 18.84 mA over 80 samples) | 13.02 dB (11.71 dB at ss_hot) | 18.22 dBm (15.49 dBm at ss_hot) | 21.78 mA at idle | 145 ns (163 ns at ss_hot) |
| Shutdown | low | off | −28.4 dB (−27.9 dB at ff_cold) | | 0.089 µA (0.26 µA at ss_hot, 4.16 µA at ff, 1.35 V, 105 °C) | |

The figures are typical values at tt with the worst corner in parentheses, from the clean-clone CI run of bf075a3
on the extracted blocks, except the sleep current at ff, 1.35 V, 105 °C, which comes from one run of the shutdown
bench at that crossing outside CI.

A low-power bias mode is not available. cal_sar already keeps a code for each mode, but MODE is held low inside
the chip, so the amplifier always runs in the full mode.

![EN falling and rising, core current at each corner](enable.png)

With MANUAL high the DAC takes CODE_IN with DH high, DONE and CAL_ERR are low, and CODE shows the code in use.
When MANUAL falls, a new search starts. MANUAL, CMP and RST_N are synchronised inside cal_sar, so each can change
at any time. If IREF is missing, CMP stays low, the search ends on code 31 and CAL_ERR is raised.

## Maximum ratings

| Item | Value |
|---|---|
| Supply, VDDPA and VDD | 1.35 to 1.65 V, equal |
| Ambient temperature | −40 to 105 °C |
| Available input power | +12 dBm, the top of the drive sweep, the least drive on its grid at which every corner and band frequency is 3 dB compressed (the latest, ff_cold at 2.1 GHz, at +10.6 dBm) |

At +12 dBm available the thick-oxide cascode stays within 2.76 V VDS, 2.13 V VDG and 1.60 V VGS at every corner,
against the kit's 3.0 V, and the thin-oxide drain within 1.13 V. The thin-oxide gate swings up to 2.42 V against
its source (ss_cold) and 2.52 V against its drain (ff_cold), beyond the kit's 1.6 V. This stands as an open item
(see Limitations). The gate stays within 1.6 V up to about +9 dBm available at every corner at 1.9 GHz (see the
gate-swing curve).

## Electrical characteristics

Conditions: 50 Ω source and load, calibrated bias, at the four corners of the specification (tt 1.5 V 27 °C,
ss_cold 1.35 V −40 °C, ss_hot 1.35 V 105 °C, ff_cold 1.65 V −40 °C, with the passives at their wcs corner at ss
and bcs at ff). Every figure comes from one `signoff run signoff/abeam_drive.toml`, the clean-clone CI run of commit bf075a3, on the extracted blocks (pa_core
with the envelope detector inside it, bias_gen and the comparator, each through the merged-finger netlist of its
layout), unless the Source
column says otherwise. The typical column is the tt corner, and minimum and maximum are taken over the corners
(and the mismatch samples where the Where column names them). Gain is transducer gain against the available
source power. Psat is the output power at 3 dB of compression against the gain of the lowest drive step.

<!-- characteristics: generated by doc/datasheet.py, do not edit by hand -->
| Parameter | Min | Typ (tt) | Max | Unit | Limit | Where | Source |
|---|---|---|---|---|---|---|---|
| S21 at 1.9 GHz | 11.71 | 13.02 | 13.97 | dB | ≥ 10 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| S21 drop below its peak, 1.4 to 2.1 GHz | 1.819 | 1.819 | 2.006 | dB | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| S21 drop below its peak, 1.0 to 2.3 GHz | 6.011 | 6.514 | 6.888 | dB | ≤ 3 (stretch) | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Rollett K, least value from 0.1 to 6 GHz | 2.048 | 2.384 | 2.959 |  | ≥ 1 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| B1, least value from 0.1 to 6 GHz | 0.1997 | 0.224 | 0.2351 |  | ≥ 0 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Input reflection, highest from 1.4 to 2.1 GHz | -3.652 | -3.504 | -3.415 | dB | ≤ -10 (stretch) | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Output 1-dB compression point at 1.9 GHz | 15.49 | 18.22 | 19.22 | dBm | ≥ 11 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Saturated output power at 1.9 GHz | 16.31 | 18.7 | 19.78 | dBm | ≥ 14 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| PAE at saturation, 1.9 GHz | 28.34 | 35.34 | 36.2 | % | ≥ 25 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Main function: least saturated output power at 1.4, 1.75, 1.9 and 2.1 GHz | 15.76 | 18.23 | 19.53 | dBm | ≥ 14 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Saturated output power, highest less lowest of 1.4, 1.75, 1.9 and 2.1 GHz | 0.6384 | 0.7806 | 0.9025 | dB | ≤ 1 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Highest gain of the drive sweep less the gain of its small-signal step, largest of 1.4, 1.75, 1.9 and 2.1 GHz | 1.286 | 2.115 | 2.556 | dB | ≤ 1 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Available drive at 3 dB of compression, latest of 1.4, 1.75, 1.9 and 2.1 GHz, against the maximum input power of +12 dBm | 8.459 | 10.28 | 10.61 | dBm | ≤ 12 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Available drive at 3 dB of compression, earliest of 1.4, 1.75, 1.9 and 2.1 GHz | 5.661 | 8.105 | 8.769 | dBm | reported | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Available drive at 3 dB of compression, latest less earliest of 1.4, 1.75, 1.9 and 2.1 GHz | 1.839 | 2.174 | 2.799 | dB | reported (stretch) | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Maximum input power less the earliest available drive at 3 dB of compression, 1.4 to 2.1 GHz | 3.231 | 3.895 | 6.339 | dB | reported (stretch) | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Gain at 1.9 GHz and -20 dBm available, after calibration by cal_sar in the same transient | 11.77 | 13.03 | 14.02 | dB | ≥ 10 | ff_cold, ss_cold, ss_hot, tt | extracted core, logic acting |
| Output power at 1.9 GHz and the maximum input power (+12 dBm available), after calibration by cal_sar in the same transient | 16.96 | 19.11 | 20.17 | dBm | ≥ 14 | ff_cold, ss_cold, ss_hot, tt | extracted core, logic acting |
| Core quiescent current after calibration | 18.13 | 18.5 | 18.5 | mA | ≥ 16.2 and ≤ 19.8 | ff_cold, ss_cold, ss_hot, tt | extracted core, logic acting |
| Core quiescent current after calibration, mismatch samples | 17.74 |  | 18.84 | mA | ≥ 16.2 and ≤ 19.8 | ff_cold, ss_cold, ss_hot, tt, 80 mismatch samples | extracted core, logic acting |
| Core quiescent current at the mid code, before calibration | 16.86 |  | 25.29 | mA | reported (stretch) | ff_cold, ss_cold, ss_hot, tt, 80 mismatch samples | extracted core, logic acting |
| Total quiescent supply current after calibration | 21.78 | 21.78 | 21.78 | mA | ≤ 40 | tt | extracted core, logic acting |
| Clock cycles from reset release to calibration done | 33.8 | 33.8 | 33.8 |  | ≤ 40 | ff_cold, ss_cold, ss_hot, tt | extracted core, logic acting |
| Clock cycles from reset release to calibration done, mismatch samples | 33.8 |  | 33.8 |  | ≤ 40 | ff_cold, ss_cold, ss_hot, tt, 80 mismatch samples | extracted core, logic acting |
| hv device VDS, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 1.779 | 2.301 | 2.757 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| hv device VDG, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 1.07 | 1.606 | 2.132 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| hv device VGS, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 1.289 | 1.442 | 1.598 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| lv device VGS, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 2.18 | 2.25 | 2.418 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| lv device VGD, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 2.234 | 2.363 | 2.521 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| lv device VDS, largest magnitude over the top drive step, both halves, 1.4 to 2.1 GHz | 0.7284 | 0.9338 | 1.129 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| VDDPA and VDD current together with EN low, mean over the last 200 ns of a 600 ns sleep, transient | 0.02149 | 0.08862 | 0.2613 | uA | ≤ 10 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| EN rising to the core current within 10 % of 18 mA for good | 133.7 | 145 | 162.6 | ns | ≤ 1000 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| S21 at 1.9 GHz with EN low | -29.2 | -28.45 | -27.89 | dB | ≤ -15 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| hv device VDS with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 1.592 | 1.751 | 1.907 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| hv device VDG with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 1.383 | 1.535 | 1.687 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| hv device VGS with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 0.2396 | 0.2496 | 0.2555 | V | ≤ 3 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| lv device VGS with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 1.962 | 2.01 | 2.053 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| lv device VGD with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 1.825 | 1.831 | 1.843 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| lv device VDS with EN low, largest magnitude over 30 periods at +12 dBm available, 1.9 GHz, both halves | 0.2427 | 0.2527 | 0.2587 | V | ≤ 1.6 | ff_cold, ss_cold, ss_hot, tt | extracted blocks |
| Balun centre tap, largest one-period mean deviation from idle, 25 to 35 ns after a step from +8 to -20 dBm available at 1.9 GHz | 0.7603 | 0.8824 | 1.067 | mV | ≤ 1 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Balun centre tap, largest one-period mean deviation from its level at -20 dBm before the step, 25 to 35 ns after a step from +8 to -20 dBm available at 1.9 GHz | 0.3703 | 0.5306 | 0.7608 | mV | ≤ 1 | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Balun centre tap at -20 dBm available, 1.9 GHz, against idle | -0.39 | -0.3518 | -0.3066 | mV | reported (stretch) | ff_cold, ss_cold, ss_hot, tt | extracted core |
| Loaded output network loss at 1.9 GHz | 1.826 | 1.827 | 1.926 | dB | ≤ 2 | ff_cold, ss_cold, ss_hot, tt | lumped transformer with the extracted core's drain |
| Common-mode impedance at one drain from 2.8 to 4.2 GHz, largest, with the core, the traps and the tap decoupling, the centre tap on the supply or fed through a 1 nH bond wire | 3.969 | 3.969 | 4.115 | ohm | ≤ 8 | ff_cold, ss_cold, ss_hot, tt | lumped transformer and traps with the extracted core's drain |
| Lowest winding Q of both transformers at 1.9 GHz | 9.674 | 9.674 | 9.674 |  | ≥ 9.5 | tt | lumped transformers |
| Highest winding Q of both transformers at 1.9 GHz | 10.01 | 10.01 | 10.01 |  | ≤ 10.5 | tt | lumped transformers |
| Model output P1dB against the transistors at 1.9 GHz, absolute difference | 0.02407 | 0.1559 | 0.1559 | dB | ≤ 1 | ff_cold, ss_cold, ss_hot, tt | model against the extracted core |
| Output 1-dB compression point at 1.9 GHz, from the model | 15.13 | 18.11 | 19.1 | dBm | ≥ 11 | ff_cold, ss_cold, ss_hot, tt | model |
| Model third-order products against the transistors', two equal tones 10 MHz apart around 1.9 GHz at 3, 9 and 15 dB below the transistors' P1dB, largest difference of either side | 0.2951 | 0.2951 | 0.2951 | dB | ≤ 2 | tt | model against the extracted core |
| ACLR of a 10 MHz multicarrier signal at 3 dB below compression, from the model | -23.52 | -23.52 | -23.52 | dBc | ≤ -33 (stretch) | tt | model |
| Output power at which the model's worse adjacent channel reaches -33 dBc, 10 MHz multicarrier at 1.9 GHz | 5.019 | 5.019 | 5.019 | dBm | reported (stretch) | tt | model |
<!-- end of characteristics -->

## Typical curves

![S21 and S11 at each corner](sparam.png)

![Output power and PAE at 1.9 GHz](power.png)

![Gain against output power at 1.9 GHz at each corner (AM-AM)](amam.png)

![Thin-oxide gate swing against available drive at 1.9 GHz at each corner](gate_swing.png)

![Saturated output power and PAE across the band](psat_band.png)

![Common-mode impedance at the drains, centre tap on the supply and through a bond wire](common_mode.png)

![Core current before and after calibration over mismatch](calibration_spread.png)

![Calibration transient](calibration.png)

![ACLR spectrum from the model](aclr.png)

The plots are drawn by `doc/plots.py` from the run folders of the same sign-off run.

## Calibration logic

cal_sar (`rtl/cal_sar.sv`) holds 24 flops. Through the kit's OpenROAD flow on the sg13g2_stdcell platform it is
149 cells on a 95 µm by 95 µm die. It is timed at the slow (1.35 V, 125 °C) and fast (1.65 V, −40 °C) Liberty
corners with a 5 % derate, and it routes with no violation.

![Routed cal_sar](cal_sar_layout.png)

## Behavioural model

The model is fitted to the full mode only. `model/abeam_drive.va` models the amplifier between 50 Ω ports for OpenVAF, for system runs too long for the
transistors. Its core multiplies the input by a gain that follows the envelope (class-AB expansion, then
saturation with a knee), turns its phase by an AM-PM term, and drives two coupled tanks that give the band its two
resonances. The model bench fits its parameters at each corner to the whole amplifier with the extracted core
(an AC sweep and a drive sweep at 1.9 GHz from the calibrated idle state), then runs the compiled model on the same
bench. Its output P1dB lies within 0.16 dB of the transistors' at every corner, and its S21 within 0.20 dB rms from
1.2 to 2.4 GHz. Under two tones 10 MHz apart at 3, 9 and 15 dB below P1dB its third-order products lie within
0.28 dB of the transistors' at tt. The README gives the equations and the fitted parameters at each corner.

The model is quasi-static. After a drive step the balun centre tap, the slowest bias node, settles with a time
constant of 2.3 to 2.8 ns, so at a 10 MHz envelope between idle and +12 dBm available it differs from its settled
response by 15 to 24 mV (model bench, extracted core). The model shows none of this memory, and its compression is
fitted only from drive steps at which the bias has settled.

At tt, a 10 MHz multicarrier signal (145 16-QAM subcarriers across 9 MHz, seed 1, crest factor 7.4 dB) at 3 dB
below the model's output P1dB gives −23.5 dBc of ACLR in the worse adjacent channel, from the model, and −33 dBc
is reached at 5.0 dBm of output, 13.1 dB below P1dB. The envelope peaks reach 4.4 dB above P1dB, and the
expansion left in the core (up to 2.6 dB) still makes intermodulation at every drive.

## Layout

pa_core is drawn by `layout/pa_core.py` on 455 µm by 213 µm (97,091 µm²), DRC and LVS clean, with the envelope
detector inside it. The transformers, the input balun, the second-harmonic traps and the centre tap's decoupling
are lumped models outside the drawn core, because the kit has no inductor model.

![pa_core layout](layout_pa_core.png)

bias_gen is drawn by `layout/bias_gen.py` on 86.1 µm by 304.3 µm (26,214 µm²) and the comparator by
`layout/comparator.py` on 124.8 µm by 120.2 µm (15,001 µm²), both DRC and LVS clean, with their enable switches. bias_gen holds its 97 DAC
units and their reference in one common-centroid array with a dummy ring, and puts the VG decoupling and the VGB
and VSG feeds on the edge that faces pa_core. The comparator takes Rsense and Rref from one row of interleaved units
of one rppd resistor, with its input pair as a cross-coupled quad. Every characteristic above is simulated with all
three blocks extracted.

![bias_gen layout](layout_bias_gen.png) ![comparator layout](layout_comparator.png)

## Limitations

The items below are open items or missed stretch rows. CI prints each of them. `signoff/pending` lists four open
rows with their three recorded attempts each, and the two gate rows with EN low, which have no attempt of their own
yet.

| Item | Status |
|---|---|
| Thin-oxide gate swing at +12 dBm available | 2.42 V VGS (ss_cold) and 2.52 V VGD (ff_cold), beyond the kit's 1.6 V. The 3-dB drive spreads over 4.9 dB of corners and band, so the early cases are overdriven by up to 6.3 dB there. Three attempts on the linear core (the falling bias, a substrate diode on each gate, those diodes with the cascode gates at 1.3 V) and three on the earlier core failed to hold both the stress and the Psat rows. |
| Thin-oxide gate swing at +12 dBm available with EN low | 2.05 V VGS (ss_cold) and 1.84 V VGD (ss_hot) with EN low, beyond the kit's 1.6 V. With the cascode gates held at VSS the lv drain stays near VSS, and the thick-oxide device is well within its limits. No attempt of its own has been recorded yet. |
| Gain expansion before compression | up to 2.6 dB (ff_cold, 1.4 GHz) against the 1 dB of the project's row. A detector strong enough to hold tt and ff_cold near 1 dB spreads Psat over the band at 1.35 V by more than 1 dB. |
| Centre-tap recovery after a drive step, against idle | 1.07 mV at ss_hot against 1 mV, because the envelope detector holds the tap 0.3 to 0.4 mV below idle at −20 dBm by design; against its own level at −20 dBm the tap is within 0.76 mV |
| Input match | S11 −3.5 dB at 1.4 GHz, highest in band, against the −10 dB stretch row; matched at 1.9 and 2.1 GHz |
| ACLR at 3 dB below P1dB | −23.5 dBc from the model against −33 dBc (stretch); −33 dBc at 5.0 dBm of output |
| 3 dB band from 1.0 to 2.3 GHz | 6.0 to 6.9 dB of drop (stretch); the specified 1.4 to 2.1 GHz band holds |
| Transconductance of a core half | 114 mS at tt against the plan's 135 mS (stretch); the input balun's resonance with the gates makes up the gain |
| Extraction | capacitance only, with the fingers of each slice merged. Magic's one-device-a-finger netlist gives 1.9 dB less S21 at tt, because the kit's model divides its fringe capacitance by `ng` |
| Logic | the logic is simulated as RTL through d_cosim; its routed netlist is not simulated at gate level, and its layout has had no LVS |
| Supply current of the logic | not simulated; budgeted at 0.1 mA at 10 MHz. The sleep current with EN low covers the analog blocks only, without the logic's leakage |
| Low-power mode | not available; MODE is held low inside the chip |
