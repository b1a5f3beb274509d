abeam-drive bias calibration by cal_sar from power-up

.include $ROOT/circuits/abeam_drive.spice

.include $ROOT/benches/logic_sources.inc

* test mode after the search, code 16 with DH, for the untrimmed current
* The untrimmed current is a DC state of the circuit, so it is taken after the search, which
* must start at reset release.
.param tmanual=4.3u manual_code=1

* 50 ohm terminations, RF idle
rs rfin 0 50
rl rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* run the search with the RF path idle
* The step is bounded at 10 ns, because nothing moves faster than the bias between clock edges,
* and the edges set their own breakpoints. The RF benches need reltol 1e-4, but at idle the
* default 1e-3 gives the same currents (within 0.01 mA at tt) in half the time.
* ngspice lowers trtol to 1 when XSPICE devices are present, and xtrtol overrides it. The supply
* ramp and the time after DONE run at trtol 100, because they are read only as levels and 200 ns
* means. The search from 400 ns to 3.85 us keeps trtol 1, because a sample whose comparator
* oscillates at its trip point during a trial can take the next code under a looser control
* (sample 14 at tt took 9 in place of 10 at trtol 7).
* Each resume sets the breakpoint resolution to 5e-5 of the step limit (0.5 ps), far below the
* 1 ns clock edges and the 100 ps output edges.
echo "calibration: supply ramp, reset release at 420 ns, cal_sar search, test mode at 4.3 us"
save i(vpa) i(vdd) v(vdd) v(cmp) v(done) v(cal_err) v(co4) v(co3) v(co2) v(co1) v(co0) v(clk)
option reltol=1e-3
set xtrtol=100
stop when time=400n
stop when time=3.85u
tran 1n 5u 0 10n
set xtrtol=1
resume
set xtrtol=100
resume

* count clock periods from reset release to DONE
let ends = length(time)
let vhalf = 0.5*v(vdd)[ends-1]
meas tran t_done when v(done)=$&vhalf rise=1
let cycles = (t_done-421n)/100n
echo "cal_cycles = $&cycles"

* read the code and the error flag after DONE
meas tran code4 find v(co4) at=4.25u
meas tran code3 find v(co3) at=4.25u
meas tran code2 find v(co2) at=4.25u
meas tran code1 find v(co1) at=4.25u
meas tran code0 find v(co0) at=4.25u
meas tran error_level find v(cal_err) at=4.25u
let code = 16*(code4 gt vhalf)+8*(code3 gt vhalf)+4*(code2 gt vhalf)+2*(code1 gt vhalf)+(code0 gt vhalf)
let error_flag = error_level gt vhalf
echo "cal_code = $&code"
echo "cal_err = $&error_flag"

* quiescent currents from 200 ns after DONE, and at code 16 with DH in test mode
let from_done = t_done+200n
let to_done = t_done+400n
meas tran iq_core avg i(vpa) from=$&from_done to=$&to_done
meas tran iq_vdd avg i(vdd) from=$&from_done to=$&to_done
meas tran iq_untrimmed avg i(vpa) from=4.8u to=5u
let core = -1000*iq_core
let total = -1000*(iq_core+iq_vdd)
let untrimmed = -1000*iq_untrimmed
echo "iq_core_ma = $&core"
echo "iq_total_ma = $&total"
echo "iq_untrimmed_ma = $&untrimmed"

* keep the transient for the datasheet
let icore = -1000*i(vpa)
let vcmp = v(cmp)
let vcode = 16*(v(co4) gt vhalf)+8*(v(co3) gt vhalf)+4*(v(co2) gt vhalf)+2*(v(co1) gt vhalf)+(v(co0) gt vhalf)
let vdone = v(done)
wrdata calibration_transient.txt icore vcmp vcode vdone
.endc

.end
