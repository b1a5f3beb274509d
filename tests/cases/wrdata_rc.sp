wrdata format of an RC low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1n 4n
wrdata wrdata_rc_tran.txt v(in) v(out) i(v1)
ac lin 3 1e8 3e8
wrdata wrdata_rc_ac.txt v(out)
.endc
.end
