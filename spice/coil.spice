* Lumped coil: series L with the loss of a Q of 10 at 2.44 GHz, and 10 fF per nH to VSS at each end
.subckt coil a b vss l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.44e9*l/10}
Ca a vss {l*1e-5}
Cb b vss {l*1e-5}
.ends coil
