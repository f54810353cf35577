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

The model's IIP3 after the gain step
------------------------------------

On the circuit of commit e3fb0b1 the model read 0.82 to 1.37 dB below iip3_hg at the five corners
and 2.12 to 2.34 dB above iip3_step (model bench, CI run). At tt the follower alone set the figure
in high gain: with its current taken as linear the model gave +6.4 dBm in place of -10.4 dBm.

Cause:

- The follower's sweep moved its input and its output by 0.15 V each way, so its gate-source
  voltage spanned 0.3 V each way, and one fourth-order surface was fitted over all of it. The
  follower runs in moderate inversion, and over that span the fit read the cubic term in the
  gate-source voltage as 0.079 A/V3 where the Taylor coefficient is 0.125 A/V3 (fits within 20 to
  60 mV of the operating point at orders 3 to 6 agree within 1 %). With the local coefficients the
  model read -9.53 dBm against the transistors' -9.14 dBm at tt.
- The model gave each spiral its loss at 2.4 GHz at every frequency. cells/spiral.spice carries
  its DC resistance (0.95 ohm per nH) and puts the rest of the loss across an inductor that shorts
  it at low frequency, so at the tone spacing Ls and Ld are 1.6 times less resistive than the model
  took. A transient of the gain step at tt with S, G1, D and OUTB saved gave the model's voltages at
  20 MHz 1.5 to 1.6 times the transistors' at S and D.
- M1's nonlinear current was drawn from D at its share at DC (a fifth in the gain step, the rest
  from VDD through the twin), while its linear current reaches D through the cascode's source node
  with a lag of 15 degrees at 2.4 GHz and 30 degrees at 4.9 GHz.

Fix: the follower's sweep holds its output and its gate-source voltage each at the operating level
plus an offset of up to 60 mV, and a fifth-order surface is fitted within that square
(benches/model_poly.sp, model/fit.py). The spirals of the model follow cells/spiral.spice at every
frequency. M1's and M2's nonlinear currents enter S and are drawn from D and VDD in the ratio of
the core's own transfer from their gate at each frequency (model/lna.py). After the fix the model's
voltages at 20 MHz at S, D and OUTB agree with the transient within 6 %, and its errors are those of
the model bench's rows, below.

.. list-table:: Model's IIP3 less the transistors' (dB), model bench at each corner
   :header-rows: 1

   * - Corner
     - High gain, before / after
     - Low power, after
     - Gain step, before / after
   * - tt
     - -1.27 / -0.24
     - +0.09
     - +2.25 / +2.50
   * - ss_cold
     - -0.83 / -0.20
     - +0.10
     - +2.32 / +2.89
   * - ss_hot
     - -1.12 / -0.28
     - +0.03
     - +2.34 / +3.12
   * - ff_cold
     - -1.06 / -0.24
     - +0.09
     - +2.11 / +2.24
   * - ff_hot
     - -1.37 / -0.20
     - +0.11
     - +2.30 / +2.01

Before is the CI run of commit e3fb0b1, against iip3_hg and iip3_step. After is commit b0bf0ad
against the first level of the same two-tone decks. Low power had no transistor figure before; the
old model read -9.17 dBm at tt against the -8.19 dBm that iip3_lp now gives.

The gain step's error stays above 1 dB after three recorded attempts, each a run of the model bench
at tt on the signed-off view against the transistors' +3.05 dBm:

1. The follower's fit within 60 mV: +5.54 dBm, an error of +2.49 dB (it was +2.25 dB).
2. The spirals at their own resistance at the tone spacing: +5.73 dBm, +2.68 dB.
3. The branches' currents drawn through the cascode at each frequency: +5.56 dBm, +2.50 dB.

Runs that found no cause, each one level at -25 dBm at tt in the gain step: the shunt's switch
replaced by a linear 25 ohm on a scratch copy of the schematic moved the transistors' IIP3 by less
than 0.01 dB (+3.52 dBm on the schematic), and M1 on the kit's plain model (rfmode=0) moved it by
0.39 dB, further from the model. Compared tone by tone with the transient (model of the second
attempt), the model's follower adds its own third-order output within 1 dB of the transistors', and
its third-order voltage at D has the transistors' size (29.5 against 26.7 uV at -25 dBm per tone)
but lies 75 degrees away. The second-order voltage at S at twice the tone lies 30 degrees away,
while the model's impedance at S at 4.9 GHz is within 5 % of an AC run of the whole LNA. The
transistors' voltages at twice the tone fit M1's second-order current of the model scaled by 0.88
and turned by -32 degrees. A static polynomial gives a current in phase with the square of the gate
voltage, and in the gain step, where M1's cubic term and its second-order current returned through S
nearly cancel, a turn of that size decides the residue. A gate capacitance that rises with the gate
voltage would turn it. M1's C-V at the operating point (389 fF rising by 390 fF/V, from AC runs of
the polynomial bench at each gate offset), put into the series as a charge between G1 and S on a
scratch copy of the model, moved the step's figure from +5.56 to +6.44 dBm, further from the
transistors. The next step is the second-order current of M1 taken at 4.9 GHz from a small-signal
harmonic run of the core, in place of the DC sweep. The row model_iip3_step stays in
signoff/pending.
