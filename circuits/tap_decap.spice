* abeam-drive decoupling of the output primary's centre tap

.subckt tap_decap CT VSS

* 40 pF of cap_cmim from the centre tap to the core's VSS
* It holds the drains' common-mode termination on the chip whatever feeds VDDPA: through a 1 nH
* bond wire the tap would otherwise rise to about 45 ohm of common mode at 4.2 GHz.
xcd1 nd VSS cap_cmim w=82u l=82u
xcd2 nd VSS cap_cmim w=82u l=82u
xcd3 nd VSS cap_cmim w=82u l=82u
xcd4 nd VSS cap_cmim w=82u l=82u

* series damping, about 1 ohm of rppd
* With the bond wire the 40 pF rings near 0.8 GHz at a Q of about 50 without it. 1 ohm takes
* that Q to about 4.5 and adds about 2 ohm to each drain's common mode at the second harmonic.
xrd CT nd VSS rppd w=200u l=0.5u b=0

.ends tap_decap
