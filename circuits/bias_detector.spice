* abeam-drive envelope detector of the core gates

.subckt bias_detector GA GB VG VSS

* one lv device on each gate, drains on VG beside the bias replica
* Each rectifies the gate swing like a core slice, so its mean current rises with the drive and
* pulls VG down against the replica, which flattens the class-AB expansion. At idle the pair draws
* about an eighth of the replica's current, which the DAC supplies. The width is set by Psat at
* 1.35 V, where the core expands least and compresses first: at ss_hot with the bcs passives and
* 1.75 GHz, 2 um leaves 14.3 dBm against 13.9 dBm with 3 um and 13.6 dBm with 4 um, and at ss_hot
* and 1.4 GHz 10 um gave 13.7 dBm, although it would hold the expansion within 0.62 dB everywhere.
xdeta VG GA ns VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdetb VG GB ns VSS sg13_lv_nmos w=2u l=0.13u ng=1

* common source on a device gated from VG, which caps the pull
* At idle it sits in triode with a few mV across it. At high drive it saturates at its own share of
* the replica current, so VG stops falling and the core keeps the current that Psat needs. Its
* fingers are 10 um wide, because one 300 um finger carries 2.4 times the current of thirty 10 um
* fingers at the same bias in the kit's model.
xtail ns VG VSS VSS sg13_lv_nmos w=720u l=0.13u ng=72

* wire loads, about 60 um of Metal3 from the core's gate ports and 30 um to VG
xwga GA VSS cparasitic c=10f
xwgb GB VSS cparasitic c=10f
xwvg VG VSS cparasitic c=5f

.ends bias_detector
