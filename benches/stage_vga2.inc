* VGA2 between copies of VGA1 and the buffer, with the supply, reference and pins of the level above
.include ../spice/lm.spice
.include ../spice/wires.spice
.include stage_supply.inc

* STAGE
xvga2 v2_in ivga2 a2 s2 v2_out vdd_ip vdd_d2 g2 g3 g4 0 vga2
xlm s2 a2 0 coil l={lm2}
Cw_a2 a2 0 {cw_a2}
Cw_s2 s2 0 {cw_s2}
xld2 v2_out vdd_v2 0 coil l=5n
Cw_v2_out v2_out 0 25f

* NEIGHBOURS
.include stage_vga1_copy.inc
xtank2 v1_out vdd_v1 v2_in ivga2 0 tank
.include stage_buf_copy.inc

* PINS
Vb0 b0 0 0
Vb1 b1 0 0
Vcode0 b2 0 0
Vcode1 b3 0 0
Vcode2 b4 0 0
