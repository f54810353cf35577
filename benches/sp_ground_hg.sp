sp_ground_hg: S-parameters of the LNA in high-gain mode, VDD on its worst wire, both ground wires swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; inverter input low, MODE high
.param lsup=2n  ; least S21 and K of the supply rows
.include lna_ports.inc
.end
