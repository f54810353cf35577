dc_netlist: operating point of the LNA in high-gain mode, core from the bench's netlist
.include ../cells/lna.spice
.include board.spice
.include dc_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata ports_netlist.dat v(xdut.g1) v(xdut.g2) v(xdut.s) v(xdut.d) v(xdut.cg1) v(xdut.cg2) v(xdut.vb1) v(xdut.vb2) v(xdut.vbf) vdd#branch
.endc
.end
