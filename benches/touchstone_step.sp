touchstone_step: S-parameters of the LNA in the gain step, 0.1 to 10 GHz, for its Touchstone view
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; MODE high, which STEP overrides

* STEP's driver input low, so STEP high. This replaces board.spice's default, which leaves STEP low.
.param step_set=0
.include lna_board.inc
.include touchstone.inc
.end
