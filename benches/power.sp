abeam-drive drive sweeps from a 50 ohm source into 50 ohm

.include $ROOT/circuits/abeam_analog.spice

.include $ROOT/benches/sources.inc

* supply setting, for the DC power drawn from both sources
bsupply supply 0 v={vdd}

* drive staircase at fdrive, one transient for each frequency
* A small-signal step at psmall for 14 periods, then nsteps steps of pstep dB ending at ptop, 7 periods each.
* The control block sets every parameter with alterparam before each reset.
.param fdrive=1.9e9 psmall=-20 pstep=2 ptop=12 nsteps=10
bamp namp 0 v=sqrt(0.4)*pow(10, (floor(time*fdrive) < 14 ? psmall : ptop-pstep*(nsteps-1-min(floor((floor(time*fdrive)-14)/7), nsteps-1)))/20)
* The source and load return to the IP's VSS, as ground-signal-ground probes on its pads do.
bsrc nsrc vss v=v(namp)*sin(2*pi*fdrive*time)

* small-signal source for the AC reference, 0 V in the transients
vac nin nsrc dc 0 ac 1
rs nin rfin 50
rl rfout vss 50

xdut rfin rfout vddpa vdd vss iref c4 c3 c2 c1 c0 dh cmp vdd abeam_analog
ccmp cmp 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Times print to 12 digits, because steps of a few fs near the top drive print as one time at 9.
option numdgt=12

* set the drive grid, in dBm of available power
* The top step of +12 dBm is the stated maximum input power, the least drive on this grid at which
* every corner and frequency is compressed by 3 dB. ff_cold at 2.1 GHz gets there last, near
* +10.6 dBm.
set psmall = -20
set pstep = 2
set ptop = 12
set nsteps = 10

.endc

.include $ROOT/benches/code_search.inc

.control

* take S21 at calibrated bias on a grid that holds the four drive frequencies
echo "power: S21 from 1.4 to 2.1 GHz for the small-signal reference"
ac lin 15 1.4e9 2.1e9
let s21db = db(2*v(rfout,vss))
wrdata power_s21.txt s21db

* sweep each frequency from the calibrated idle state
* A second tran in one run starts from the state that the first one left, so the circuit is reset
* before every transient and the searched code is applied again, because reset drops every alter.
set tags = ( "1g4" "1g75" "1g9" "2g1" )
set freqs = ( 1.4e9 1.75e9 1.9e9 2.1e9 )
set suffix = ".txt"
set index = 1
foreach tag $tags
  set freq = $freqs[$index]
  echo "power: sweeping the drive at $freq Hz from idle, $psmall dBm, then $nsteps steps to $ptop dBm"
  alterparam fdrive = $freq
  alterparam psmall = $psmall
  alterparam pstep = $pstep
  alterparam ptop = $ptop
  alterparam nsteps = $nsteps
  reset
  foreach pin $pins
    alter $pin dc=$vhigh
  end

  * run the staircase
  * Inductor currents run from the first node of each element to its second, so lpa carries
  * current away from DA, lpb into DB, and each trap away from its drain.
  save v(namp) v(rfout) v(vss) i(vpa) i(vdd) v(supply) v(xdut.ga) v(xdut.gb) v(xdut.xcore.xa) v(xdut.xcore.xb) v(xdut.da) v(xdut.db) v(xdut.xcore.vcas) l.xdut.xout.lpa#branch l.xdut.xout.lpb#branch l.xdut.xtrapa.lt#branch l.xdut.xtrapb.lt#branch
  let tstop = (14+7*$nsteps)/$freq
  let tmax = 1/(64*$freq)
  set tstop = "$&tstop"
  set tmax = "$&tmax"
  tran $tmax $tstop 0 $tmax

  * write the sweep for the post script
  let amp = v(namp)
  let vout = v(rfout)-v(vss)
  let ivddpa = -i(vpa)
  let ivdd = -i(vdd)
  let vsup = v(supply)
  let ga = v(xdut.ga)-v(vss)
  let gb = v(xdut.gb)-v(vss)
  let xa = v(xdut.xcore.xa)-v(vss)
  let xb = v(xdut.xcore.xb)-v(vss)
  let da = v(xdut.da)-v(vss)
  let db = v(xdut.db)-v(vss)
  let vcas = v(xdut.xcore.vcas)-v(vss)
  let ipa = l.xdut.xout.lpa#branch
  let ipb = l.xdut.xout.lpb#branch
  let itrapa = l.xdut.xtrapa.lt#branch
  let itrapb = l.xdut.xtrapb.lt#branch
  wrdata power_$tag$suffix amp vout ivddpa ivdd vsup ga gb xa xb da db vcas ipa ipb itrapa itrapb
  let next = $index+1
  set index = "$&next"
end
.endc

.end
