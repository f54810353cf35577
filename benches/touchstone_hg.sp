touchstone_hg: S-parameters of the LNA in high-gain mode, 0.1 to 10 GHz, for its Touchstone view
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; inverter input low, MODE high
.include lna_board.inc
.include touchstone.inc
.end
