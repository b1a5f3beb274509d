abeam-drive transformer windings and loaded output network

.include $ROOT/circuits/balun_in.spice
.include $ROOT/circuits/xfmr_out.spice
.include $ROOT/circuits/trap_2f.spice
.include $ROOT/circuits/tap_decap.spice
.include $ROOT/circuits/core_leads.spice

* output transformer, primary end to end
io1 0 a1 dc 0 ac 1
io1b db1 0 dc 0 ac 1
rc1 t1 0 1e9
rl1 o1 0 1e9
xo1 a1 db1 t1 s1a sm1 o1 0 xfmr_out

* secondary S1
io2 0 s1b dc 0 ac 1
io2b sm2 0 dc 0 ac 1
rt2 t2 0 1e9
rl2 o2 0 1e9
xo2 da2 db2 t2 s1b sm2 o2 0 xfmr_out

* secondary S2
io3 0 sm3 dc 0 ac 1
rt3 t3 0 1e9
rl3 o3 0 1e9
xo3 da3 db3 t3 s13 sm3 o3 0 xfmr_out

* primary half A, for the half-to-half coupling
io4 0 da4 dc 0 ac 1
rl4 o4 0 1e9
xo4 da4 db4 0 s14 sm4 o4 0 xfmr_out

* primary half B
io5 0 t5 dc 0 ac 1
rl5 o5 0 1e9
xo5 da5 0 t5 s15 sm5 o5 0 xfmr_out

* common mode at one drain, both drains driven alike, centre tap grounded
io6 0 da6 dc 0 ac 1
io6b 0 db6 dc 0 ac 1
rl6 o6 0 1e9
xo6 da6 db6 0 s16 sm6 o6 0 xfmr_out

* common mode at one drain on the whole output network, both drains driven alike, with the core
* (its extracted drain capacitance at the fixed bias below), the traps and the centre tap's
* decoupling, the tap first on the supply and then fed through a 1 nH bond wire
io7 0 da7 dc 0 ac 1
io7b 0 db7 dc 0 ac 1
xcm7 da7 db7 vgdc vgdc vgdc vgdc vddcm s17c sm7 sm7 0 vddcm 0 pa_core
xleads7 s17c s17 core_leads
xo7 da7 db7 vddcm s17 sm7 o7 0 xfmr_out
xt7a da7 0 trap_2f
xt7b db7 0 trap_2f
xd7 vddcm 0 tap_decap
rl7 o7 0 50
io8 0 da8 dc 0 ac 1
io8b 0 db8 dc 0 ac 1
xcm8 da8 db8 vgdc vgdc vgdc vgdc vddcm s18c sm8 sm8 0 vddcm 0 pa_core
xleads8 s18c s18 core_leads
xo8 da8 db8 t8 s18 sm8 o8 0 xfmr_out
xt8a da8 0 trap_2f
xt8b db8 0 trap_2f
xd8 t8 0 tap_decap
lbond8 vddcm nb8 1n
rbond8 nb8 t8 0.1
rl8 o8 0 50
vsupplycm vddcm 0 {vdd}

* balun primary
ib1 0 rfb1 dc 0 ac 1
rsp1 spb1 0 1e9
xb1 rfb1 spb1 snb1 ctb1 0 balun_in

* balun secondary end to end
ib2 0 spb2 dc 0 ac 1
ib2b snb2 0 dc 0 ac 1
xb2 rfb2 spb2 snb2 ctb2 0 balun_in

* loaded output network, the core driven at its gates at a fixed bias
* The core carries its own tuning capacitors, so the resonances come out as built.
vsupply vdd 0 {vdd}
vbias vgdc 0 0.51
vga ga vgdc dc 0 ac 0.5
vgb gb vgdc dc 0 ac -0.5
vmda dac dan 0
vmdb dbc dbn 0
xcore dac dbc ga gb vgdc vgdc vdd s1c smn smn 0 vdd 0 pa_core
xleads s1c s1n core_leads
xout dan dbn vdd s1n smn outn 0 xfmr_out
xtrapa dan 0 trap_2f
xtrapb dbn 0 trap_2f
rload outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
echo "xfmr: core current at the fixed bias"
let icore = -1000*i(vsupply)
echo "core_bias_ma = $&icore"
ac lin 401 0.5e9 4.5e9

* winding impedances
let zp = v(a1)-v(db1)
let zp_s1 = v(s1a)-v(sm1)
let zp_s2 = v(sm1)
let zs1 = v(s1b)-v(sm2)
let zs1_s2 = v(sm2)
let zs2 = v(sm3)
let zha = v(da4)
let zhb_ha = -v(db4)
let zhb = v(t5)
let zcm = v(da6)
let zcm_loaded = v(da7)
let zcm_bond = v(da8)
let zb1 = v(rfb1)
let zb1_s = v(spb1)-v(snb1)
let zbs = v(spb2)-v(snb2)

* loaded network, drain power and load power
let vout = v(outn)
let pin = 0.5*real(v(dan)*conj(i(vmda))+v(dbn)*conj(i(vmdb)))
let pout = 0.5*mag(v(outn))^2/50
wrdata xfmr.txt zp zp_s1 zp_s2 zs1 zs1_s2 zs2 zha zhb_ha zhb zcm zcm_loaded zcm_bond zb1 zb1_s zbs vout pin pout
.endc

.end
