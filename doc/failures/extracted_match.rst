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

Fix: the off-chip gate coil went from 7.7 to 8.9 nH, which centres the match on the extraction, and
Rd from 245 to 190 ohm, which gives back the gain that the extraction added (see the note on IIP3 at
ff_hot on the extracted core). The gate coil was stepped on the extracted core at tt on copies of
commit fd5074e (Rd 200 ohm): 7.3 nH gave S11 of -8.6 dB in high gain, 7.7 nH -9.9 dB, 8.1 nH -11.6 dB, 8.5 nH
-13.7 dB, 8.9 nH -16.6 dB and 9.3 nH -20.7 dB. 8.9 nH keeps the spread over the corners centred
(S11 from -14.7 to -17.0 dB in high gain, Rd at 190 ohm). The runs were `signoff sim
signoff/lna.toml sp_hg --corner tt --samples 0` and the same for sp_lp and noise_hg, and ngspice on
the run folder's deck with the netlist edited as described.

Correction
----------

The retune above was made on Magic's netlist as it stood, with pre_layout=0 on every device, and
so on a core lighter than silicon. The gate coil of 8.9 nH and Rd of 190 ohm centred the match and
the gain on capacitance that the kit's model had taken out and Magic never put back. On the
signed-off view (Magic's netlist with pre_layout=1 on every MOS) the same circuit gave S21 of
12.29 dB at ss_cold and its S11 null at 2.26 GHz. Every row now runs on the signed-off view, and
the match was re-centred there with Ls of 1.35 nH and a gate coil of 7.7 nH (the failure note on
the gain spread). At tt, from `make views` at commit 079e587, S11 in high gain is -19.9 dB on the
schematic, -10.5 dB on Magic's netlist and -19.8 dB on the signed-off view.
