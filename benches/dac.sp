abeam-drive VG DAC and IRF copy testbench

* supply
vsup vdd 0 {vdd}
vbgsup vdd vddbg 0
vcmpsup vdd vddcmp 0

* 100 uA reference with 1 Mohm output resistance
iref vdd nref 100u
rrefout vdd nref 1meg
vref nref iref 0

* code inputs, setting index = 2*code + DH
vcode code 0 dc 0
bdh ndh 0 v=v(vdd)*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
bd0 nd0 0 v=v(vdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bd1 nd1 0 v=v(vdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bd2 nd2 0 v=v(vdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bd3 nd3 0 v=v(vdd)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bd4 nd4 0 v=v(vdd)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
rdh ndh dh 1k
rd0 nd0 d0 1k
rd1 nd1 d1 1k
rd2 nd2 d2 1k
rd3 nd3 d3 1k
rd4 nd4 d4 1k

* device under test
xbias iref d0 d1 d2 d3 d4 dh vddbg vg vgb vsg irf biasn vcs vddbg 0 bias_gen

* PA core bias replica on VG
vvg vg vgl 0
xload1 vgl vgl 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
xload2 vgl vgl 0 0 sg13_lv_nmos w=16u l=0.13u ng=4

* comparator as the IRF load, sense replica near its target
xcmp isns irfc biasn vddcmp cmp vddcmp 0 comparator
virf irfc irf 0
isns isns 0 2.25m
rsns isns 0 20k
ccmp cmp 0 10f

.control
set num_threads=1

* transfer over all 64 settings
echo "dac: sweeping 64 code settings"
dc vcode 0 63 1
let iout = i(vvg)
let iin = i(vref)
* nominal, 31 LSB of 1.12 times IREF/11
let inom = 31*1.12*iin/11
let lsb = (iout[62]-iout[0])/31
let ratio_lo = iout[0]/inom[0]
let ratio_hi = iout[63]/inom[63]
let dnl = 0
let mono = 1
let half = 0
let k = 0
while k < 31
  let step_lsb = (iout[2*k+2]-iout[2*k])/lsb
  if abs(step_lsb-1) > dnl
    let dnl = abs(step_lsb-1)
  end
  let half = half+(iout[2*k+1]-iout[2*k])/lsb/31
  let k = k+1
end
let k = 0
while k < 63
  if iout[k+1] <= iout[k]
    let mono = 0
  end
  let k = k+1
end
let irferr = 100*(i(virf)[32]/iin[32]-1)
let ilsb_ua = 1e6*1.12*iin[0]/11
echo "dac_ratio_lo = $&ratio_lo"
echo "dac_ratio_hi = $&ratio_hi"
echo "dac_dnl_max_lsb = $&dnl"
echo "dac_monotonic = $&mono"
echo "dac_half_step_lsb = $&half"
echo "dac_lsb_ua = $&ilsb_ua"
echo "irf_error_pct = $&irferr"

* supply dependence at the top setting, both against the IREF pin current
echo "dac: sweeping VDD 1.35 to 1.65 V"
let vnom = v(vdd)[0]
set vnom = "$&vnom"
alter vcode dc=63
dc vsup 1.35 1.65 0.01
let itop = i(vvg)/i(vref)
let icopy = 100*(i(virf)/i(vref)-1)
let dac_vdd = 100*(vecmax(itop)-vecmin(itop))/mean(itop)
let irf_worst = vecmax(abs(icopy))
echo "dac_vdd_pct = $&dac_vdd"
echo "irf_error_max_pct = $&irf_worst"

* supply current beside the DAC output, top setting
alter vsup dc=$vnom
op
let overhead = 1e6*(i(vbgsup)-i(vvg))
echo "bias_overhead_ua = $&overhead"
.endc

.end
