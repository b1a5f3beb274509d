abeam-drive bias calibration from power-up

.include $ROOT/circuits/abeam_analog.spice

* supplies ramped from zero in 200 ns, held at their DC value for operating points
vpa vddpa 0 dc {vdd} pwl(0 0 200n {vdd})
vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})

* reference current with 1 Mohm source resistance
iref vdd nref 100u
rref vdd nref 1meg
vref nref iref 0

* code pins follow VDD through 1 kohm
* The untrimmed setting (code 16, DH high) holds until 600 ns, then the searched one. Operating
* points see the select source at its DC value of 1, so the search sets the searched bits alone.
vsel nsel 0 dc 1 pwl(0 0 600n 0 601n 1)
vu4 nu4 0 dc 1
vuh nuh 0 dc 1
vb4 nb4 0 dc 0
vb3 nb3 0 dc 0
vb2 nb2 0 dc 0
vb1 nb1 0 dc 0
vb0 nb0 0 dc 0
vbh nbh 0 dc 0
bc4 nc4 0 v=v(vdd)*(v(nsel)*v(nb4)+(1-v(nsel))*v(nu4))
bc3 nc3 0 v=v(vdd)*v(nsel)*v(nb3)
bc2 nc2 0 v=v(vdd)*v(nsel)*v(nb2)
bc1 nc1 0 v=v(vdd)*v(nsel)*v(nb1)
bc0 nc0 0 v=v(vdd)*v(nsel)*v(nb0)
bch nch 0 v=v(vdd)*(v(nsel)*v(nbh)+(1-v(nsel))*v(nuh))
rc4 nc4 c4 1k
rc3 nc3 c3 1k
rc2 nc2 c2 1k
rc1 nc1 c1 1k
rc0 nc0 c0 1k
rch nch dh 1k

* 50 ohm terminations, RF idle
rs rfin 0 50
rl rfout 0 50

xdut rfin rfout vddpa vdd 0 iref c4 c3 c2 c1 c0 dh cmp abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
option numdgt=9

* search the bias code, MSB first, then add the half step
echo "calibration: five-bit search over operating points"
set code = 0
set weight = 16
foreach bit vb4 vb3 vb2 vb1 vb0
  alter $bit dc=1
  op
  let trial = $code+$weight
  let half = $weight/2
  if v(cmp) < 0.5*v(vdd)
    set code = "$&trial"
  else
    alter $bit dc=0
  end
  set weight = "$&half"
end
alter vbh dc=1
echo "cal_code = $code"

* power up at the untrimmed setting, then switch to the searched code
* One transient carries both, because a second transient in one run does not start clean.
echo "calibration: supply ramp, untrimmed to 600 ns, searched code after"
save i(vpa) i(vdd) v(cmp)
tran 1n 1000n
meas tran iq_untrimmed avg i(vpa) from=500n to=600n
meas tran iq_core avg i(vpa) from=900n to=1000n
meas tran iq_vdd avg i(vdd) from=900n to=1000n
meas tran cmp_final avg v(cmp) from=900n to=1000n
let untrimmed = -1000*iq_untrimmed
let core = -1000*iq_core
let total = -1000*(iq_core+iq_vdd)
echo "iq_untrimmed_ma = $&untrimmed"
echo "iq_core_ma = $&core"
echo "iq_total_ma = $&total"
echo "cmp_final_v = $&cmp_final"
.endc

.end
