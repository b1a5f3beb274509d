* abeam-drive output transformer, lumped model

.subckt xfmr_out DA DB VDDPA S1 SM RFOUT VSS

* primary halves, DA to the centre tap and the centre tap to DB
* kh = 0.6 between the halves is what a two-turn interleaved primary reaches, so
* the whole primary is 2 x 1.053 nH x 1.6 = 3.37 nH and each drain sees
* 1.053 nH x 0.4 = 0.42 nH in common mode. R sets Q = 10 at 1.9 GHz for the whole primary.
lpa DA npa 1.053n
rpa npa VDDPA 2.01
lpb VDDPA npb 1.053n
rpb npb DB 2.01

* secondary S1, S1 to SM, tuned by Cs1 to 1.63 GHz
ls1 S1 ns1 0.708n
rs1 ns1 SM 0.845

* secondary S2, SM to VSS, tuned by Cs2 to 2.06 GHz
ls2 SM ns2 5.0n
rs2 ns2 VSS 5.97

* couplings, every winding dotted at its first node
* kp1 = 0.31 and kp2 = 0.743 to the whole primary, scaled by sqrt((1 + kh)/2) for one half.
* Both secondaries aid the primary. S1 and S2 sit on opposite sides of the primary,
* so k12 is taken as zero. With the drain capacitance the network peaks at 1.51 and
* 2.01 GHz, equidistant from 1.76 GHz, with a 0.7 dB dip and no zero in band.
kh lpa lpb 0.6
kp1a lpa ls1 0.277
kp1b lpb ls1 0.277
kp2a lpa ls2 0.665
kp2b lpb ls2 0.665

* winding capacitance
cwpa DA VDDPA 25f
cwpb VDDPA DB 25f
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
