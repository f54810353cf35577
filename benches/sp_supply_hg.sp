sp_supply_hg: S-parameters of the LNA in high-gain mode with VDD through a bond wire, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level=0  ; inverter input low, MODE high
.param lsup=0.5n  ; bond wire and package, swept by the rows
.include supply_ports.inc
.end
