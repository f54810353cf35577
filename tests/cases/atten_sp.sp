matched T attenuator, S-parameters

.param loss=2
.param ratio={sqrt(loss)}
.param rseries={50*(ratio-1)/(ratio+1)}
.param rshunt={100*ratio/(loss-1)}

* PORTS
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* PAD
R1 in mid {rseries}
R2 mid out {rseries}
R3 mid 0 {rshunt}

.control
set num_threads=1
sp lin 51 1e9 6e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
