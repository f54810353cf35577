Compression bench reading a constant M1 current
===============================================

compression_step runs a tone at -12 dBm and then a small-signal tone in one deck, with `alterparam`
and `reset` between them. Its first small-signal run read M1's current as a constant 2.178 mA, so
M1's bias and swing came out wrong (schematic, while the bench was written on commit 2fb7d4a).

Cause: `reset` drops the saved element currents (`@r...[i]`), which then read their
operating-point value. Node voltages are not affected, so the gains were right.

Fix: the deck repeats its `save` after `reset`, with a comment saying why. The small-signal run
then reads M1's current as a waveform, and the bias is its mean.
