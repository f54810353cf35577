touchstone_lp: S-parameters of the LNA in low-power mode, 0.1 to 10 GHz, for its Touchstone view
.include ../cells/lna.spice
.include board.spice
.param set_level={vdd}  ; inverter input high, MODE low
.include lna_board.inc
.include touchstone.inc
.end
