Gain spread with Rd in rsil
===========================

On the signed-off view with the package's nominal wires, S21 in high gain ran from 11.31 dB at
ss_cold to 15.35 dB at ff_hot (13.52 dB at tt), so s21_hg missed its 12 dB at ss_cold and the
spread of 4.0 dB left no room to move Rd. The runs were `signoff sim signoff/lna.toml sp_hg sp_lp
noise_hg --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at commit e89844f.

Cause:

- Rd was one rsil of 190 ohm. The corners pair slow transistors with low passives and fast ones with
  high, and rsil runs from 0.74 (ss_cold) to 1.34 (ff_hot) of typical, about 5.2 dB across the
  corners with a tank that follows Rd at about 0.85 dB per dB.
- Its 3100 ppm/K overcompensates the transistors' own loss from -20 to 85 C. With Rd in rsil, hot
  corners read 1.1 to 1.3 dB above cold ones.
- The match had drifted with the added gate capacitance of the signed-off view. The S11 null sat
  at 2.27 GHz, and the GNDRF wire (0.25 nH) adds to Ls.

Fix: Rd is an rsil of about 109 ohm in series with an rppd of about 105 ohm (half and half at
typical). The rppd carries 170 ppm/K and a smaller process spread, so the mix cancels the
temperature term. The cold and hot corners of each process now agree within 0.2 dB, and what is
left is the process pairing. The GNDRF wire's nominal 0.25 nH was taken back out of the on-chip Ls
(1.6 to 1.35 nH), and the gate coil went from 8.9 to 7.7 nH, which centres the S11 null near
2.45 GHz.

Each line below is one sp_hg run at the corner on the signed-off view with nominal wires. The
first column is commit e89844f, the second the mix with the follower at 3.5 mA (working tree of
commit e89844f with Ls, Lg, Rd and the decoupling changed), the third commit 007af76 (follower at
3.0 mA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rd 190 ohm rsil
     - Rd 105 + 102 ohm, 3.5 mA
     - Rd 109 + 105 ohm, 3.0 mA
   * - tt
     - 13.52 dB
     - 14.65 dB
     - 14.63 dB
   * - ss_cold
     - 11.31 dB
     - 13.39 dB
     - 13.40 dB
   * - ss_hot
     - 12.57 dB
     - 13.27 dB
     - 13.23 dB
   * - ff_cold
     - 14.21 dB
     - 15.81 dB
     - 15.82 dB
   * - ff_hot
     - 15.35 dB
     - 15.73 dB
     - 15.67 dB

Tried and dropped:

- Ld of 7, 8 and 9 nH, to move the drain tank up in frequency, lowered S21 at tt to 11.77, 12.45
  and 12.92 dB. The tank's Q is near 1.3, so a smaller coil loads D more than it retunes it. 14 and
  17 nH gave 13.69 and 13.67 dB against 13.52 dB, too little to be worth the larger coil, and Ld
  stays at 11.5 nH.
- Ls of 1.0 nH gave 0.7 dB more gain than 1.3 nH but S11 of -11.4 dB in high gain and -10.3 dB in
  low power at tt, too little room for the slow corners.

The process pairing still cost about 2.4 dB, and the GNDRF wire at 0.5 nH another 0.7 dB, so
sp_ground_hg read 12.46 dB at ss_hot with 0.5 nH on both grounds and 2 nH on VDD (commit f5e02d4,
`signoff sim signoff/lna.toml sp_ground_hg --corner ss_hot`), 0.54 dB short of the 1 dB margin.

Second cause: every element of Rd was a resistor, and the corners pair slow transistors with low
resistors. No mix of rsil and rppd offsets the stack's own change with process.

Second fix: a PMOS in triode with its gate on VSS (XMPd, w=40u, about a quarter of Rd) in series
with rsil and rppd. Its resistance rises as the transistors slow and the supply falls (51 ohm at
tt, 65 to 72 ohm at ss and 1.08 V, 35 to 39 ohm at ff and 1.32 V, from an operating point of the
device alone). A larger share of PMOS flattens the corners further but widens the crossings, where
slow transistors meet high resistors: with a third of Rd in PMOS (w=24u) the corners spanned
0.23 dB and the crossings 13.21 to 15.41 dB. A quarter balances the two. More rppd in place of
rsil left the stack's loss from cold to hot uncancelled and did not narrow the range.

Each line is one sp_hg run on the signed-off view with nominal wires, the five corners from
signoff/lna.toml and the four crossings from signoff/crossings/lna_crossings.toml, with the
follower at 3.0 mA. The trials edited cells/lna.spice in the working tree of commit f5e02d4.

.. list-table::
   :header-rows: 1

   * - Rd
     - Five corners
     - Four crossings
   * - rsil 109 ohm and rppd 105 ohm
     - 13.15 to 15.60 dB
     - 13.89 to 14.91 dB
   * - PMOS w=24u, rsil l=20u, rppd l=0.5u
     - 14.27 to 14.50 dB
     - 13.21 to 15.41 dB
   * - PMOS w=48u, rsil l=24u, rppd l=1.0u
     - 13.73 to 15.08 dB
     - 13.62 to 15.20 dB
   * - PMOS w=40u, rsil l=24u, rppd l=1.0u (kept)
     - 14.06 to 15.27 dB
     - 13.85 to 15.50 dB
   * - PMOS w=48u, rsil l=10u, rppd l=1.6u
     - 13.31 to 14.92 dB
     - 13.16 to 15.05 dB

With the kept Rd, sp_ground_hg reads 13.36 dB at ss_hot with 0.5 nH on both grounds, and
13.13 dB at the crossing ff_bcs_hot.

The follower stays at 3.0 mA, 1 mA over its budget. Its OIP3 is near +5 dBm, so IIP3 at the
highest gain of the range (15.5 dB at ss_wcs_cold) is near -10 dBm. At 2.5 mA, with the PMOS of
w=24u, IIP3 read -11.61 dBm at ss_wcs_cold and S21 lost 0.33 dB at ss_hot. At 2.0 mA, with Rd of
resistors alone, IIP3 read -11.20 dBm at ff_hot and S21 12.35 dB at ss_hot.
