* Steady supply, pins, two 50 ohm ports and the sweep of all 32 codes
.param vdd=1.8
Vsup vsup 0 {vdd}
.include package.inc
.include pins.inc
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* the loop counter must live in the constant plot, which every later plot can read
let code = 0

* supply current at the operating point, for the bias guard
op
let idd = -i(vsup)
wrdata supply.dat idd

while code < 32
  let bit = code
  alter vb0 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vb1 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vb2 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vb3 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vb4 dc = bit - 2 * floor(bit / 2)
  if log_sweep
    sp dec $&points $&fstart $&fstop
    set prefix = stab
  else
    sp lin $&points $&fstart $&fstop
    set prefix = sp
  end
  set tag = "$&code"
  wrdata {$prefix}_{$tag}.dat S_1_1 S_2_1 S_1_2 S_2_2
  let code = code + 1
end
.endc
