* Aquastep power-on, a quiet window, then a 2.44 GHz tone at -40 dBm, code 31
.include ../spice/aquastep.spice
.param vdd=1.8
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 pwl 0 0 200n {vdd}
.include package.inc
.include pins.inc
.include code31.inc

* -40 dBm available from 50 ohm is 6.325 mV peak behind the source resistor
Vsrc src 0 dc 0 sin(0 6.3246m 2.44e9 1.3u)
Rsrc src rfin 50
Rload rfout 0 50

.save v(rfout) v(src)
.tran 5p 1.5u 0 10p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata tran.dat v(rfout) v(src)
.endc
.end
