Singular matrix in the gate bias chains
=======================================

Several operating points reach a solution only through gmin stepping, some after "singular
matrix" at a node of the Rb1 or Rb2 chain or of the level shift (sp_hg at ff_cold on the extracted
core, xdut.b1_6, and sp_lp at tt in the level shift). ngspice starts from 0 V on every node. There
every MOS that drives VB1 and VB2 is off (PA's drains, M3R and XMS for VB1, M4R, the leg switch
and the pull-down for VB2), and the kit's rsil carries only capacitance to its body terminal. Each
chain, with the shift on VB1's side, is then an island of kilohms held to the rest of the matrix
by leakage, and its last pivot fails.

On a scratch copy of sp_hg at ff_cold, with the core drawn before its replicas moved into the
arrays, an ideal resistor of 100 MOhm or less from both VB1 and VB2 to VSS cleared both the
warning and the gmin stepping, and 1 GOhm did not. With the replicas in the arrays, 2 MOhm of
rhigh from each bias to VSS removed the warning from sp_hg and sp_lp at tt and ff_cold and from
iip3_hg at tt without rshunt, and took 0.34 % off M1 and 0.008 dB off S21 at tt. The operating
point still went through gmin stepping, and did so even with 100 kOhm, so the redrawn core has a
second cause that is not yet found.

Status: open. No bleed resistor is in the design, and the decks keep rshunt.
