* Steady supply, pins, two 50 ohm ports and the sweep of all 32 codes
.csparam codes=32
.param vdd=1.8
Vsup vsup 0 {vdd}
.include package.inc
.include pins.inc
Vcode0 b0 0 0
Vcode1 b1 0 0
Vcode2 b2 0 0
Vcode3 b3 0 0
Vcode4 b4 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include code_sweep.inc
