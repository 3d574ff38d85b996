* Aquastep power-on, then codes 0 to 31 stepped through the pins under a 2.44 GHz tone
.include ../spice/aquastep.spice
.param vdd=1.8
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 pwl 0 0 200n {vdd}
.include package.inc
.include pins.inc

* binary count from code 0 at 1.4 us, one code every 36 ns, 100 ps edges
.param t0=1.4u tseg=36n tedge=100p
Vb0 b0 0 pulse(0 1 {t0 + tseg} {tedge} {tedge} {tseg - tedge} {2 * tseg})
Vb1 b1 0 pulse(0 1 {t0 + 2 * tseg} {tedge} {tedge} {2 * tseg - tedge} {4 * tseg})
Vb2 b2 0 pulse(0 1 {t0 + 4 * tseg} {tedge} {tedge} {4 * tseg - tedge} {8 * tseg})
Vb3 b3 0 pulse(0 1 {t0 + 8 * tseg} {tedge} {tedge} {8 * tseg - tedge} {16 * tseg})
Vb4 b4 0 pulse(0 1 {t0 + 16 * tseg} {tedge} {tedge} {16 * tseg - tedge} {32 * tseg})

* -40 dBm available from 50 ohm, on from 1.3 us
Vsrc src 0 dc 0 sin(0 6.3246m 2.44e9 1.3u)
Rsrc src rfin 50
Rload rfout 0 50

.save v(rfout) v(src) v(b0) v(b1) v(b2) v(b3) v(b4)
.tran 5p {t0 + 32 * tseg} 0 10p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata tran_codes.dat v(rfout) v(src) v(b0) v(b1) v(b2) v(b3) v(b4)
.endc
.end
