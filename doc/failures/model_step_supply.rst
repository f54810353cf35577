Model's gain-step S21 without the core's supply pin
===================================================

The first model of the gain step fitted the core as a five-port (G1, G2, S, D and the shunt
switch's SHB) with its VDD pin on the block bench's ideal supply. At tt on the schematic it read
S21 of -5.25 dB in the step against the transistors' -3.89 dB (model bench, `signoff sim
signoff/lna.toml model --corner tt --schematic`, on the circuit of commit 2fb7d4a). High gain and
low power agreed within 0.07 and 0.01 dB.

Cause:

- In the step, the twin of M3 draws four fifths of M1's signal current straight from the die's
  VDD. That node is the decoupling (6 ohm behind 23 pF) beside the 0.5 nH supply wire, so it moves
  with the current, and the tank carries the move to D. The model's supply pin of the core was an
  AC ground, so this path was missing.
- The block bench also grounded the cascode gates through 1 uF, where the LNA has its 2 to 4 pF
  MIMs. Putting the MIMs in moved the step's error by 0.1 dB only (to -1.26 dB).

Fix: the core's VDD pin is an eighth port of the block bench, fed through its own 1 uH choke,
and the model's network adds the core as a six-port (G1, G2, S, D, SHB, VDD). M1's nonlinear
current is fitted at S and split between D and VDD by the ratio of its drain and source
transconductances. The error fell to +0.14 dB in the step, with 0.02 dB in high gain and 0.10 dB
in low power (same run, after the change).
