# abeam-drive

abeam-drive is a self-calibrating differential cascode RF power-amplifier driver on IHP SG13G2 for the transmit
path of a multiband LTE handset. It takes a single-ended 50 Ω input and delivers at least 14 dBm saturated into
50 Ω from 1.4 to 2.1 GHz, from a 1.35 to 1.65 V supply and from −40 to 105 °C. The band is held flat by a
single-primary, double-secondary output transformer whose two secondaries are tuned by cap_cmim capacitors to
two resonances on either side of the band centre. A class-AB bias generator with a 5-bit current DAC and a
half-step cell sets the core to 18 mA. At power-up a five-bit successive-approximation search, cal_sar in
SystemVerilog, trims it against a sense replica of the core through a comparator and raises DONE.

```
            balun_in (1:2)                pa_core                             xfmr_out
RFIN ──► P ║ S+ ───────────── GA ─ M1 lv ─ M2 hv ─ DA ─ P+ ║ S1 ‖ Cs1 ─┐
           ║ CT ◄─ rhigh ─ VG            Rf-Cf A and B        ║ CT ◄─ VDDPA ├─ Cb ─► RFOUT
           ║ S− ───────────── GB ─ M3 lv ─ M4 hv ─ DB ─ P− ║ S2 ‖ Cs2 ─┘
                                         M2, M4 gates at VDD, bypassed
                                         trap_2f on DA and DB, series resonant at 3.8 GHz
                                         primary halves stacked (kh = 0.9), centre tap decoupled by tap_decap
IREF ─► bias_gen: mirror, 5-bit DAC + half step ─► bias replica (diode, in pa_core) ─► VG
GA, GB ─► envelope detector (in pa_core): 2 µm lv a gate, drains on VG, pull capped by a 720 µm device on VG ─► VG
VDD ── Rsense ── sense replica (16 slices of the core cells) ──┐
VDD ── Rref ──── IREF copy ────────────────────────────────────┴► comparator ─► CMP
CLK, RST_N, MANUAL, CODE_IN[4:0], CMP ─► cal_sar ─► D[4:0], DH ─► DAC;  CODE[4:0], DONE, CAL_ERR
```

## Results

The figures below come from `signoff run signoff/abeam_drive.toml` in the clean-clone CI run of commit bf075a3,
which runs each bench at the four corners of the specification (tt 1.5 V 27 °C, ss_cold 1.35 V −40 °C, ss_hot
1.35 V 105 °C, ff_cold 1.65 V −40 °C). In that run all three analog blocks are extracted: pa_core, with the
envelope detector inside it, bias_gen and the comparator are each simulated through the merged-finger netlist of
their drawn layouts (see Drawn core and Drawn bias generator and comparator). Only the kit's standard cells at the
logic's pins stay schematics, so signoff words the rows of the calibration and whole benches "on the schematic".
The schematic column is one `signoff sim
signoff/abeam_drive.toml BENCH --corner tt --schematic` run of sparam, power and calibration on the same circuit,
with pa_core as a schematic (without wire loads, which the core lost when it was drawn). In the calibration and
whole benches cal_sar itself sets the code, through d_cosim. The RF benches run the same five-bit search with the
half step over operating points, because an AC analysis cannot start from a transient, and find the same code at
every corner.

| Figure | Limit | Schematic, tt | Extracted blocks, tt | Extracted blocks, worst corner | Status |
|---|---|---|---|---|---|
| S21 at 1.9 GHz | ≥ 10 dB | 13.15 dB | 13.02 dB | 11.71 dB (ss_hot) | met |
| S21 drop, 1.4 to 2.1 GHz | ≤ 3 dB | 0.95 dB | 1.82 dB | 2.01 dB (ss_cold) | met |
| K, 0.1 to 6 GHz | > 1 | 2.59 | 2.38 | 2.05 (ff_cold) | met |
| B1, 0.1 to 6 GHz | > 0 | 0.239 | 0.224 | 0.200 (ss_cold) | met |
| S11, highest from 1.4 to 2.1 GHz | ≤ −10 dB (own row) | −3.20 dB | −3.50 dB | −3.42 dB (ss_hot) | stretch, missed |
| Output P1dB at 1.9 GHz | ≥ 11 dBm | 17.66 dBm | 18.22 dBm | 15.49 dBm (ss_hot) | met |
| Psat at 1.9 GHz | ≥ 14 dBm | 18.32 dBm | 18.70 dBm | 16.31 dBm (ss_hot) | met |
| Least Psat at 1.4, 1.75, 1.9, 2.1 GHz | ≥ 14 dBm | 17.91 dBm | 18.23 dBm | 15.76 dBm (ss_hot) | met |
| Psat, highest less lowest of 1.4, 1.75, 1.9, 2.1 GHz | ≤ 1 dB (own row) | 0.99 dB | 0.78 dB | 0.90 dB (ss_cold) | met |
| PAE at Psat, 1.9 GHz | ≥ 25 % | 36.5 % | 35.3 % | 28.3 % (ss_hot) | met |
| Gain expansion, largest at 1.4, 1.75, 1.9, 2.1 GHz | ≤ 1 dB (own row) | 2.03 dB | 2.11 dB | 2.56 dB (ff_cold) | open, three attempts |
| Common mode at one drain, 2.8 to 4.2 GHz, supply or bond-wire feed | ≤ 8 Ω (own row) | | 3.97 Ω | 4.11 Ω (ss_cold) | met |
| Core current after calibration | 16.2 to 19.8 mA | 18.50 mA | 18.50 mA | 17.74 to 18.84 mA (80 mismatch samples) | met |
| Total quiescent current | ≤ 40 mA | 21.78 mA | 21.78 mA | | met |
| Core current at code 16, before trim | reported | 21.92 mA | 21.92 mA | 16.86 to 25.29 mA (80 samples) | stretch |
| Clock cycles from reset release to DONE | ≤ 40 | | 33.8 | 33.8 (84 runs) | met |
| Gain at 1.9 GHz, −20 dBm, after cal_sar in the same transient | ≥ 10 dB (own row) | | 13.03 dB | 11.77 dB (ss_hot) | met |
| Pout at 1.9 GHz, +12 dBm, after cal_sar in the same transient | ≥ 14 dBm (own row) | | 19.11 dBm | 16.96 dBm (ss_hot) | met |
| Winding Q at 1.9 GHz | 9.5 to 10.5 | | 9.67 to 10.01 | | met |
| 3 dB band 1.0 to 2.3 GHz | ≤ 3 dB drop | 6.72 dB | 6.51 dB | 6.89 dB (ff_cold) | stretch, missed |
| Model against transistors, output P1dB at 1.9 GHz | ≤ 1 dB | | 0.16 dB | 0.16 dB (tt) | met |
| Model output P1dB at 1.9 GHz | ≥ 11 dBm (own row) | | 18.11 dBm | 15.13 dBm (ss_hot) | met |
| Model against transistors, third-order products under two tones 10 MHz apart | ≤ 2 dB (own row) | | 0.30 dB | | met |
| ACLR, 10 MHz multicarrier, 3 dB below P1dB, model | ≤ −33 dBc | | −23.52 dBc | | stretch, missed |
| Output power at −33 dBc of ACLR, model | reported | | 5.02 dBm | | stretch |
| Supply current with EN low, VDDPA and VDD | ≤ 10 µA (own row) | | 0.089 µA | 0.26 µA (ss_hot) | met |
| Wake, EN rising to 18 mA ± 10 % | ≤ 1 µs (own row) | | 145 ns | 163 ns (ss_hot) | met |
| S21 at 1.9 GHz with EN low | ≤ −15 dB (own row) | | −28.4 dB | −27.9 dB (ff_cold) | met |
| lv gate against source and drain with EN low, +12 dBm available | ≤ 1.6 V (own rows) | | 2.01 V and 1.83 V | 2.05 V (ss_cold) and 1.84 V (ss_hot) | open |
| Core area | | | 97,091 µm² | | |

The model rows are figures of the behavioural model fitted to the extracted core at each corner. The logic bench
and the flow figures, which come from RTL in Icarus and from the routed standard cells, are in the table under
Calibration logic.

