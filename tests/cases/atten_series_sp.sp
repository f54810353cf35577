series resistor between 50 ohm ports, S-parameters

* PORTS
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* SERIES ELEMENT
R1 in out 50

.control
set num_threads=1
sp lin 51 1e9 6e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
