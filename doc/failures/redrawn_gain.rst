High gain lost to the redrawn core
==================================

The core was redrawn with the slices of M3, the twin, the shunt switch and the new logic. On its
signed-off view S21 in high gain read 14.29 dB at tt against 14.70 dB on the previous drawing, and
the ground row at ss_hot with both grounds on 0.5 nH and VDD on 2 nH read 12.98 dB against the
project's 13 dB (signoff sim on the signed-off view of commit 7d35cde, Ld 11.5 nH).

Cause:

- The schematic alone lost 0.21 dB at tt to the twin's source and gate on A1 and the open shunt's
  capacitance at G1.
- The drawing lost another 0.2 dB. M3's row grew from 20 to 36 fingers, and the wiring on A1 and
  D grew with it.
- The tank's Q is near 1.3, held by Rd, so the loss was spread over the band rather than a shift of
  a resonance. The gain peaked at 2.23 GHz.

Attempts, sp_hg and sp_ground_hg on the signed-off view:

======  ==================  =======================  ==================
Ld      S21 hg ss_hot (dB)  ground, 0.5 nH, ss_hot   S21 hg ff_cold
======  ==================  =======================  ==================
10.5    13.35               12.65                    14.68
11.0    13.50               12.83                    14.81
11.5    13.63               12.98                    (not run)
12.5    13.81               13.21                    15.06
13.5    13.92               13.37                    15.14
======  ==================  =======================  ==================

Fix: Ld is 13.5 nH, which brings the ground row at ss_hot back to the 13.37 dB that the previous
drawing had, with S21 at ff_cold 0.86 dB under the window's 16 dB. The gain then peaks at
2.15 GHz at tt, since the larger coil loads D less at 2.4 GHz rather than tuning the tank there.
