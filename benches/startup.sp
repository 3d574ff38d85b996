* Aquastep start-up: supply ramp from zero over {ramp}, reference current after it
.include ../spice/aquastep.spice
.param vdd=1.8 ramp=1u
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 pwl 0 0 {ramp} {vdd}
.include package.inc
.include pins.inc
.include code31.inc
Rsrc rfin 0 50
Rload rfout 0 50

.save @m.xdut.xiref.xm1.msky130_fd_pr__nfet_01v8[id]
.tran 10n {ramp + 20u} 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
let iref = @m.xdut.xiref.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat iref
.endc
.end
