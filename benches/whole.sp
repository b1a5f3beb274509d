abeam-drive whole circuit, calibrated by cal_sar, then driven at 1.9 GHz

.include $ROOT/circuits/abeam_drive.spice

.include $ROOT/benches/logic_sources.inc
bsupply supply 0 v=v(vdd)

* drive at 1.9 GHz from trf, 8 periods at psmall, then 8 periods at ptop (dBm available)
.param fdrive=1.9e9 trf=4u psmall=-20 ptop=12
bamp namp 0 v=time < trf ? 0 : sqrt(0.4)*pow(10, ((time-trf)*fdrive < 8 ? psmall : ptop)/20)
bsrc nsrc 0 v=v(namp)*sin(2*pi*fdrive*(time-trf))
rs nsrc rfin 50
rl rfout 0 50

* time grid for the drive
* This unloaded source sets a breakpoint every 1/64 period from trf, so the drive gets the power
* bench's step while the search before it runs at its own 10 ns.
vgrid ngrid 0 pulse(0 1 {trf} 1p 1p {0.5/(32*fdrive)-1p} {1/(32*fdrive)})
rgrid ngrid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Times print to 12 digits, because steps of a few fs near the top drive print as one time at 9.
option numdgt=12

* calibrate, then drive
echo "whole: supply ramp, cal_sar search, DONE, then 1.9 GHz at -20 and +12 dBm available from 4 us"
save v(namp) v(rfout) i(vpa) i(vdd) v(supply) v(done) v(co4) v(co3) v(co2) v(co1) v(co0)
option reltol=1e-3
tran 1n 4.00843u 0 10n

* check that the search finished before the drive
let ends = length(time)
let vhalf = 0.5*v(supply)[ends-1]
meas tran t_done when v(done)=$&vhalf rise=1
let done_early = t_done lt 3.9u
echo "whole_done_before_rf = $&done_early"
meas tran code4 find v(co4) at=3.95u
meas tran code3 find v(co3) at=3.95u
meas tran code2 find v(co2) at=3.95u
meas tran code1 find v(co1) at=3.95u
meas tran code0 find v(co0) at=3.95u
let code = 16*(code4 gt vhalf)+8*(code3 gt vhalf)+4*(code2 gt vhalf)+2*(code1 gt vhalf)+(code0 gt vhalf)
echo "whole_code = $&code"

* write the drive window for the post script
let amp = v(namp)
let vout = v(rfout)
let ivddpa = -i(vpa)
let ivdd = -i(vdd)
let vsup = v(supply)
wrdata whole_1g9.txt amp vout ivddpa ivdd vsup
.endc

.end
