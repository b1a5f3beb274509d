abeam-drive sense comparator testbench

* supply, with separate sources for bias_gen and the comparator
vsup vdd 0 {vdd}
vbgsup vdd vddbg 0
vcmpsup vdd vddcmp 0

* 100 uA reference with 1 Mohm output resistance
iref vdd nref 100u
rrefout vdd nref 1meg
vref nref iref 0

* code pins at the mid setting 32 (D4 high, the rest low), through 1k like the DAC bench
vd4 nd4 0 {vdd}
vdl ndl 0 0
rdh ndl dh 1k
rd0 ndl d0 1k
rd1 ndl d1 1k
rd2 ndl d2 1k
rd3 ndl d3 1k
rd4 nd4 d4 1k

* bias generator: IRF copy and BIASN for the comparator
xbias iref d0 d1 d2 d3 d4 dh vddbg vg vgb vsg irf biasn vcs vddbg 0 bias_gen

* PA core bias replica on VG, balun centre tap and sense replica gate loads
vvg vg vgl 0
xload1 vgl vgl 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xload2 vgl vgl 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
cvgb vgb 0 6p
cvsg vsg 0 1p

* device under test; virf reads the IRF copy that flows through Rref
xcmp isns irfc biasn vddcmp cmp vddcmp 0 comparator
virf irfc irf 0
ccmp cmp 0 10f

* sense replica current into ISNS (the replica transistor lives in pa_core)
* The PWL is rewritten in the control section around the measured trip point.
vsns isns isnsx 0
isns isnsx 0 dc 2.25m pwl(0 2.25m 1u 2.25m)

.control
set num_threads=1

* quiescent current and Rsense drop at the 2.25 mA target
* cmp_iq_ua leaves out the replica current in Rsense and the IRF copy in Rref.
op
let rsense_drop_mv = 1e3*(v(vdd)-v(isns))
let cmp_iq_ua = 1e6*(i(vcmpsup)-i(vsns)-i(virf))
echo "rsense_drop_mv = $&rsense_drop_mv"
echo "cmp_iq_ua = $&cmp_iq_ua"

* trip point: coarse DC sweep, then a fine one around the coarse crossing
echo "comparator: coarse trip sweep"
dc isns 1.5m 3m 5u
let dvc = v(cmp)-0.5*v(vdd)
let trip_c = -1
meas dc trip_c when dvc=0 cross=1
if trip_c < 0
  echo "Error: comparator never switched between 1.5 and 3 mA"
  quit 1
end
let lo_f = trip_c-10u
let hi_f = trip_c+10u
echo "comparator: fine trip sweep"
dc isns $&lo_f $&hi_f 0.02u
let dvf = v(cmp)-0.5*v(vdd)
let vdrop = v(vdd)-v(isns)
let iirf = i(virf)
let trip = -1
let drop_trip = -1
let irf_trip = -1
meas dc trip when dvf=0 cross=1
meas dc drop_trip find vdrop when dvf=0 cross=1
meas dc irf_trip find iirf when dvf=0 cross=1
if trip < 0 or drop_trip < 0 or irf_trip < 0
  echo "Error: fine trip sweep found no single crossing"
  quit 1
end
let cmp_trip_ma = 1e3*trip
let cmp_trip_error_pct = 100*(trip/(22.5*irf_trip)-1)
let rsense_ohm = drop_trip/trip
let irf_ua = 1e6*irf_trip
echo "cmp_trip_ma = $&cmp_trip_ma"
echo "cmp_trip_error_pct = $&cmp_trip_error_pct"
echo "irf_ua = $&irf_ua"
echo "rsense_ohm = $&rsense_ohm"

* decision time at 2.4 mV equivalent overdrive, step up at 200 ns and down at 1200 ns
let iod = 2.4m/rsense_ohm
let iod_ua = 1e6*iod
echo "overdrive_ua = $&iod_ua"
let ilo = trip-iod
let ihi = trip+iod
alter @isns[pwl] = [ 0 $&ilo 199.5n $&ilo 200.5n $&ihi 1199.5n $&ihi 1200.5n $&ilo 2200n $&ilo ]
echo "comparator: decision transient"
tran 1n 2200n
let vs = v(vdd)[0]
let dvt = v(cmp)-0.5*v(vdd)
let cmp_before_up = -1
let cmp_before_dn = -1
let cmp_end = -1
meas tran cmp_before_up find v(cmp) at=199n
meas tran cmp_before_dn find v(cmp) at=1199n
meas tran cmp_end find v(cmp) at=2199n
if cmp_before_up < 0 or cmp_before_dn < 0 or cmp_end < 0
  echo "Error: CMP level measure failed"
  quit 1
end
if cmp_before_up > 0.1*vs or cmp_end > 0.1*vs or cmp_before_dn < 0.9*vs
  echo "Error: CMP did not settle to the right levels around the steps"
  quit 1
end
let t_up = -1
let t_dn = -1
meas tran t_up when dvt=0 rise=1 from=199.5n to=1199n
meas tran t_dn when dvt=0 fall=1 from=1199.5n to=2199n
if t_up < 0 or t_dn < 0
  echo "Error: CMP did not decide within 1 us of a step"
  quit 1
end
let dly_up = 1e9*(t_up-200n)
let dly_dn = 1e9*(t_dn-1200n)
let cmp_delay_ns = dly_up
if dly_dn > dly_up
  let cmp_delay_ns = dly_dn
end
echo "cmp_delay_up_ns = $&dly_up"
echo "cmp_delay_dn_ns = $&dly_dn"
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc

.end
