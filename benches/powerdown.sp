powerdown: supply current with EN low, entered from high gain at 100 ns and read 20 us later
.include ../cells/lna.spice
.include board.spice

* SUPPLY AND CONTROLS
* Each pin is driven by its own kit inverter. MODE stays high and STEP low, and the EN inverter's
* input rises at 100 ns, so EN falls there.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vmodeset modeset 0 0
Xmode modeset mode 0 board_mode
Vstepset stepset 0 {vdd}
Xstep stepset step 0 board_mode
Venset enset 0 pwl(0 0 100n 0 100.1n {vdd})
Xen enset en 0 board_mode

* REFERENCE
* 20 uA while the LNA is on, then the parameter iref from the moment EN falls, so that the rows
* read power-down with the reference left on and with it switched off. With IREF at zero from the
* start, the high-gain operating point failed at ss_cold.
Iref 0 iref pwl(0 20u 100n 20u 100.1n {iref})
Riref iref 0 1meg

* 50 OHM SOURCE AND LOAD, NO TONE
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* The record is long because OUTB keeps charging through M5 once the footer opens. That current
* falls as C n Vt / t, about 0.2 uA after 1 us and 10 nA after 20 us at tt, so the reading sits a
* little above the settled floor and never below it.
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en vdd#branch
tran 10n 20u 0
wrdata powerdown.dat v(en) vdd#branch
.endc
.end
