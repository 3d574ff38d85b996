* Wires from each drawn VGA core's A and S ports to its compensation coil, which sits off the core
* The floorplan puts each coil's two ends 30 um from the core's left edge, where A and S leave.
* Each wire is 2 um of metal3 over field, 2.5 fF by Magic's extraction of such a wire alone.
.param cw_a1=2.5f cw_s1=2.5f cw_a2=2.5f cw_s2=2.5f
