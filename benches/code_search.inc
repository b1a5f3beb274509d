* Bias code search over operating points

* search the bias code, MSB first, then add the half step
* The search runs over operating points in place of cal_sar, whose 3.4 us search at an RF time
* step would take about 500,000 steps. It finds the code that cal_sar finds in the calibration
* bench. pins lists the code pins set high, for a deck that applies them again after a reset.
.control
op
let vh = v(vdd)
set vhigh = "$&vh"
set code = 0
set weight = 16
set pins = ( vdh )
foreach pin vc4 vc3 vc2 vc1 vc0
  alter $pin dc=$vhigh
  op
  let trial = $code+$weight
  let half = $weight/2
  if v(cmp) < 0.5*$vhigh
    set code = "$&trial"
    set pins = ( $pins $pin )
  else
    alter $pin dc=0
  end
  set weight = "$&half"
end
alter vdh dc=$vhigh
echo "cal_code = $code"
.endc
