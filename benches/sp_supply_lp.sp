sp_supply_lp: S-parameters of the LNA in low-power mode, VDD's bond wire swept by the rows, 1 to 6 GHz
.include ../cells/lna.spice
.include board.spice
.param set_level={vdd}  ; inverter input high, MODE low
.include lna_ports.inc
.end
