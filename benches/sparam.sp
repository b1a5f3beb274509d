abeam-drive small-signal S-parameters

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc

* 50 ohm ports, 1 V EMF so that S11 = 2 V1 - 1 and S21 = 2 V2
* The ports return to the IP's VSS, as ground-signal-ground probes on its pads do.
vs1 ns1 vss dc 0 ac 1
rs1 ns1 rfin 50
vs2 ns2 vss dc 0 ac 0
rs2 ns2 rfout 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

.endc

.include $ROOT/benches/code_search.inc

.control
op
let iq_core = -1000*i(vpa)
echo "iq_core_ma = $&iq_core"

* drive port 1, then port 2
ac dec 100 0.1e9 6e9
let s11 = 2*v(rfin,vss)-1
let s21 = 2*v(rfout,vss)
set first = $curplot
alter vs1 ac=0
alter vs2 ac=1
ac dec 100 0.1e9 6e9

* gather both runs and write them for the post script
let s11 = {$first}.s11
let s21 = {$first}.s21
let s12 = 2*v(rfin,vss)
let s22 = 2*v(rfout,vss)-1
let s11r = real(s11)
let s11i = imag(s11)
let s21r = real(s21)
let s21i = imag(s21)
let s12r = real(s12)
let s12i = imag(s12)
let s22r = real(s22)
let s22i = imag(s22)
wrdata sparams.txt s11r s11i s21r s21i s12r s12i s22r s22i
.endc

.end
