* abeam-drive bias generator and VG DAC

.subckt bias_gen IREF D0 D1 D2 D3 D4 DH EN VG VGB VSG IRF BIASN VCAS VDD VSS

* enable
* The pin reaches the input diodes through a transmission gate, so with EN low it draws no current
* from a source that stops at VDD and every mirror is held off from iin. A source that rises above
* VDD turns xsrp on into the clamped iin and sinks its whole current to VSS. The gate sits outside
* the diode loop, so its few mV of drop move the pin only, never a mirror ratio.
xenn enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xenp enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xsrn IREF EN iin VSS sg13_lv_nmos w=20u l=0.13u ng=2
xsrp IREF enb iin VDD sg13_lv_pmos w=20u l=0.13u ng=2

* shutdown clamps, pull-ups on EN and pull-downs on its inverse
xpnrf nrf EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xplb load_bias EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpvbp vbp EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpvbc vbc EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdiin iin enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdvbnc vbnc enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdirfg irf_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdfdg feed_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdbn BIASN enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VG carries the balun centre tap through 125 ohm while RF may still be present, so its clamp is wide.
xdvg VG enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* cascode gate supply
* With EN low the cascode gates go to VSS, so an RF input still present cannot put about 2 V
* across the lv gate against its floating drain. The switch adds about 4 ohm to the 52 ohm feed.
xcsp VCAS enb VDD VDD sg13_lv_pmos w=400u l=0.13u ng=40
xcsn VCAS enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* input mirror, four 25 uA units
xmin1 iin iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmin2 iin iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmin3 iin iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmin4 iin iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* NMOS cascode bias, replica of the input diode
* The replica runs from its own PMOS mirror so that vbnc has no loop through the DAC reference
* and cannot rest at zero. vbnc biases only the cascodes of the load copy and the two amplifiers,
* where its few mV of error do not reach an output.
xmrf nrf iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmrp nrf nrf VDD VDD sg13_lv_pmos w=8u l=2u ng=1
xmrm vbnc nrf VDD VDD sg13_lv_pmos w=8u l=2u ng=1
xmrc vbnc vbnc nrd VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmrd nrd nrd VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* amplifier loads, cascoded copy of one input unit
* xmrf has its drain near VDD-Vsg and runs up to 9 % high, so the amplifier loads are set from this
* copy instead. Its cascode on vbnc keeps it within 0.6 % of IREF/4. Because vbnc comes from xmrf
* alone, the copy has no zero-current state.
xmla load_copy iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmlac load_bias vbnc load_copy VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmlap load_bias load_bias VDD VDD sg13_lv_pmos w=8u l=2u ng=1

* IRF copy, 1:1, regulated cascode
* With its gate on vbnc the cascode left nirf 7-35 mV above V(iin), because its source follows
* the 0.7-1.1 V across it. xmirfa, one input unit at 25 uA, drives the gate instead and holds nirf
* at the input diode's Vgs at every corner and supply.
xmirf1 nirf iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmirf2 nirf iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmirf3 nirf iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmirf4 nirf iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmirfc IRF irf_gate nirf VSS sg13_lv_nmos w=32u l=0.5u ng=4
xmirfa irf_sense nirf VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmirfac irf_gate vbnc irf_sense VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmirfal irf_gate load_bias VDD VDD sg13_lv_pmos w=8u l=2u ng=1
* 1 pF keeps the loop well damped. It rings below about 0.2 pF and oscillates at 40 fF.
xcirfg irf_gate VSS cap_cmim w=26u l=26u

* DAC reference feed, 50 uA, regulated cascode like the IRF copy
xmfd1 nfd iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmfd2 nfd iin VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmfdc vbp feed_gate nfd VSS sg13_lv_nmos w=16u l=0.5u ng=2
xmfda feed_sense nfd VSS VSS sg13_lv_nmos w=8u l=4u ng=1
xmfdac feed_gate vbnc feed_sense VSS sg13_lv_nmos w=8u l=0.5u ng=1
xmfdal feed_gate load_bias VDD VDD sg13_lv_pmos w=8u l=2u ng=1
xcfdg feed_gate VSS cap_cmim w=26u l=26u

* PMOS reference, eleven units with wide-swing cascode
xmpr1 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr2 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr3 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr4 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr5 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr6 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr7 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr8 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr9 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr10 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmpr11 npr vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmprc vbp vbc npr VDD sg13_lv_pmos w=44u l=0.5u ng=11

