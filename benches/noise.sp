* Aquastep noise at code 31 over 2.40 to 2.48 GHz
.include ../spice/aquastep.spice
.param vdd=1.8
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 {vdd}
.include package.inc
.include pins.inc
.include code31.inc

* 50 ohm source, noisy at the bench temperature; the script refers it to 290 K.
* The load is noiseless because its noise belongs to the next stage.
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout 0 50 noisy=0

* KLU gives wrong noise results
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
wrdata supply.dat idd
noise v(rfout) vsrc lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
