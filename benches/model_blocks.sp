model_blocks: lna_core and lna_buffer between bias tees, S-parameters at G1, G2, S, D, IN, OUT, SHB and the core's VDD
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
Xcore d g1 g2 s cg1 cgf cga cgb cg2 shb vb1 vb2 ibf iref mode step en vddc 0 lna_core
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

* BIAS TEES
* The feeds carry the DC drops of the coils and of Rd, so every port sits at its operating point
* in the LNA. The buffer's input takes the drain's DC level through its own choke.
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
Cb1 p1 g1 1u
Cb2 p2 g2 1u
Cb3 p3 s 1u
Cb4 p4 d 1u
Cb5 p5 in 1u
Cb6 p6 out 1u
Cb7 p7 shb 1u
* SHB meets S only through the core's switch, so it floats in every mode but the step
Rshb shb s 1g
* The core's own supply pin is a port, because in the gain step the twin of M3 draws most of M1's
* signal current from the die's VDD.
Lvddc vdd vddc 1u
Cb8 p8 vddc 1u

* PORTS
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
V4 p4 0 dc 0 ac 0 portnum 4 z0 50
V5 p5 0 dc 0 ac 0 portnum 5 z0 50
V6 p6 0 dc 0 ac 0 portnum 6 z0 50
V7 p7 0 dc 0 ac 0 portnum 7 z0 50
V8 p8 0 dc 0 ac 0 portnum 8 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata operating.dat v(g1) v(g2) v(s) v(d) v(out) v(vb1) v(vb2)
sp lin 41 1e9 5e9
wrdata blocks.dat s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_1_6 s_1_7 s_1_8 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_2_6 s_2_7 s_2_8 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_3_6 s_3_7 s_3_8 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_4_6 s_4_7 s_4_8 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5 s_5_6 s_5_7 s_5_8 s_6_1 s_6_2 s_6_3 s_6_4 s_6_5 s_6_6 s_6_7 s_6_8 s_7_1 s_7_2 s_7_3 s_7_4 s_7_5 s_7_6 s_7_7 s_7_8 s_8_1 s_8_2 s_8_3 s_8_4 s_8_5 s_8_6 s_8_7 s_8_8
.endc
.end
