IIP3 lost to the drawn buffer
=============================

With lna_buffer drawn, iip3_hg at ss_cold fell from -9.77 dBm (CI run of commit e3fb0b1, buffer
as schematic) to -10.58 dBm on the signed-off views of both blocks, and the slow crossing
ss_wcs_cold read -11.61 dBm with IREF at 20 uA and -12.05 dBm at 18 uA (`signoff sim` on the
circuit of commit 0c724c2). The crossing misses the project's -11 dBm, and with IREF 10 % low it
misses the specification's -12 dBm by 0.05 dB.

Runs at ss_cold, each iip3_hg on a copy of the signed-off view with one change:

- schematic of the new buffer, no wire loads: -9.82 dBm
- signed-off view: -10.58 dBm
- signed-off view less the capacitors on OUT (90 fF, 55 fF of it to VDD): -10.27 dBm
- signed-off view less the capacitors on IN: -10.55 dBm
- signed-off view without the extracted junction areas: -10.58 dBm

The schematic of the new buffer reads within 0.02 dB of the old one with its replica in lna_core
(-9.99 and -9.98 dBm with both blocks as schematics), so the moved replica and its loop cost
nothing. The sink is 0.09 mA lower at ss_cold (2.60 against 2.69 mA) and accounts for about 0.15 dB.
The rest comes from the extraction's capacitance. OUT's wiring gives 0.3 dB. The other 0.45 dB
could not be tied to one net in these runs: every capacitor that signoff lets us remove (the
`extracted` key refuses a netlist with less than half of Magic's wiring) moved IIP3 by 0.03 dB or
less. High gain leans on the cancellation of M1's and M2's third-order currents, and the residue is
sensitive to small phase shifts at D and OUT.

Not fixed in this stage. The follower's current (about 0.17 dB per 0.1 mA at the slow crossing)
and OUT's wiring, which runs beside VDD for most of the row, are the two ways back, and both redraw
a block. The open item crossing:iip3_slow holds it.

Fix, in two steps. Each was measured with `signoff sim` on the signed-off views of both blocks:
iip3_hg at ss_cold (signoff/lna.toml) and at the crossing ss_wcs_cold with IREF at 20 and 18 uA
(signoff/crossings/lna_crossings.toml).

- OUT's wiring. The follower's and the sink's rows no longer carry Metal2 along every column. Each
  column rises through one via at the end that faces its track, as the RF rows of lna_core do.
  Magic's capacitance on OUT fell from 97 to 51 fF (OUT to VDD from 55 to 25 fF, OUT to FOOT from
  20 to 9 fF). Most of it had been Metal2 beside Metal2 over the channel, and what is left is the
  Metal1 of the devices' own contact columns. The Metal3 tracks only cross the other net's columns
  and run 3.2 um apart out to the pins, so they stay where they were. IIP3 read -10.41 dBm at
  ss_cold, -11.45 dBm at the crossing and -11.89 dBm with IREF at 18 uA, 0.16 to 0.17 dB better.
- Sink current. M6 has 34 fingers of its replica (29 on FOOT, with a footer of 29 fingers, and 5
  on FOOTS), so the sink is 3.22 mA at tt and 2.94 mA at ss_cold (dc). The footer and sink rows
  grew by four fingers to the left, and the cell from 3969 to 4111 um2. IIP3 read -9.66 dBm at
  ss_cold, -10.69 dBm at the crossing and -11.15 dBm with IREF at 18 uA. That is 0.74 to 0.76 dB
  for 0.34 mA, more than the 0.17 dB per 0.1 mA of the earlier runs.

With both steps, dc, mode, sp_hg and sp_ground_hg at tt, ss_hot and ff_cold met every row. The
headroom was 137 mV at ss_hot, ratio_m6 0.988 (ss_hot) to 1.008 (ff_cold), the step drew 0.41 to
0.49 mA less than low power, S21 in high gain 14.02 to 15.18 dB and ground_s21_hg 13.55 dB at
worst (ss_hot, 0.5 nH). `signoff run signoff/lna_buffer.toml` passed with no DRC violation and
LVS matched.
