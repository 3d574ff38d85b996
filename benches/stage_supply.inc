* Supply, decoupled branches and reference of the level above, for the stage benches
.param vdd=1.8
Vsup vsup 0 {vdd}
.include package.inc

* SUPPLY BRANCHES
.include ../spice/chain.spice
xbranches vdd_ip 0 vdd_lna vdd_v1 vdd_d1 vdd_v2 vdd_d2 vdd_buf branches

* BIAS
* The project's own reference feeds every copy, so the bias follows the corner as in the chain.
* A mirror output that no stage of the bench uses is left open and carries no current. The deck
* includes the reference's netlist, so the model fit can take it from the run's own netlist.
xiref ilna ivga1 ivga2 ibuf vdd_ip 0 iref

* GAIN PINS
.include pins.inc
