# abeam-drive

abeam-drive is a self-calibrating differential cascode RF power-amplifier driver on IHP SG13G2 for the transmit
path of a multiband LTE handset. It takes a single-ended 50 Ω input and delivers at least 14 dBm saturated into
50 Ω from 1.4 to 2.1 GHz, from a 1.35 to 1.65 V supply and from −40 to 105 °C. The band is held flat by a
single-primary, double-secondary output transformer whose two secondaries are tuned by cap_cmim capacitors to
two resonances on either side of the band centre. A class-AB bias generator with a 5-bit current DAC and a
half-step cell sets the core to 18 mA, trimmed against a sense replica by a comparator.

```
            balun_in (1:2)                pa_core                             xfmr_out
RFIN ──► P ║ S+ ───────────── GA ─ M1 lv ─ M2 hv ─ DA ─ P+ ║ S1 ‖ Cs1 ─┐
           ║ CT ◄─ rhigh ─ VG            Rf-Cf A and B        ║ CT ◄─ VDDPA ├─ Cb ─► RFOUT
           ║ S− ───────────── GB ─ M3 lv ─ M4 hv ─ DB ─ P− ║ S2 ‖ Cs2 ─┘
                                         M2, M4 gates at VDD, bypassed
                                         trap_2f on DA and DB, series resonant at 3.8 GHz
IREF ─► bias_gen: mirror, 5-bit DAC + half step ─► bias replica (diode, in pa_core) ─► VG
VDD ── Rsense ── sense replica (16 slices of the core cells) ──┐
VDD ── Rref ──── IREF copy ────────────────────────────────────┴► comparator ─► CMP
CODE_IN[4:0], DH_IN ─► DAC   (the search logic that will drive them is not built yet)
```

## Results

Every figure below comes from the schematic transistors with estimated wire loads, from before the core was
drawn, and from `signoff run signoff/abeam_drive.toml`, which runs each bench at the four corners of the specification
(tt 1.5 V 27 °C, ss_cold 1.35 V −40 °C, ss_hot 1.35 V 105 °C, ff_cold 1.65 V −40 °C). The drive-sweep figures
come from `signoff sim signoff/abeam_drive.toml power --corner CORNER`, run once at each of the four corners with
the same deck. The calibrated rows use the same five-bit search with the half step as the planned logic, run over
operating points in each bench. `signoff run` now simulates pa_core from its extracted layout, and the rows that
this moves most are listed under Extracted netlist below.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 1.9 GHz | ≥ 10 dB | 12.84 dB | 11.85 dB (ss_hot) | met |
| S21 drop, 1.4 to 2.1 GHz | ≤ 3 dB | 1.00 dB | 1.38 dB (ss_cold) | met |
| K, 0.1 to 6 GHz | > 1 | 2.86 | 2.42 (ff_cold) | met |
| B1, 0.1 to 6 GHz | > 0 | 0.229 | 0.207 (ss_hot) | met |
| Output P1dB at 1.9 GHz | ≥ 11 dBm | 17.66 dBm | 14.82 dBm (ss_hot) | met |
| Psat at 1.9 GHz | ≥ 14 dBm | 18.25 dBm | 15.86 dBm (ss_hot) | met |
| Least Psat at 1.4, 1.75, 1.9, 2.1 GHz | ≥ 14 dBm | 17.11 dBm | 14.71 dBm (ss_hot) | met |
| PAE at Psat, 1.9 GHz | ≥ 25 % | 33.6 % | 26.7 % (ss_hot) | met |
| Core current after calibration | 16.2 to 19.8 mA | 18.29 mA | 17.79 to 18.80 mA (80 mismatch samples) | met |
| Total quiescent current | ≤ 40 mA | 21.5 mA | | met |
| Core current at code 16, before trim | reported | 21.7 mA | 16.6 to 26.4 mA (80 samples) | stretch |
| Winding Q at 1.9 GHz | 9.5 to 10.5 | 9.62 to 10.06 | | met |
| 3 dB band 1.0 to 2.3 GHz | ≤ 3 dB drop | 6.84 dB | 7.04 dB (ff_cold) | stretch, missed |

