sp_ground_step: S-parameters of the LNA in the gain step, VDD on its worst wire, both ground wires swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0 step_set=0  ; MODE high, which STEP overrides, and STEP high
.param lsup=2n  ; least S21 and K of the supply rows
.include lna_ports.inc
.end
