* Aquastep S-parameters with the compensation coils as parameters, both shorted (1 pH) unless set
.param lm1=1p lm2=1p
.csparam log_sweep=0 points=9 fstart=2.40e9 fstop=2.48e9
.include ../spice/aquastep.spice
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep lm1={lm1} lm2={lm2}
.include sp_codes.inc
.end
