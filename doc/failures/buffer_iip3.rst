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
