.include lna_pair.spice
.include lna_bias.spice
.include lna_mode.spice

.subckt lna_core D G1 G2 S CG1 CGF CGA CGB CG2 SHB VB1 VB2 IBF IREF MODE STEP EN VDD VSS
Xpair D G1 G2 S CG1 CGA CGB CG2 SHB SHUNT VB1 VB2 T1 Q VDD VSS lna_pair
Xbias IREF EN ENB EN2 VB1 VB2 IBF T1 Q VDD VSS lna_bias
Xmode MODE STEP EN ENB M2OFF EN2 VB2 CG2 CGF CG1 CGA CGB SHUNT VDD VSS lna_mode
.ends lna_core
