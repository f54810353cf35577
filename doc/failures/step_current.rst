Gain step drawing more than low power
=====================================

The mode bench reads each state's supply current. On the schematic of commit b7a82f3 the gain
step drew 11.6 to 15.7 uA more than low power at the five corners (ss_hot worst), against the
project's row that the step draws no more than low power.

Cause:

- In the step the twin of M3 takes four fifths of M1's current straight from VDD, so that current
  no longer crosses Ld's DC resistance. D and OUTB rise by 16 mV.
- At tt M6 then conducts 11.9 uA more through its output conductance, and M1 1.4 uA more as A1
  rises.

Fix: five of the sink's 30 fingers stand on a footer of their own whose gate is CGA, the steered
slices' gate group, which sits at the cascode rail exactly in high gain and low power. The step
then sheds a sixth of the sink, since its output is 18 dB below high gain's. The step draws
0.43 to 0.52 mA less than low power at tt, ss_hot and ff_hot (mode bench on the schematic after
the change). Matching M6R's drain to M6's, which the sink's mirror needs anyway, would have
removed most of the 12 uA but not M1's part.
