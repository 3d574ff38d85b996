* Package: 1 nH and 0.5 ohm from the supply to the IP's VDD
Rpkg vsup vpkg 0.5
Lpkg vpkg vdd_ip 1n
