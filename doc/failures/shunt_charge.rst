Input shunt closing onto a stale charge
=======================================

The mode bench changes from high gain to the gain step after a power-down earlier in its sequence.
With the sink's shed footer in place, the supply current took 303.7 ns to settle within 2 % at
ff_hot, against the project's 300 ns (schematic, commit e1eedf0 before the fix).

Cause:

- G1 fell by 93 mV within a nanosecond of STEP rising, and VB1 by 40 mV, and both recovered
  through Rb1 over about 300 ns.
- The shunt's far side (SHA through the rppd to SHB) floats while the switch is open. In
  power-down G1 falls to VSS and pushes SHA below ground through the 2 pF MIM, and the wake-up
  lifts it back. SHA keeps whatever charge the last power-down left, until leakage drains it.
- Closing the switch then pulls SHA to S at once, and the MIM carries that step into G1's 6 pF.

Fix: an rhigh of about 50 kOhm holds SHB at S while the switch is open. High gain to step then
settles in 211 ns at ff_hot. NF in high gain rose by 0.04 dB at ss_hot (2.479 to 2.515 dB) and
0.02 dB at tt, and G1's wake-up after EN rises grew from 380 to 675 ns at ff_hot, inside the
1000 ns row. 20 kOhm cost 0.09 dB of NF at ss_hot for a wake-up of 550 ns. These are
noise_hg, mode and wakeup runs on the schematic.
