RF currents below their replicas
================================

The first operating points of the whole LNA gave M1 at 1.78 mA and M2 at 1.39 mA at tt, 8 to 10 %
below 20 times their replicas, at every corner. The lumped Ls carries its Q-10 series resistance
(2.4 ohm at 27 C) at DC too, so the 3.5 mA of the pair lifts S by about 8 mV, while the replicas
had their sources on VSS. At the current density of M1 that is 10 % of its current.

Fix: a source rsil under each replica drops the same 8 mV at its own current (84 ohm under M1R,
112 ohm under M2R). The dc bench then reads ratio_m1 and ratio_m2 of 0.99 to 1.06 over the five
corners. Note that a drawn spiral has less resistance at DC than at 2.4 GHz, so the fix should be
revisited with the coil's real DC resistance.
