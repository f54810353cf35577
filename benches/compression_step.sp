compression_step: gain compression of the LNA in the gain step, one 2.44 GHz tone at -12 dBm against one at -32 dBm
.include ../cells/lna.spice
.include board.spice
.param step_set=0  ; STEP high
.param tone=0.158866  ; EMF amplitude for -12 dBm available from 50 ohm

* SUPPLY, REFERENCE AND MODE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 0
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* ONE TONE FROM 50 OHM INTO 50 OHM
Va src 0 0 sin(0 {tone} 2.44e9)
Rs src p1 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* 1 TOhm from every node to ground, as in tran and iip3_hg
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* M1's current is read outside the core, whose devices the extraction renumbers: the current of
* Ls (through its DC resistor) less that of the input shunt (through its MIM's series resistor),
* which returns through S in the step. The rest is M1's source current, with whatever the off M2
* branch and the tie-off fingers pass. It holds M1's gate current through Cgs too, so at -12 dBm
* at tt its fundamental reads about 6 % above the sum of the schematic's 40 drain currents.
save src out @r.xdut.xls.rdc[i] @r.xdut.xcsh.r1[i]

* 30 ns window after 10 ns of settling. Step against gain error: README, CI time
tran 16p 40n 9n 16p
let i_source = @r.xdut.xls.rdc[i]
let i_shunt = @r.xdut.xcsh.r1[i]
wrdata large.dat v(src) v(out) i_source i_shunt

alterparam tone=0.0158866
reset
* reset drops the saved device currents, which would then read as their operating point
save src out @r.xdut.xls.rdc[i] @r.xdut.xcsh.r1[i]
tran 16p 40n 9n 16p
let i_source = @r.xdut.xls.rdc[i]
let i_shunt = @r.xdut.xcsh.r1[i]
wrdata small.dat v(src) v(out) i_source i_shunt
.endc
.end
