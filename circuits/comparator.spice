* abeam-drive sense comparator

.subckt comparator ISNS IRF BIASN EN CMP VDD VSS

* sense and reference resistors from one 600 ohm rppd unit
* Rsense is nine units in parallel and Rref two strings of five, so Rref/Rsense = 22.5 exactly.
xrs1 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs2 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs3 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs4 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs5 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs6 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs7 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs8 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrs9 VDD ISNS VSS rppd w=4u l=8.97u b=0
xrr1_1 VDD nr1_1 VSS rppd w=4u l=8.97u b=0
xrr1_2 nr1_1 nr1_2 VSS rppd w=4u l=8.97u b=0
xrr1_3 nr1_2 nr1_3 VSS rppd w=4u l=8.97u b=0
xrr1_4 nr1_3 nr1_4 VSS rppd w=4u l=8.97u b=0
xrr1_5 nr1_4 IRF VSS rppd w=4u l=8.97u b=0
xrr2_1 VDD nr2_1 VSS rppd w=4u l=8.97u b=0
xrr2_2 nr2_1 nr2_2 VSS rppd w=4u l=8.97u b=0
xrr2_3 nr2_2 nr2_3 VSS rppd w=4u l=8.97u b=0
xrr2_4 nr2_3 nr2_4 VSS rppd w=4u l=8.97u b=0
xrr2_5 nr2_4 IRF VSS rppd w=4u l=8.97u b=0

* BIASN mirrors, IREF/11 per unit; 2u/2u like bias_gen's BIASN diode so the ratio holds
* tail: four units, 36 uA, 18 uA per input device
xmt1 tail BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmt2 tail BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmt3 tail BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmt4 tail BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* one unit each for the two PMOS bias diodes
xmbf vbf BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmbc vbpc BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* PMOS bias diodes
* vbf: same 4u/4u unit as the folding sources and xms2p, 1:1 copies of IREF/11
xmpbf vbf vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* vbpc: 3u/4u puts the folding nodes 0.29-0.38 V below VDD, leaving the input pair 0.26-0.37 V of Vds at every corner
* (w=1u put them 0.6 V down and the input pair in triode, first-stage gain 11)
xmpbc vbpc vbpc VDD VDD sg13_lv_pmos w=3u l=4u ng=1

* NMOS input pair, inputs 150 mV below VDD; 64 um2 each for offset
xmina f1 ISNS tail VSS sg13_lv_nmos w=16u l=4u ng=4
xminb f2 IRF tail VSS sg13_lv_nmos w=16u l=4u ng=4

* folding sources, three units (27 uA) per side: 18 uA for the input device, 9 uA on to the cascode
xmf1_1 f1 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmf1_2 f1 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmf1_3 f1 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmf2_1 f2 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmf2_2 f2 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xmf2_3 f2 vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* folded cascodes, wide and short for a low Vsg; mirror load long (L=8u) for gain and matching
xmc1 x1 vbpc f1 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmc2 x2 vbpc f2 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xml1 x1 x2 VSS VSS sg13_lv_nmos w=4u l=8u ng=1
xml2 x2 x2 VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* second stage, one unit of IREF/11
* xms2n: small gate for a fast x1; w=1.5u (not 1u) gives it the load diode's Vgs at this current,
* so x1 = x2 at the trip and the stage adds no systematic offset
xms2n y x1 VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1
xms2p y vbf VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* shutdown clamps
* With EN low the PMOS bias diodes are pulled up and y down, so CMP rests high. A pull-up on y
* would fight xms2n, whose gate floats.
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpvbf vbf EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpvbpc vbpc EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdy y enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output inverter, minimum length for a fast edge
xmon CMP y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmop CMP y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends comparator
