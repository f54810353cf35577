model_noise: short-circuit noise current of lna_core at D and of lna_buffer at OUT
.include board.spice
.include ../cells/spiral.spice
* MODE, STEP and EN are driven straight from sources, because the kit inverter is no block of this bench.
.param mode_level={vdd} step_level=0

* SUPPLY, REFERENCE AND CONTROLS
Vdd vdd 0 {vdd}
Vmode mode 0 {mode_level}
Vstep step 0 {step_level}
Ven en 0 {vdd}
Xiref iref 0 board_iref

* BLOCKS
Xcore d g1 g2 s cg1 cgf cga cgb cg2 shb vb1 vb2 ibf iref mode step en vdd 0 lna_core
Xbuf in out ibf vbf en cga vdd 0 lna_buffer

* CASCODE GATES
* Each gate group has the LNA's own MIM, since in the gain step the twin's gate impedance sets
* how the signal divides between D and VDD.
Rcg1 vdd cgf 1k
XCcg1_1 cg1 0 cap_cmim w=36u l=36u
XCcg1_2 cg1 0 cap_cmim w=36u l=36u
XCcga_1 cga 0 cap_cmim w=26u l=26u
XCcga_2 cga 0 cap_cmim w=26u l=26u
XCcgb_1 cgb 0 cap_cmim w=26u l=26u
XCcgb_2 cgb 0 cap_cmim w=26u l=26u
XCcg2_1 cg2 0 cap_cmim w=26u l=26u
XCcg2_2 cg2 0 cap_cmim w=26u l=26u

* BIAS TEES, AS IN THE BLOCK BENCH
Lg1 vb1 g1 1u
Lg2 vb2 g2 1u
Xls s sdc spiral l=1.35n
Lsdc sdc 0 1u
Xld vdd ddc spiral l=13.5n
XMPd dp 0 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XRd1 dp dr 0 rsil w=2u l=24u
XRd2 dr ddc 0 rppd w=4u l=1.0u
Lddc ddc d 1u
Lin d in 1u

* SHORTS
* G1, G2, S and IN go to ground through 1 uF. D and OUT go to ground through noiseless sense
* resistors far below their own impedance, so each sense voltage is the short-circuit current.
Cg1 g1 0 1u
Cg2 g2 0 1u
Cs s 0 1u
Cin in 0 1u
Cd d dsense 1u
Rdsense dsense 0 0.1 noisy=0
Cout out osense 1u
Rosense osense 0 0.1 noisy=0

* A DRIVE THAT .NOISE NEEDS AS ITS INPUT
Vdrive drive 0 dc 0 ac 1
Rdrive drive 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(dsense) vdrive lin 41 1e9 5e9
setplot noise1
wrdata drain_noise.dat onoise_spectrum
noise v(osense) vdrive lin 41 1e9 5e9
setplot noise3
wrdata follower_noise.dat onoise_spectrum
.endc
.end
