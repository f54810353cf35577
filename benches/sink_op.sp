sink_op: operating point of the LNA for the follower's sink current, schematics of cells/
.include ../cells/lna.spice
.include board.spice
* High gain unless the bench gives the levels of MODE and STEP.
.param mode_level={vdd} step_level=0

* SUPPLY, REFERENCE AND CONTROLS
* MODE, STEP and EN are held directly, because the operating point needs no kit inverter.
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vmode mode 0 {mode_level}
Vstep step 0 {step_level}
Ven en 0 {vdd}
Xiref iref 0 board_iref

* TERMINATIONS AS IN THE TWO-TONE BENCHES
Rs p1 0 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* The buffer's devices are read by name, which only its schematic keeps.
let isink = @n.xdut.xbuf.xm6.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xm6s.nsg13_lv_nmos[ids]
wrdata sink.dat isink
.endc
.end
