* Aquastep linearity: a 2.44 GHz tone stepped up 1 dB at a time from the operating point, one code
.include ../spice/aquastep.spice
.param vdd=1.8
.param code=31
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 {vdd}
.include package.inc
.include pins.inc

* CODE BITS
Vb0 b0 0 {code - 2 * floor(code / 2)}
Vb1 b1 0 {floor(code / 2) - 2 * floor(code / 4)}
Vb2 b2 0 {floor(code / 4) - 2 * floor(code / 8)}
Vb3 b3 0 {floor(code / 8) - 2 * floor(code / 16)}
Vb4 b4 0 {floor(code / 16)}

* INPUT STAIRCASE
* One level at pfirst for the small-signal gain, then pstart to pstop in steps of pstep. Every level
* lasts a whole number of tone periods, so each step falls on a zero crossing and the source voltage
* stays continuous. The level node carries the available power in dBm.
.param pfirst=-60 pstart=-50 pstop=-20 pstep=1 periods=44
.param tlevel={periods / 2.44e9} levels={2 + (pstop - pstart) / pstep}
Blevel level 0 V = time < {tlevel} ? {pfirst} : min({pstart} + {pstep} * floor(time / {tlevel} - 1), {pstop})

* The peak EMF behind 50 ohm is sqrt(8 * 50 ohm * P), or sqrt(0.4 * 10^(dBm / 10)) volts.
Bsrc src 0 V = sqrt(0.4 * pwr(10, v(level) / 10)) * sin(2 * pi * 2.44e9 * time)
Rsrc src rfin 50
Rload rfout 0 50

.save v(rfout) v(src) v(level) i(vsup)
* The third harmonic needs 16 steps a period in the post script; a 5 ps ceiling gives it 27.
.tran 5p {levels * tlevel} 0 5p

.control
set wr_singlescale
set wr_vecnames

* supply current at the operating point, for the bias guard
op
let idd = -i(vsup)
wrdata supply.dat idd

run
wrdata linearity.dat v(rfout) v(src) v(level)
.endc
.end