The project adds its own rows for the budgets that these rest on: output network loss (1.98 dB at 1.9 GHz and
2.44 dB at worst in band, at the worst corner), common-mode ring-down after a supply kick (the deviation falls to
0.42 % of its first peak within 16 ns at worst), comparator decision time (45 ns at worst against 200 ns) and
current (79 µA), and the DAC range, step error and settling (144 ns at ss_cold against 150 ns). The searched code
is 10 at tt, 17 at ss_cold, 15 at ss_hot and 6 at ff_cold. What is not met yet, and every part not built yet, is
listed in `signoff/pending` with its figure and reason.

Each drive sweep starts from the calibrated idle state with 14 periods at −20 dBm available, whose gain is within
0.1 dB of S21 at every frequency and corner, followed by 2 dB steps from −6 to +10 dBm. P1dB and Psat are judged
against the gain of that lowest step. The table below gives the device stress over the top step (+10 dBm
available, the worst of both halves and of the four frequencies) and the drain currents at the DA and DB ports over
the last four periods of the top step at 1.9 GHz. The half figures are for the worse half, and the sum is taken
sample by sample. The port currents contain the drain capacitance and feedback currents of the core as well as
the channel current, so they size the drain straps.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| hv VDS peak | ≤ 3.6 V | 2.64 V | 2.40 V | 2.02 V | 3.12 V |
| hv VDG peak | ≤ 3.6 V | 1.85 V | 1.55 V | 1.19 V | 2.37 V |
| lv VGS peak | ≤ 1.65 V | 1.95 V | 2.11 V | 2.03 V | 1.87 V |
| lv VGD peak | ≤ 1.65 V | 1.89 V | 2.06 V | 1.97 V | 2.05 V |
| lv VDS peak | ≤ 1.65 V | 1.01 V | 0.79 V | 0.80 V | 1.22 V |
| drain current a half, peak | reported | 156 mA | 142 mA | 125 mA | 178 mA |
| drain current a half, mean | reported | 62 mA | 58 mA | 52 mA | 68 mA |
| drain current a half, rms | reported | 96 mA | 89 mA | 78 mA | 108 mA |
| drain current of both halves, peak | reported | 184 mA | 175 mA | 147 mA | 196 mA |
| drain current of both halves, mean | reported | 123 mA | 114 mA | 103 mA | 136 mA |
| drain current of both halves, rms | reported | 127 mA | 119 mA | 105 mA | 139 mA |

The lv gate is overstressed at the top of the sweep at every corner. Because the sweep is causal, its lower steps
show what a sweep that stopped there would give. Every stress figure holds at every corner at +6 dBm, and the lv
gate passes 1.65 V at +8 dBm (VGS 1.78 V at ss_cold and 1.75 GHz, VGD 1.78 V at ff_cold and 1.9 GHz). Psat is
reached at every corner and frequency only at +10 dBm, with 3.01 dB of compression at ff_cold and 2.1 GHz, and
at +8 dBm seven of the sixteen sweeps have not yet compressed by 3 dB. No maximum input power therefore meets
both, and the sweep stays at +10 dBm so that Psat is measured. Both lv rows are open in `signoff/pending`.

![S-parameters at tt](doc/sparam.png)

![Drive sweeps at tt](doc/power.png)

## Getting started

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification. Only a last line of
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3.11 with `venv`. The pinned packages are in `requirements.txt`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | runs the whole amplifier at tt (calibration, S-parameters, drive sweeps at 1.4, 1.75, 1.9 and 2.1 GHz) and prints its table |
| `make check` | runs the unit tests of the measurements and the gm/ID lookup |

The test command that CI runs is `make ci`. It runs the tests and then `signoff run` on every configuration in
`signoff/`. `.ci/run` installs the system packages, builds the Python environment and calls `make ci` with an
empty home folder and prints the open items of `signoff/pending` at the end. A whole CI run from a clean clone,
with the drawn core simulated through its merged netlist, took 61 CPU minutes and 10 minutes 25 seconds of wall
time on 8 cores, one of which another simulation was using for half of that time.

Other targets: `make gmid` builds the gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos in
`build/gmid` and redraws `doc/gmid.png`, and `make plots` redraws the datasheet plots from the runs of `make run`.
`make layout` draws the core into `build/gds/pa_core.gds`, and `make layout-plot` redraws `doc/layout.png` from
it. `make extract` draws the core, extracts it and writes the merged-finger netlist that the benches simulate (CI
runs it before sign-off). `make extract-check` compares that netlist with Magic's at tt, which takes about
9 minutes and is not part of CI.

## Design

