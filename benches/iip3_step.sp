iip3_step: two-tone intermodulation of the LNA in the gain step, tones at 2.440 and 2.460 GHz
.include ../cells/lna.spice
.include board.spice
.param step_set=0  ; STEP high
.param tone=0.035566  ; EMF amplitude per tone for -25 dBm available from 50 ohm
* Tones at -25 and then -30 dBm, some 30 dB below the step's IIP3 as iip3_hg's are below its own.
* The second level gives the IM3 slope. The model bench runs the first level alone.
.param levels=2
.csparam levels={levels}

* SUPPLY, REFERENCE AND MODE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 0
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* TWO TONES FROM 50 OHM INTO 50 OHM
Va src mid 0 sin(0 {tone} 2.44e9)
Vb mid 0 0 sin(0 {tone} 2.46e9)
Rs src p1 50
Xin p1 rfin 0 board_in
Xdut rfin out mode step en iref vdd vss gndrf lna
Xpo out 0 pad
Rl out 0 50

* 1 TOhm from every node to ground, as in iip3_hg
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src out

* One 50 ns window after 5 ns of settling, at 16 ps, as in iip3_hg.
tran 16p 55n 4n 16p
wrdata tone_a.dat v(src) v(out)

if levels > 1
  alterparam tone=0.02
  reset
  save src out
  tran 16p 55n 4n 16p
  wrdata tone_b.dat v(src) v(out)
end
.endc
.end
