* detect, extracted by Magic
.subckt detect D G VG VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=2u as=9p ps=30u w=2u l=0.13u pre_layout=0
X1 D G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X2 VSS G D VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.6u w=2u l=0.13u pre_layout=0
X3 D G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X4 D G VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.7p ps=3.8u w=2u l=0.13u pre_layout=0
X5 xd G VG VSS sg13_lv_nmos ad=0.17p pd=1.34u as=0.15p ps=1.3u w=1u l=0.13u pre_layout=0
X10 VG G xd VSS sg13_lv_nmos ad=0.15p pd=1.3u as=0.17p ps=1.34u w=1u l=0.13u pre_layout=0
X6 xd VG VSS VSS sg13_lv_nmos ad=1.5p pd=10.6u as=2p ps=20.4u w=10u l=0.13u pre_layout=0
X7 VSS VG xd VSS sg13_lv_nmos ad=1p pd=10.4u as=1.5p ps=10.6u w=10u l=0.13u pre_layout=0
X8 xd VG VSS VSS sg13_lv_nmos ad=1.5p pd=10.6u as=1.5p ps=10.6u w=10u l=0.13u pre_layout=0
X9 xd VG VSS VSS sg13_lv_nmos ad=1.5p pd=10.6u as=2p ps=20.4u w=10u l=0.13u pre_layout=0
Cw0 G xd 4e-16
Cw1 VG xd 1.2e-14
.ends detect
