mode: supply current and settling without RF through every change of MODE, STEP and EN
.include ../cells/lna.spice
.include board.spice

* SUPPLY AND REFERENCE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Xiref iref 0 board_iref

* PIN DRIVERS
* Each pin is driven by its own kit inverter, so each source below is the inverse of its pin. The
* states run high gain, low power, step, low power, power-down, low power, high gain, step,
* power-down, step, high gain, power-down, high gain, which makes each of the twelve changes once
* and moves one pin at each.
*
*   change    HG>LP  LP>ST  ST>LP  LP>PD  PD>LP  LP>HG  HG>ST  ST>PD  PD>ST  ST>HG  HG>PD  PD>HG
*   time (ns)    50    850   1650   2450   3650   5150   5950   6750   7950   9450  10250  11450
*
* A change between active states is followed by 800 ns and a wake-up by 1500 ns, and power-down
* lasts 1200 ns, so that each settling time can be read up to its limit with 100 ns to spare.
Vmodeset modeset 0 pwl(0 0 50n 0 50.1n {vdd} 5150n {vdd} 5150.1n 0)
Xmode modeset mode 0 board_mode
Vstepset stepset 0 pwl(0 {vdd} 850n {vdd} 850.1n 0 1650n 0 1650.1n {vdd} 5950n {vdd} 5950.1n 0
+ 9450n 0 9450.1n {vdd})
Xstep stepset step 0 board_mode
Venset enset 0 pwl(0 0 2450n 0 2450.1n {vdd} 3650n {vdd} 3650.1n 0 6750n 0 6750.1n {vdd}
+ 7950n {vdd} 7950.1n 0 10250n 0 10250.1n {vdd} 11450n {vdd} 11450.1n 0)
Xen enset en 0 board_mode

* 50 OHM SOURCE AND LOAD, NO TONE
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* Gear integration, because the extracted core stopped at the first step with the trapezoidal rule.
* A 5 ns step limit moved the settling times by 0.3 ns against 1 ns.
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save mode step en xdut.vb2 xdut.cg2 xdut.cga xdut.cgb vdd#branch
tran 0.1n 12950n 0 5n
wrdata mode.dat v(mode) v(step) v(en) v(xdut.vb2) v(xdut.cg2) v(xdut.cga) v(xdut.cgb) vdd#branch
.endc
.end
