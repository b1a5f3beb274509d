* abeam-drive differential cascode core

.subckt pa_core DA DB GA GB VG VSG ISNS C1P C1N C2P C2N VDD VSS

* cascode gate, one node for both halves and both replicas
* The rppd feed isolates the VDD rail from the RF common mode, and the bypass carries it.
* 52 ohm keeps the node within 1 mV of VDD 25 ns after a drive step, against the charge that
* the cascode gates return when the drive drops (260 ohm took about 40 ns).
xrcas VDD vcas VSS rppd w=20u l=4u b=0
xccas1 vcas VSS cap_cmim w=58u l=58u
xccas2 vcas VSS cap_cmim w=58u l=58u
xccas3 vcas VSS cap_cmim w=58u l=58u
xccas4 vcas VSS cap_cmim w=58u l=58u

* half A, 64 slices of 16 um lv under 64 um hv
* lv at L=0.13 um and gm/ID near 13 (9.3 uA/um at 140 uA a slice) for gm of about 120 mS a half
* hv at L=0.45 um, four times the lv width, carries the 115 mA peak with VG(hv) near 0.9 V at 1.35 V
xm1_1 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_2 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_3 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_4 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_5 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_6 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_7 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_8 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_9 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_10 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_11 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_12 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_13 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_14 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_15 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_16 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_17 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_18 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_19 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_20 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_21 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_22 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_23 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_24 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_25 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_26 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_27 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_28 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_29 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_30 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_31 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_32 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_33 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_34 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_35 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_36 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_37 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_38 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_39 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_40 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_41 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_42 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_43 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_44 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_45 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_46 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_47 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_48 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_49 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_50 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_51 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_52 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_53 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_54 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_55 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_56 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_57 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_58 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_59 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_60 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_61 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_62 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_63 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm1_64 xa GA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm2_1 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_2 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_3 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_4 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_5 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_6 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_7 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_8 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_9 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_10 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_11 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_12 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_13 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_14 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_15 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_16 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_17 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_18 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_19 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_20 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_21 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_22 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_23 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_24 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_25 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_26 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_27 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_28 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_29 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_30 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_31 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_32 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_33 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_34 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_35 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_36 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_37 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_38 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_39 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_40 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_41 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_42 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_43 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_44 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_45 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_46 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_47 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_48 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_49 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_50 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_51 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_52 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_53 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_54 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_55 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_56 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_57 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_58 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_59 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_60 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_61 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_62 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_63 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm2_64 DA vcas xa VSS sg13_hv_nmos w=64u l=0.45u ng=16

* half B, same slices
xm3_1 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_2 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_3 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_4 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_5 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_6 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_7 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_8 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_9 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_10 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_11 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_12 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_13 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_14 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_15 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_16 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_17 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_18 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_19 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_20 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_21 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_22 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_23 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_24 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_25 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_26 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_27 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_28 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_29 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_30 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_31 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_32 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_33 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_34 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_35 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_36 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_37 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_38 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_39 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_40 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_41 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_42 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_43 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_44 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_45 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_46 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_47 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_48 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_49 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_50 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_51 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_52 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_53 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_54 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_55 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_56 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_57 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_58 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_59 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_60 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_61 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_62 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_63 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3_64 xb GB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm4_1 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_2 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_3 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_4 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_5 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_6 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_7 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_8 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_9 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_10 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_11 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_12 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_13 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_14 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_15 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_16 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_17 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_18 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_19 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_20 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_21 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_22 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_23 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_24 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_25 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_26 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_27 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_28 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_29 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_30 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_31 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_32 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_33 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_34 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_35 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_36 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_37 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_38 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_39 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_40 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_41 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_42 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_43 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_44 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_45 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_46 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_47 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_48 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_49 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_50 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_51 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_52 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_53 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_54 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_55 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_56 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_57 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_58 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_59 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_60 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_61 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_62 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_63 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16
xm4_64 DB vcas xb VSS sg13_hv_nmos w=64u l=0.45u ng=16

* bias replica, two lv slices as a diode, 1/32 of a half
xmr1 VG VG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmr2 VG VG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4

* envelope detector, one lv device on each gate with its drain on VG
* Each rectifies its gate swing like a core slice, so its mean current rises with the drive and pulls
* VG down against the replica, which flattens the class-AB expansion. At idle the pair draws about an
* eighth of the replica's current, which the DAC supplies. The width is set by Psat at 1.35 V, where
* the core expands least and compresses first: at ss_hot with the bcs passives and 1.75 GHz, 2 um
* leaves 14.3 dBm against 13.9 dBm with 3 um and 13.6 dBm with 4 um.
xdeta VG GA xd VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdetb VG GB xd VSS sg13_lv_nmos w=2u l=0.13u ng=1

* common source on a device gated from VG, which caps the pull
* At idle it sits in triode with a few mV across it. At high drive it saturates, so VG stops falling
* and the core keeps the current that Psat needs. The fingers are 10 um wide as drawn, because in
* the kit's model one 300 um finger carries 2.4 times the current of thirty 10 um fingers at the same
* bias. It is drawn in two halves of 36 fingers, one beside each gate spine.
xtail xd VG VSS VSS sg13_lv_nmos w=720u l=0.13u ng=72

* sense replica, 16 slices of the core cells, 1/4 of a half
* lv W*L is 33 um^2, and the hv drain sits at VDD less the Rsense drop like the core drains
xms1 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms2 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms3 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms4 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms5 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms6 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms7 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms8 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms9 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms10 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms11 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms12 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms13 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms14 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms15 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xms16 xs VSG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmc1 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc2 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc3 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc4 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc5 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc6 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc7 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc8 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc9 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc10 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc11 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc12 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc13 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc14 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc15 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16
xmc16 ISNS vcas xs VSS sg13_hv_nmos w=64u l=0.45u ng=16

* shunt feedback, drain to gate of its own half
xfba DA GA VSS pa_feedback
xfbb DB GB VSS pa_feedback

* tuning capacitors of the output secondaries
* Cs1 is 12.3 pF for 0.75 nH at 1.65 GHz, four plates of 3.08 pF
* Both tanks sit above the unloaded placement, because the drain capacitance and the mutual
* inductance pull the loaded peaks down.
* The top plate is on C1N and the bottom plate on C1P, because the bottom plate's 85 fF to the
* substrate would sit across the small S2 tank if it were on the middle node.
xcs1_1 C1N C1P cap_cmim w=45.3u l=45.3u
xcs1_2 C1N C1P cap_cmim w=45.3u l=45.3u
xcs1_3 C1N C1P cap_cmim w=45.3u l=45.3u
xcs1_4 C1N C1P cap_cmim w=45.3u l=45.3u
* Cs2 is 1.13 pF for 5.0 nH at 2.12 GHz
xcs2 C2P C2N cap_cmim w=27.4u l=27.4u

.ends pa_core
