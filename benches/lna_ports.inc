.include lna_board.inc

.control
set num_threads=1
sp lin 501 1e9 6e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
