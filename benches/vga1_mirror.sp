* VGA1's transconductor against its replica: DC currents at the stage's highest code
.include ../spice/lm.spice
.include stage_supply.inc
.include ../build/spice/iref.spice

* CORE
* The core's vss and ib pass through ammeters: every DC current of the core leaves by vss, and
* only the replica's enters by ib, so the transconductor carries their difference.
xvga1 in ib a s out vdd_ip vdd_d1 g0 g1 vss_core vga1
Vss_core vss_core 0 0
Vib ivga1 ib 0
XRb ivga1 in 0 sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
xlm s a 0 coil l={lm1}
xld out vdd_v1 0 coil l=3n

* PINS
Vb0 b0 0 1
Vb1 b1 0 1
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
let mt_ma = (i(vss_core) - i(vib)) * 1e3
let mr_ma = i(vib) * 1e3
let ratio = mt_ma / mr_ma
let va = v(a)
let vg = v(ib)
wrdata mirror.dat idd mt_ma mr_ma ratio va vg
print mt_ma mr_ma ratio va vg
.endc
.end
