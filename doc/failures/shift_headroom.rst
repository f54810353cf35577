Headroom of the level shift at the slow crossing
================================================

`make crossings` at commit 079e587 missed bias_overshoot_vb1 at ss_wcs_hot with IREF at 22 uA.
The bias bench steps IREF by 2 uA, and VB1 moved 1.77 mV down instead of up, which the bench reads
as 100 % overshoot. At ss_wcs_hot with IREF at 20 uA, VB1's step was already small (4.46 mV
against 7 to 9 mV elsewhere) and slow to settle (418 ns).

Cause: the level shift puts T1 10 uA times 26 kOhm above VB1, and the shift is rsil. With high rsil
at 85 C it is 35 kOhm, and with IREF at 22 uA it carries 11 uA. An operating point of that
bench's deck gave T1 at 0.945 V with VDD at 1.079 V, and 0.977 V at 24 uA, so the PMOS units
that feed T1 had 100 to 130 mV across them and left saturation.

Fix: the shift is 34 pieces of 47.5 um (22 kOhm) instead of 40. At ss_wcs_hot with IREF at
22 uA, VB1 now steps 5.29 mV and settles in 343 ns, and M1's current there went from 1.918 to
2.011 mA (`signoff sim signoff/crossings/lna_crossings.toml bias dc --corner ss_wcs_hot,ff_bcs_cold
--at iref=22u`). M3R still keeps M1R's VDS near M1's: ratio_m1 moved from 1.047 to 1.061 at
ff_hot, and S21 and IIP3 moved by less than 0.05 dB at the corners.
