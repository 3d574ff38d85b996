* Gain pins: each bit node b0..b4 (0 or 1) selects the IP's VDD net, plus an optional offset
* (dvhigh on every pin, dv0..dv4 on one), which reaches the pin through rpin
.param dvhigh=0 dv0=0 dv1=0 dv2=0 dv3=0 dv4=0 rpin=1k
Bpin0 drv0 0 V = v(b0) * (v(vdd_ip) + {dvhigh + dv0})
Bpin1 drv1 0 V = v(b1) * (v(vdd_ip) + {dvhigh + dv1})
Bpin2 drv2 0 V = v(b2) * (v(vdd_ip) + {dvhigh + dv2})
Bpin3 drv3 0 V = v(b3) * (v(vdd_ip) + {dvhigh + dv3})
Bpin4 drv4 0 V = v(b4) * (v(vdd_ip) + {dvhigh + dv4})
Rpin0 drv0 g0 {rpin}
Rpin1 drv1 g1 {rpin}
Rpin2 drv2 g2 {rpin}
Rpin3 drv3 g3 {rpin}
Rpin4 drv4 g4 {rpin}