* PMOS cascode bias
* The diode is sized for about 0.3 V across the unit sources at every corner.
xmbcn vbc iin VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xmbcp vbc vbc VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* BIASN, NMOS diode carrying IREF/11
xmbn1 nbn vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmbn2 nbn vbp VDD VDD sg13_lv_pmos w=6u l=2u ng=1
xmbnc BIASN vbc nbn VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmbnd BIASN BIASN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* code decoding
xid0n d0b D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xid0p d0b D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xid1n d1b D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xid1p d1b D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xid2n d2b D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xid2p d2b D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xid4n d4b D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xid4p d4b D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xidhn dhb DH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xidhp dhb DH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnor1 t1b D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor2 t1b D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor3 nnor D4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnor4 t1b D3 nnor VDD sg13_lv_pmos w=2u l=0.13u ng=1
xit1n t1 t1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xit1p t1 t1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnand1 t3b D4 nnand VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnand2 nnand D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnand3 t3b D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnand4 t3b D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xit3n t3 t3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xit3p t3 t3b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* fixed part, 17 LSB
* Every DAC unit is 6.74 um against the reference diode's 6 um, for 1.12 times IREF/22 (the
* narrow-width effect takes about 0.5 % off the ratio of widths), and its cascode and switches are
* 1.12 times wider to keep their drops. The extra 0.12 feeds the envelope detector's idle current at
* VG and keeps the searched codes where they were without it. The width sits mid-way between
* dac_range_low at ss_hot and dac_range_high at ff_cold.
xmfx1 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx2 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx3 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx4 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx5 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx6 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx7 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx8 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx9 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx10 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx11 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx12 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx13 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx14 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx15 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx16 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx17 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx18 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx19 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx20 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx21 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx22 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx23 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx24 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx25 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx26 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx27 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx28 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx29 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx30 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx31 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx32 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx33 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfx34 nfx vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmfxc VG vbc nfx VDD sg13_lv_pmos w=152.32u l=0.5u ng=34

* half LSB
* PMOS switches, on-switch gate on the inverted bit. VG reaches 0.63 V at ss_cold, where an NMOS
* switch with only VDD on its gate cannot pass a segment's current and the top codes compress.
* Every switch carries about 10 uA per um, so all cells see the same drop and every cascode keeps
* at least 0.26 V at the top code.
xmh_1 nh vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmhc ch vbc nh VDD sg13_lv_pmos w=4.48u l=0.5u ng=1
xmhon VG dhb ch VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
xmhoff VSS DH ch VDD sg13_lv_pmos w=0.56u l=0.13u ng=1

* D0, 1 LSB
xmb0_1 nb0 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb0_2 nb0 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb0c cb0 vbc nb0 VDD sg13_lv_pmos w=8.96u l=0.5u ng=2
xmb0on VG d0b cb0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xmb0off VSS D0 cb0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* D1, 2 LSB
xmb1_1 nb1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb1_2 nb1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb1_3 nb1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb1_4 nb1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb1c cb1 vbc nb1 VDD sg13_lv_pmos w=17.92u l=0.5u ng=4
xmb1on VG d1b cb1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
xmb1off VSS D1 cb1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1

* D2, 4 LSB
xmb2_1 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_2 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_3 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_4 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_5 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_6 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_7 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2_8 nb2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmb2c cb2 vbc nb2 VDD sg13_lv_pmos w=35.84u l=0.5u ng=8
xmb2on VG d2b cb2 VDD sg13_lv_pmos w=4.48u l=0.13u ng=1
xmb2off VSS D2 cb2 VDD sg13_lv_pmos w=4.48u l=0.13u ng=1

* MSB segment 1, D4 or D3
xmt1_1 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_2 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_3 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_4 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_5 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_6 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_7 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_8 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_9 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_10 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_11 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_12 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_13 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_14 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_15 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1_16 nt1 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt1c ct1 vbc nt1 VDD sg13_lv_pmos w=71.68u l=0.5u ng=16
xmt1on VG t1b ct1 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2
xmt1off VSS t1 ct1 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2

* MSB segment 2, D4
xmt2_1 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_2 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_3 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_4 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_5 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_6 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_7 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_8 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_9 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_10 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_11 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_12 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_13 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_14 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_15 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2_16 nt2 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt2c ct2 vbc nt2 VDD sg13_lv_pmos w=71.68u l=0.5u ng=16
xmt2on VG d4b ct2 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2
xmt2off VSS D4 ct2 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2

* MSB segment 3, D4 and D3
xmt3_1 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_2 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_3 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_4 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_5 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_6 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_7 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_8 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_9 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_10 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_11 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_12 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_13 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_14 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_15 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3_16 nt3 vbp VDD VDD sg13_lv_pmos w=6.74u l=2u ng=1
xmt3c ct3 vbc nt3 VDD sg13_lv_pmos w=71.68u l=0.5u ng=16
xmt3on VG t3b ct3 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2
xmt3off VSS t3 ct3 VDD sg13_lv_pmos w=8.96u l=0.13u ng=2

* VG decoupling and gate feeds
* The centre-tap feed is 125 ohm, not kilohms. When the drive drops, the gates return about
* 0.5 pC through it, and the tap (8 pF with both gates and Cf) must be back within 1 mV in 25 ns.
* The replica's 270 ohm sets the rest of the time constant, so the VG decoupling is kept small.
xcdec1 VG VSS cap_cmim w=30u l=30u
xcdec2 VG VSS cap_cmim w=30u l=30u
xrgb VG VGB VSS rhigh w=10.8u l=1u b=0
* The sense replica gate carries about 1.5 pF with its track through both halves of the core,
* so its feed is 8 kohm to settle within 150 ns at ss_cold.
xrsg VG VSG VSS rhigh w=1u l=6u b=0

.ends bias_gen
