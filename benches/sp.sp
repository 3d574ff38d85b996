* Aquastep S-parameters over 2.40 to 2.48 GHz at all 32 codes
.csparam log_sweep=0 points=9 fstart=2.40e9 fstop=2.48e9
.include ../spice/aquastep.spice
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
.include sp_codes.inc
.end
