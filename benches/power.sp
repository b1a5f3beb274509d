abeam-drive drive sweeps from a 50 ohm source into 50 ohm

.include $ROOT/circuits/abeam_drive.spice

* supplies
vpa vddpa 0 {vdd}
vdd vdd 0 {vdd}

* reference current with 1 Mohm source resistance
iref vdd nref 100u
rref vdd nref 1meg
vref nref iref 0

* code pins driven through 1 kohm
vc4 nc4 0 0
vc3 nc3 0 0
vc2 nc2 0 0
vc1 nc1 0 0
vc0 nc0 0 0
vdh ndh 0 0
rc4 nc4 c4 1k
rc3 nc3 c3 1k
rc2 nc2 c2 1k
rc1 nc1 c1 1k
rc0 nc0 c0 1k
rdh ndh dh 1k

* drive staircases at 1.4, 1.75, 1.9 and 2.1 GHz in turn, 70 periods each
* Each holds nine 2 dB steps from -6 dBm available for 7 periods, the first twice as long to
* settle the bias. Steps and segments change at whole periods, where the sine crosses zero.
.param t1 = {70/1.4e9} t2 = {t1+70/1.75e9} t3 = {t2+70/1.9e9} t4 = {t3+70/2.1e9}
bfreq nfreq 0 v=time < t1 ? 1.4 : (time < t2 ? 1.75 : (time < t3 ? 1.9 : 2.1))
bstart nstart 0 v=time < t1 ? 0 : (time < t2 ? t1 : (time < t3 ? t2 : t3))
bamp namp 0 v=0.63246*pow(10, (-6+2*min(max(floor((time-v(nstart))*v(nfreq)*1e9/7)-1, 0), 8))/20)
bsrc nsrc 0 v=v(namp)*sin(2*pi*1e9*v(nfreq)*(time-v(nstart)))
rs nsrc rfin 50
rl rfout 0 50

xdut rfin rfout vddpa vdd 0 iref c4 c3 c2 c1 c0 dh cmp abeam_drive
ccmp cmp 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* search the bias code, MSB first, then add the half step
op
let vh = v(vdd)
set vhigh = "$&vh"
set code = 0
set weight = 16
foreach pin vc4 vc3 vc2 vc1 vc0
  alter $pin dc=$vhigh
  op
  let trial = $code+$weight
  let half = $weight/2
  if v(cmp) < 0.5*$vhigh
    set code = "$&trial"
  else
    alter $pin dc=0
  end
  set weight = "$&half"
end
alter vdh dc=$vhigh
echo "cal_code = $code"

* sweep the drive, one transient for all four frequencies
* A second transient in the same run does not start from a clean state, so every sweep is in this one.
echo "power: sweeping the drive at 1.4, 1.75, 1.9 and 2.1 GHz"
save v(namp) v(nfreq) v(rfout) i(vpa) i(vdd) v(vdd) v(xdut.da) v(xdut.db) v(xdut.xcore.xa) v(xdut.xcore.xb)
let tstop = 70/1.4e9+70/1.75e9+70/1.9e9+70/2.1e9
let tmax = 1/(64*2.1e9)
set tstop = "$&tstop"
set tmax = "$&tmax"
tran $tmax $tstop 0 $tmax
let amp = v(namp)
let freq = v(nfreq)
let vout = v(rfout)
let ivddpa = -i(vpa)
let ivdd = -i(vdd)
let vsup = v(vdd)
wrdata power.txt amp vout ivddpa ivdd vsup freq

* peak drain voltages over every sweep
let hv_peak = vecmax(v(xdut.da))
if vecmax(v(xdut.db)) > hv_peak
  let hv_peak = vecmax(v(xdut.db))
end
let lv_peak = vecmax(v(xdut.xcore.xa))
if vecmax(v(xdut.xcore.xb)) > lv_peak
  let lv_peak = vecmax(v(xdut.xcore.xb))
end
echo "hv_drain_peak_v = $&hv_peak"
echo "lv_drain_peak_v = $&lv_peak"
.endc

.end
