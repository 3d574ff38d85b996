* Supply current at the operating point, then S-parameters at each code
* The deck sets .csparam codes (4, 8 or 32), log_sweep, points, fstart and fstop, and drives the
* code's bits from Vcode0 up, lowest bit first.

.control
set wr_singlescale
set wr_vecnames

* the loop counter must live in the constant plot, which every later plot can read
let code = 0

* supply current at the operating point, for the bias guard
op
let idd = -i(vsup)
wrdata supply.dat idd

while code < codes
  let bit = code
  alter vcode0 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vcode1 dc = bit - 2 * floor(bit / 2)
  if codes > 4
    let bit = floor(bit / 2)
    alter vcode2 dc = bit - 2 * floor(bit / 2)
  end
  if codes > 8
    let bit = floor(bit / 2)
    alter vcode3 dc = bit - 2 * floor(bit / 2)
    let bit = floor(bit / 2)
    alter vcode4 dc = bit - 2 * floor(bit / 2)
  end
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
