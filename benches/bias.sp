bias: start-up of the bias from a VDD ramp with no operating point, then a 10 % step of IREF
.include ../cells/lna.spice
.include board.spice

* SUPPLY RAMP, REFERENCE AND STEP
* MODE and EN are tied to VDD and STEP to ground, so the bias starts in high-gain mode as the
* supply ramps. The supply's DC value serves the operating point that the start-up is compared with.
Vdd rail 0 dc {vdd} pwl(0 0 200n {vdd})
Xpower rail 0 vdd vss gndrf board_power
Xiref iref 0 board_iref
Vstep step 0 dc 0 pwl(0 0 2500n 0 2501n 1)  ; 1 ns edge, recorded for the measurement
Gstep 0 iref step 0 2u  ; 10 % of the reference

* 50 OHM SOURCE AND LOAD, NO TONE
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out vdd 0 vdd iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata bias_op.dat v(xdut.vb1) v(xdut.vb2) v(xdut.vbf)

save xdut.vb1 xdut.vb2 xdut.vbf vdd step
tran 0.1n 4u 0 1n uic
wrdata bias.dat v(xdut.vb1) v(xdut.vb2) v(xdut.vbf) v(vdd) v(step)
.endc
.end
