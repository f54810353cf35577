wakeup: bias and RF gates after EN rises at 100 ns from power-down into high gain
.include ../cells/lna.spice
.include board.spice

* SUPPLY, REFERENCE AND CONTROLS
* The EN inverter's input is low at DC, which gives the high-gain operating point that the wake-up
* is held to. The transient starts from the power-down operating point with that input high, and
* EN rises at 100 ns.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Xiref iref 0 board_iref
Vmodeset modeset 0 0
Xmode modeset mode 0 board_mode
Vstepset stepset 0 {vdd}
Xstep stepset step 0 board_mode
Venset enset 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Xen enset en 0 board_mode

* 50 OHM SOURCE AND LOAD, NO TONE
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata wakeup_op.dat v(xdut.vb1) v(xdut.vb2) v(xdut.vbf) v(xdut.g1) v(xdut.g2)

save en xdut.vb1 xdut.vb2 xdut.vbf xdut.g1 xdut.g2 xdut.cgb
tran 0.1n 1700n 0 5n
wrdata wakeup.dat v(en) v(xdut.vb1) v(xdut.vb2) v(xdut.vbf) v(xdut.g1) v(xdut.g2) v(xdut.cgb)
.endc
.end
