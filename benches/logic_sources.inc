* abeam-drive power-up, reference current, clock and logic pins of the whole chip

* supplies ramped from zero in 200 ns
vpa vddpa 0 dc {vdd} pwl(0 0 200n {vdd})
vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})

* reference current with 1 Mohm source resistance
iref vdd nref 100u
rref vdd nref 1meg
vref nref iref 0

* 10 MHz clock with 1 ns edges through 50 ohm
vclk nclk 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk nclk clk 50

* reset released at trelease, once the supplies and IREF have settled
* MANUAL rises at tmanual, with CODE_IN at 16 when manual_code is 1. With tmanual = 1 s the edge
* lies beyond every run, so it adds no breakpoint.
.param trelease=420n tmanual=1 manual_code=0
vrst nrst 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rrst nrst rst_n 1k
vmanual nmanual 0 pwl(0 0 {tmanual} 0 {tmanual+2n} {vdd})
rmanual nmanual manual 1k
vcode nhigh 0 {manual_code*vdd}
rci4 nhigh ci4 1k
rci3 ci3 0 1k
rci2 ci2 0 1k
rci1 ci1 0 1k
rci0 ci0 0 1k

* EN low from ten_fall to ten_rise, through 1 kohm with 2 ns edges
* With both times at 1 s the pin stays high in every run and adds no breakpoint.
.param ten_fall=1 ten_rise=1.5
ven nen 0 pwl(0 0 200n {vdd} {ten_fall} {vdd} {ten_fall+2n} 0 {ten_rise} 0 {ten_rise+2n} {vdd})
ren nen en 1k

* whole chip, outputs loaded by a pad each
xdut rfin rfout vddpa vdd 0 iref clk rst_n manual ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 cmp done cal_err en abeam_drive
cco4 co4 0 50f
cco3 co3 0 50f
cco2 co2 0 50f
cco1 co1 0 50f
cco0 co0 0 50f
ccmp cmp 0 50f
cdone done 0 50f
ccal_err cal_err 0 50f
