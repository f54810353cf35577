divider_default_op: operating point of a resistive divider whose deck gives its own supply
.param vdd=5
V1 top 0 {vdd}
R1 top mid 1k
R2 mid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata divider.dat v(mid)
.endc
.end
