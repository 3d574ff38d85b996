* Aquastep stability: S-parameters from 0.1 to 10 GHz at all 32 codes
.csparam log_sweep=1 points=25 fstart=0.1e9 fstop=10e9
.include ../spice/aquastep.spice
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
.include sp_codes.inc
.end
