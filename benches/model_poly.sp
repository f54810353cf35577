model_poly: drain current of lna_core against each gate, and of lna_buffer's follower against its input, at DC
.include board.spice
* MODE, STEP and EN are driven straight from sources, because the kit inverter is no block of this bench.
.param mode_level={vdd} step_level=0 vs0=0 vd0=1.14 vout0=0.5

* SUPPLY, REFERENCE AND CONTROLS
Vdd vdd 0 {vdd}
Vmode mode 0 {mode_level}
Vstep step 0 {step_level}
Ven en 0 {vdd}
Xiref iref 0 board_iref

* BLOCKS
Xcore d g1 g2 s cg1 cgf cga cgb cg2 shb vb1 vb2 ibf iref mode step en vdd 0 lna_core
Xbuf in out ibf vbf en cga vdd 0 lna_buffer
Rcg1 vdd cgf 1k

* HELD NODES
* S and D are held at their levels in the LNA, so each sweep moves one gate against a fixed
* source. The gates follow their bias nodes plus a swept offset.
Vs s 0 {vs0}
Vd d 0 {vd0}
Vx1 g1 vb1 0
Vx2 g2 vb2 0

* FOLLOWER
* The output is held at its level plus an offset, and the input at the output plus its operating
* gate-source voltage plus an offset of its own. Both offsets are swept, so the follower's current
* is known against its gate-source voltage and against the voltage of its source, which the body,
* M5's drain and the sink see.
Vout out0 0 {vout0}
Vxout out out0 0
Vin in0 out {vd0 - vout0}
Vxin in in0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vx1 -0.1 0.1 0.005
wrdata branch1.dat i(vd) i(vs)
dc vx2 -0.1 0.1 0.005
wrdata branch2.dat i(vd)
dc vxin -0.06 0.06 0.006 vxout -0.06 0.06 0.006
wrdata follower.dat v(in) v(out) i(vout)
.endc
.end
