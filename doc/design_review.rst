Design review
=============

The plan of abeam-drive was reviewed before design work by reading the
specification and the plan and working concrete cases through them by hand.
A second reading added two cases on the output transformer and on common-mode
stability. The cases below are those that held, with the cases found while
the first transistor-level circuit was built. Every figure names its run. All
runs are on the schematic with estimated wire loads, none on an extracted
layout, and none on the behavioural model, which does not exist yet.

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
     - The power bench runs all four drive sweeps in one transient, and the
       calibration bench holds the untrimmed and the searched code in one
       transient.
     - power and calibration benches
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
     - Open. The drive range and the hv device's rating are set with the
       corner work.
     - listed as pending
