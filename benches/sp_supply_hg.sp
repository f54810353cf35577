sp_supply_hg: S-parameters of the LNA in high-gain mode, VDD's bond wire swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; inverter input low, MODE high
.include lna_ports.inc
.end
