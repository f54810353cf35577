.include lna_pair.spice
.include lna_bias.spice
.include lna_mode.spice

.subckt lna_core D G1 G2 S CG1 VB1 VB2 VBF CG2 IREF MODE VDD VSS
Xpair D G1 G2 S CG1 CG2 VB1 VB2 T1 Q VDD VSS lna_pair
Xbias IREF EN2 VB1 VB2 VBF T1 Q VDD VSS lna_bias
Xmode MODE EN2 VB2 CG2 VDD VSS lna_mode
.ends lna_core
