abeam-drive model bench, behavioural model

* The model bench fills in the @NAME@ fields. @DRIVE@ drives namp as in the transistors' run.
.include @DRIVE@

.model abeam abeam_drive @PARAMETERS@
.option method=gear reltol=1e-4

* drive at the fit frequency from a 50 ohm source into 50 ohm
bsrc nsrc 0 v=v(namp)*sin(2*pi*@FREQUENCY@*time)
vac nin nsrc dc 0 ac 1
rs nin rfin 50
rl rfout 0 50

nmodel rfin rfout abeam

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* take S21 on the transistors' grid
ac lin 111 0.8e9 3.0e9
let s21 = 2*v(rfout)
let s21r = real(s21)
let s21i = imag(s21)
wrdata @NAME@_s21.txt s21r s21i

* run the staircase
save v(namp) v(rfout)
tran @TMAX@ @TSTOP@ 0 @TMAX@
let amp = v(namp)
let vout = v(rfout)
wrdata @NAME@.txt amp vout
.endc

.end
