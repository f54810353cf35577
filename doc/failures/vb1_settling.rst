VB1 slow to settle at ss with high passives
===========================================

The crossing of slow transistors with high rsil and MIM at 85 C (ss_wcs_hot, run once outside CI
with `make crossings`) missed the project's row bias_settle_vb1. After the 10 % step of IREF, VB1
took 500.2 ns on the extracted core and 467 ns on the schematic to stay within 1 % of its step,
against 500 ns. VB2 and VBF settled in 160 to 180 ns.

Cause: G1's capacitance (about 6 pF, most of it Cin to the grounded gate coil) loads VB1 through
Rb1, and VB1 is driven through the 26 kOhm shift from T1. With the input of the Rb1 chain on an
ideal copy of VB1 (a scratch VCVS), VB1 settled in 177 ns, so the tail is G1's charge drawn
through the shift. High rsil and MIM make it slowest.

Attempts, bias bench at ss_wcs_hot:

===================================================  ==========  ============
Change                                               Netlist     vb1_settle_ns
===================================================  ==========  ============
none                                                 schematic   467
0.25 pF from T1 to VB1, across the shift             schematic   475
1 pF from T1 to VB1                                  schematic   484
0.25 pF from VB1 to VSS                              schematic   472
Rb1 of 8.2 kOhm                                      extracted   464
Rb1 of 7 kOhm                                        extracted   442
===================================================  ==========  ============

A capacitor across the shift moves G1's charge onto T1, which is the loop's slow node, so it did
not help. A smaller Rb1 shortens G1's own time constant.

Fix: Rb1 is ten rsil pieces of 700 ohm, 7 kOhm in all. NF at tt stayed at 1.85 dB, S21 at 15.94 dB,
and the mode bench's settling after MODE falls at ff_hot went from 216 to 183 ns.
