* VGA1 alone: S-parameters over 2.40 to 2.48 GHz at its 4 codes, between copies of the LNA and VGA2
.csparam log_sweep=0 codes=4 points=9 fstart=2.40e9 fstop=2.48e9
.include ../build/spice/iref.spice
.include stage_vga1.inc
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
.include code_sweep.inc
.end