The margins of the power rows at the worst corner are 1.76 dB on the least Psat over the band (ss_hot, against
0.72 dB before the drains' second harmonic was terminated), 2.31 dB on Psat at 1.9 GHz, 4.49 dB on P1dB and
3.3 points on PAE, and the flatness row holds with 0.10 dB to spare at ss_cold.
On the schematic core the flatness at tt is 0.99 dB (17.91 dBm at 1.4 GHz against 18.90 dBm at 2.1 GHz, one
`signoff sim signoff/abeam_drive.toml power --corner tt --schematic` run): its drains carry about 1.9 pF each
against the 3.1 pF of the extracted core, which the output network and the common-mode termination are tuned to
absorb. The row is judged on the extracted core, the one that is built.

The project adds its own rows for the budgets that these rest on, all met at every corner on the extracted blocks:
output network loss (1.93 dB at 1.9 GHz and 2.37 dB at worst in band), common-mode ring-down after a supply kick
(0.06 % of the first peak at worst), comparator decision time (85 ns against 200 ns) and current (79 µA), the DAC
range, step error (0.038 LSB over 20 mismatch samples) and monotonicity, the centre-tap and sense-gate settling
after a full-scale code step (29 and 72 ns against 150 ns), the cascode gate's recovery after a drive step from +8
to −20 dBm (0.26 mV against 1 mV, through the cascode gate supply switch), the centre tap's deviation after that
step from its own level at −20 dBm (0.76 mV at worst against 1 mV), and the gain of the lowest drive step against
S21 (0.09 dB against 0.2 dB). The searched code is 10 at tt, 17 at ss_cold, 14 at ss_hot and 6 at ff_cold. What
is not met yet, and every part not built yet, is listed in `signoff/pending` with its figure and reason: the gain
expansion, the two lv gate rows awake and the same two asleep, and the centre tap's recovery against idle at ss_hot
(1.07 mV against 1 mV, 0.76 to 0.88 mV at the other corners), which the envelope detector holds 0.31 to 0.39 mV
below idle at −20 dBm by design.

Each drive sweep starts from the calibrated idle state in its own transient, with 14 periods at −20 dBm
available, followed by 2 dB steps from −6 to +12 dBm, seven periods each. P1dB and Psat are judged against the
gain of the lowest step. The maximum input power is +12 dBm available, the top of the sweep, the least drive on
its grid at which every corner and frequency is compressed 3 dB: the latest case is ff_cold at 2.1 GHz, at
+10.61 dBm. The earliest is ss_cold at 1.75 GHz, at +5.66 dBm (+4.35 dBm at 1.4 GHz before the termination), so
across the corners the 3-dB drive spreads over 4.9 dB, and within one corner over 1.8 to 2.8 dB.

| Figure at 1.4 / 1.75 / 1.9 / 2.1 GHz | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain expansion (dB) | 2.11 / 1.96 / 1.81 / 2.11 | 1.27 / 1.19 / 1.08 / 1.44 | 1.09 / 1.13 / 1.02 / 1.29 | 2.56 / 2.15 / 1.85 / 2.05 |
| drive at 3 dB of compression (dBm available) | 8.22 / 8.10 / 8.68 / 10.28 | 5.78 / 5.66 / 6.68 / 8.46 | 6.88 / 6.70 / 7.62 / 9.18 | 8.89 / 8.77 / 9.10 / 10.61 |
| Psat (dBm) | 18.24 / 18.23 / 18.70 / 19.01 | 16.98 / 17.17 / 17.62 / 17.89 | 15.76 / 15.91 / 16.31 / 16.40 | 19.56 / 19.52 / 19.78 / 20.28 |
| PAE at Psat (%) | 36.6 / 34.9 / 35.3 / 30.2 | 36.4 / 37.4 / 36.2 / 31.3 | 29.0 / 29.4 / 28.4 / 23.7 | 38.8 / 35.8 / 36.0 / 31.5 |
| Psat, highest less lowest (dB) | 0.78 | 0.90 | 0.64 | 0.75 |

The next table gives the device stress over the top step (the worst of both halves and the four frequencies) and
the drain current of each half at the DA and DB ports at 1.9 GHz, on the extracted core. The limits are the kit's
safe operating area.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| hv VDS peak | ≤ 3.0 V | 2.30 V | 2.06 V | 1.78 V | 2.76 V |
| hv VDG peak | ≤ 3.0 V | 1.60 V | 1.28 V | 1.07 V | 2.13 V |
| hv VGS peak | ≤ 3.0 V | 1.44 V | 1.31 V | 1.29 V | 1.60 V |
| lv VGS peak | ≤ 1.6 V | 2.25 V | 2.42 V | 2.29 V | 2.18 V |
| lv VGD peak | ≤ 1.6 V | 2.36 V | 2.37 V | 2.23 V | 2.52 V |
| lv VDS peak | ≤ 1.6 V | 0.93 V | 0.73 V | 0.76 V | 1.13 V |
| drain current a half, peak, mean, rms | reported | 183, 71, 105 mA | 165, 64, 94 mA | 141, 56, 80 mA | 213, 83, 124 mA |
| drain current of both halves, rms | reported | 149 mA | 132 mA | 113 mA | 178 mA |

With the second harmonic shorted the drains swing with less peaking, so the hv VDS rises by 0.2 V at ff_cold
(2.76 V against the kit's 3.0 V) and each half's peak current by 20 to 30 mA, while the rms current that sizes the
straps (124 mA a half and 178 mA in the source trunk at ff_cold) stays far inside what they carry (416 mA for each
drain tab and 320 mA for the TopMetal2 trunk). The thin-oxide gate exceeds the kit's 1.6 V at
every corner, because past its own compression point each case is driven up to 6.3 dB further to reach the
maximum input power (7.7 dB before the termination). Three attempts on the linear core (the falling bias, a
substrate diode on each gate, those diodes with the cascode gates held at 1.3 V) are recorded in
`doc/failures/lv_gate_stress.md` after the three on the earlier core, and none holds both the stress and the Psat
rows, so both lv rows stand as out of reach in `signoff/pending`.

Before the corners were counted as closed, every bench was also run at the corners that the specification's
ranges allow but its four corners do not cross: fast and hot at 1.35 V, slow and cold at 1.65 V, the passives
against the transistors both ways, and the amplifier fed through bond wires (VDDPA through 1 nH and 0.1 Ω, VDD
through 1 nH, VSS through 0.25 nH). `make crossings` runs them outside CI and writes `doc/crossings.md`, last run
on commit 8b3d3ad, whose circuits are those of the CI run above. Every locked row held there, the least Psat over
the band being 15.62 dBm at ss_hot with the bcs passives (14.32 dBm before the termination), and the flatness row
held at every crossing: 0.71, 0.59 and 0.73 dB at tt, ss_hot and ff_cold through bond wires, 0.84 dB at worst
elsewhere (ss_hot with the bcs passives). The rows that stay open missed there too: the gain expansion (up to
2.53 dB, ff_cold through bond wires), the two lv gate rows (up to 2.59 V), and the centre tap's recovery against
idle (1.29 mV at ff_cold with the wcs passives), whose deviation from its own level at −20 dBm held (0.90 mV at
worst).

![S21 and S11 at each corner](doc/sparam.png)

![Drive sweeps at 1.9 GHz at each corner](doc/power.png)

![Gain against drive at 1.9 GHz at each corner (AM-AM)](doc/amam.png)

The datasheet, with the pin table, the electrical characteristics over the corners and the main curves, is
`doc/datasheet.md`.

## Getting started

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification. Only a last line of
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`.
- OpenVAF (`openvaf`), which compiles the behavioural model in each run of the model and ACLR benches.
- Icarus Verilog 13 (`iverilog`, `vvp`), built with `libvvp`, for the logic bench and for d_cosim (`make rtl`
  compiles cal_sar into `build/rtl/cal_sar.vvp`).
- Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, for the flow bench, and KLayout for the kit's DRC.
- Python 3.11 with `venv`. The pinned packages are in `requirements.txt`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | runs the whole amplifier at tt: cal_sar's search through d_cosim, the same search followed by drive at 1.9 GHz in one transient, S-parameters, and drive sweeps at 1.4, 1.75, 1.9 and 2.1 GHz, and prints their tables |
| `make check` | runs the unit tests of the measurements, the gm/ID lookup and the behavioural model |

The test command that CI runs is `make ci`. It runs the tests and then `signoff run` on every configuration in
`signoff/`. `.ci/run` installs the system packages, builds the Python environment and calls `make ci` with an
empty home folder and prints the open items of `signoff/pending` at the end.
A whole CI run from a clean clone of commit 163aba0, held to two cores with `taskset -c 0,1` as on a two-core CI
machine (signoff runs as many simulations at once as it is given cores), took 309.5 CPU minutes (18,392 s user and
178 s system, from `/usr/bin/time -v` around `.ci/run`) and 163 minutes 36 seconds of wall time, alone on a
machine whose cores are Intel Xeon at 2.0 GHz. That is 129.5 CPU minutes over the budget of 180 and 43.6 minutes
over CI's 120 minutes of wall time: on two such cores CI does not end in time. The amplifier's specification rows
took 117.5 minutes of that wall time and its five planted faults, which signoff runs one simulation at a time,
26.6 minutes. The clean-clone run of 4551d39, whose circuits and benches differ from those of 163aba0 only by the
Metal5 piece under the first VSS strip of pa_core (which moves two of the extracted core's capacitors by 0.02 fF),
took 221.1 CPU minutes and 116 minutes 46 seconds on two AMD EPYC cores, alone on that machine. Every bench took 1.26
to 1.58 times as long on the Xeon cores, as the table shows. The tables and plots of the figures keep the run of
bf075a3: the values.csv of the run of 163aba0 rewrites the datasheet's characteristics table (`make datasheet`)
with changes in the fourth digit, except the three rows of the balun's centre tap after the step from +8 to
−20 dBm, whose least and greatest corners move by up to 0.012 mV (the least deviation from idle is 0.749 mV against
0.760 mV, at ff_cold); their worst, 1.067 mV from idle at ss_hot, is unchanged. The table
splits the benches' share by the wall time of each of their runs, from the times of the files in each run's
folder, one ngspice thread a run, summed over its runs. The rest of the CPU time is the tests, the Python
environment, the extraction, the RTL build and the three blocks' sign-offs.

| Bench | Runs | Minutes, run of 163aba0 (Xeon) | Minutes, run of 4551d39 (EPYC) |
|---|---|---|---|
| calibration | 84 | 72.4 | 54.4 |
| power | 4 | 47.0 | 36.1 |
| model | 4 | 25.9 | 16.9 |
| aclr, with the two-tone check | 1 | 20.8 | 13.5 |
| recovery | 4 | 16.7 | 12.1 |
| whole | 4 | 13.4 | 10.4 |
| shutdown | 4 | 15.3 | 9.7 |
| dac | 24 | 6.4 | 4.4 |
| flow, logic | 2 | 4.3 | 3.4 |
| cmkick | 4 | 3.9 | 2.7 |
| settle | 4 | 3.7 | 2.5 |
| comparator | 4 | 1.4 | 0.9 |
| sparam, xfmr | 8 | 1.5 | 1.0 |
| planted faults (two in the transformer, two in the logic, the enable), one at a time | 5 | 26.6 | 18.1 |
| sum | | 259.3 | 186.1 |

Other targets: `make gmid` builds the gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos in
`build/gmid` and redraws `doc/gmid.png`. After a `make ci`, `make plots` redraws the datasheet plots from the run
folders of `signoff run signoff/abeam_drive.toml`, and `make datasheet` rewrites the datasheet's table of
electrical characteristics from the same run. `make flow` takes cal_sar through the OpenROAD flow in `build/flow`,
and `make flow-plot` redraws `doc/cal_sar_layout.png` from it.
`make layout` draws the three analog blocks into `build/gds/BLOCK.gds` (pa_core, bias_gen and comparator), and
`make layout-plot` redraws `doc/layout_BLOCK.png` from them. `make extract` draws the blocks, extracts each and
writes the merged-finger netlists that the benches simulate (CI runs it before sign-off). `make extract-check` compares that netlist with Magic's at tt, which takes about
9 minutes and is not part of CI.

## Design

| Block | File | Contents |
|---|---|---|
| pa_core | `circuits/pa_core.spice` | 64 slices a half of sg13_lv_nmos 16 µm / 0.13 µm under sg13_hv_nmos 64 µm / 0.45 µm, the bias replica (two lv slices as a diode), the envelope detector (a 2 µm lv device on each gate with its drain on VG, on a common source xd held by a 720 µm device in 72 fingers gated from VG, which caps the pull), the sense replica (16 slices), two feedback networks, Cs1 (12.3 pF) and Cs2 (1.13 pF), the cascode gate feed of 52 Ω and its 20 pF bypass |
| pa_feedback | `circuits/pa_feedback.spice` | Rf 2.6 kΩ in rppd and Cf 0.6 pF in cap_cmim, drain to gate |
| bias_gen | `circuits/bias_gen.spice` | IREF mirror, PMOS unit-current DAC with segmented MSBs (units at 1.12 times IREF/22, the extra feeding the detector's idle current), PMOS switches and a half-step cell, IRF copy with a regulated cascode, 2.7 pF of VG decoupling, rhigh feeds of 125 Ω to the balun centre tap and 8 kΩ to the sense replica |
| comparator | `circuits/comparator.spice` | Rsense and Rref (ratio 22.5 of rppd units), folded-cascode input stage, second stage and output inverter |
| balun_in | `circuits/balun_in.spice` | lumped 1:2 balun, primary 5.98 nH, secondary 12.0 nH with kh = 0.5, k = 0.75, Q = 10 at 1.9 GHz |
| xfmr_out | `circuits/xfmr_out.spice` | lumped primary of two 0.8368 nH halves stacked on the two top metals with kh = 0.9, S1 0.675 nH with kp1 = 0.317 (0.75 nH with its leads), S2 5.0 nH with kp2 = 0.75, both aiding and in series, Q = 10 at 1.9 GHz, Cb |
| core_leads | `circuits/core_leads.spice` | 75 pH of lead from the core's Cs1 to S1, which a capacitance-only extraction does not see |
| trap_2f | `circuits/trap_2f.spice` | lumped series trap at 3.8 GHz on each drain (2.5 nH and a 0.70 pF cap_cmim) |
| tap_decap | `circuits/tap_decap.spice` | 40 pF of cap_cmim behind 1 Ω of rppd from the primary's centre tap to VSS, which holds the drains' common-mode termination on the chip |
| cal_sar | `rtl/cal_sar.sv` | five-bit search in SystemVerilog, reset synchroniser, two-flop synchronisers on CMP and MANUAL, six cycles a bit |
| abeam_drive | `circuits/abeam_drive.spice` | top level: the analog part, cal_sar through d_cosim with bridges at VDD/2, and the kit's buffers between the logic and the DAC and pins |
| abeam_analog | `circuits/abeam_analog.spice` | analog part of the top level with the DAC code pins, which includes the lumped balun, transformer, leads and traps, included by the RF benches |

The devices are sized from the gm/ID tables made by `sizing/gmid.py` and read by `sizing/lookup.py`. The core
runs its lv devices near gm/ID = 13 at 9 mA a half, which gives 114 mS a half at tt against the 135 mS of the
plan's gain budget. The balun's resonance with the gates makes up the gain (case 31 of the review). The output
network was chosen by a search over the whole coupled network with the core's drain capacitance and the traps,
for the least loss with a drain load of 33 to 40 Ω and two peaks on either side of the band centre, and was placed
again on the extracted core. The loaded network peaks at 1.50 and 1.90 GHz at tt, 5 % lower at the wcs capacitor
corner and 5 % higher at bcs, placed for the least loss at 1.9 GHz at ff_cold. The review of the plan and the
cases found during design are in `doc/design_review.rst`, and each design failure is noted in `doc/failures/`.

### Linear core

At 18 mA the core's lv devices sit at 8.4 µA/µm, in moderate inversion, where the third-order coefficient of the
drain current is positive: a3/gm is about 9 V⁻² at VDS = 0.9 V (`sizing/plot_gmid.py`, third panel of
`doc/gmid.png`). The transconductance then rises as 1 + 0.75 (a3/gm) A² with the gate amplitude A, about 2 dB at
A = 0.2 V, until the devices run out of drain headroom, so the class-AB core expands by 2.4 to 3.0 dB before it
compresses. a3 changes sign only at 54 µA/µm. Moving the core there at 18 mA would take a sixth of the width,
with gm/ID falling from 13 to 7 and the gain by about 6 dB, and the peak current that Psat needs would no longer
fit, so the current density stays.

The expansion is instead flattened by a bias that falls with the drive. Two small lv devices on the gates
(xdeta and xdetb in `circuits/pa_core.spice`) rectify the swing like core slices and pull VG down against the bias replica,
and a wide device gated from VG caps the pull, so VG stops falling at high drive and the core keeps the current
that Psat needs. The pull settles with the centre tap's time constant of 2.5 to 2.8 ns, so it is nearly static
at a 10 MHz envelope. The DAC supplies the detector's idle current, an eighth of the replica's, so the searched
codes stay where they were.

The detector's width was first set by the least Psat at 1.35 V. In probe sweeps of the core of the previous
design a detector of 10 µm a side held the expansion within 0.62 dB at every corner and frequency but put Psat at
ss_hot and 1.4 GHz at 13.74 dBm, and 4 µm took the crossing corner ss_hot with the bcs passives to 13.57 dBm at
1.75 GHz, so 2 µm was built. Once the drains' second harmonic was terminated (see Saturated output across the band)
Psat at the low band edge rose by about 1 dB and every width tried kept the least Psat above 14 dBm, the bcs
crossing included (14.95 dBm with 6 µm). The width is now set by the flatness row: at ss_hot the output at +12 dBm
is the same with every detector, but the 1.4 GHz drain load is inductive (22.5 + j17.6 Ω against 27.1 + j11.3 Ω at
2.1 GHz, xfmr bench at tt) and clips first, so a bias that falls with the drive puts the 3 dB point there earlier.
With 4 µm the spread of Psat at ss_hot was 1.06 dB and with 6 µm 1.22 dB, while tt and ff_cold needed 6 µm to
come near 1 dB of expansion. The detector stays at 2 µm a side, which leaves 2.11 dB of expansion at tt and
2.56 dB at ff_cold (CI run), and the row gain_expansion stays open with three attempts on the terminated core
recorded in `doc/failures/gain_expansion/` (a wider detector, a pull cap that opens with the supply, a capacitor
across the drains).

The maximum input power is the least drive at which every corner and band frequency is compressed 3 dB. The
latest case is ff_cold at 2.1 GHz near +10.6 dBm, so the sweep still ends at +12 dBm, and the power bench prints
the 3-dB drive of every frequency, their spread and the overdrive of the earliest case. With the low band edge
compressing later the spread fell from 6.2 to 4.9 dB (+5.66 to +10.61 dBm in the CI run), because Psat and the
small-signal gain still fall with the supply, so the thin-oxide gate still swings past the kit's 1.6 V at the
maximum input power (see Results).

### Saturated output across the band

Psat depends on how every harmonic of the drain current is terminated, and the second harmonic is common mode.
With one trap resonant at 3.8 GHz and the primary's halves side by side (kh = 0.6, 0.40 nH a drain in common mode)
each drain saw up to 28 Ω of common mode between 2.8 and 4.2 GHz, so below about 1.8 GHz the second harmonic found
no low path, the drains peaked higher for the same fundamental and Psat rose across the band by 1.6 to 2.2 dB at
every corner (CI run of 462acb5). The primary's two turns now lie one over the other on TopMetal2 and TopMetal1,
20 µm wide, which couples the halves by kh = 0.9. The halves are rescaled to 0.8368 nH and their couplings to S1
and S2 by sqrt((1 + kh)/2), so the differential mode sees the same transformer and S21 moved by less than 0.05 dB,
while each drain sees 0.084 nH in common mode. Because the centre tap also sits in that path, it is decoupled on
the chip by 40 pF of cap_cmim (`circuits/tap_decap.spice`), damped by 1 Ω of rppd so that its resonance with a
1 nH bond wire near 0.8 GHz has a Q of about 4.5. A differential choke between the drains was weighed and not
built (failure note 'Saturated output tilted across the band by the drains' second harmonic').

The xfmr bench drives both drains of the whole output network alike, with a copy of the extracted core at a fixed
bias for the drain capacitance, the traps and the decoupling, once with the centre tap on the supply and once fed
through 1 nH and 0.1 Ω, and prints the largest common-mode impedance at one drain from 2.8 to 4.2 GHz with its
phase. Own row zcm_2f holds the larger of the two within 8 Ω at every corner.

| Common mode at one drain, 2.8 to 4.2 GHz, largest | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| centre tap on the supply | 3.13 Ω at +21°, 3.50 GHz | 3.01 Ω at +20°, 3.33 GHz | 3.01 Ω at +20°, 3.33 GHz | 3.28 Ω at +21°, 3.71 GHz |
| centre tap through the bond wire | 3.97 Ω at -33°, 2.80 GHz | 4.11 Ω at +5°, 4.20 GHz | 4.07 Ω at +5°, 4.20 GHz | 4.01 Ω at -37°, 2.80 GHz |

![Common-mode impedance at the drains](doc/common_mode.png)

In the power bench at tt and +12 dBm the second harmonic on drain DA at 1.4 GHz fell from 0.24 to 0.06 V, and
Psat at 1.4 GHz rose from 16.82 to 18.24 dBm (18.45 dBm with an ideal common-mode short at the review), which
leaves the spread of Psat over the band at 0.64 to 0.90 dB over the corners (own row psat_band_flatness, CI run)
and 0.59 to 0.84 dB at the crossings (`make crossings`). What is left is the drain load and the network's mid-band
dip: at ss_hot the output at +12 dBm differs by only 0.17 dB between 1.4 and 2.1 GHz, but the 1.4 GHz load is
more reactive and its gain falls earlier.

![Saturated output power and PAE across the band](doc/psat_band.png)

### Input match

The balun's secondary resonates with the gate capacitance near 1.9 GHz, where the input is matched (S11 −12.1 dB
at tt, −13.9 dB at 2.1 GHz), but not at the low band edge (−3.5 dB at 1.4 GHz, −6.0 dB at 1.6 GHz). The own
stretch row s11_band prints the highest S11 from 1.4 to 2.1 GHz at every corner against −10 dB. Pulling the
resonance down flattens S11 but takes gain at 2.1 GHz, where ss_hot has the least. Sparam probes of the extracted
core with a capacitor across the secondary:

| Across the secondary | S11, highest in band, tt | S21 at 1.9 GHz, tt / ss_hot | S21 drop in band, tt / ss_hot |
|---|---|---|---|
| nothing (as built) | −3.5 dB | 12.83 / 11.78 dB | 1.85 / 1.93 dB |
| 0.1 pF | −4.5 dB | 12.08 / 11.06 dB | 2.91 / 3.08 dB |
| 0.2 pF | −5.7 dB | 11.21 / 10.20 dB | 3.84 / 4.11 dB |

Already at 0.1 pF the in-band drop at ss_hot passes the 3 dB of the row s21_flat, while S11 gains only 1 dB, so
the input network is left as it is and s11_band stays a printed stretch miss. A flat match over the band needs a
lower-Q, wider input network, with the gain it costs made up in the core.

| Bench | File | Figures |
|---|---|---|
| sparam | `benches/sparam.sp`, `benches/sparam_post.py` | S21 at 1.9 GHz, in-band and wide drops, K, B1, Touchstone file |
| power | `benches/power.sp`, `benches/power_post.py` | P1dB, Psat and PAE at each frequency, least Psat, lowest-step gain against S21, gain expansion and the drive at 3 dB of compression at each frequency and their spread, peak terminal voltages of the lv and hv devices, drain currents of each half at 1.9 GHz |
| calibration | `benches/calibration.sp`, `benches/logic_sources.inc` | cal_sar through d_cosim from power-up: clock cycles to DONE, searched code, core and total current after DONE, core current at code 16 with DH in test mode |
| whole | `benches/whole.sp`, `benches/whole_post.py`, `benches/logic_sources.inc` | the same power-up and search, then drive at 1.9 GHz in the same transient: gain at −20 dBm, Pout and PAE at +12 dBm |
| logic | `benches/logic.sh`, `benches/cal_sar_tb.sv`, `benches/cal_sar_reset_tb.sv` | self-checking RTL bench of cal_sar in Icarus, and its reset test |
| flow | `benches/flow.sh`, `rtl/flow/` | cal_sar through the OpenROAD flow of the sg13g2_stdcell platform: routing violations, setup and hold slack |
| xfmr | `benches/xfmr.sp`, `benches/xfmr_post.py` | L, Q and k of every winding, half-to-half coupling, common-mode impedance at the second harmonic, loaded network peaks, dip and loss |
| cmkick | `benches/cmkick.sp` | common-mode ring-down after a VDDPA step |
| dac | `benches/dac.sp` | DAC range, step error, half step, IRF copy error, supply dependence |
| settle | `benches/settle.sp` | centre-tap and sense-gate settling after a full-scale code step, on the whole amplifier |
| recovery | `benches/recovery.sp` | centre-tap and cascode-gate deviation from idle and from their level at −20 dBm before the step, after a drive step from +8 to −20 dBm, and the shift at −20 dBm |
| shutdown | `benches/shutdown.sp` | S21 and device stress at +12 dBm available with EN low, then the supply current over a 600 ns sleep and the wake to 18 mA ± 10 % with the searched code held |
| core | `benches/core_gm.sp` | transconductance and drain capacitance of each half at 9 mA, pa_core alone (`signoff/pa_core.toml`) |
| comparator | `benches/comparator.sp` | trip error, decision time, current, Rsense drop |
| model | `benches/model.py`, `benches/model_transistors.sp`, `benches/model_behaviour.sp` | behavioural model fitted to the whole amplifier, its P1dB, S21 and AM-PM against the transistors', bias time constant |
| aclr | `benches/model.py`, `benches/aclr_behaviour.sp`, `benches/model_transistors.sp`, `abeam/twotone.py` | ACLR of the model with a multicarrier signal at 3 dB below its P1dB, crest factor, spectrum; third-order products of the transistors and the model under two tones 10 MHz apart, tt only |

A planted fault, `tests/faults/xfmr_s2_reversed.patch`, winds the output secondary S2 against the primary.
`signoff run` applies it to a copy of the project and expects row s21_1g9 to fail.

## Calibration logic

cal_sar (`rtl/cal_sar.sv`) releases its reset on the clock through two flops and synchronises CMP and MANUAL
through two flops each. From the release it sets code 10000 and tests each bit in six cycles: the set edge, three
settling cycles, two for the CMP synchroniser and the sample edge, which keeps the bit while CMP is low and sets
the next trial bit. After the last bit it raises DH, then DONE, and CAL_ERR when the code is 0 or 31. With MANUAL
high the DAC takes CODE_IN with DH high and DONE low, and a new search starts when MANUAL falls.

cal_sar also takes EN and MODE, for the shutdown and the low-power bias. EN clears its own two-flop synchroniser
at once, so a sleep is seen even when the clock stops in the cycle in which EN falls, and it is released on the
clock like the reset. Asleep, cal_sar holds its code, DH and DONE. A search that a sleep cut short starts again from
the MSB once EN is high and two edges have passed, so DONE rises only after a whole search. MODE passes a two-flop
synchroniser too. cal_sar keeps one code for each mode: a mode is searched on its first entry after reset, and every
later entry loads that mode's held code with DONE high, so that no search runs inside a transmit burst. A MANUAL
pulse searches the present mode again and replaces its held code. EN is a pin of the chip (see Shutdown). Until
the analog blocks take MODE, the top level ties it low at cal_sar's bridge, so the amplifier runs in the full mode.

| Figure | Value | Source |
|---|---|---|
| Clock cycles from reset release to DONE | 33.8 at every corner and sample | calibration bench, d_cosim with the extracted core |
| Self-checking bench failures | 0 in 163 searches | logic bench: every one of the 64 targets, reset in mid-search, MANUAL raised and dropped, CMP stuck low (IREF missing) and high, CMP changing within 300 ps of a sampling edge, EN falling at five points of a search and in hold, the first and a later entry into each mode, MODE high at reset release, EN low across a change to a searched and to an unsearched mode, the clock stopped as EN falls in mid-search and in hold |
| Clock cycles from a first entry into a mode to DONE | 35 | logic bench |
| Output bits unknown from the first reset | 0 | logic bench, reset test with CMP, MANUAL, EN, MODE and CODE_IN unknown |
| Cells, die | 260 cells, 117 µm by 117 µm (13,725 µm²) | flow bench |
| Routing and DRC violations | 0 (router, antenna, the kit's KLayout DRC without density) | flow bench |
| Setup and hold slack, 5 % derate | 24.64 ns and 0.261 ns at slow (1.35 V, 125 °C), 24.73 ns and 0.098 ns at fast (1.65 V, −40 °C) | flow bench, each corner timed alone on the routed SPEF |

In the calibration bench the logic runs in Icarus through d_cosim. Its inputs pass through the kit's sg13g2_buf_1
cells (CLK straight from its 1 ns-edged source) into bridges with one threshold at VDD/2, and its outputs through
bridges with 100 ps edges into sg13g2_buf_1 cells at the DAC and sg13g2_buf_2 cells at the pins, so the DAC sees
the edges of real gates. The planted fault `tests/faults/cal_sar_no_restart.patch` leaves the search idle when
MANUAL falls, and `tests/faults/cal_sar_mode_change_searches.patch` never marks a searched code as held, so every
later change of MODE searches again. `signoff run` expects row logic_bench to fail with either.

![cal_sar routed](doc/cal_sar_layout.png)

### Calibration accuracy in a low-power mode

A low-power mode at 9 mA halves the current in the core, in the sense replica and, if the comparator's reference
follows the mode, in Rref, so the drop across Rsense falls from 150 mV to 75 mV. The table below scales the plan's
full-mode budget to that mode, term by term, before any reference scheme is chosen. The core's lv devices move from
gm/ID = 13.1 at 8.8 µA/µm to 16.6 at 4.4 µA/µm (gm/ID table of sg13_lv_nmos at tt, L = 0.13 µm, VDS = 0.9 V, from
`make gmid`), so the threshold term of the replica's mismatch grows by 1.27. The comparator's input pair gives about
1 % of its 2 % at 3σ (0.5 mV against 150 mV), and the rest is the ratio of the rppd units, which does not scale. The
50 mismatch samples of `signoff run signoff/comparator.toml` in CI spread from −1.35 % to +1.78 %, so the offset is
the larger part there too.

| Error | Full mode, plan | Low power, reference halved | Low power, Rsense doubled and reference kept |
|---|---|---|---|
| DAC step, largest, with the DAC's reference following the mode | ±2.9 % | ±2.9 % | ±2.9 % |
| sense replica against core, 3σ | ±4.5 % | ±5.7 % | ±5.7 % |
| comparator offset and Rsense to Rref mismatch, 3σ | ±2 % | ±4 % | ±2 % and the switch's on-resistance |
| systematic | ±1 % | ±1 % | ±1 % |
| total (random terms root-sum-square, others added) | ±8.8 % | ±10.9 % | ±9.9 % |

With the comparator's reference halved, as the plan of the modes has it, the low-power mode misses its ±10 % by
about a point. Keeping the drop at 150 mV by doubling Rsense in the low-power mode keeps the comparator's term, but
puts a switch in series with Rsense whose on-resistance, about 1 Ω against 133 Ω, must be matched by a switch of the
same kind in the Rref string.

A low-power bias with the reference halved was built and simulated on the extracted blocks, and not taken into the
product (failure note 'Low-power mode tried and not landed'). MODE took two of the four IRF copy units and one of
the two DAC feed units off the reference through a gate switch, so that IRF, the DAC's unit current and BIASN
halved. cal_sar then trimmed the core to 9.02 to 9.20 mA at the four corners and to 8.84 to 9.44 mA over 20
mismatch samples at tt and 20 at ss_cold, in 33.8 cycles, with codes 3 to 15 against the full mode's 6 to 17. Its
S21 at 1.9 GHz fell to 6.72 dB at ss_hot against the 7 dB that the mode asks, and at +4 dBm output it drew 0.81 to
0.85 of the full mode's supply current against 0.75, because its class-AB core is in expansion there. Its two
benches would have added about 34 CPU minutes to CI (44 calibration runs of about 25 s and four runs of about
3 minutes, timed in `signoff sim` runs), past the 180 that CI may take. `signoff/pending` lists the low-power mode as not built.

## Drawn core

pa_core is drawn by `layout/pa_core.py`, a gdstk script that takes every device from the kit's PCells (one
KLayout process for each device cell, run in `$PYTHON_EXE`) and places and wires this core alone. Halves A and B
are mirror images about the centre line. The gates come in from the south, where the ports GA, GB, VG, VSG,
ISNS and VSS sit, and the drains leave to the north through TopMetal2 tabs past the tuning capacitors.
Each half is 9 rows of 8 slices (an lv device under its hv cascode) inside a ring of dummy slices, whose every
terminal is on VSS. The 16 sense-replica slices take one place in every column and in every row but the middle one of each half,
point-symmetric about the half's centre, and the two bias-replica devices sit in the middle row next to the centre
of each half. The cascode bypass and
the feedback networks are at the outer sides, next to the cascode gate spine and the gate spine.

The envelope detector is placed in the two corners below the cascode bypass, beside the gate spines, so GA and GB
reach their detector devices through mirror-image stubs of about 6 µm of Metal2. Each corner holds the detector device of
its half, with its drain taken to the VG spine, and one half of the tail device (36 of its 72 fingers) with its
gate on VG and its source stacked up to the TopMetal1 source strip of the bottom row. The common source xd runs in
Metal2 below the array and across the centre line, clear of the drain plate, so the drain capacitance is unchanged.
The detector's width and finger count a side, and the tail's, are set at the top of the script, which stops when
they differ from xdeta, xdetb and xtail in the schematic. The script checks the detector's cuts and tracks at 0.25 mA,
the DAC's full-scale current, which is all the DC current that VG can give the detector.

![Layout of pa_core](doc/layout_pa_core.png)

The straps are sized by the rms current of the power bench at its worst corner (ff_cold at +12 dBm, on the
extracted core: 124 mA a half and 178 mA in the source trunk, with 213 mA peak and 83 mA mean a half, checked at
125 and 179 mA) against the
current densities of the SG13G2 Process Specification (section 2.15), which hold for DC. The rms exceeds the mean
that sets electromigration and bounds the self-heating. The script asserts every cut count and width on the path
from a finger to a port, and prints the resistances from the sheet resistances of section 2.13. The tuning
capacitors face the transformer at the drain edge, with Cs1's bottom plate on C1P (s1).

| Figure | Value | Source |
|---|---|---|
| DRC errors, kit deck (density and antenna rules not run) | 0 | `signoff run signoff/pa_core.toml` |
| LVS | match, 307 devices and 13 ports | same run |
| Area | 97,091 µm² (455 µm x 213 µm) | same run |
| Drain strap, DA and DB each, end to end | 51.8 mΩ | `make layout`, from the drawn geometry |
| Drain vias of a half, slices in parallel | 16.0 mΩ | `make layout` |
| Source trunk, end to end | 44.6 mΩ | `make layout` |
| Wiring capacitance on DA and on DB | 1.28 pF | extracted layout, `make extract` |
| Wiring capacitance on VSG | 0.72 pF | same extraction |
| Wiring capacitance on GA and on GB | 0.553 pF | same extraction |
| Wiring capacitance on VG | 0.204 pF | same extraction |
| Devices in Magic's netlist | 4,496 (4,482 transistors, one a finger, 1,520 of them in dummy slices) | same extraction |
| Devices in the merged netlist | 307 (293 transistors, one a slice) | same extraction |
| Drain capacitance of a half at 1.9 GHz, devices and wiring | 2.41 to 2.49 pF against 3.5 pF | core bench, `signoff run signoff/pa_core.toml`, extracted |
| Transconductance of a half at 9 mA | 114 mS at tt, 104 to 129 mS over the corners | same run, stretch rows against the plan's 135 and 115 mS |

The table comes from `make extract` and one `signoff run signoff/pa_core.toml` at commit e2a33ac, outside CI,
with the detector at 2 µm a side. Drawing the detector added 1.9 fF of wiring to each gate and 41 fF to VG, in
place of the 10 fF and 5 fF that its schematic estimated, and left the area, the drain capacitance and the
transconductance as they were. Two more runs of the same command, with the script and the schematic set to 10 µm
a side in one finger and to 12 µm a side in two fingers, also ended SIGNOFF PASS on the same area.

The sparam and power benches were run at tt on the extracted core (`signoff sim signoff/abeam_drive.toml BENCH
--corner tt`, bias_gen and the comparator as schematics) at commit 462acb5, with the detector as a schematic and
its estimated wire loads, and again at e2a33ac with the detector drawn. Every figure moved by 0.05 dB or less.

| Figure at tt | Detector as a schematic (462acb5) | Detector drawn (e2a33ac) |
|---|---|---|
| S21 at 1.9 GHz | 12.98 dB | 13.01 dB |
| S21 drop, 1.4 to 2.1 GHz | 1.84 dB | 1.79 dB |
| S11, highest from 1.4 to 2.1 GHz | −3.54 dB | −3.50 dB |
| K and B1, least | 2.40 and 0.212 | 2.40 and 0.212 |
| Output P1dB at 1.9 GHz | 18.15 dBm | 18.13 dBm |
| Psat at 1.9 GHz | 18.64 dBm | 18.63 dBm |
| Least Psat at 1.4, 1.75, 1.9, 2.1 GHz | 16.82 dBm | 16.81 dBm |
| PAE at Psat, 1.9 GHz | 35.0 % | 35.1 % |
| Gain expansion, largest (2.1 GHz) | 2.09 dB | 2.07 dB |
| lv VGS and VGD peaks at +12 dBm | 2.24 and 2.37 V | 2.24 and 2.38 V |

The planted layout fault `tests/faults/sense_gate_on_core_gate.patch` puts the sense-replica gates on the core
gate track, and `signoff run signoff/pa_core.toml` expects LVS to fail.

### Extracted netlist

Magic writes one transistor for every gate finger. `layout/merge_fingers.py` turns that netlist back into the
schematic's slices and writes `build/extracted/pa_core_merged.spice`, which both configurations name as the
`extracted` netlist of pa_core, so every bench simulates the drawn core through it. The script drops every device
whose terminals are all on one net (the dummy slices). It then groups the fingers that share model, w, l and nets,
with drain and source taken as a pair, and writes exactly as many instances as the schematic has slices on those
nets, each with its `ng` and an equal share of the group's junction areas and perimeters. The detector's tail,
drawn in two pieces of 36 fingers, has one set of nets, so it comes out as the schematic's one instance with
`ng=72`. Every slice is its own instance, so it keeps its own mismatch draw. Capacitors, resistors and the wiring
capacitance pass through as Magic wrote them. The script stops with a message on a line it cannot parse, on a
finger count that is no whole multiple of the schematic's fingers a slice, on a slice count that differs from the
schematic's, and on a merged width that differs from the fingers'.

`make extract-check` runs `signoff sim signoff/abeam_drive.toml sparam --corner tt` on three netlists of the same
layout: Magic's, the merged one, and the merged one split back into single fingers. The table below is from one
run of it at commit e2a33ac, with the envelope detector drawn in the core. Its wall times come from a machine
shared with other runs, so they compare only within the row.

| Figure at tt | Magic, one device a finger | Merged slices | Merged slices split into fingers |
|---|---|---|---|
| S21 at 1.9 GHz | 11.12 dB | 13.01 dB | 11.12 dB |
| S21 peak | 13.20 dB at 1.50 GHz | 13.57 dB at 1.53 GHz | 13.20 dB at 1.50 GHz |
| S21 drop, 1.4 to 2.1 GHz | 3.66 dB | 1.79 dB | 3.66 dB |
| S11, highest from 1.4 to 2.1 GHz | −6.22 dB | −3.50 dB | −6.22 dB |
| K, least | 2.79 | 2.40 | 2.79 |
| B1, least | 0.148 | 0.212 | 0.148 |
| Wall time | 794 s | 28 s | 216 s |

The split netlist gives Magic's S21 within 0.001 dB across the band, so the merge keeps the netlist, and the
1.9 dB between Magic's netlist and the merged one comes from the kit's models. They treat a slice as one instance
with `ng` fingers differently from `ng` one-finger instances. The lv model's fringe capacitance parameter, for
one, is divided by `ng`, so a slice written as four one-finger devices carries four times the fringe capacitance
of the same slice with `ng=4`, about 0.4 pF more on each gate. The kit's maintainers describe a multi-finger
device as one instance with its `ng` passed to PSP as `nf`, which is how the merged netlist writes the drawn
slices, so every row is judged on the merged netlist. On Magic's reading the in-band S21 drop at tt is 3.66 dB,
over the 3 dB of the specification, because the input balun resonates with the gate capacitance and the extra
0.4 pF moves that resonance down to 1.50 GHz. A lower-Q input network would be less sensitive to it, but the
input network was not changed in this design (see Input match), so the aim of holding Magic's reading within
3 dB is not met. `make extract-check` therefore ends with an error on its 0.05 dB tolerance between the two, and
this is recorded here and in case 28 of the review rather than hidden.

## Drawn bias generator and comparator

bias_gen and the comparator are drawn like the core, by `layout/bias_gen.py` and `layout/comparator.py`, from the
kit's PCells with the helpers that all three scripts share in `layout/kit.py`. Both scripts place devices in rows,
take their stripes up to Metal2 tracks over each row and join the tracks through Metal3 spines beside the rows.
`layout/bias_gen.py` reads every instance's nets and sizes from `circuits/bias_gen.spice` and stops when an
instance is drawn twice or left out.

In bias_gen the 97 DAC units (6.74 µm by 2 µm PMOS) lie in one array of 10 rows of 11, together with the eleven
reference units of the PMOS mirror and the two BIASN units, which the DAC units copy. A ring of dummy units, every
terminal on VDD, closes each row and column. The order is a table of group letters that is point-symmetric about
the array centre, so every binary weight, every MSB segment and the fixed part have their centroid at the centre.
Only the half-LSB unit, which has no partner, sits half a row off, and the reference sits 0.05 rows off. Each row
carries all ten drain tracks across its whole width, so every unit sees the same wiring over it. The n-well ties
sit under two column gaps, because ties at the row ends alone leave the centre units more than 20 µm from one
(rule LU.a). The IREF input mirror and its copies (the IRF copy, the DAC feed and the cascode replicas) are 8 µm by
4 µm NMOS units interdigitated in two rows that are point images of each other, with dummies at both ends. The VG
decoupling and the two rhigh feeds of VGB and VSG lie along the edge that faces pa_core, where VG, VGB and VSG
are labelled. The enable switches sit in one short NMOS row and at the end of the PMOS logic row. The cascode gate
supply switch, 400 µm of PMOS in 40 fingers, lies under the first VG decoupling capacitor on the same edge, with
28 µm wide plates in Metal2 to Metal4 from VDD and to the VCAS pin. In the comparator the enable switches sit at
the ends of the output inverter's rows.

In the comparator, Rsense (nine units in parallel) and Rref (two strings of five) are 21 units of one rppd
resistor, 4 µm by 8.97 µm, in one row with a dummy at each end. Rref and Rsense units alternate, and the two Rref
strings alternate in turn, so both resistors share the middle unit as their centroid and a linear gradient moves
them alike. The ISNS and VDD tracks are 3 µm wide in Metal2 to Metal4, and the IRF pin is taken between its two
heads, so the wires to the input gates carry no current. The input pair is a cross-coupled quad of four 8 µm by
4 µm halves, the folding sources run A B B A A B between dummies, and the mirror loads sit side by side between
dummies.

![Layout of bias_gen](doc/layout_bias_gen.png) ![Layout of the comparator](doc/layout_comparator.png)

Each block has its own configuration, `signoff/bias_gen.toml` and `signoff/comparator.toml`, with DRC, LVS, the
extraction, one row on the block alone and a planted layout fault. `make extract` merges the fingers of both
netlists like the core's, and `signoff/abeam_drive.toml` names the three merged netlists, so every bench of the
amplifier simulates all three analog blocks extracted. The DAC bench loads IRF with the comparator's schematic,
and the comparator bench takes IRF and BIASN from bias_gen's schematic, so each configuration judges its own block
drawn.

| Figure | bias_gen | comparator |
|---|---|---|
| Area (bounding box) | 26,214 µm² (86.1 µm x 304.3 µm) | 15,001 µm² (124.8 µm x 120.2 µm) |
| DRC errors, kit deck (density and antenna rules not run) | 0 | 0 |
| LVS | match, 207 devices and 16 ports | match, 48 devices and 7 ports |
| Transistors in Magic's netlist, merged netlist | 352, 201 (50 dummies dropped) | 35, 29 (6 dummies dropped, and 2 dummy resistors) |
| Own row | DAC step error, largest of 64 settings, 20 mismatch samples at tt: 0.0094 to 0.038 LSB against 0.25, monotonic in every sample | Trip point against 22.5 times IRF, 50 mismatch samples at tt: −1.35 to +1.78 % against ±2 % |
| Planted layout fault | `tests/faults/bias_gen_unit_drain_open.patch`, unit xmt2_7 without its drain via, caught by LVS | `tests/faults/comparator_rref_unit_shorted.patch`, Metal1 across Rref unit xrr1_3, caught by LVS |

The figures come from `signoff run signoff/bias_gen.toml` and `signoff run signoff/comparator.toml` in the
clean-clone CI run of commit bf075a3, on the extracted blocks. At the four corners without mismatch the comparator's
trip point lies 0.05 to 0.16 % from 22.5 times IRF. Each fault is a patch that a test applies to a copy of the
project, and in each configuration LVS finds it: one PMOS and one net more in bias_gen's layout than in its
schematic, and one rppd more in the comparator's, with ends on IRF and VDD that the schematic lacks.

## Shutdown

EN, high active, switches bias_gen and the comparator directly from its input cell, so neither the sleep nor the
wake waits for the clock. With EN low the following happens:

- A transmission gate between the IREF pin and the input diodes opens, and a clamp holds the diodes' gate at VSS,
  so every mirror in bias_gen is off and the pin stops drawing from a source whose output stays at or below VDD (a
  PMOS mirror from VDD, for one). A source that can rise above VDD drives the pin above VDD, and the chip then sinks
  its whole current to VSS, because the gate's PMOS (gate at VDD) conducts from the pin into the clamped diode node.
  The gate's lv NMOS then has more than VDD from its drain, the pin, to its grounded gate. The gate sits outside the
  diode loop, so its drop moves the pin's voltage and no mirror ratio.
- PMOS clamps pull the PMOS bias lines (vbp, vbc, nrf, load_bias) to VDD, and NMOS clamps pull the NMOS ones, VG
  and BIASN to VSS. The DAC, the core, the bias and sense replicas and the comparator's tail are then off.
- The cascode gate supply VCAS, which a 400 µm PMOS switch in bias_gen feeds from VDD, falls to VSS, so the core's
  cascode gates go down through their 52 Ω feed.
- In the comparator the two PMOS bias diodes are pulled up and the second stage's output is pulled down, so CMP
  rests high and no gate is left at mid-rail.

cal_sar freezes on its synchronised copy of EN and keeps its code, so a wake needs no search. The shutdown bench
(`benches/shutdown.sp`) searches the code over operating points. With EN low an ac run then gives S21, and a
transient of 40 periods at +12 dBm available, 1.9 GHz, from its own operating point gives the device stress asleep
over its last 30 periods. Last, one transient without drive holds EN low from 100 to 700 ns, and the bench takes
the supply current from VDDPA and VDD together over the last 200 ns of the sleep and the wake time to the last time
the core current leaves 18 mA ± 10 %. The runs with EN low come first, because an operating point taken after a
transient with the bias on was seen to land on a false solution, with the drains below VSS. The sleep current
covers the analog blocks only: the logic runs in d_cosim and its cells' leakage is not simulated. The bench's IREF source folds back within about 0.1 V of VDD, as a
mirror's output does, so the bench does not run a source that can rise above VDD.

The figures come from the clean-clone CI run of bf075a3, on the extracted blocks.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| Supply current with EN low, VDDPA and VDD (µA) | 0.089 | 0.021 | 0.261 | 0.061 | ≤ 10 | shutdown |
| Wake, EN rising to 18 mA ± 10 % (ns) | 145 | 153 | 163 | 134 | ≤ 1000 | shutdown |
| S21 at 1.9 GHz with EN low (dB) | −28.4 | −28.9 | −29.2 | −27.9 | ≤ −15 | shutdown |
| hv VDS asleep, +12 dBm available (V) | 1.75 | 1.61 | 1.59 | 1.91 | ≤ 3.0 | shutdown |
| hv VDG asleep (V) | 1.53 | 1.38 | 1.38 | 1.69 | ≤ 3.0 | shutdown |
| hv VGS asleep (V) | 0.25 | 0.26 | 0.24 | 0.26 | ≤ 3.0 | shutdown |
| lv VGS asleep (V) | 2.01 | 2.05 | 2.04 | 1.96 | ≤ 1.6 | shutdown |
| lv VGD asleep (V) | 1.83 | 1.83 | 1.84 | 1.82 | ≤ 1.6 | shutdown |
| lv VDS asleep (V) | 0.25 | 0.26 | 0.24 | 0.26 | ≤ 1.6 | shutdown |

The limit on the sleep current rests on the thin-oxide leakage at the fast corner when hot. At the crossing
ff_hot_low (ff, 1.35 V, 105 °C) the sleep current is 4.16 µA (`signoff sim signoff/crossings/crossings.toml
shutdown --corner ff_hot_low` on the extracted blocks, outside CI). With EN low and +12 dBm available the lv gate
still swings to about 2.0 V against its source and 1.8 V against its drain, as it does awake, and those two rows
are listed in `signoff/pending`. The planted fault `tests/faults/bias_enable_tied_high.patch` ties bias_gen's EN to
VDD in the top level, and row iq_off must fail on it.

The held code fits the supply and the die temperature at which it was searched. The core's lv drains sit one hv
gate-source voltage below the cascode gates, which are at VDD, so with a held code the core current follows VDD,
while the bias replica's drain sits on VG and does not. The search corrects the ratio at one supply only. If the
die cools or heats during a long sleep, the code no longer fits either. Searched at 27 °C (code 10 at tt, 1.5 V),
held code 10 gives 19.59 mA at 105 °C and 17.68 mA at −40 °C, where a search would find codes 8 and 11 (`signoff
sim signoff/abeam_drive.toml shutdown --corner tt --at temp=105 --at held_code=10`, and the same at −40 °C, on the
extracted blocks). The held current moves by about 0.07 % a kelvin, and at tt it stays within 18 mA ± 10 % over the
whole temperature range. Run the search at the supply that the amplifier will run from. After the supply has
changed, or after a sleep across a large change of temperature, raise and drop MANUAL with CODE_IN at any value,
once the wake is complete, to search the present mode again. The search takes 3.4 µs and must finish before RF is
applied.

## Behavioural model

`model/abeam_drive.va` is a behavioural model of the amplifier for OpenVAF, with 50 Ω at both ports. Its core
scales the input x by a gain that follows the envelope, turns its phase, and drives two coupled tanks that give the
band its two resonances. In the equations below x_q is the quadrature of the input, taken by a derivative, so the
compression holds near the carrier fc. The tanks have 1 Ω of characteristic impedance, with τ = 1/(2π f) and a
mutual inductance M = k·√(τ1·τ2).

```
x_q = (dx/dt) / (2π fc)                              r² = x² + x_q²
u   = (r² / vexp²)^sharpness
E   = 1 + expansion · u / (1 + u)                     class-AB expansion
G   = E / (1 + (r² E² / vsat²)^knee)^(1 / (2 knee))  saturation with a knee
φ   = Σ pm_n · r² / ((vpm / 2^(4−n))² + r²)          AM-PM, four steps an octave apart, n = 1 to 4
u   = G · (x cos φ + x_q sin φ)                      core output
τ1 dv1/dt + v1/q + i1 = u                            tank 1
τ2 dv2/dt + v2/q + i2 = 0                            tank 2
v1 = τ1 di1/dt + M di2/dt,  v2 = M di1/dt + τ2 di2/dt
V(rfout) = 2 · gain · v2 behind 50 Ω
```

The model bench (`benches/model.py model`, a command bench of `signoff/abeam_drive.toml`) fits the model at every
corner to the whole amplifier, with pa_core extracted and the calibrated bias found by the same five-bit search over
operating points as the power bench. It then compiles the model with `openvaf` into its own run folder, so every run
and every fault copy simulates the model source as it stands and no build step sits ahead of `signoff`. The bench
runs these steps, and exits non-zero when a simulation or a fit fails:

1. An AC sweep from 0.8 to 3 GHz.
2. One transient at 1.9 GHz from the calibrated idle state, with the drive at −20, +12, 9, 6, 3, 0, −4 and
   −10 dBm available in that order. The lowest step leaves the bias within 0.03 mV of idle, so it comes first and holds for
   24 periods, which the input and output networks need to ring up. The step to +12 dBm holds for 30 ns, and an
   exponential fitted to one-period averages of the balun centre tap and the cascode gate after it gives each
   node's time constant (bias_tau_ns is the slower). Every later step holds for four time constants of 5.2 ns and
   one period before its last two periods, which are measured (43 periods a step). The bench stops when a fitted
   time constant exceeds 5.2 ns. The transient runs at reltol 1e-3. In one run at tt and +6 dBm on the extracted
   core this moved the gain by 0.013 dB against reltol 1e-4 and halved the CPU time.
3. The fits: the band from 1.2 to 2.4 GHz in dB with S21 exact at 1.9 GHz, the compression in dB relative to the
   lowest step, and the AM-PM by linear least squares.
4. The model on the same staircase, source and load, and its AC sweep.

The table gives the figures of the model bench at each corner in the clean-clone CI run of commit cb7134b
(extracted core). The rows model_gain_steps, model_ampm_steps and model_band_fit are the project's own, and hold
the model to the transistors at each drive step and across the band.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| output P1dB, transistors |  | 17.95 dBm | 16.72 dBm | 15.07 dBm | 19.03 dBm |
| output P1dB, model | ≥ 11 dBm | 18.11 dBm | 16.74 dBm | 15.13 dBm | 19.10 dBm |
| P1dB difference | ≤ 1 dB | 0.16 dB | 0.02 dB | 0.06 dB | 0.07 dB |
| S21 at 1.9 GHz, transistors and model |  | 13.02 dB | 13.97 dB | 11.72 dB | 13.63 dB |
| Psat, transistors and model |  | 18.66, 18.68 dBm | 17.44, 17.57 dBm | 16.08, 16.18 dBm | 19.82, 19.80 dBm |
| phase change up to Psat, transistors and model |  | 1.68°, 1.49° | 5.07°, 5.27° | 8.37°, 8.43° | 7.32°, 7.08° |
| gain difference, largest over the steps | ≤ 0.5 dB | 0.11 dB | 0.13 dB | 0.12 dB | 0.07 dB |
| phase difference, largest over the steps | ≤ 2° | 0.34° | 0.18° | 0.17° | 0.67° |
| S21 difference, 1.2 to 2.4 GHz, rms | ≤ 1 dB | 0.20 dB | 0.20 dB | 0.20 dB | 0.15 dB |
| bias time constant, centre tap |  | 2.47 ns | 2.55 ns | 2.78 ns | 2.31 ns |
| bias deviation at a 10 MHz envelope |  | 15.4 mV | 15.2 mV | 23.6 mV | 18.1 mV |

The four runs of the bench took 12.6 minutes of wall time in that CI run, one ngspice thread each.

The model is quasi-static. After a step from idle to +12 dBm the envelope detector takes the centre tap 143 to
170 mV below idle, and the tap approaches that level with the time constant above from a first value 67 to 138 mV
short of it, so at a 10 MHz envelope it still differs from its settled response by the deviation in the table,
for an envelope between idle and +12 dBm. After a fall in drive the tap returns more slowly, with 4 to 6 ns at tt.
The model shows none of it (failure note 'Bias memory at a 10 MHz envelope'), and the two-tone check below finds
that this moves the third-order products at a 10 MHz envelope by a few tenths of a dB.
AM-PM is in the model because the transistors turn their phase by more than 5° up to Psat at three corners
(failure note 'Behavioural model without AM-PM'). The fitted parameters are:

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| expansion, vexp | 0.776, 0.272 V | 0.608, 0.245 V | 0.443, 0.233 V | 0.663, 0.244 V |
| sharpness | 1.471 | 1.647 | 1.615 | 1.391 |
| vsat, knee | 0.665 V, 1.000 | 0.537 V, 1.000 | 0.613 V, 1.000 | 0.714 V, 1.000 |
| pm1 to pm4 (vpm 1.259 V) | 3.1, 4.8, −32.7, 48.8° | 0.5, 9.6, −20.8, 35.8° | 1.6, 5.2, 0.1, 9.8° | 7.7, −1.3, −58.3, 80.3° |
| f1, f2 | 1.519, 2.020 GHz | 1.547, 1.925 GHz | 1.571, 1.865 GHz | 1.497, 2.208 GHz |
| q, k | 1.647, 0.315 | 1.399, 0.321 | 1.376, 0.346 | 1.856, 0.243 |
| gain | 7.839 | 10.364 | 7.518 | 9.991 |

### Two-tone check

The envelope detector moves VG with the envelope of the drive, so a model fitted to settled steps must also be
shown to follow the transistors under modulation. The ACLR bench (`benches/model.py aclr`, at tt only) fits the
model exactly as the model bench does, and after its ACLR runs it drives the whole amplifier (pa_core extracted, the calibrated
bias from the same search) and the fitted model with the same two equal tones at 1.895 and 1.905 GHz, from 50 Ω
into 50 Ω. The two tones together sit 15, 9 and 3 dB below the transistors' output P1dB, in that order in one
transient. The drive of each level comes from the fitted model, and the bench stops when the transistors land more
than 0.5 dB from the level aimed at. Each level settles for 20.8 ns, four of the 5.2 ns time constants that the
staircase allows, and is then measured over one envelope period (100 ns).

`abeam/twotone.py` projects the output on both tones and on the third-order products at 1.885 and 1.915 GHz. Every
sum and difference of two of these lines is a whole multiple of 10 MHz, so they are orthogonal over the window
although a tone makes 189.5 periods in it. Lines of even order (the envelope and the second harmonic) are not, and
leak in at about −55 dB of their own level. Each product is given against the tone next to it. Row model_im3 takes
the largest difference between model and transistors over the three levels and both sides, against 2 dB.

| Both tones below the transistors' P1dB | Drive a tone, available | Both tones out, transistors / model | Lower product, transistors / model | Upper product, transistors / model |
|---|---|---|---|---|
| 14.90 dB | −13.44 dBm | 3.05 / 2.95 dBm | −34.95 / −34.99 dBc | −34.97 / −35.08 dBc |
| 8.97 dB | −8.31 dBm | 8.99 / 8.95 dBm | −27.88 / −27.62 dBc | −27.99 / −27.71 dBc |
| 2.94 dB | −1.86 dBm | 15.01 / 14.95 dBm | −26.51 / −26.33 dBc | −26.63 / −26.44 dBc |

These figures come from the ACLR bench in the clean-clone CI run of commit cb7134b. The transistors are the
extracted core (pa_core through its merged-finger netlist, the detector inside it) with bias_gen and the
comparator as schematics. The largest difference is 0.28 dB, on the upper product 9 dB below P1dB, and the centre
tap at the end of each window lies within 1.5 mV of its value one envelope period earlier. Before the model's expansion got its
sharpness term and the staircase its −10 dBm step, the model's products missed the transistors' by 2.07 dB 15 dB
below P1dB and by 1.89 dB 9 dB below it. The transistors' products follow their own settled gain curve within a
few tenths of a dB at this envelope, so the model stays quasi-static (failure note 'Expansion onset of the
behavioural model').

The two-tone transient of the transistors runs with trap at 48 points a carrier period. Gear damps the tanks at
coarse steps and shifts the products, which sit on a steep slope near the top level. At the top level (then aimed
at −1.97 dBm a tone) one development run of each setting on the core before the second harmonic was terminated
gave:

| Integration, points a period | Both tones out | Lower / upper product |
|---|---|---|
| gear, 32 | 14.82 dBm | −29.45 / −30.10 dBc |
| gear, 64 | 14.88 dBm | −27.44 / −27.69 dBc |
| gear, 128 | 14.88 dBm | −26.94 / −27.04 dBc |
| trap, 32 | 14.89 dBm | −27.46 / −27.72 dBc |
| trap, 48 | 14.88 dBm | −27.11 / −27.25 dBc |
| trap, 64 | 14.88 dBm | −26.99 / −27.09 dBc |

On that core the bench's own two-tone part, run again at 64 points on the same fit, moved the transistors'
products by 0.16 dB at most (top level) and the row's figure from 0.42 to 0.44 dB. Trap at 32 points would take
about a quarter off the two-tone transient and move the products by 0.5 dB. The check runs in the ACLR bench on
that bench's fit at tt, because a bench of its own repeated the fit, which takes about as long as one run of the
model bench. In the CI run of cb7134b its two transients took 4.2 of the bench's 10.4 minutes of wall time (table
under Getting started).

### ACLR

The ACLR bench (`benches/model.py aclr`) runs the same fit at tt and drives the fitted model with a multicarrier
signal that `abeam/aclr.py` generates: 145 16-QAM subcarriers 62.5 kHz apart across 9 MHz, drawn with seed 1, one
16 µs period that repeats. The baseband pair enters as two PWL sources at 64 MS/s, which a B-source puts on the
1.9 GHz carrier. The drive is set so that the main channel carries 3 dB less than the model's output P1dB, within
0.1 dB. Each 10 MHz channel is integrated over the lines of one whole period of the output, and a line on a channel
edge counts half. The bench writes the spectrum within 20 MHz of the carrier to `aclr_spectrum.txt` in its run
folder, for the datasheet.

The bench then searches the drive for the output at which the worse adjacent channel reaches the −33 dBc of the
stretch row, and prints it as pout_aclr33_dbm. The drive steps down 4 dB at a time from that of the ACLR row until
−33 dBc is bracketed, and false position then refines the crossing until a run lies within 0.1 dB of it. The
figure is interpolated in dBm between the two runs around the lowest crossing. The search makes at most eight runs
and ends the bench with an error if −33 dBc is not bracketed by then.

| Figure | Limit | tt |
|---|---|---|
| ACLR, worse adjacent channel | ≤ −33 dBc (stretch) | −23.52 dBc (lower), −24.06 dBc (upper) |
| crest factor | | 7.40 dB |
| drive, average available | | 2.13 dBm |
| output in the main channel | | 15.04 dBm (model P1dB 18.11 dBm) |
| output in the main channel at −33 dBc, pout_aclr33_dbm | | 5.03 dBm (7 search runs) |
| time of the bench, one thread | | 6.2 minutes of wall time for the fit and the ACLR runs, 10.4 with the two-tone check (CI run of cb7134b) |

These figures come from the ACLR bench in the clean-clone CI run of commit cb7134b, from the model with the
sharpness term, fitted to the extracted core. In the CI run of 94a193d, before that term, the bench gave
−23.63 dBc and 11.61 dBm. The worse adjacent channel now stays between −32.4 and −32.9 dBc from 5.3 to
8.2 dBm in the main channel (−30.7 dBc at 12.2 dBm, −34.2 dBc at 3.6 dBm), so a small change in the shape of the
expansion moves the −33 dBc point by several dB. The sharper onset, which holds the model's two-tone products to
the transistors' (see Two-tone check), raised the model's products 9 dB below P1dB by about 2 dB, and with them the
leakage at those drives. The stretch row is missed, because the envelope peaks reach 4.4 dB above P1dB and the
expansion that the core keeps (up to 2.6 dB) makes intermodulation at every drive. The envelope detector had moved
the output at −33 dBc from 2.13 to 11.61 dBm on the earlier model (failure note 'ACLR of the model misses −33 dBc
at 3 dB below P1dB').

The planted fault `tests/faults/xfmr_s2_resistance.patch` puts the decimal point of the output secondary S2's
series resistance one place off (59.7 Ω for 5.97 Ω), so the output network loses several dB more. The model is
refitted to the patched transistors, so row model_p1db cannot see it (0.03 dB at ss_hot), and `signoff run`
expects row model_op1db to fail. One run of the model bench on a patched copy gave a model P1dB of 10.41 dBm at
ss_hot against the 11 dBm of the specification (transistors 10.38 dBm) and 12.82 dBm at tt. A first choice, the
trap capacitor sized for the fundamental, left the amplifier with so little gain at tt that the drive sweep never
compressed 1 dB, so the model bench stopped without a figure at two corners and the fault could not be judged.
