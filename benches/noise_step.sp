noise_step: noise figure of the LNA in the gain step, 2.4 GHz
.include ../cells/lna.spice
.include board.spice

* SUPPLY, REFERENCE AND CONTROLS
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 0  ; MODE high, which STEP overrides
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
.param step_set=0  ; STEP high
Xiref iref 0 board_iref

* NOISELESS 50 OHM SOURCE AND LOAD
* The IEEE figure refers the added noise to a source at 290 K whatever the corner's temperature,
* so both terminations are kept silent and the measurement adds 4kT0Rs itself.
Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
Xin p1 rfin 0 board_in
Xdut rfin rfout mode step en iref vdd vss gndrf lna
Xpo rfout 0 pad
Rl rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) vs lin 11 2.4e9 2.5e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
