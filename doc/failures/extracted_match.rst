Input match after extraction
============================

With lna_core from its layout, sp_hg at tt gave S11 of -10.8 dB where the schematic gives -21.4 dB,
and S21 of 17.6 dB against 16.5 dB. sp_lp moved the same way (S11 -10.0 against -16.4 dB, S21 16.3
against 15.3 dB). The noise figure improved from 1.82 to 1.71 dB.

Most of the shift is in the models, not the wiring. Magic's netlist gives every transistor
pre_layout=0, which shortens the overlap length (lov) by 9 nm and drops the fringe term (cfrw) that
the kit estimates for a device without extraction. That is about 25 fF less on each of Cgs and Cgd
of M1, and Magic does not extract the gate-to-contact fringe in its place. The input resonance
moves with the smaller gate capacitance. With pre_layout set back to 1 on the fingers of M1 and M2
in the extracted netlist, sp_hg gives S21 16.56 dB and S11 -17.8 dB, and with the wiring
capacitors also removed, 16.64 dB and -21.3 dB, within 0.15 dB of the schematic. The wiring costs
S11 about 3.5 dB at this deep minimum, split between G1 and G2 (about 12 fF) and the drains.

The first drawing had Metal2 on every column of M1 and M3, source beside drain, with 53 fF between
S and A1 and 26 fF between D and A1. Each RF column now has one via at the end facing its bus,
which halved both (25 and 13 fF).

Open: the match should be retuned on the extracted core (Cin, or the gate coil on the board), since
the extraction and not the schematic is signed off. The runs were `signoff sim signoff/lna.toml
sp_hg --corner tt --samples 0` and the same for sp_lp and noise_hg, and ngspice on the run folder's
deck with the netlist edited as described.
