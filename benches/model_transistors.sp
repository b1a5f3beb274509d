abeam-drive model bench, transistors at calibrated bias

* The model bench fills in the @NAME@ fields and writes @DRIVE@, which drives namp: the
* staircase of the fit or the two-tone signal.
.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.include @ROOT@/benches/sources.inc
.include @DRIVE@

* drive at the fit frequency from a 50 ohm source into 50 ohm
bsrc nsrc vss v=v(namp)*sin(2*pi*@FREQUENCY@*time)
vac nin nsrc dc 0 ac 1
rs nin rfin 50
rl rfout vss 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Times print to 12 digits, because steps of a few fs near the top drive print as one time at 9.
option numdgt=12

.endc

.include @ROOT@/benches/code_search.inc

.control

* take S21 at calibrated bias for the band fit
ac lin 111 0.8e9 3.0e9
let s21 = 2*v(rfout,vss)
let s21r = real(s21)
let s21i = imag(s21)
wrdata @NAME@_s21.txt s21r s21i

* run the drive staircase from the calibrated idle state
* The tolerance is relaxed for the transient alone. At +6 dBm it moves the output by 0.013 dB
* against reltol 1e-4 and halves the CPU time. The two-tone run integrates with trap, which
* loses no amplitude in the tanks and so reaches the third-order products at half the
* points that gear needs.
option reltol=@RELTOL@ method=@METHOD@
save v(namp) v(rfout) v(vss) v(xdut.vgb) v(xdut.xcore.vcas)
tran @TMAX@ @TSTOP@ 0 @TMAX@
let amp = v(namp)
let vout = v(rfout)-v(vss)
let vgb = v(xdut.vgb)-v(vss)
let vcas = v(xdut.xcore.vcas)-v(vss)
wrdata @NAME@.txt amp vout vgb vcas
.endc

.end
