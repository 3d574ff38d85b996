* VGA1 alone: impedance of the LNA tank node at 2.44 GHz, at the stage's lowest and highest codes
.include ../build/spice/iref.spice
.include stage_vga1.inc
Vport1 p1 0 dc 0 ac 0 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

* 1 A into the node, so its voltage reads as its impedance
Itest 0 lna_out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
wrdata supply.dat idd

* CODE 0
ac lin 1 2.44e9 2.44e9
let z = v(lna_out)
wrdata tank_lna_out_0.dat z
let ohm = mag(z)
let deg = ph(z) * 180 / pi
echo "lna_out_ohm_code0 = $&ohm"
echo "lna_out_deg_code0 = $&deg"

* CODE 3
alter vcode0 dc = 1
alter vcode1 dc = 1
ac lin 1 2.44e9 2.44e9
let z = v(lna_out)
wrdata tank_lna_out_3.dat z
let ohm = mag(z)
let deg = ph(z) * 180 / pi
echo "lna_out_ohm_code3 = $&ohm"
echo "lna_out_deg_code3 = $&deg"
.endc
.end
