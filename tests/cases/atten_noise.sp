matched T attenuator, noise referred to a noiseless 50 ohm source

.param loss=2
.param ratio={sqrt(loss)}
.param rseries={50*(ratio-1)/(ratio+1)}
.param rshunt={100*ratio/(loss-1)}
.temp 27

* SOURCE AND LOAD
Vsrc src 0 dc 0 ac 1
Rsource src in 50 noisy=0
Rload out 0 50 noisy=0

* PAD
R1 in mid {rseries}
R2 mid out {rseries}
R3 mid 0 {rshunt}

.control
set num_threads=1
noise v(out) Vsrc lin 11 2e9 3e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
