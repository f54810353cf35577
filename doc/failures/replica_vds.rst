Replica of M1 below the VDS of M1
=================================

The first bias block copied M1 and M2 with diode-connected replicas whose cascodes had their gates
on VDD, as planned. The cascode replica's drain was the diode node itself, at the VGS of M1R, so
the cascode ran in triode and M1R sat at a VDS near its VGS. M1 sits at VDD less the VGS of M3,
and at 0.13 um the drain current rises about 20 % from 0.5 to 0.8 V of VDS.

Scratch operating points of the bias block with the RF stacks (all five corners):

- M1 carried 1.06 times 20 x M1R at tt, 1.13 at ff_cold and 1.22 at ff_hot.
- M2 carried 1.01 to 1.05 times its replica, because its higher VGS leaves less difference.

Fix: the drain of M3R moved to a node T1 that a 26 kOhm rsil and a 10 uA sink hold above VB1. M3R
is now saturated and M1R sees VDD less the cascode's VGS, as M1 does. The rsil corner follows the
shift that is needed (small at ss_cold, large at ff_hot). The same scratch runs then gave ratios of
1.009 to 1.045 over the corners, for 10 uA more bias current. M2 keeps the plain cascoded replica.
