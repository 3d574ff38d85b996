* Aquastep supply power after power-on, code 0 then code 31
.include ../spice/aquastep.spice
.param vdd=1.8
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 pwl 0 0 200n {vdd}
.include package.inc
.include pins.inc

* code 0 until 3 us, then code 31 through 100 ps edges
Vb0 b0 0 pwl 0 0 3u 0 3.0001u 1
Vb1 b1 0 pwl 0 0 3u 0 3.0001u 1
Vb2 b2 0 pwl 0 0 3u 0 3.0001u 1
Vb3 b3 0 pwl 0 0 3u 0 3.0001u 1
Vb4 b4 0 pwl 0 0 3u 0 3.0001u 1
Rsrc rfin 0 50
Rload rfout 0 50

.save i(vsup)
.tran 1n 5u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
meas tran isup0 avg i(vsup) from=2u to=3u
meas tran isup31 avg i(vsup) from=4u to=5u
let idd0 = -isup0
let idd31 = -isup31

* a plot of its own, so the two averages are written once and not against the time scale
setplot new
let point = 0
let idd0 = tran1.idd0
let idd31 = tran1.idd31
wrdata power.dat idd0 idd31
.endc
.end
