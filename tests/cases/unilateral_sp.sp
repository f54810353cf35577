unilateral two-port, S-parameters

* PORTS
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* 100 OHM IN, TRANSCONDUCTANCE FORWARD ONLY, 25 OHM OUT
* S11 = 1/3, S22 = -1/3, S12 = 0 and S21 = -gm * 2 * (2/3) * (50/3) = -2.
R1 in 0 100
G1 out 0 in 0 0.09
R2 out 0 25

.control
set num_threads=1
sp lin 11 1e9 2e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
