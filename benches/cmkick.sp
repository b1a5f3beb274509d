abeam-drive common-mode kick at calibrated bias

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc

* VDDPA stepped by 50 mV in 20 ps at 2 ns
.param kick=50m tkick=2n

* 50 ohm terminations on the IP's VSS, no drive
rs rfin vss 50
rl rfout vss 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
option numdgt=9

.endc

.include $ROOT/benches/code_search.inc

.control

* kick and watch the drains
save v(xdut.da) v(xdut.db) v(rfout) i(vpa)
tran 5p 22n 0 5p
let cm = (v(xdut.da)+v(xdut.db))/2
let dm = v(xdut.da)-v(xdut.db)
meas tran cm_settled avg cm from=20n to=22n
let dev = abs(cm-cm_settled)
meas tran cm_early max dev from=2n to=6n
meas tran cm_late max dev from=18n to=22n
meas tran dm_before max dm from=0.5n to=2n
meas tran dm_min_before min dm from=0.5n to=2n
meas tran idd_before avg i(vpa) from=0.5n to=2n
let ratio = cm_late/cm_early
let kick = 1000*cm_early
let iq = -1000*idd_before
let dm_pp = 1000*(dm_before-dm_min_before)
echo "cm_kick_mv = $&kick"
echo "cm_decay_ratio = $&ratio"
echo "dm_idle_pp_mv = $&dm_pp"
echo "iq_core_idle_ma = $&iq"
.endc

.end
