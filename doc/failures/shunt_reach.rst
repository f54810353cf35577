Input shunt short of the planned 10 dB
======================================

The plan took about 10 dB of the gain step ahead of M1 by a switched shunt at the input that keeps
the match. A hand calculation before the circuit was drawn showed that the fixed gate coil does not
allow it. It modelled the input as the 7.7 nH gate coil with Q 30, the 150 fF pad, Cin of 5 pF,
M1's gate capacitance with 20 mS of transconductance and Ls with its wire (1.6 nH), tuned for a
match at 2.45 GHz, and swept a switched shunt across it.

Cause:

- The gate coil is off chip and its 116 ohm of reactance at 2.4 GHz must still be cancelled in the
  step, so the chip must still present a capacitive 50 - j116 ohm.
- Any shunt that takes power also lowers the Q that makes that reactance. At G1 the device branch
  already uses about 93 % of the conductance that the match needs, so a shunt that keeps the match
  can take little power.

Attempts, by hand, worst over 2.4 to 2.5 GHz. The reduction is of M1's RF current against the
matched LNA without the shunt.

=====================================================  ===================  ================
Shunt                                                  Reduction of M1's    S11
                                                       current
=====================================================  ===================  ================
200 ohm from G1 to ground                              4.6 dB               -7.3 dB
200 ohm with 1 pF in series, from G1 to S              4.9 dB               -7.1 dB
200 ohm with 2 pF in series, from G1 to S, and 0.2 pF  4.7 dB               -8.0 dB
from G1 to ground
300 ohm from RFIN to ground                            3.7 dB               -8.7 dB
150 ohm from G1 to ground                              5.7 dB               -6.1 dB
100 ohm from G1 to ground                              7.6 dB               -4.6 dB
=====================================================  ===================  ================

Fix: the shunt is 2 pF of MIM and 175 ohm of rppd from G1 to S through a 20 um switch, about
5 dB, and the steering takes the rest. M3 keeps 4 of its 20 fingers on D and swaps 16 with a twin
on VDD, which takes 14 dB. On the transistors the step is 17.8 to 18.4 dB, S11 in the step -9.3 dB
at worst, and the gain at -12 dBm 0.19 to 0.36 dB under its small-signal value (full run of
`make test` at commit 59ea565). The case of the plan for the 10 dB, M1 clipping at -12 dBm with
steering alone, did not occur with 5 dB: M1 swings 1.19 to 1.32 times its bias and turns class AB,
and the step's input compression point is about -6 dBm (a level sweep of compression_step at
ss_cold on the schematic: 0.27, 0.52, 0.98 and 1.90 dB at -12, -9, -6 and -3 dBm).
