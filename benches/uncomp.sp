* Aquastep S-parameters with both compensation coils shorted (1 pH) unless set
.csparam log_sweep=0 points=9 fstart=2.40e9 fstop=2.48e9
.include ../spice/aquastep.spice
* after the level above, whose spice/lm.spice sets the design values
.param lm1=1p lm2=1p
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
.include sp_codes.inc
.end
