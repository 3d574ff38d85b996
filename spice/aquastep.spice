* Aquastep top level: leaves, coils, interstage coupling, decoupled supply branches
.include lm.spice
.include wires.spice
.include chain.spice
.subckt aquastep rfin rfout g4 g3 g2 g1 g0 vdd vss

xbranches vdd vss vdd_lna vdd_v1 vdd_d1 vdd_v2 vdd_d2 vdd_buf branches

* WIRE LOADS
* Estimated routing between the leaves, until the floorplan gives real values
Cw_rfin rfin vss 30f
Cw_v2_out v2_out vss 25f
Cw_rfout rfout vss 30f

* BIAS
xiref ilna ivga1 ivga2 ibuf vdd vss iref

* LNA
xlg rfin lna_in vss coil l=7.6n
xlna lna_in lna_src lna_out ilna vdd vss lna
xls lna_src vss vss coil l=1.0n
xtank1 lna_out vdd_lna v1_in ivga1 vss tank

* VGA1
xvga1 v1_in ivga1 a1 s1 v1_out vdd vdd_d1 g0 g1 vss vga1
xlm1 s1 a1 vss coil l={lm1}
Cw_a1 a1 vss {cw_a1}
Cw_s1 s1 vss {cw_s1}
xtank2 v1_out vdd_v1 v2_in ivga2 vss tank

* VGA2
xvga2 v2_in ivga2 a2 s2 v2_out vdd vdd_d2 g2 g3 g4 vss vga2
xlm2 s2 a2 vss coil l={lm2}
Cw_a2 a2 vss {cw_a2}
Cw_s2 s2 vss {cw_s2}
xld2 v2_out vdd_v2 vss coil l=5n   $ DC feed only, the buffer's source is the load

* BUFFER
xbuf v2_out rfout ibuf vdd vdd_buf vss buf

.ends aquastep
