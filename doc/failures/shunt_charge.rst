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

Fix: an rhigh holds SHB at S while the switch is open. G1 must then also charge the 2 pF through
it, which slows G1's wake-up and VB1's settling through Rb1, so its value trades noise against
time. Runs on the schematic (noise_hg, mode, wakeup) and at the crossing ss_wcs_hot with IREF at
22 uA (bias on the signed-off view):

============  ===============  ===================  ===================  ======================
rhigh         NF hg, ss_hot    High gain to step,   G1 wake-up, ff_hot   VB1 settling, crossing
                               ff_hot
============  ===============  ===================  ===================  ======================
none          2.479 dB         303.7 ns             380 ns               (not run)
50 kOhm       2.515 dB         211 ns               675 ns               524 ns
20 kOhm       2.568 dB         212 ns               550 ns               472 ns
10 kOhm       (not run)        (not run)            (not run)            452 ns
============  ===============  ===================  ===================  ======================

50 kOhm was taken first and missed the bias row's 500 ns at that crossing in `make crossings`.
The LNA keeps about 20 kOhm, and the cost is 0.09 dB of NF at ss_hot.