| Block | File | Contents |
|---|---|---|
| pa_core | `circuits/pa_core.spice` | 64 slices a half of sg13_lv_nmos 16 µm / 0.13 µm under sg13_hv_nmos 64 µm / 0.45 µm, the bias replica (two lv slices as a diode), the sense replica (16 slices), two feedback networks, Cs1 and Cs2, the cascode gate bypass |
| pa_feedback | `circuits/pa_feedback.spice` | Rf 2.6 kΩ in rppd and Cf 0.6 pF in cap_cmim, drain to gate |
| bias_gen | `circuits/bias_gen.spice` | IREF mirror, PMOS unit-current DAC with segmented MSBs, PMOS switches and a half-step cell, IRF copy with a regulated cascode, rhigh feeds to the balun centre tap and the sense replica |
| comparator | `circuits/comparator.spice` | Rsense and Rref (ratio 22.5 of rppd units), folded-cascode input stage, second stage and output inverter |
| balun_in | `circuits/balun_in.spice` | lumped 1:2 balun, primary 5.98 nH, secondary 12.0 nH with kh = 0.5, k = 0.75, Q = 10 at 1.9 GHz |
| xfmr_out | `circuits/xfmr_out.spice` | lumped primary of two 0.993 nH halves with kh = 0.6, S1 0.75 nH with kp1 = 0.30, S2 5.0 nH with kp2 = 0.70, both aiding and in series, Q = 10 at 1.9 GHz, Cb |
| trap_2f | `circuits/trap_2f.spice` | lumped series trap at 3.8 GHz on each drain (2.5 nH and a 0.70 pF cap_cmim), which shorts the common mode at the second harmonic |
| abeam_drive | `circuits/abeam_drive.spice` | top level, which includes the lumped balun, transformer and traps, included by the benches |

The devices are sized from the gm/ID tables made by `sizing/gmid.py` and read by `sizing/lookup.py`. The core
runs its lv devices near gm/ID = 13 at 9 mA a half. The output network was chosen by a search over the whole
coupled network with the core's drain capacitance and the traps, for the least loss with a drain load of 33 to
40 Ω and two peaks on either side of the band centre. The loaded network peaks at 1.52 and 2.00 GHz at tt, and
moves to 1.42 and 1.81 GHz at the wcs capacitor corner and to 1.60 and 2.16 GHz at bcs. The review of the plan and the cases found during design are in
`doc/design_review.rst`, and each design failure is noted in `doc/failures/`.

| Bench | File | Figures |
|---|---|---|
| sparam | `benches/sparam.sp`, `benches/sparam_post.py` | S21 at 1.9 GHz, in-band and wide drops, K, B1, Touchstone file |
| power | `benches/power.sp`, `benches/power_post.py` | P1dB, Psat and PAE at each frequency, least Psat, lowest-step gain against S21, peak terminal voltages of the lv and hv devices, drain currents of each half at 1.9 GHz |
| calibration | `benches/calibration.sp` | core and total current after the search, current at code 16 before it |
| xfmr | `benches/xfmr.sp`, `benches/xfmr_post.py` | L, Q and k of every winding, half-to-half coupling, common-mode impedance at the second harmonic, loaded network peaks, dip and loss |
| cmkick | `benches/cmkick.sp` | common-mode ring-down after a VDDPA step |
| dac | `benches/dac.sp` | DAC range, step error, half step, IRF copy error, settling |
| comparator | `benches/comparator.sp` | trip error, decision time, current, Rsense drop |

A planted fault, `tests/faults/xfmr_s2_reversed.patch`, winds the output secondary S2 against the primary.
`signoff run` applies it to a copy of the project and expects row s21_1g9 to fail.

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

![Layout of pa_core](doc/layout.png)

The straps are sized by the peak current at 1.65 V (150 mA a half, 300 mA for the trunk of both halves) against
the current densities of the SG13G2 Process Specification (section 2.15). The script asserts every cut count and
width on the path from a finger to a port, and prints the resistances from the sheet resistances of section 2.13.

| Figure | Value | Source |
|---|---|---|
| DRC errors, kit deck (density and antenna rules not run) | 0 | `signoff run signoff/pa_core.toml` |
| LVS | match, 304 devices and 13 ports | same run |
| Area | 97,091 µm² (455 µm x 213 µm) | same run |
| Drain strap, DA and DB each, end to end | 51.8 mΩ | `make layout`, from the drawn geometry |
| Drain vias of a half, slices in parallel | 16.0 mΩ | `make layout` |
| Source trunk, end to end | 44.6 mΩ | `make layout` |
| Wiring capacitance on DA and on DB | 1.28 pF | extracted layout, `make extract` |
| Wiring capacitance on VSG | 0.72 pF | same extraction |
| Devices in Magic's netlist | 4,422 (4,408 transistors, one a finger, 1,520 of them in dummy slices) | same extraction |
| Devices in the merged netlist | 304 (290 transistors, one a slice) | same extraction |

