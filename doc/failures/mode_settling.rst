Supply current slow to settle after the mode change
====================================================

The short mode bench (MODE falls at 50 ns and rises at 850 ns, no RF) reads the time until the
supply current stays within 2 % of its final value. With Cc2 at 1 pF it took 314 ns after MODE
fell at ff_hot, against the project's 300 ns, and 230 to 245 ns at tt and ff_cold.

Cause:

- In low-power mode VB2 falls by 0.64 to 0.72 V, and G2 follows within about 10 ns through Rb2.
- Cc2 couples that step into G1, whose bias is held by Rb1 (10 kOhm) against about 6 pF. G1 fell
  by 79 mV at ff_hot and 88 mV at tt, and M1 lost a quarter of its current.
- G1 recovers with Rb1's time constant, about 100 ns at ff_hot, where rsil is 1.34 times typical
  and MIM 10 % high.

Attempts, mode bench on the schematic, G1's dip after MODE falls and the settling at ff_hot:

======  ==========  ==============  ==============  ===================
Cc2     G1 dip      settle_fall_ns  settle_rise_ns  S21 high gain, tt
======  ==========  ==============  ==============  ===================
1 pF    79 mV       314             282             16.51 dB
0.5 pF  48 mV       243             214             16.45 dB
0.35 pF 36 mV       219             192             16.41 dB
======  ==========  ==============  ==============  ===================

Halving Cc2 did not halve the dip, because G2 then falls faster through Rb2 and G1 has less time
to follow it.

Fix: Cc2 is 0.35 pF (15.2 x 15.2 um), about 4 times the gate capacitance of M2, which halves the
dip. Settling is now 129 to 219 ns after MODE falls and 114 to 192 ns after it rises over the five
corners. Below 0.35 pF the settling gains little, because the time constant stays.

The cost, on the schematic:

- S11 in high gain at tt went from -21.4 dB (1 pF) to -19.2 dB, and to -16.8 dB at ss_hot.
- NF rose by 0.01 dB at every corner.
- IIP3 read -10.89 dBm at ff_hot with 0.5 pF and -10.85 dBm with 0.35 pF, and -9.75 dBm at
  ff_cold with 0.35 pF. No IIP3 run was made with 1 pF since CG1 got its own node.

In tran at ss_cold the output now dips to 8.2 mV rms after MODE falls (5.0 mV with 1 pF in the
CI run) and is within 0.5 dB of its low-power level about 190 ns later.
