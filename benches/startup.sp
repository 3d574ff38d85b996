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

* REFERENCE RESISTOR AT THIS CORNER
* Same kit device and geometry as Rs in the reference, fed a known current, so that the script can
* compute the current that the reference's own equation gives for this corner's resistor.
Iref_probe 0 rprobe_feed 100u
Vref_probe rprobe_feed rprobe 0
XRref_probe rprobe 0 0 sky130_fd_pr__res_high_po W=1 L=0.6 mult=1 m=1
Btemp temp_c 0 V = temper

.save @m.xdut.xiref.xm1.msky130_fd_pr__nfet_01v8[id] v(rprobe) i(vref_probe) v(temp_c)
.tran 10n {ramp + 20u} 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
let iref = @m.xdut.xiref.xm1.msky130_fd_pr__nfet_01v8[id]
let vres = v(rprobe)
let ires = i(vref_probe)
let temp_c = v(temp_c)
wrdata startup.dat iref vres ires temp_c
.endc
.end
