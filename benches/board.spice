* OFF-CHIP GATE COIL
* Series L and R with Q 30 at 2.4 GHz.
.subckt gate_coil A B l=9n
L1 A M {l}
R1 M B {2*3.14159265*2.4e9*l/30}
.ends gate_coil

* PAD ESTIMATE
.subckt pad P VSS c=150f
C1 P VSS {c}
.ends pad

* RF INPUT, PORT SIDE TO RFIN
.subckt board_in PORT RFIN VSS lg=7.7n
Xlg PORT RFIN gate_coil l={lg}
Xpad RFIN VSS pad
.ends board_in

* MODE DRIVER
* A kit inverter on its own copy of the supply, so that the LNA's supply current is the LNA's alone.
.subckt board_mode SET MODE VSS
Vsup SUP VSS {vdd}
Xinv MODE SET SUP VSS sg13g2_inv_1
.ends board_mode

* STEP AND EN DRIVERS
* Kit inverters as MODE's. A bench leaves STEP low and EN high unless it sets the inverters' inputs
* step_set and en_set.
.param step_set={vdd} en_set=0
.subckt board_controls STEP EN VSS
Vstepset STEPSET VSS {step_set}
Xstep STEPSET STEP VSS board_mode
Venset ENSET VSS {en_set}
Xen ENSET EN VSS board_mode
.ends board_controls

* REFERENCE CURRENT
* 20 uA pushed into IREF from outside the LNA's supply, with 1 MOhm across the source. The
* crossings move it by 10 % either way.
.param iref=20u
.subckt board_iref IREF VSS
I1 VSS IREF {iref}
R1 IREF VSS 1meg
.ends board_iref

* BOND WIRES
* The board's rail and ground are taken as ideal. Each bond wire with its package lead is a
* series L and 0.1 ohm.
.subckt bond_wire A B l=0.5n
L1 A M {l}
R1 M B 0.1
.ends bond_wire

* SUPPLY AND GROUNDS
* VDD, VSS and GNDRF each reach the die on a wire of their own. GNDRF is Ls's own down-bond, whose
* inductance adds to Ls. Every bench carries the package's nominal wires below, and the supply and
* ground rows sweep them.
.param lsup=0.5n lgnd=0.25n
.subckt board_power RAIL BOARD VDD VSS GNDRF
Xsup RAIL VDD bond_wire l={lsup}
Xvss VSS BOARD bond_wire l={lgnd}
Xgndrf GNDRF BOARD bond_wire l={lgnd}
.ends board_power
