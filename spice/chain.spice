* Supply branches and interstage tanks of the level above, shared with the stage benches

* SUPPLY BRANCHES
* Each load and each dump drain returns through about 10 ohm to its own MIM, so one stage's
* signal current does not reach another stage's tank through the package. The damping leg's
* 39 pF with 2.4 ohm, about sqrt(L/C) for 1 nH of package against 150 pF, brings the package
* resonance near 410 MHz to a Q of about 1.
.subckt branches vdd vss vdd_lna vdd_v1 vdd_d1 vdd_v2 vdd_d2 vdd_buf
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
XRdamp vdd damp sky130_fd_pr__res_generic_po W=10 L=0.5 m=1
XCdamp damp vss sky130_fd_pr__cap_mim_m3_1 W=140 L=140 MF=1 m=1
.ends branches

* INTERSTAGE TANK
* 460 ohm of res_high_po in parallel with the coil's own loss sets a loaded Q near 4, wide
* enough for the band over corners; it tracks the reference resistor, so gm times R holds.
* The next stage's gate is biased from its mirror output through 20 squares of res_high_po.
.subckt tank out supply next bias vss
xld out supply vss coil l=3n
XRt out supply vss sky130_fd_pr__res_high_po W=2 L=1.6 mult=1 m=1
XCt out vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1
XCc out next sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRb bias next vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
Cw out vss 25f   $ estimated wire load
.ends tank
