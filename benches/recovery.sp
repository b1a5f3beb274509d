abeam-drive bias recovery after a drive step

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc

* drive at 1.9 GHz: idle, -20 dBm available, the top of the power sweep, then -20 dBm again
* Steps fall on whole periods, where the sine crosses zero. The first -20 dBm step lasts 40 periods
* (eight time constants of the centre tap), so the tap settles at the level that the envelope
* detector holds at that drive before the large step.
.param fdrive=1.9e9 ptop=8 plow=-20
.param tlow={6/fdrive} ton={46/fdrive} toff={110/fdrive}
bamp namp 0 v=time < tlow ? 0 : (time < ton ? 0.63246*pow(10, plow/20) : (time < toff ? 0.63246*pow(10, ptop/20) : 0.63246*pow(10, plow/20)))
bsrc nsrc vss v=v(namp)*sin(2*pi*fdrive*time)
rs nsrc rfin 50
rl rfout vss 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
option numdgt=9

.endc

.include $ROOT/benches/code_search.inc

.control

* drive step, 35 ns of recovery
echo "recovery: -20 dBm for 40 periods, +8 dBm for 64 periods, then -20 dBm"
save v(xdut.vgb) v(xdut.xcore.vcas)
let tstop = 110/1.9e9+35n
let tmax = 1/(40*1.9e9)
set tstop = "$&tstop"
set tmax = "$&tmax"
tran $tmax $tstop 0 $tmax

* the transient is a new plot, so the times are made again here
let period = 1/1.9e9
let tlow = 6*period
let ton = 46*period
let toff = 110*period
let tend = toff+35n

* idle values over the last period before any drive, -20 dBm values over the last period before
* the step, drive values over the last period of it
let t0 = tlow-period
let t1 = ton-period
let t2 = toff-period
set t0 = "$&t0"
set tlow = "$&tlow"
set t1 = "$&t1"
set ton = "$&ton"
set t2 = "$&t2"
set toff = "$&toff"
meas tran gb_idle avg v(xdut.vgb) from=$t0 to=$tlow
meas tran cas_idle avg v(xdut.xcore.vcas) from=$t0 to=$tlow
meas tran gb_low avg v(xdut.vgb) from=$t1 to=$ton
meas tran cas_low avg v(xdut.xcore.vcas) from=$t1 to=$ton
meas tran gb_drive avg v(xdut.vgb) from=$t2 to=$toff
meas tran cas_drive avg v(xdut.xcore.vcas) from=$t2 to=$toff

* largest one-period average deviation from 25 ns after the step to the end, against idle and
* against the same drive before the step
let gb_worst = 0
let cas_worst = 0
let gb_memory = 0
let cas_memory = 0
let start = toff+25n
while start+period <= tend
  let stop = start+period
  set from = "$&start"
  set to = "$&stop"
  meas tran gb_win avg v(xdut.vgb) from=$from to=$to
  meas tran cas_win avg v(xdut.xcore.vcas) from=$from to=$to
  if abs(gb_win-gb_idle) > gb_worst
    let gb_worst = abs(gb_win-gb_idle)
  end
  if abs(cas_win-cas_idle) > cas_worst
    let cas_worst = abs(cas_win-cas_idle)
  end
  if abs(gb_win-gb_low) > gb_memory
    let gb_memory = abs(gb_win-gb_low)
  end
  if abs(cas_win-cas_low) > cas_memory
    let cas_memory = abs(cas_win-cas_low)
  end
  let start = stop
end

let vgb_shift = 1000*(gb_drive-gb_idle)
let vcas_shift = 1000*(cas_drive-cas_idle)
let vgb_low_shift = 1000*(gb_low-gb_idle)
let vcas_low_shift = 1000*(cas_low-cas_idle)
let vgb_rec = 1000*gb_worst
let vcas_rec = 1000*cas_worst
let vgb_mem = 1000*gb_memory
let vcas_mem = 1000*cas_memory
echo "vgb_drive_shift_mv = $&vgb_shift"
echo "vcas_drive_shift_mv = $&vcas_shift"
echo "vgb_low_shift_mv = $&vgb_low_shift"
echo "vcas_low_shift_mv = $&vcas_low_shift"
echo "vgb_recovery_mv = $&vgb_rec"
echo "vcas_recovery_mv = $&vcas_rec"
echo "vgb_memory_mv = $&vgb_mem"
echo "vcas_memory_mv = $&vcas_mem"
.endc

.end
