* abeam-drive bench supplies, reference current and code pins

* supplies
* chip = 1 feeds the supplies through bond wires and the ground through the package.
* VDDPA steps by kick volts in 20 ps at tkick. With kick = 0 and tkick = 1 s the step
* lies beyond every run, so it adds no breakpoint.
.param chip=0 kick=0 tkick=1
.if (chip == 1)
vpa pa_pin 0 dc {vdd} pwl(0 {vdd} {tkick} {vdd} {tkick+20p} {vdd+kick})
lpa pa_pin pa_wire 1n
rpa pa_wire vddpa 0.1
vdd dd_pin 0 {vdd}
ldd dd_pin vdd 1n
lss vss 0 0.25n
.else
vpa vddpa 0 dc {vdd} pwl(0 {vdd} {tkick} {vdd} {tkick+20p} {vdd+kick})
vdd vdd 0 {vdd}
vss vss 0 0
.endif

* reference current with 1 Mohm source resistance
* ref_limit = 1 lets the current fold back within about 0.1 V of VDD, as a mirror's output does, for
* a bench in which the pin stops drawing.
.param ref_limit=0
.if (ref_limit == 1)
bref vdd nref i=100u*tanh(max(v(vdd,nref),0)/50m)
.else
iref vdd nref 100u
.endif
rref vdd nref 1meg
vref nref iref 0

* code pins driven through 1 kohm
* code_step = 1 drives every code pin and DH from one source, up at 100 ns and down at 500 ns.
.param code_step=0
.if (code_step == 1)
vstep nstep 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
rc4 nstep c4 1k
rc3 nstep c3 1k
rc2 nstep c2 1k
rc1 nstep c1 1k
rc0 nstep c0 1k
rdh nstep dh 1k
.else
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
.endif
