sp_ground_lp: S-parameters of the LNA in low-power mode, VDD on its worst wire, both ground wires swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level={vdd}  ; inverter input high, MODE low
.param lsup=2n  ; least S21 and K of the supply rows
.include lna_ports.inc
.end
