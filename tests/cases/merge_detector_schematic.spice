* core slices with an envelope detector for the finger merge tests

.subckt detect D G VG VSS
xlv1 D G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xlv2 D G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xdet VG G xd VSS sg13_lv_nmos w=2u l=0.13u ng=1
xtail xd VG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4
.ends detect
