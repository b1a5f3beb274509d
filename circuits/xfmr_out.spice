* abeam-drive output transformer, lumped model

.subckt xfmr_out DA DB VDDPA S1 SM RFOUT VSS

* primary halves, DA to the centre tap and the centre tap to DB
* The primary's two turns lie one over the other, 20 um wide on TopMetal2 and TopMetal1, about
* 5 um apart centre to centre. Coaxial loops of that section and about 100 um radius couple by about
* 0.9 (geometric mean distances of 5 um within a turn and 7 um between them), where two turns side by
* side reach 0.6. Each half is 0.8368 nH, which keeps the whole primary at
* 2 x 0.8368 nH x 1.9 = 3.18 nH, and each drain sees only 0.8368 nH x 0.1 = 0.084 nH in common mode,
* low enough to short the second harmonic from 2.8 to 4.2 GHz against the drain's capacitance.
* R sets Q = 10 at 1.9 GHz for the whole primary.
lpa DA npa 0.8368n
rpa npa VDDPA 1.897
lpb VDDPA npb 0.8368n
rpb npb DB 1.897

* secondary S1, S1 to SM, tuned by Cs1
* S1 is 0.75 nH with its leads to the core, whose 75 pH sit in core_leads.
ls1 S1 ns1 0.675n
rs1 ns1 SM 0.806

* secondary S2, SM to VSS, tuned by Cs2
ls2 SM ns2 5.0n
rs2 ns2 VSS 5.97

* couplings, every winding dotted at its first node
* kp1 = 0.317 and kp2 = 0.75 to the whole primary, scaled by sqrt((1 + kh)/2) for one half, so
* the differential mode sees the same transformer whatever kh is.
* kp1 keeps the mutual inductance of the 0.75 nH winding now that its leads sit outside.
* Both secondaries aid the primary. S1 and S2 sit on opposite sides of the primary,
* so k12 is taken as zero. S2 lies beside the primary turns on the same two top metals, which
* gives kp2 = 0.75.
* The drawn core adds 1.3 pF of wiring to each drain, and kp2 = 0.70 then lost 2.13 dB at
* 1.9 GHz at ff_cold. With the extracted core and the traps the loaded network peaks at 1.50 and
* 1.90 GHz at tt, placed for the least loss at 1.9 GHz at ff_cold, where the peaks move up 5 %.
kh lpa lpb 0.9
kp1a lpa ls1 0.3090
kp1b lpb ls1 0.3090
kp2a lpa ls2 0.7310
kp2b lpb ls2 0.7310

* winding capacitance
* The stacked turns face each other over about 10,000 um2 through 2.8 um of oxide (130 fF),
* with the whole differential voltage across them at every point, which is 33 fF from DA to DB.
cwpa DA VDDPA 25f
cwpb VDDPA DB 25f
cwp DA DB 33f
cws1 S1 SM 15f
cws2 SM VSS 40f

* inter-winding capacitance, primary over S2
cxa DA SM 50f
cxb DB VSS 50f

* DC block, three plates
xcb1 S1 RFOUT cap_cmim w=70u l=70u
xcb2 S1 RFOUT cap_cmim w=70u l=70u
xcb3 S1 RFOUT cap_cmim w=70u l=70u

.ends xfmr_out
