abeam-drive gate bias settling after a full-scale code step

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc

* every code pin and DH from one source, up at 100 ns and down at 500 ns
* Each code holds for 400 ns, over five times the slowest settling (72 ns, sense gate at ss_cold).
.param code_step=1

* 50 ohm terminations, no drive
rs rfin vss 50
rl rfout vss 50

* the balun centre tap carries both gates and both feedback networks, as in use
xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
option numdgt=9

echo "settle: code 0 to 31 with DH and back"
save v(xdut.vgb) v(xdut.vsg)
tran 0.2n 900n 0 0.2n
meas tran vgb_hi find v(xdut.vgb) at=490n
meas tran vgb_lo find v(xdut.vgb) at=890n
meas tran vsg_hi find v(xdut.vsg) at=490n
meas tran vsg_lo find v(xdut.vsg) at=890n
let tol = 0.01*(vgb_hi-vgb_lo)
let tols = 0.01*(vsg_hi-vsg_lo)
let eup = abs(v(xdut.vgb)-vgb_hi)/tol
let edn = abs(v(xdut.vgb)-vgb_lo)/tol
let sup = abs(v(xdut.vsg)-vsg_hi)/tols
let sdn = abs(v(xdut.vsg)-vsg_lo)/tols
meas tran tgb_up when eup=1 fall=last from=100n to=490n
meas tran tgb_dn when edn=1 fall=last from=500n to=890n
meas tran tsg_up when sup=1 fall=last from=100n to=490n
meas tran tsg_dn when sdn=1 fall=last from=500n to=890n

* slower direction of each node
let settle_gb = 1e9*(tgb_up-100n)
if tgb_dn-500n > tgb_up-100n
  let settle_gb = 1e9*(tgb_dn-500n)
end
let settle_sg = 1e9*(tsg_up-100n)
if tsg_dn-500n > tsg_up-100n
  let settle_sg = 1e9*(tsg_dn-500n)
end
echo "vgb_settle_ns = $&settle_gb"
echo "vsg_settle_ns = $&settle_sg"
.endc

.end
