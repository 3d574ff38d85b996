* VGA1 between copies of the LNA and VGA2, with the supply, reference and pins of the level above
.include ../spice/lm.spice
.include ../spice/wires.spice
.include stage_supply.inc

* STAGE
xvga1 v1_in ivga1 a1 s1 v1_out vdd_ip vdd_d1 g0 g1 0 vga1
xlm s1 a1 0 coil l={lm1}
Cw_a1 a1 0 {cw_a1}
Cw_s1 s1 0 {cw_s1}

* NEIGHBOURS
.include stage_lna_copy.inc
xtank1 lna_out vdd_lna v1_in ivga1 0 tank
xtank2 v1_out vdd_v1 v2_in ivga2 0 tank
.include stage_vga2_copy.inc

* PINS
Vcode0 b0 0 0
Vcode1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
