* Wires from each drawn VGA core's A and S ports to its compensation coil, which sits off the core
.param cw_a1=5f cw_s1=5f cw_a2=5f cw_s2=5f
