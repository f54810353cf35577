Model IIP3 away from the two-tone transient
============================================

The model's first IIP3 took the follower as a voltage polynomial, fitted from a DC sweep of its
input with 50 ohm from OUT to its operating level. At tt it gave -7.8 dBm against the transient's
-9.6 dBm. A second version took the follower's current against its gate-source voltage alone, with
OUT held, and let the second-order current return through the output at the tone spacing and at
twice the tone. It gave -11.0 dBm, and the sweeps then missed the IIP3 limit at 7 points of the ff
process at 85 C and low supply, with a worst of -12.11 dBm. These were runs of the model bench and
of ``make sweeps`` on the extracted core while the model was written, before commit 9d22be4.

Cause:

- The DC load of 50 ohm stands at the tone spacing too, where Cout leaves OUT nearly open. The
  follower's second-order current returns through a far higher impedance there, so the first
  version read the cascade as too linear. The failure note on the follower's OIP3 found the same
  1.8 dB on the transistors.
- With OUT held in the sweep, the body effect of M5 and the output conductance of M5 and M6 were
  taken as linear, while OUT swings by half the drain's swing.

Fix: the follower's current is fitted as a polynomial in its gate-source voltage and in OUT's
voltage together, from a sweep of both, and IIP3 is a Volterra series in the model's nodal network
with every second-order current returned at the tone spacing, twice the tone and their sum. At
commit b1b5c04 the model lies 0.03 dB above to 0.52 dB below the transient at the five corners,
and the sweeps miss no point.
