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

The process pairing still costs about 2.4 dB, and the GNDRF wire at 0.5 nH takes another 0.5 dB,
so the ground rows with both wires at their worst keep less than 1 dB of margin at ss_hot. The
note on the ground return has those figures.
