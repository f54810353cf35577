sp_step: S-parameters of the LNA in high-gain mode and then in the gain step, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; MODE high, which STEP overrides

* SUPPLY AND GROUNDS THROUGH THEIR WIRES, REFERENCE AND MODE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 {set_level}
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* LNA BETWEEN TWO 50 OHM PORTS
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xin p1 rfin 0 board_in
Xdut rfin rfout mode step en iref vdd vss gndrf lna
Xpo rfout 0 pad
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* High gain first, then the STEP driver's input is pulled low and the operating point redone
sp lin 501 1e9 6e9
wrdata sp_hg.dat s_1_1 s_2_1 s_1_2 s_2_2
alter @v.xcontrols.vstepset[dc] = 0
sp lin 501 1e9 6e9
wrdata sp_step.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
