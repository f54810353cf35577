sp_supply_step: S-parameters of the LNA in the gain step, VDD's bond wire swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0 step_set=0  ; MODE high, which STEP overrides, and STEP high
.include lna_ports.inc
.end
