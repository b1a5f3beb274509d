* abeam-drive input balun, lumped model

.subckt balun_in RFIN SP SN CT VSS

* primary from RFIN to VSS, the DC path of the input
* Every series resistance sets Q = 10 at 1.9 GHz for its whole winding (R = 2 pi 1.9 GHz L / 10).
lp RFIN np 5.98n
rp np VSS 7.14

* secondary halves, SP to CT and CT to SN
* Each half is 3.99 nH with kh = 0.5 between them (interleaved turns), so the whole
* secondary is 12.0 nH, twice the primary. It resonates with the gates near 1.55 GHz
* and leaves them partly cancelled across the band, which flattens S21 by 1 dB.
lsa SP nsa 3.99n
rsa nsa CT 7.15
lsb CT nsb 3.99n
rsb nsb SN 7.15

* couplings, every winding dotted at its first node
* 0.65 to each half is 0.75 to the whole secondary.
kps_a lp lsa 0.65
kps_b lp lsb 0.65
ks_ab lsa lsb 0.5

* winding and inter-winding capacitance of a TopMetal2 pair
cwp RFIN VSS 30f
cwsa SP CT 20f
cwsb CT SN 20f
cxp RFIN SP 40f
cxn VSS SN 40f

* centre tap bypass, the gates' common mode returns here
xcct CT VSS cap_cmim w=52u l=52u

.ends balun_in