The planted layout fault `tests/faults/sense_gate_on_core_gate.patch` puts the sense-replica gates on the core
gate track, and `signoff run signoff/pa_core.toml` expects LVS to fail.

### Extracted netlist

Magic writes one transistor for every gate finger. `layout/merge_fingers.py` turns that netlist back into the
schematic's slices and writes `build/extracted/pa_core_merged.spice`, which both configurations name as the
`extracted` netlist of pa_core, so every bench simulates the drawn core through it. The script drops every device
whose terminals are all on one net (the dummy slices). It then groups the fingers that share model, w, l and
nets, with drain and source taken as a pair, and writes exactly as many instances as the schematic has slices on
those nets, each with its `ng` and an equal share of the group's junction areas and perimeters. Every slice is its
own instance, so it keeps its own mismatch draw. Capacitors, resistors and the wiring capacitance pass through
as Magic wrote them. The script stops with a message on a line it cannot parse, on a finger count that is no
whole multiple of the schematic's fingers a slice, on a slice count that differs from the schematic's, and on a
merged width that differs from the fingers'.

`make extract-check` runs `signoff sim signoff/abeam_drive.toml sparam --corner tt` on three netlists of the same
layout: Magic's, the merged one, and the merged one split back into single fingers. The table below is from one
run of it.

| Figure at tt | Magic, one device a finger | Merged slices | Merged slices split into fingers |
|---|---|---|---|
| S21 at 1.9 GHz | 11.19 dB | 13.07 dB | 11.19 dB |
| S21 peak | 12.81 dB at 1.50 GHz | 13.26 dB at 1.80 GHz | 12.81 dB at 1.50 GHz |
| S21 drop, 1.4 to 2.1 GHz | 3.06 dB | 1.27 dB | 3.06 dB |
| K, least | 3.04 | 2.59 | 3.04 |
| Wall time | 333 s | 20 s | 160 s |

The split netlist gives Magic's S21 within 0.001 dB across the band, so the merge keeps the netlist, and the
1.9 dB between Magic's netlist and the merged one comes from the kit's models. They treat a slice as one instance
with `ng` fingers differently from `ng` one-finger instances. The lv model's fringe capacitance parameter, for
one, is divided by `ng`, so a slice drawn as four one-finger devices carries four times the fringe capacitance
of the same slice with `ng=4`. The schematic gives 13.00 dB at 1.9 GHz and a 1.30 dB drop at tt (`signoff sim
signoff/abeam_drive.toml sparam --corner tt --schematic`), close to the merged netlist, so the drawn wiring moves
the band far less than Magic's netlist shows. `make extract-check` fails on the 0.05 dB tolerance between Magic's
netlist and the merged one, and `signoff/pending` lists the choice between the two.

With the merged netlist, one `signoff run signoff/abeam_drive.toml` took 9 minutes 33 seconds of wall time and
65 CPU minutes on 8 cores. The rows that the drawn core moves most are below, from that run.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| S21 at 1.9 GHz | ≥ 10 dB | 13.07 dB | 11.95 dB (ss_hot) |
| S21 drop, 1.4 to 2.1 GHz | ≤ 3 dB | 1.27 dB | 1.73 dB (ss_cold) |
| K, 0.1 to 6 GHz | > 1 | 2.59 | 2.19 (ff_cold) |
| Psat at 1.9 GHz | ≥ 14 dBm | 18.62 dBm | 16.36 dBm (ss_hot) |
| PAE at Psat, 1.9 GHz | ≥ 25 % | 33.4 % | 27.6 % (ss_hot) |
| Sense replica gate settling | ≤ 150 ns | 104 ns | 153 ns (ss_cold), missed |

The sense replica gate settles in 59 ns at ss_cold on the schematic. The VSG track of the drawn core runs through
every row of both halves and adds 0.72 pF of wiring to the node that the rhigh feed from VG charges, so the row is
missed on the drawn core and is listed in `signoff/pending`.
