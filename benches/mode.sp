mode: supply current and mode bias without RF, MODE falls at 50 ns and rises at 850 ns
.include ../cells/lna.spice
.include board.spice

* SUPPLY, REFERENCE AND MODE
* The kit inverter's input rises at 50 ns and falls at 850 ns, so MODE falls and then rises.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 pwl(0 0 50n 0 50.1n {vdd} 850n {vdd} 850.1n 0)
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* 50 OHM SOURCE AND LOAD, NO TONE
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* Gear integration, because the extracted core stopped at the first step with the trapezoidal rule
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save mode xdut.vb2 xdut.cg2 xdut.g1 vdd#branch
tran 0.1n 1650n 0 1n
wrdata mode.dat v(mode) v(xdut.vb2) v(xdut.cg2) v(xdut.g1) vdd#branch
.endc
.end
