* Wires from each drawn VGA core's A and S ports to its compensation coil, which sits off the core
* The floorplan puts each coil's two ends 30 um from the core's left edge, where A and S leave on
* metal4. Each wire is 30 um of 2 um metal4 over field, 2.85 fF by Magic's extraction of such a
* wire alone (ext2spice with cthresh 0).
.param cw_a1=2.85f cw_s1=2.85f cw_a2=2.85f cw_s2=2.85f
