.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 991 0.1e9 10e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2

* BOARD PARTS AS SIMULATED
let vdd_wire_l = @l.xpower.xsup.l1[inductance]
let vdd_wire_r = @r.xpower.xsup.r1[resistance]
let vss_wire_l = @l.xpower.xvss.l1[inductance]
let vss_wire_r = @r.xpower.xvss.r1[resistance]
let gndrf_wire_l = @l.xpower.xgndrf.l1[inductance]
let gndrf_wire_r = @r.xpower.xgndrf.r1[resistance]
let gate_coil_l = @l.xin.xlg.l1[inductance]
let gate_coil_r = @r.xin.xlg.r1[resistance]
let input_pad_c = @c.xin.xpad.c1[capacitance]
let output_pad_c = @c.xpo.c1[capacitance]
echo "vdd_wire_l $&vdd_wire_l" > board.txt
echo "vdd_wire_r $&vdd_wire_r" >> board.txt
echo "vss_wire_l $&vss_wire_l" >> board.txt
echo "vss_wire_r $&vss_wire_r" >> board.txt
echo "gndrf_wire_l $&gndrf_wire_l" >> board.txt
echo "gndrf_wire_r $&gndrf_wire_r" >> board.txt
echo "gate_coil_l $&gate_coil_l" >> board.txt
echo "gate_coil_r $&gate_coil_r" >> board.txt
echo "input_pad_c $&input_pad_c" >> board.txt
echo "output_pad_c $&output_pad_c" >> board.txt
.endc
