sp_supply_lp: S-parameters of the LNA in low-power mode with VDD through a bond wire, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level={vdd}  ; inverter input high, MODE low
.param lsup=0.5n  ; bond wire and package, swept by the rows
.include supply_ports.inc
.end
