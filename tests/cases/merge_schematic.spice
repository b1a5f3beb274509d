* two-slice cell for the finger merge tests

.subckt pair D G X VC VSS
xlv1 X G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xlv2 X G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xhv1 D VC X VSS sg13_hv_nmos w=8u l=0.45u ng=4
xc1 D G cap_cmim w=10u l=10u
xfb D VSS half
.ends pair

.subckt half A VSS
xr A n VSS rppd w=1u l=2u b=0
xcn n VSS cap_cmim w=5u l=5u
.ends half
