abeam-drive ACLR of the behavioural model

* The ACLR bench fills in the @NAME@ fields and writes @NAME@_iq.inc, the baseband PWL pair vi and vq.
.include @NAME@_iq.inc

.model abeam abeam_drive @PARAMETERS@
.option method=gear reltol=1e-4

* multicarrier signal on the carrier, from a 50 ohm source into 50 ohm
bsrc nsrc 0 v=v(vi)*cos(2*pi*@FREQUENCY@*time)-v(vq)*sin(2*pi*@FREQUENCY@*time)
rs nsrc rfin 50
rl rfout 0 50

nmodel rfin rfout abeam

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* keep one whole period of the baseband signal after the tanks have settled
save v(rfout)
tran @TMAX@ @TSTOP@ @TSTART@ @TMAX@
let vout = v(rfout)
wrdata @NAME@.txt vout
.endc

.end
