Design review
=============

The plan of abeam-drive was reviewed before design work by reading the
specification and the plan and working concrete cases through them by hand.
A second reading added two cases on the output transformer and on common-mode
stability. The cases below are those that held, with the cases found while
the first transistor-level circuit was built. A review of that circuit and of
the plan for the drawn core added cases 21 to 27, cases 28 to 33 were found
while the core was drawn and the corners were closed, cases 34 to 44 while
the logic, the whole-circuit run and the behavioural model were built, and
cases 45 to 54 while the expansion of the core was taken out, case 55
while the model was checked under a two-tone drive, cases 56 to 63 while
the saturated output was held across the band, cases 64 to 71 while
bias_gen and the comparator were drawn, cases 72 to 74 while the
logic took EN and MODE, cases 75 to 81 while the analog blocks took
EN, and case 82 while the datasheet's conditions were checked. Every
figure names its run. Cases 1 to 20 were run on the schematic with estimated
wire loads. From case 21 to case 63, "extracted" means pa_core simulated
through its merged-finger netlist with the other blocks as schematics, and
from case 64 on, all three analog blocks through their merged netlists. Only cases 40 to 44
and 55 give figures of the behavioural model, and they say so.

Cases and their cover
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Output network loss of 1.5 dB was not reachable with Q = 10 windings.
       A coarse search over the double-secondary network lost 2.4 to 3.6 dB,
       which cut Psat at 1.4 GHz below 14 dBm.
     - serious
     - Loss budgeted at 2.0 dB at 1.9 GHz and 2.8 dB over the band and cap
       corners, drain load lowered to 33 to 40 ohm. The network was chosen
       by a search over the whole coupled network with the drain capacitance
       and reaches 1.91 dB at 1.9 GHz and 2.40 dB at worst in band
       (xfmr bench, tt).
     - own rows xfmr_loss_1g9 and xfmr_loss_band at every corner; rows psat,
       main_tt, main, pae_sat
   * - 2
     - Two tanks in series, placed from the unloaded formula, put a
       transmission zero in band (aiding) or merged into one hump (opposing).
     - serious
     - Winding senses, kp1, kp2 and k12 chosen from the loaded network. The
       unloaded tanks sit at 1.63 and 2.05 GHz and the loaded network peaks
       at 1.52 and 2.00 GHz with a 0.52 dB dip (xfmr bench, tt).
     - xfmr bench prints both peaks and the dip at every corner; row
       s21_flat
   * - 3
     - The gain chain could not hold S21 and Psat together at ss_hot.
     - serious
     - The balun secondary resonates with the gates near 1.55 GHz, and Rf
       was raised to 2.6 kohm once K stayed above 2 without it. S21 at
       1.9 GHz is 12.84 dB at tt and 11.85 dB at ss_hot (sparam bench).
     - rows s21_1g9, psat, pae_sat
   * - 4
     - The PAE budget left out the gain at saturation.
     - serious
     - PAE budgeted from drain efficiency, output loss, auxiliary current and
       gain at 3 dB compression. PAE at 1.9 GHz is 33.0 % at tt and
       26.3 % at ss_hot (power bench).
     - row pae_sat
   * - 5
     - A truncating search leaves a one-sided DAC error of up to one step.
     - serious
     - Half-step cell switched by DH after the search. The DAC bench measures
       the half step as 0.50 LSB and the DNL below 0.001 LSB at tt.
     - own rows dac_dnl and dac_monotonic; rows iq_core, iq_core_mismatch
   * - 6
     - The bias replica diode runs at another drain voltage than the core,
       so the needed code moves beyond a 0.6 to 1.4 range.
     - serious
     - DAC range 0.55 to 1.55 of nominal (0.550 and 1.569 measured at tt).
       The searched code is 10 at tt, 17 at ss_cold, 15 at ss_hot and 6 at
       ff_cold (sparam bench).
     - own rows dac_range_low and dac_range_high; stretch row iq_untrimmed
   * - 7
     - One length error per instance makes a one-instance replica carry
       about 1.5 % sigma of current.
     - serious
     - Each core half is 64 repeated slices and the sense replica 16 slices
       of the same cells, never ``m=``. The lv part of the replica is
       33 um^2.
     - the netlist of pa_core; row iq_core_mismatch
   * - 8
     - A mirror or node comparator held the sense replica drain below the
       core drains.
     - moderate
     - The sense replica draws from VDD through Rsense, 150 mV at 2.25 mA
       (comparator bench, tt).
     - rows iq_core, iq_total
   * - 9
     - The synchroniser delay was paid on every bit.
     - moderate
     - Six cycles a bit in the plan. The search logic is not built yet.
     - rows cal_cycles, cal_cycles_mismatch, listed as pending
   * - 10
     - MANUAL, a late IREF or an unsynchronised reset could leave a wrong
       code with DONE high.
     - moderate
     - Reset synchroniser, MANUAL synchronised, CAL_ERR at code 0 or 31.
       Not built yet.
     - row logic_bench, listed as pending
   * - 11
     - The stock flow times the logic at 1.08 and 1.32 V.
     - moderate
     - Flow corners at 1.35 V and 1.65 V. Not built yet.
     - rows flow_setup, flow_hold, listed as pending
   * - 12
     - The CPU budget did not fit the CI aim.
     - moderate
     - Calibration run of 14 s and power run of about 4 minutes a corner on
       one thread.
     - CI wall time in the README
   * - 13
     - K and B1 cannot see the common mode.
     - note
     - A 50 mV step on VDDPA kicks both drains alike. At tt the common-mode
       deviation falls from 47 mV to 0.34 % of it within 16 ns (cmkick
       bench), and to 0.42 % at worst (ff_cold).
     - own row cm_decay at every corner
   * - 14
     - The primary's half-to-half coupling kh was unstated, yet the PAE
       budget assumed an ideal centre tap that shorts the second harmonic.
       With kh = 0.6 each drain saw 16 to 23 ohm of common mode from 2.8 to
       4.2 GHz, and PAE at 1.9 GHz was 24.4 % at ss_hot. The same network
       with kh = 0.95 gave 34.0 % instead of 28.4 % at tt (power bench).
     - serious
     - kh = 0.6 is modelled, as for a two-turn interleaved primary, and the
       xfmr bench measures it (0.612 at tt). A series trap at 3.8 GHz on
       each drain brings the common mode there to 2.9 ohm, and the output
       network was searched again with the traps. PAE at 1.9 GHz is 33.0 %
       at tt and 26.3 % at ss_hot (power bench). The PAE budget now takes
       its drain efficiency from the power bench with the traps, not from
       an ideal class-B 55 %.
     - xfmr bench figures k_h, zcm_2f_loaded_ohm and zcm_3g8_loaded_ohm;
       row pae_sat
   * - 15
     - The common-mode stability check had no bench, figure or limit.
     - serious
     - The cmkick bench prints cm_decay_ratio, the late over the early peak
       deviation. A missing or growing result fails the row.
     - own row cm_decay at every corner
   * - 16
     - The comparator tripped 2.8 % high at tt and its offset sigma was
       4.5 mV, because the input pair ran in triode.
     - serious
     - Cascode bias diode widened and the second stage balanced. Trip error
       is 0.08 % at tt and 0.16 % at ss_cold (comparator bench).
     - own rows cmp_delay and cmp_supply; rows iq_core, iq_core_mismatch
   * - 17
     - A second transient in one ngspice run did not start clean and showed
       10 dB of false gain at the next frequency.
     - serious, bench
     - The power bench resets the circuit before each frequency's transient
       and applies the searched code again. A transient after ``reset``
       reproduced a first one at every time point (tt, 1.9 GHz). The
       calibration bench holds the untrimmed and the searched code in one
       transient.
     - power and calibration benches; own row gain_ss_match
   * - 18
     - A reversed output secondary (S2 wound against the primary) costs
       3.9 dB of S21 at 1.9 GHz but raises the in-band drop only to
       2.87 dB at tt, because S1 carries a small share of the power
       (kp1 = 0.30). Row s21_flat therefore does not see it.
     - moderate
     - None in the circuit, because a network that spreads the power evenly
       over both secondaries lost 0.4 dB more. The planted fault is aimed at
       row s21_1g9, which it breaks at every corner (8.98 dB at tt).
     - planted fault tests/faults/xfmr_s2_reversed.patch
   * - 19
     - At ss_cold the DAC's NMOS output switches could not pass a segment's
       current with VG at 0.63 V, so the top codes compressed (1.06 LSB
       step error, full scale 1.48 of nominal). The IRF copy read 0.77 %
       high at ff_cold, which moves the calibrated current directly.
     - serious
     - PMOS output switches, and regulated gates on the IRF and feed
       cascodes. Step error below 0.001 LSB, full scale 1.564 at ss_cold,
       IRF copy within 0.07 % at every corner (dac bench).
     - own rows dac_range_low, dac_range_high, dac_dnl; rows iq_core,
       iq_core_mismatch
   * - 20
     - At the top of the drive sweep (10 dBm available, about 7 dB into
       compression) the hv drain peaks at 4.14 V at ff_cold, above the
       plan's 3.6 V budget (power bench).
     - moderate
     - Stress is now judged between device terminals (case 23). The hv
       device peaks at VDS 2.77 V and VDG 2.14 V at ff_cold at +12 dBm
       available (power bench, extracted core).
     - own rows hv_vds_stress and hv_vdg_stress at every corner
   * - 21
     - The power bench's sweeps at 1.75, 1.9 and 2.1 GHz began right after the
       previous frequency's +10 dBm step, and its lowest step (-6 dBm) was
       already expanded: at tt and 1.9 GHz it showed 15.6 dB of gain against
       12.85 dB from idle at -20 dBm, so P1dB and Psat were judged against an
       expanded gain.
     - serious
     - Each frequency starts from the calibrated idle state in its own
       transient, and its lowest step is -20 dBm. The gain of that step is
       within 0.12 dB of S21 at every frequency and corner (power bench,
       extracted, worst ff_cold).
     - own row gain_ss_match at every corner; rows op1db, psat, pae_sat, main
   * - 22
     - The gate and cascode bias recovered slowly after a drive step. From +8
       to -20 dBm at tt the balun centre tap was still 24 mV off 25 ns after
       the step and the cascode gate 4.8 mV, because the gates return their
       drive charge through a 2.86 kohm feed into 11.7 pF.
     - serious
     - Centre-tap feed 125 ohm of rhigh, Cf 0.6 pF, VG decoupling 2.7 pF,
       cascode feed 52 ohm of rppd. Within 0.25 mV (tap) and 0.06 mV
       (cascode gate) from 25 ns after the step at every corner (recovery
       bench, extracted, worst ss_cold). The code-step settling bench now
       loads the tap with the real balun, gates and feedback (31 ns at worst
       against 150 ns).
     - own rows bias_recovery_tap and bias_recovery_cascode at every corner;
       row vg_settle on the settle bench
   * - 23
     - Stress was judged at the hv drain node. Judged between the terminals,
       the lv gate passes the 1.65 V that the thin oxide allows at every
       corner: the expanding class-AB core compresses 3 dB at +6 dBm at
       ss_cold and 1.4 GHz but only near +10 dBm at ff_cold and 2.1 GHz, and
       the gate swing grows about 0.25 V for every 2 dB past compression.
     - serious
     - Three attempts (a lower maximum input power, twice the lv width,
       heavier feedback) are recorded in the failure notes. None meets both
       the stress and the Psat rows. The stated maximum input power is
       +12 dBm, the top of the sweep. The lv gate reaches 2.57 V (VGS) and
       2.52 V (VGD) at ss_cold (power bench, extracted). The hv device and
       the lv drain hold.
     - own rows lv_vgs_stress and lv_vgd_stress, out of reach and listed in
       signoff/pending; rows hv_vds_stress, hv_vdg_stress, lv_vds_stress met
   * - 24
     - The DAC step error was judged without mismatch, where it is zero by
       construction.
     - moderate
     - Step error and monotonicity over 20 fixed-seed samples at tt. The
       largest step error is 0.040 LSB, and every sample is monotonic (dac
       bench, schematic).
     - own rows dac_dnl_mismatch and dac_monotonic_mismatch
   * - 25
     - The straps were sized for 115 mA at 1.35 V. At +12 dBm on the extracted
       core each half carries 188 mA peak, 88 mA mean and 126 mA rms at
       ff_cold, and the source trunk 177 mA rms.
     - serious
     - The power bench prints each half's peak, mean and rms drain current
       and their sum. The layout script sizes every cut and width from the
       finger to the port by the rms current against the current densities of
       the SG13G2 Process Specification (section 2.15) and stops if one is
       short.
     - power bench; make layout
   * - 26
     - Cs1's bottom plate on the middle node would add about 85 fF across the
       S2 tank, and the 50 to 100 pH of leads from the core to S1 are not
       seen by a capacitance-only extraction.
     - serious
     - Cs1's top plate is on the middle node and its bottom plate on s1 in
       the schematic and in the layout (LVS checks the plate order). A 75 pH
       lead with Q = 30 sits in the top level (core_leads) and was taken out
       of S1, whose coupling keeps the winding's mutual inductance. The tanks
       were re-centred on the extracted core (case 29).
     - row lvs of signoff/pa_core.toml; xfmr and sparam benches, extracted
   * - 27
     - A capacitance-only extraction does not see strap resistance, and
       0.1 ohm a half costs about 0.1 dB of Psat.
     - moderate
     - The layout script prints each strap's resistance from its drawn
       geometry and the sheet resistances of the same document (section
       2.13) and stops above 0.1 ohm: 51.8 mohm for each drain strap end to
       end, 16.0 mohm for a half's drain cuts and 44.6 mohm for the source
       trunk, about 0.05 dB of Psat.
     - make layout
   * - 28
     - Magic writes one transistor for every gate finger, 4,422 devices in
       pa_core, and one sparam run took 333 s against 5 s on the schematic.
       The kit's lv model divides its fringe capacitance by ng, so the
       one-finger devices also carry 0.4 pF more on each gate than the drawn
       four-finger devices: S21 at 1.9 GHz reads 11.07 dB on Magic's netlist
       and 12.95 dB on the merged one at tt, and the in-band drop 3.64 dB
       against 1.77 dB.
     - serious
     - The project's own extracted netlist merges each slice's fingers into
       one instance with its ng and summed junction areas (290 transistors),
       keeps every capacitor, and drops the all-VSS dummies. Split back into
       single fingers it gives Magic's figures within 0.001 dB. The rows are
       judged on the merged netlist, which simulates the drawn devices as the
       kit models a multi-finger device. On Magic's netlist row s21_flat
       would be missed at tt.
     - make extract-check, recorded in the README
   * - 29
     - The drawn core adds 1.28 pF of wiring to each drain. With the tanks
       re-centred the output network lost 2.16 dB at 1.9 GHz at ff_cold,
       where the bcs capacitors put 1.9 GHz in the dip, against the 2.0 dB
       budget.
     - moderate
     - kp2 = 0.75 (S2 under the primary on the two top metals), Cs1 four
       plates of 45.3 um and Cs2 27.4 um. The loss at 1.9 GHz is 1.93 dB at
       ff_cold, and the in-band S21 drop at most 1.95 dB (xfmr and sparam
       benches, extracted).
     - own rows xfmr_loss_1g9 and xfmr_loss_band; rows s21_1g9, s21_flat
   * - 30
     - The drawn VSG track runs through every row of both halves and adds
       0.72 pF to the sense replica gate, which then settled in 153 ns at
       ss_cold against 150 ns.
     - moderate
     - The VSG feed is 8 kohm of rhigh instead of 17.7 kohm. It settles in
       72 ns at ss_cold (settle bench, extracted).
     - own row vsg_settle at every corner
   * - 31
     - The core's transconductance is below the plan's gain budget: 114 mS a
       half at 9 mA at tt against 135 mS, and 104 mS at ss_hot against
       115 mS (core bench, extracted).
     - moderate
     - None. The balun's resonance with the gates recovers the gain, S21 at
       1.9 GHz is at least 11.8 dB at every corner, and twice the lv width
       cost the input match its band (case 23). The drain capacitance, which
       the layout sets, is held to its budget.
     - row core_cdrain of signoff/pa_core.toml (2.49 pF at worst against
       3.5 pF); stretch rows core_gm_tt and core_gm
   * - 32
     - The corners of the specification never cross process, supply,
       temperature and passives: fast and hot at 1.35 V, slow and cold at
       1.65 V, and the passives against the transistors both ways.
     - moderate
     - Every block's bench was run at the four crossings (make crossings,
       recorded in doc/crossings.md). Every row held: S21 at 1.9 GHz at
       least 11.58 dB (ff, 1.35 V, 105 C), least band Psat 15.13 dBm and
       PAE 27.7 % (ss, 105 C, bcs passives), output network loss at most
       1.93 dB, calibrated core current 18.00 to 18.41 mA, bias recovery at
       most 0.61 mV. The lv gate rows stay out of reach as in case 23.
     - make crossings, outside CI
   * - 33
     - Ideal supplies hide the bond wires. The IP has no VDDPA decoupling of
       its own, and its VSS returns the input balun, the output secondary
       and the core together.
     - moderate
     - With VDDPA through 1 nH and 0.1 ohm, VDD through 1 nH and VSS through
       0.25 nH, and the RF ports on the IP's VSS pads, every row held at tt
       and ss_hot (S21 at least 11.82 dB, K at least 2.41, Psat at least
       16.43 dBm, PAE at least 26.9 %), and the common-mode kick at ff_cold
       decayed to 0.03 % of its first peak. The centre tap carries only the
       even harmonics, which the traps return, so no VDDPA decoupling was
       added. With the RF source and load returned to the board through the
       same 0.25 nH, K fell to 0.43 at 4.65 GHz at tt (sparam bench), so the
       RF ports need ground pads of their own in the package.
     - make crossings, corners tt_chip, ss_hot_chip and ff_cold_chip
   * - 34
     - The calibration bench with cal_sar through d_cosim took 128 s of CPU
       a sample on the extracted core, which would make the 84 runs of CI
       about 180 CPU minutes. Each clock edge through an input cell cost
       about 45 time points, at the RF benches' reltol of 1e-4.
     - serious
     - CLK reaches its bridge without a cell, and the idle transient runs at
       reltol 1e-3 with a 10 ns step limit: about 43 s a run, with the same
       currents within 0.01 mA at tt and the same code at every corner
       (doc/failures/calibration_run_time.md).
     - CI time recorded in the README
   * - 35
     - With the logic acting, the current at code 16 with DH cannot be taken
       before the search, because the search starts at reset release and
       the logic holds code 0 during reset.
     - moderate
     - The calibration bench takes it after DONE, in test mode (MANUAL high
       with CODE_IN = 16, which cal_sar passes with DH high). It is a DC
       state, so the order does not move it: 21.69 mA at tt, as the old
       bench gave before its search.
     - stretch row iq_untrimmed, calibration bench
   * - 36
     - The RF benches search over operating points in place of cal_sar,
       so they could settle on another code than the logic.
     - moderate
     - Compared at the four corners by hand: cal_sar through d_cosim finds
       10 (tt), 17 (ss_cold), 15 (ss_hot) and 6 (ff_cold), as the search
       over operating points does. The bench texts say so.
     - calibration bench (cal_code printed), whole bench (whole_code)
   * - 37
     - No run showed the whole circuit doing its job with the logic acting:
       the RF benches start from a searched code, and the calibration bench
       keeps the RF path idle.
     - moderate
     - The whole bench powers up, lets cal_sar search through d_cosim and
       then drives the amplifier at 1.9 GHz in the same transient. An
       unloaded pulse source sets a breakpoint every 1/64 period from the
       start of the drive, so the search keeps its 10 ns steps. At tt the
       gain at -20 dBm is 12.98 dB against an S21 of 12.95 dB, and +12 dBm
       gives 19.19 dBm.
     - own rows whole_gain, whole_pout and whole_done at every corner
   * - 38
     - The flow's pins on the die's sides put a Metal3 CLK pin against the
       power ring's via stack, a VDD to CLK spacing error that took the
       router 19 iterations to clear.
     - note
     - Pins on the top and bottom edges only.
     - row flow_violations (router DRC, antenna and the kit's KLayout DRC
       without density rules)
   * - 39
     - The platform's extraction has one RC corner, so the slow and fast
       timing both use the nominal parasitics.
     - note
     - The 5 % derate on cells and nets is the only allowance for wiring.
       Hold slack is 0.097 ns at the fast corner, and setup slack is
       24.8 ns at the slow one, bound by the 75 ns budget given to the
       asynchronous inputs.
     - rows flow_setup and flow_hold
   * - 40
     - A model fitted to the transistors of the same corner cannot see a
       circuit slip: the slip moves both P1dB values together, and row
       model_p1db holds.
     - moderate
     - Own row model_op1db holds the model's own output P1dB to 11 dBm.
       With S2's series resistance ten times too high, the model's P1dB
       falls to 10.41 dBm at ss_hot while model_p1db reads 0.03 dB. A trap
       tuned to the fundamental was tried first, but at tt its sweep never
       compressed 1 dB, so the bench gave no figure to judge.
     - planted fault tests/faults/xfmr_s2_resistance.patch, caught by row
       model_op1db
   * - 41
     - The transistors turn their phase by up to 9.3 degrees up to Psat
       (ss_hot), over the 5 degrees that a model without AM-PM may ignore.
     - moderate
     - AM-PM in four steps an octave apart in input amplitude, fitted by
       linear least squares: 0.86 degrees of error at worst
       (doc/failures/model_ampm.md).
     - own rows model_ampm_steps and model_gain_steps at every corner
   * - 42
     - Two coupled tanks with a Q each fit the band's magnitude with a
       family of solutions, so the fitted tanks were not the real ones.
     - note
     - One shared Q. A known pair of tanks is returned within 1 %
       (doc/failures/model_band_fit.md).
     - own row model_band_fit (0.20 dB rms at worst); tests of the fit
   * - 43
     - The model is quasi-static, but the centre tap settles with a 4.6 to
       4.9 ns time constant after a drive step, so it lags a 10 MHz
       envelope.
     - note
     - Stated in the model and the datasheet: at a 10 MHz envelope between
       idle and +12 dBm the centre tap differs from its settled response
       by 17 to 25 mV. The compression is fitted only from settled steps,
       each held for more than four time constants but the lowest, which
       leaves the bias at idle (doc/failures/bias_envelope_memory.md).
     - model bench, bias_tau_ns printed at every corner
   * - 44
     - At 3 dB below the model's P1dB, a 10 MHz multicarrier signal with a
       7.4 dB crest factor gives -22.8 dBc of ACLR, against the -33 dBc of
       the stretch row. The peaks reach 4.4 dB above P1dB, and the class-AB
       expansion makes intermodulation at every drive.
     - moderate
     - No fix at first. -33 dBc was reached only about 17 dB below P1dB.
       The envelope detector of case 45 moved ACLR to -23.6 dBc and the
       -33 dBc point to 11.6 dBm of output, 6.6 dB below P1dB (CI run of
       94a193d, model), so the row stays a printed stretch miss
       (doc/failures/aclr_backoff.md).
     - stretch row aclr, ACLR bench at tt
   * - 45
     - At 18 mA the lv devices sit at 8.4 uA/um, where a3/gm is about
       9 1/V2, so the class-AB core expanded by 2.4 to 3.0 dB before it
       compressed, and Psat lay 5.4 dB below the peak gain at tt.
     - serious
     - An envelope detector on the gates pulls VG down under drive, capped
       by a device gated from VG (circuits/pa_core.spice). Moving the
       current density to where a3 changes sign (54 uA/um) would cost
       about 6 dB of gain. The expansion left is about 2.1 dB at tt and
       ff_cold (case 46, doc/failures/gain_expansion.md).
     - own row gain_expansion at every corner (open, three attempts);
       power bench, gain_expansion_TAG_db at each frequency
   * - 46
     - Psat at ss_hot and 1.4 GHz included the expansion: without it the
       core reaches only about 14 dBm at 3 dB of compression there, so a
       detector strong enough for tt and ff_cold (10 um, 0.62 dB at worst)
       took that case to 13.74 dBm.
     - serious
     - Detector sized for 1.35 V, 2 um a side: 4 um held 14.1 dBm at
       ss_hot and 1.4 GHz but took the crossing corner ss_hot with the bcs
       passives to 13.57 dBm at 1.75 GHz (make crossings); 2 um keeps
       14.3 dBm there. The expansion row is left open.
     - rows main and main_tt at every corner, power bench
   * - 47
     - The plan's stress limits (1.65 V on the lv device, 3.6 V on the hv
       device) were above the kit's safe operating area (1.6 V, and 3.0 V
       on VGS, VGD and VDS of the hv device).
     - moderate
     - The rows take the kit's limits, with a new row on hv VGS. The hv rows
       and lv VDS are met; lv VGS and VGD stay open after three attempts on
       the linear core (doc/failures/lv_gate_stress.md).
     - own rows hv_vds_stress, hv_vdg_stress, hv_vgs_stress,
       lv_vgs_stress, lv_vgd_stress, lv_vds_stress at every corner
   * - 48
     - The maximum input power is set by the last case to compress 3 dB,
       and the 3-dB drive spreads over about 7 dB of corners and band, so
       the early cases are overdriven by about 8 dB there.
     - serious
     - The sweep ends at +12 dBm, the least drive on its grid that
       compresses every case 3 dB, and the spread is printed. Flattening it
       needs Psat and gain that change less across the band.
     - own row compressed_at_max_input; printed rows drive_3db_spread and
       overdrive, power bench at every corner
   * - 49
     - The input is matched at 1.9 and 2.1 GHz but not at the low band
       edge (S11 -3.5 dB at 1.4 GHz at tt), where the balun's secondary is
       off resonance with the gates.
     - moderate
     - No change. 0.1 pF across the balun's secondary improves S11 by
       1 dB but takes the in-band drop at ss_hot to 3.08 dB against 3 dB
       (sparam probes of the extracted core, README, Input match).
     - stretch row s11_band at every corner, sparam bench
   * - 50
     - The detector's pull grows as the square of the gate amplitude, so at
       -20 dBm it holds the centre tap 1.2 to 1.5 mV below idle, and the
       recovery row, judged against idle, missed.
     - moderate
     - The recovery bench settles at -20 dBm before the step and judges the
       memory against that level; the row against idle stays open after
       three attempts (doc/failures/bias_recovery_static_shift.md).
     - own rows bias_memory_tap and bias_memory_cascode at every corner;
       bias_recovery_tap (open); printed row bias_low_shift_tap
   * - 51
     - DAC units widened by the ratio of widths carried less than that ratio
       (8 um gave 1.317 in place of 4/3), which moved the DAC's range.
     - note
     - Units sized from a fit of the narrow-width effect and placed mid-way
       between the two range rows (doc/failures/dac_unit_scaling.md).
     - own rows dac_range_low and dac_range_high at every corner
   * - 52
     - The detector's cap device, probed as one 300 um finger, carried 2.4
       times the current of the same width in 10 um fingers, so the netlist
       gave 1.17 dB of expansion where the probe gave 0.38 dB.
     - moderate
     - Cap device sized in 10 um fingers as drawn
       (doc/failures/detector_finger_width.md).
     - power bench at every corner
   * - 53
     - Near the top drive ngspice took femtosecond steps, which printed as
       one time at nine digits and stopped the whole bench's post script.
     - note
     - Twelve digits in the whole, power and model benches; the post
       scripts still refuse a time column that does not rise
       (doc/failures/time_print_precision.md).
     - whole bench, rows whole_gain, whole_pout, whole_done
   * - 54
     - A handset designer reads the linear output power first, which the
       ACLR row at 3 dB below P1dB does not give.
     - note
     - The ACLR bench searches the model's output at which ACLR reaches
       -33 dBc, in at most eight runs, and prints it.
     - printed row pout_aclr33 at tt, ACLR bench
   * - 55
     - The model is fitted to settled drive steps, but the envelope
       detector moves VG with a 10 MHz envelope. Under two tones 10 MHz
       apart the model's third-order products missed the transistors' by
       2.07 dB 15 dB below P1dB and by 1.89 dB 9 dB below it (extracted,
       tt, model). The cause was the onset of the expansion, which the
       staircase did not sample below -4 dBm, not the detector's lag.
     - moderate
     - Sharpness term on the expansion and a staircase step at -10 dBm:
       0.42 dB at worst over three levels and both sides (two-tone check of the ACLR bench,
       tt, extracted and model). The model stays quasi-static, because the
       lag moves the products by a few tenths of a dB
       (doc/failures/model_expansion_onset.md). The sharper onset moved the
       model's output at -33 dBc of ACLR from 11.61 to 5.10 dBm (ACLR
       bench, tt, model).
     - own row model_im3 at tt, two-tone check of the ACLR bench; tests/test_twotone.py;
       model rows at every corner
   * - 56
     - Psat rose across the band by 1.6 to 2.2 dB at every corner (CI
       run of 462acb5: 16.82 dBm at 1.4 GHz against 18.95 dBm at 2.1 GHz
       at tt, 14.72 against 16.32 dBm at ss_hot). Drain DA carried 0.24 V
       of common-mode second harmonic at 1.4 GHz against 0.02 V at
       1.9 GHz (tt, +12 dBm, extracted): trap_2f is resonant at 3.8 GHz
       only, and the primary's halves at kh = 0.6 left 0.40 nH a drain,
       up to 28 ohm of common mode from 2.8 to 4.2 GHz.
     - serious
     - Primary turns stacked on the two top metals (kh = 0.9, the same
       transformer for the differential mode), 0.084 nH a drain in common
       mode; centre tap decoupled on the chip by 40 pF behind 1 ohm
       (doc/failures/psat_band_tilt.md). Spread of Psat over the band
       0.64 to 0.90 dB over the corners, 0.59 to 0.84 dB at the crossings, against 1.6 to 2.2 dB before (CI, extracted).
     - own row psat_band_flatness at every corner, power bench; own row
       zcm_2f, xfmr bench; crossing record
   * - 57
     - A waveform alone does not show that the second harmonic sets the
       tilt.
     - note
     - An ideal common-mode short at the drains (two 100 nH windings
       coupled by 0.99999 to a node on 1 nF) added to the extracted core
       at the plan's review raised Psat at 1.4 GHz from 16.82 to
       18.45 dBm at tt and from 14.72 to 15.94 dBm at ss_hot, moved
       1.9 GHz by 0.1 to 0.2 dB and left S21 within 0.03 dB. The built
       termination reaches 18.24 dBm at 1.4 GHz at tt (18.24 dBm in CI).
     - probe at the plan's review; power bench
   * - 58
     - A stronger detector, which the freed headroom was to pay for,
       spreads Psat over the band at ss_hot: 1.06 dB with 4 um a side,
       1.22 dB with 6 um (probes on the terminated core with kh = 0.85,
       extracted). The output at +12 dBm is the same with every
       detector; the 1.4 GHz drain load (22.5 + j17.6 ohm against
       27.1 + j11.3 ohm at 2.1 GHz) clips first, so a falling bias puts
       its 3 dB point earlier.
     - moderate
     - Detector kept at 2 um a side. gain_expansion stays open after
       three attempts on this core: a wider detector, a supply-gated pull
       cap, a capacitor across the drains
       (doc/failures/gain_expansion/attempt_4 to 6).
     - rows gain_expansion (pending) and psat_band_flatness, power bench
   * - 59
     - The termination rests on whatever feeds the centre tap: with the
       1 nH bond wire the tap rose to about 45 ohm at 4.2 GHz, Psat at
       2.1 GHz fell to 15.62 dBm at ss_hot (crossing record of 462acb5).
     - serious
     - 40 pF on the chip at the tap, damped by 1 ohm so that the 0.8 GHz
       resonance with the bond wire has a Q of about 4.5. Common mode at
       one drain at most 3.28 ohm with the tap on the supply and 4.11 ohm through the bond wire over the four corners (xfmr bench, CI).
     - own row zcm_2f, both feeds, every corner; bond-wire corners of
       the crossing record (psat_band_flatness held at all three)
   * - 60
     - The means listed first could not hold the termination low over
       2.8 to 4.2 GHz: staggered traps leave about 16 ohm near 3.5 GHz,
       a centre-tap capacitor alone leaves 29 to 50 ohm at 3.8 to
       4.2 GHz.
     - serious
     - A differential choke was weighed and not built: with Q = 10 for
       the whole winding its series resistance per half is
       omega L (1 + k) / 10, 5 to 10 ohm for a choke light enough to
       leave the fundamental alone. The tighter primary adds no element
       to the differential path.
     - xfmr bench with the core's own drain capacitance at its bias
   * - 61
     - The least Psat was first shown only at 1.4 GHz, not at ss_hot with
       the bcs passives and 1.75 GHz, which set the detector last time
       (14.32 dBm).
     - serious
     - That crossing now gives 15.62 dBm as its least Psat over the band
       with the 2 um detector, and 14.95 dBm with 6 um in a probe
       (crossing record, attempt 4).
     - crossing record (make crossings), rows main and psat_band_flatness
   * - 62
     - A stronger detector would overrun the DAC: its idle current comes
       from the DAC units, and 10 um a side took the search at ss_hot to
       code 31 (probe on the terminated core).
     - moderate
     - The detector stays at 2 um, so the DAC units stay at 1.12 times
       IREF/22 and the searched codes where they were (10, 17, 14 and 6);
       the 80 calibration samples were run again in CI on the new core.
     - rows iq_core_mismatch, dac_range_low, dac_range_high
   * - 63
     - A two-tone check at a spacing of the project's own choice could
       pass a static model by construction.
     - moderate
     - Tones 10 MHz apart, as in case 55.
     - own row model_im3 at tt, two-tone check of the ACLR bench
   * - 64
     - A gradient across the DAC would weight its segments unequally. With
       each group in a block of its own, a 16-unit segment whose units run
       g apart from the rest is 16 g LSB off, so 1.6 % between the centres
       of two blocks takes the whole 0.25 LSB of DNL.
     - serious
     - One array of the 97 units with the reference and BIASN units in
       it, in a point-symmetric letter table, so every group's centroid is
       the array centre (the half unit half a row off), with a dummy ring.
     - bias_gen.toml row dac_dnl_mismatch (20 samples at tt, extracted):
       0.0049 to 0.044 LSB, monotonic in every sample; abeam_drive rows dac_dnl and dac_monotonic at every corner
   * - 65
     - The IRF copy and the DAC feed set the comparator's reference and the
       DAC's full scale. Drawn apart from the input diodes they copy, a
       gradient would move both at once and shift the calibrated current.
     - moderate
     - The input units and their copies are interdigitated in two rows that
       are point images of each other, with dummies at both ends.
     - abeam_drive rows iq_core_mismatch (80 samples) and iq_core at every
       corner, extracted
   * - 66
     - Rref over Rsense must hold 22.5 to well under 1 %, since the
       comparator and the ratio share 2 % at 3 sigma. Two separate
       resistor blocks would take any gradient of the rppd sheet straight
       into the ratio.
     - serious
     - Both from one row of 21 units of one rppd resistor, Rref and Rsense
       alternating, the two Rref strings alternating, a dummy at each end;
       the heads that carry 2.25 mA get 3 um tracks in three metals.
     - comparator.toml row cmp_trip_error_mismatch (50 samples at tt,
       extracted): −1.22 to +1.15 % against ±2 %, and 0.05 to 0.16 % at the four corners
   * - 67
     - The comparator's input pair sets its offset, about half the 2 %
       budget, and the folding sources and mirror loads add to it.
     - moderate
     - The pair is a cross-coupled quad, the folding sources run A B B A A
       B between dummies, the mirror loads sit side by side between
       dummies.
     - same row as case 66
   * - 68
     - A DAC unit whose drain misses its group track leaves the DAC one
       unit short, a step error that no corner of a schematic run shows.
     - moderate
     - Planted fault bias_gen_unit_drain_open (unit xmt2_7 without its
       drain via).
     - bias_gen.toml, caught by lvs
   * - 69
     - A metal strap left across one Rref unit takes the ratio from 22.5
       to 20 and the calibrated current 11 % low.
     - serious
     - Planted fault comparator_rref_unit_shorted.
     - comparator.toml, caught by lvs
   * - 70
     - The calibration and the RF rows were judged with bias_gen and the
       comparator as schematics, which carry no wiring capacitance and no
       layout-dependent matching.
     - moderate
     - Every bench of the amplifier now simulates all three blocks
       extracted. In the CI run of bf075a3, against that of cb7134b
       with both blocks as schematics, every RF figure of the README's
       results table moved by 0.02 dB or less and PAE at ss_hot by 0.1
       point. The calibrated core current over 80 samples spread from
       17.74 to 18.84 mA against 17.72 to 18.96 mA, and the centre
       tap's recovery at ss_hot fell from 1.11 to 1.07 mV.
     - every row of abeam_drive.toml at every corner, CI
   * - 71
     - Two PCell processes at once race for the kit's preprocessed module
       files in the temporary folder, and one of them stops. A CI run lost
       pa_core's planted-fault build to it.
     - moderate
     - Each PCell process gets its own temporary folder (failure note
       'Layout build lost a kit PCell when two blocks were drawn at once').
     - 64 PCell calls eight at a time, all drawn; the three blocks'
       fault builds side by side in CI
   * - 72
     - A search that runs while the bias is off compares a sense drop of
       zero and walks the code to 31, so the first burst after a wake
       would start at the DAC's top.
     - serious
     - cal_sar freezes on a two-stage synchronised copy of EN; a search
       that EN cuts goes back to START and runs whole from the MSB once
       EN is high again, and DONE stays low until then.
     - logic bench, EN cut after 2 to 26 cycles of a search and in hold
       (Icarus, RTL); no planted fault guards it yet
   * - 73
     - A clock that stops in the cycle in which EN falls would leave the
       freeze unlatched, and the logic would run on its old state at the
       next edge after the wake.
     - moderate
     - EN clears its synchroniser asynchronously, so the freeze holds
       without a clock edge; the release takes two edges.
     - logic bench, clock stopped as EN falls (Icarus, RTL)
   * - 74
     - A MODE change inside a burst that started a search would move the
       bias under RF, against a sense drop that the RF itself offsets.
     - serious
     - cal_sar keeps a code for each mode; only the first entry into a
       mode after reset searches, and each later entry loads the held
       code with DONE high.
     - logic bench, first and later entries into each mode and EN low
       across a MODE change (Icarus, RTL); planted fault
       cal_sar_mode_change_searches
   * - 75
     - A bias node left floating with EN low lets a mirror or the DAC
       conduct in sleep, and the supply current stays far above the
       10 µA that a handset allows between slots.
     - serious
     - Every bias node of bias_gen and the comparator has a clamp on EN
       or its inverse, which turns its mirror off. VG, BIASN and the
       cascode gate supply go to VSS.
     - row iq_off at every corner, extracted blocks, CI; once at
       ff_hot_low; planted fault bias_enable_tied_high
   * - 76
     - With EN low the input diodes would still take IREF from the
       reference, and a clamp on their gate would short the reference.
     - moderate
     - A transmission gate between the IREF pin and the diodes, outside
       the diode loop, opens with EN low, so the pin draws nothing from a
       source that stops at VDD and no mirror ratio moves.
     - shutdown bench, iref_off_ua printed at every corner, CI
   * - 77
     - With EN low the comparator's second stage floats, so an
       operating point can leave CMP at mid-rail with its output
       inverter conducting.
     - moderate
     - y is pulled to VSS with EN low, so CMP rests high, and cal_sar is
       frozen on EN.
     - shutdown bench, the drive transient with EN low starts from its
       own operating point at every corner, and its supply current is
       printed (iq_off_drive_ua), CI
   * - 78
     - An RF input still present in sleep gives the lv gate about 2 V
       against its floating drain.
     - serious
     - The cascode gate feed runs from a switched supply in bias_gen,
       which goes to VSS with EN low.
     - rows hv and lv stress asleep at +12 dBm available, every corner,
       CI; lv_vgs_stress_off and lv_vgd_stress_off unmet and listed in
       signoff/pending
   * - 79
     - The switch in the cascode gate feed adds to the 52 Ω that keeps
       the cascode gate within 1 mV 25 ns after a drive step.
     - moderate
     - The switch is 400 µm of lv PMOS, about 4 Ω, and drawn with
       wide plates to the VCAS pin.
     - row bias_recovery_cascode, every corner, extracted blocks, CI:
       0.26 mV at worst (ss_hot)
   * - 80
     - The wake must finish within a slot's edge, but VG, its decoupling
       and the tap's 8 pF are charged by the DAC alone.
     - moderate
     - None needed. The DAC's current charges them in about 150 ns.
     - row wake at every corner, CI
   * - 81
     - In the low-power mode the DAC could leave its range if its
       reference does not follow MODE.
     - serious
     - Not built. A tried bias that halves both references kept the
       codes at 3 to 15 but missed S21 and the current row (failure
       note 'Low-power mode tried and not landed').
     - signoff/pending, low_power_mode
   * - 82
     - An IREF source that rises above VDD sinks 100 µA through xsrp
       asleep, and a code held across a supply change can leave
       18 mA ± 10 %.
     - moderate
     - None in the circuit. The datasheet states both conditions.
     - no bench
