tran: 2.44 GHz tone through the LNA, high-gain mode, then low-power mode after MODE falls at 80 ns
.include ../cells/lna.spice
.include board.spice

* SUPPLY, REFERENCE AND MODE
* The kit inverter's input rises at 100 ns with a 100 ps edge, so MODE falls there.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 pwl(0 0 100n 0 100.1n {vdd})
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* ONE TONE AT -40 DBM FROM 50 OHM INTO 50 OHM
Va src 0 0 sin(0 6.3246e-3 2.44e9)
Rs src p1 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* 1 TOhm from every node to ground. Without it the operating point of the extracted core met a
* singular matrix in the Rb2 chain and the first transient step failed.
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src out xdut.vb2 xdut.cg2 vdd vdd#branch
* Step against gain error: README, CI time
tran 20p 430n 0 20p
wrdata tran.dat v(src) v(out) v(xdut.vb2) v(xdut.cg2) v(vdd) vdd#branch
.endc
.end
