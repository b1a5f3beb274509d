abeam-drive shutdown and wake

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc
.param ref_limit=1

* EN through 1 kohm, low from 100 to 700 ns with 2 ns edges while enset is 1, low throughout at 0
venset enset 0 dc 1
ben nen 0 v={vdd}*v(enset)*(time < 100n ? 1 : (time < 102n ? (102n-time)/2n : (time < 700n ? 0 : (time < 702n ? (time-700n)/2n : 1))))
ren nen en 1k

* 50 ohm ports: a 1.9 GHz drive of rfamp volts EMF for the transients and 1 V EMF for the ac run
.param fdrive=1.9e9
vrfamp rfamp 0 dc 0
bsrc nsrc vss v=v(rfamp)*sin(2*pi*fdrive*time)
vac ns1 nsrc dc 0 ac 1
rs ns1 rfin 50
rl rfout vss 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp en abeam_analog
ccmp cmp 0 10f

* held_code of 0 to 31 replaces the searched code (with DH), for a code searched at another temperature
.param held_code=-1
vheld held 0 dc {held_code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

.endc

.include $ROOT/benches/code_search.inc

.control

* apply a held code in place of the searched one
if v(held) > -0.5
  let code = v(held)
  let bit4 = floor(code/16)
  let bit3 = floor(code/8)-2*bit4
  let bit2 = floor(code/4)-2*floor(code/8)
  let bit1 = floor(code/2)-2*floor(code/4)
  let bit0 = code-2*floor(code/2)
  let level = bit4*$vhigh
  alter vc4 dc=$&level
  let level = bit3*$vhigh
  alter vc3 dc=$&level
  let level = bit2*$vhigh
  alter vc2 dc=$&level
  let level = bit1*$vhigh
  alter vc1 dc=$&level
  let level = bit0*$vhigh
  alter vc0 dc=$&level
  echo "shutdown: code $&code held in place of the searched one"
end

* The ac run and both transients start from operating points, and an operating point taken after a
* transient may land on a false solution with the bias on, so the runs with EN low come first.

* S21 at 1.9 GHz asleep
echo "shutdown: S21 with EN low"
alter venset dc=0
save v(rfout) v(vss)
ac lin 1 1.9e9 1.9e9
let s21 = db(2*v(rfout,vss))
let s21_off = s21
echo "s21_off_db = $&s21_off"

* device stress asleep at the maximum input power, +12 dBm available
echo "shutdown: +12 dBm available with EN low, 40 periods"
let amp = 0.63246*10^(12/20)
alter vrfamp dc=$&amp
save v(xdut.ga) v(xdut.gb) v(xdut.xcore.xa) v(xdut.xcore.xb) v(xdut.da) v(xdut.db) v(xdut.xcore.vcas) i(vpa) i(vdd)
let tstop = 40/1.9e9
let tmax = 1/(40*1.9e9)
let tfrom = 10/1.9e9
set tstop = "$&tstop"
set tmax = "$&tmax"
set tfrom = "$&tfrom"
tran $tmax $tstop 0 $tmax
let isupply = -i(vpa)-i(vdd)
meas tran iq_drive avg isupply from=$tfrom to=$tstop
let iq_off_drive_ua = 1e6*iq_drive
echo "iq_off_drive_ua = $&iq_off_drive_ua"

* largest magnitude of each terminal voltage, worst of both halves
let d = 0
foreach half a b
  let ga = v(xdut.g{$half})
  let xm = v(xdut.xcore.x{$half})
  let dr = v(xdut.d{$half})
  let cas = v(xdut.xcore.vcas)
  let lv_vgs_{$half} = ga
  let lv_vgd_{$half} = ga-xm
  let lv_vds_{$half} = xm
  let hv_vds_{$half} = dr-xm
  let hv_vdg_{$half} = dr-cas
  let hv_vgs_{$half} = cas-xm
end
foreach name lv_vgs lv_vgd lv_vds hv_vds hv_vdg hv_vgs
  let worst = 0
  foreach half a b
    meas tran hi max {$name}_{$half} from=$tfrom to=$tstop
    meas tran lo min {$name}_{$half} from=$tfrom to=$tstop
    if abs(hi) > worst
      let worst = abs(hi)
    end
    if abs(lo) > worst
      let worst = abs(lo)
    end
  end
  echo "{$name}_off_peak_v = $&worst"
end

* awake again, no drive
alter vrfamp dc=0
alter venset dc=1

* sleep and wake without drive
echo "shutdown: EN low from 100 to 700 ns, then 1.2 us awake"
save i(vpa) i(vdd) i(vref) v(en)
tran 0.5n 1.9u 0 0.5n
let icore = -i(vpa)
let isupply = -i(vpa)-i(vdd)
meas tran icore_on avg icore from=60n to=100n
meas tran iq_off avg isupply from=500n to=700n
meas tran iref_off avg i(vref) from=500n to=700n
let iq_off_ua = 1e6*iq_off
let iref_off_ua = 1e6*iref_off
let icore_on_ma = 1000*icore_on
echo "icore_awake_ma = $&icore_on_ma"
echo "iq_off_ua = $&iq_off_ua"
echo "iref_off_ua = $&iref_off_ua"

* wake, the last time the core current leaves the band, from EN at half swing
let band = abs(icore-18m)/1.8m
let near = abs(icore-icore_on)/(0.01*icore_on)
let vmid = 0.5*$vhigh
set vmid = "$&vmid"
meas tran ten when v(en)=$vmid rise=1 from=650n
meas tran tband when band=1 cross=last from=650n to=1.9u
meas tran tnear when near=1 cross=last from=650n to=1.9u
let wake_ns = 1e9*(tband-ten)
let wake_near_ns = 1e9*(tnear-ten)
echo "wake_ns = $&wake_ns"
echo "wake_1pct_ns = $&wake_near_ns"
let en_v = v(en)
let icore_ma = 1000*icore
wrdata enable_transient.txt en_v icore_ma

.endc

.end
