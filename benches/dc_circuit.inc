* SUPPLY, REFERENCE AND CONTROLS
* MODE, STEP and EN are held directly, because the operating point needs no kit inverter.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vmode mode 0 {vdd}
Vstep step 0 0
Ven en 0 {vdd}
Xiref iref 0 board_iref

* TERMINATIONS
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Rl out 0 50
