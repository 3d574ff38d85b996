* Supply current at the operating point, then S-parameters at each code of one stage
* The deck sets .csparam codes (4 or 8) and drives the stage's pins from Vstage0 up, lowest pin first.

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
  alter vstage0 dc = bit - 2 * floor(bit / 2)
  let bit = floor(bit / 2)
  alter vstage1 dc = bit - 2 * floor(bit / 2)
  if codes > 4
    let bit = floor(bit / 2)
    alter vstage2 dc = bit - 2 * floor(bit / 2)
  end
  sp lin $&points $&fstart $&fstop
  set tag = "$&code"
  wrdata sp_{$tag}.dat S_1_1 S_2_1 S_1_2 S_2_2
  let code = code + 1
end
.endc
