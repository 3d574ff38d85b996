* Aquastep top level: leaves, coils, interstage coupling, decoupled supply branches
.include lm.spice
.include wires.spice
.subckt aquastep rfin rfout g4 g3 g2 g1 g0 vdd vss

* SUPPLY BRANCHES
* Each load and each dump drain returns through about 10 ohm to its own MIM, so one stage's
* signal current does not reach another stage's tank through the package.
XRbr_lna vdd vdd_lna sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_lna vdd_lna vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XRbr_v1 vdd vdd_v1 sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_v1 vdd_v1 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XRbr_d1 vdd vdd_d1 sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_d1 vdd_d1 vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
XRbr_v2 vdd vdd_v2 sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_v2 vdd_v2 vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
XRbr_d2 vdd vdd_d2 sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_d2 vdd_d2 vss sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1   $ VGA2 dumps most of its signal here at low codes
XRbr_buf vdd vdd_buf sky130_fd_pr__res_generic_po W=5 L=1 m=1
XCbr_buf vdd_buf vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* DAMPING LEG
* 39 pF with 2.4 ohm, about sqrt(L/C) for 1 nH of package against 150 pF, brings the
* package resonance near 410 MHz to a Q of about 1.
XRdamp vdd damp sky130_fd_pr__res_generic_po W=10 L=0.5 m=1
XCdamp damp vss sky130_fd_pr__cap_mim_m3_1 W=140 L=140 MF=1 m=1

* WIRE LOADS
* Estimated routing between the leaves and to the coils, until the floorplan gives real values
Cw_rfin rfin vss 30f
Cw_lna_out lna_out vss 25f
Cw_v1_out v1_out vss 25f
Cw_v2_out v2_out vss 25f
Cw_rfout rfout vss 30f

* BIAS
xiref ilna ivga1 ivga2 ibuf vdd vss iref

* LNA
xlg rfin lna_in vss coil l=7.6n
xlna lna_in lna_src lna_out ilna vdd vss lna
xls lna_src vss vss coil l=1.0n

* LNA TANK
* 460 ohm of res_high_po in parallel with the coil's own loss sets a loaded Q near 4, wide
* enough for the band over corners; it tracks the reference resistor, so gm times R holds.
xld lna_out vdd_lna vss coil l=3n
XRt1 lna_out vdd_lna vss sky130_fd_pr__res_high_po W=2 L=1.6 mult=1 m=1
XCt1 lna_out vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1
XCc1 lna_out v1_in sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRb1 ivga1 v1_in vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1

* VGA1
xvga1 v1_in ivga1 a1 s1 v1_out vdd vdd_d1 g0 g1 vss vga1
xlm1 s1 a1 vss coil l={lm1}
Cw_a1 a1 vss {cw_a1}
Cw_s1 s1 vss {cw_s1}

* VGA1 TANK
xld1 v1_out vdd_v1 vss coil l=3n
XRt2 v1_out vdd_v1 vss sky130_fd_pr__res_high_po W=2 L=1.6 mult=1 m=1
XCt2 v1_out vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1
XCc2 v1_out v2_in sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRb2 ivga2 v2_in vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1

* VGA2
xvga2 v2_in ivga2 a2 s2 v2_out vdd vdd_d2 g2 g3 g4 vss vga2
xlm2 s2 a2 vss coil l={lm2}
Cw_a2 a2 vss {cw_a2}
Cw_s2 s2 vss {cw_s2}
xld2 v2_out vdd_v2 vss coil l=5n   $ DC feed only, the buffer's source is the load

* BUFFER
xbuf v2_out rfout ibuf vdd vdd_buf vss buf

.ends aquastep
