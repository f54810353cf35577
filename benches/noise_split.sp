noise_split: share of each noise source in the LNA's added noise, high-gain mode, 2.4 GHz
.include ../cells/lna.spice
.include board.spice

* SUPPLY, REFERENCE AND MODE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 0
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* NOISELESS 50 OHM SOURCE AND LOAD
Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
Xin p1 rfin 0 board_in
Xdut rfin rfout mode step en iref vdd vss gndrf lna
Xpo rfout 0 pad
Rl rfout 0 50 noisy=0

* The extraction flattens the core and renumbers its devices, so on the signed-off view the pair
* and the gate-group and shunt switches all fall in one group. Their own shares need --schematic.
.control
set num_threads=1
* One point with a summary, so that noise1 holds each device's output noise density
noise v(rfout) vs lin 1 2.4e9 2.4e9 1
setplot noise1
print all > contrib.txt
.endc
.end
