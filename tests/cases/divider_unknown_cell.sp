divider_unknown_cell: a divider whose lower half is a subcircuit that no file defines
V1 top 0 {vdd}
R1 top mid 1k
X2 mid 0 no_such_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata divider.dat v(mid)
.endc
.end
