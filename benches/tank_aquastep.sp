* Aquastep: impedance of the two interstage tank nodes at 2.44 GHz, at codes 3, 28 and 31
.include ../spice/aquastep.spice
.param vdd=1.8
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 {vdd}
.include package.inc
.include pins.inc
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vport1 rfin 0 dc 0 ac 0 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* 1 A into one node at a time, so its voltage reads as its impedance
Itest_lna_out 0 xdut.lna_out dc 0 ac 0
Itest_v1_out 0 xdut.v1_out dc 0 ac 0

* Codes 28 and 31 are VGA1's lowest and highest with VGA2 at its highest, and 3 and 31 are VGA2's
* with VGA1 at its highest, as in the stage benches' copies.
.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
wrdata supply.dat idd

foreach code 3 28 31
  let bits = $code
  alter vb0 dc = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter vb1 dc = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter vb2 dc = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter vb3 dc = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter vb4 dc = bits - 2 * floor(bits / 2)
  foreach node lna_out v1_out
    alter @itest_{$node}[acmag] = 1
    ac lin 1 2.44e9 2.44e9
    let z = v(xdut.{$node})
    wrdata tank_{$node}_{$code}.dat z
    let ohm = mag(z)
    let deg = ph(z) * 180 / pi
    echo "{$node}_ohm_code{$code} = $&ohm"
    echo "{$node}_deg_code{$code} = $&deg"
    alter @itest_{$node}[acmag] = 0
  end
end
.endc
.end
