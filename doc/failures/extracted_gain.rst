IIP3 at ff_hot on the extracted core
====================================

With lna_core from its layout, S21 rose by about 1.1 dB at every corner (see the note on the input
match after extraction), from 18.2 to 19.4 dB at ff_hot. The two-tone row lost its 1 dB of margin
and more: iip3_hg at ff_hot gave -12.24 dBm against the specification's -12 dBm.

Rd sets the gain of the drain tank, so it was lowered until IIP3 at ff_hot had 1 dB of margin
again, keeping S21 at ss_cold above 13 dB. Each line is one `signoff sim signoff/lna.toml BENCH
--corner C --samples 0` on the extracted core at commit 0c2b1f2 with only Rd changed.

.. list-table::
   :header-rows: 1

   * - Rd
     - IIP3 at ff_hot
     - S21 high gain, ss_cold / ff_hot
     - S21 low power, ss_cold
     - NF at ff_hot
   * - 245 ohm (l = 70 um)
     - -12.24 dBm
     - 15.45 / 19.36 dB
     - 14.25 dB
     - 1.87 dB
   * - 217 ohm (l = 62 um)
     - -11.43 dBm
     - 14.54 / 18.58 dB
     - 13.33 dB
     - 1.90 dB
   * - 200 ohm (l = 57 um)
     - -10.87 dBm
     - 13.90 / 18.02 dB
     - 12.69 dB
     - 1.93 dB

Rd went to 200 ohm first. When the gate coil was then raised to 8.9 nH to centre the match on the
extraction, S21 rose by 0.3 dB, so Rd went on to 190 ohm (l = 54 um). On a copy of commit fd5074e
with both changes, IIP3 at ff_hot read -10.66 dBm and S21 in high gain 13.67 dB at ss_cold and
17.85 dB at ff_hot.

Fix: Rd is 190 ohm. The tank Q falls from 1.2 to about 1.0, which the input match does not see.
