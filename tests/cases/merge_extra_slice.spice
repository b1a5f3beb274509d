* pair, extracted by Magic
.subckt pair D G X VC VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=2u as=9p ps=30u w=2u l=0.13u pre_layout=0
X1 X G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X2 VSS G X VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.6u w=2u l=0.13u pre_layout=0
X12 X G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X13 X G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.4u w=2u l=0.13u pre_layout=0
X3 X G VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X4 X G VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.7p ps=3.8u w=2u l=0.13u pre_layout=0
X5 D VC X VSS sg13_hv_nmos ad=1p pd=3u as=1.2p ps=4u w=2u l=0.45u pre_layout=0
X6 X VC D VSS sg13_hv_nmos ad=0.8p pd=2.5u as=0.9p ps=2.8u w=2u l=0.45u pre_layout=0
X7 D VC X VSS sg13_hv_nmos ad=0 pd=0 as=1.2p ps=4u w=2u l=0.45u pre_layout=0
X8 D VC X VSS sg13_hv_nmos ad=1p pd=3u
+ as=0.5p ps=1.5u w=2u l=0.45u pre_layout=0
X9 D G cap_cmim l=10u w=10u
X10 D xfb_n VSS rppd l=2u w=1u b=0
X11 xfb_n VSS cap_cmim l=5u w=5u
Cw0 D G 1.5e-15
Cw1 X VSS 2e-15
Rfloat0 net_1_2 0 1e15
.ends pair
