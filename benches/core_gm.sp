abeam-drive core transconductance and drain capacitance at 9 mA a half

* drains and cascode gate from the supply, both gates from one bias source
vda nda 0 {vdd}
vdb ndb 0 {vdd}
vcas vcas 0 {vdd}
vgate ngate 0 0.5 ac 0
vga ngate ga 0 ac 0
vgb ngate gb 0 ac 0
vda_ac nda da 0 ac 0
vdb_ac ndb db 0 ac 0

* replicas on the gate bias, sense drain on the supply, tuning capacitors grounded
xdut da db ga gb ngate ngate vcas 0 0 0 0 vcas 0 pa_core

.control
set num_threads=1
option numdgt=9

* bisect the gate bias for 9 mA in half A
let vlo = 0.2
let vhi = 0.9
let k = 0
while k < 30
  let vmid = (vlo+vhi)/2
  set vset = "$&vmid"
  alter vgate dc=$vset
  op
  if -i(vda) > 9m
    let vhi = vmid
  else
    let vlo = vmid
  end
  let k = k+1
end
let vmid = (vlo+vhi)/2
set vset = "$&vmid"
alter vgate dc=$vset
op
let ida = -1000*i(vda)
let idb = -1000*i(vdb)
echo "vgate_v = $vset"
echo "id_a_ma = $&ida"
echo "id_b_ma = $&idb"

* transconductance, each gate driven in turn with the drains held
* The drain current includes the 2.6 kohm feedback branch, 0.4 mS against about 120 mS.
alter vga ac=1
ac lin 1 100e6 100e6
let gma = 1000*real(-i(vda_ac))
set gma = "$&gma"
alter vga ac=0
alter vgb ac=1
ac lin 1 100e6 100e6
let gmb = 1000*real(-i(vdb_ac))
set gmb = "$&gmb"
alter vgb ac=0

* drain capacitance at 1.9 GHz, each drain driven in turn with the gates held
alter vda_ac ac=1
ac lin 1 1.9e9 1.9e9
let cda = 1e12*imag(-i(vda_ac))/(2*pi*1.9e9)
set cda = "$&cda"
alter vda_ac ac=0
alter vdb_ac ac=1
ac lin 1 1.9e9 1.9e9
let cdb = 1e12*imag(-i(vdb_ac))/(2*pi*1.9e9)
set cdb = "$&cdb"

* worse half of each, from the values kept across the four plots
let gma = $gma
let gmb = $gmb
let cda = $cda
let cdb = $cdb
let gm_min = gma
if gmb < gma
  let gm_min = gmb
end
let cd_max = cda
if cdb > cda
  let cd_max = cdb
end
echo "gm_a_ms = $&gma"
echo "gm_b_ms = $&gmb"
echo "cd_a_pf = $&cda"
echo "cd_b_pf = $&cdb"
echo "gm_half_ms = $&gm_min"
echo "cdrain_half_pf = $&cd_max"
.endc

.end
