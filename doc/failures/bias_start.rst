Singular matrix in the gate bias chains
=======================================

Several operating points reach a solution only through gmin stepping, some after "singular
matrix" at a node of the Rb1 or Rb2 chain or of the level shift (sp_hg at ff_cold on the extracted
core, xdut.b1_6, and sp_lp at tt in the level shift). ngspice starts from 0 V on every node. There
every MOS that drives VB1 and VB2 is off (PA's drains, M3R and XMS for VB1, M4R, the leg switch
and the pull-down for VB2), and the kit's rsil carries only capacitance to its body terminal. Each
chain, with the shift on VB1's side, is then an island of kilohms held to the rest of the matrix
by leakage, and its last pivot fails.

On a scratch copy of sp_hg at ff_cold, with the core drawn before its replicas moved into the
arrays, an ideal resistor of 100 MOhm or less from both VB1 and VB2 to VSS cleared both the
warning and the gmin stepping, and 1 GOhm did not. With the replicas in the arrays, 2 MOhm of
rhigh from each bias to VSS removed the warning from sp_hg and sp_lp at tt and ff_cold and from
iip3_hg at tt without rshunt, and took 0.34 % off M1 and 0.008 dB off S21 at tt. The operating
point still went through gmin stepping, and did so even with 100 kOhm, so the redrawn core has a
second cause that is not yet found.

Second search, on a copy of the deck of sp_lp at ff_cold on the signed-off view (commit
f4746e1, operating point only, ngspice run by hand in a scratch folder):

- Without change: "singular matrix" at xdut.b1_5 and xdut.b1_3, then gmin stepping.
- Rb1 as ten ideal 700 ohm resistors: the warning moved into the core, to two nets of the level
  shift's rsil chain. Rb1 and Rb2 both ideal: it moved to another net of that chain. The warning
  follows the rsil chains, not one node.
- 100 MOhm from VB1 and from VB2 to VSS: no warning, still gmin stepping. 1 GOhm: the warning at
  xdut.b1_8. The same 100 MOhm from G1 and G2: the warning moved to the Rb2 chain.
- A kit antenna diode (dantenna) from VB1 and VB2, or from G1 and G2, to VSS: the warning moved
  to another node of the chains.
- `.nodeset` of 0.5 V on VB1 and VB2, in every deck with the LNA: the warning left sp_lp at
  ff_cold, and appeared at tt and ss_hot in sp_hg, noise_hg, noise_split, mode and bias, where it
  had not been (`signoff sim signoff/lna.toml sp_hg noise_hg noise_split mode bias iip3_hg
  --corner ff_cold,tt,ss_hot`). The change was dropped.
- 2 MOhm as an ideal resistor from VB1 and VB2 to VSS: no warning and no gmin stepping in bias
  at tt and sp_hg at ff_cold. The same 2 MOhm written as four pieces of rhigh (w=0.5u, l=184u)
  from each net, in cells/lna.spice: the warning left those two runs and appeared in sp_hg and
  sp_lp at tt (`signoff sim signoff/lna.toml sp_lp sp_hg bias --corner ff_cold,tt`). The change
  was dropped.
- `.option itl1=1000` did not reach the operating point without gmin stepping.

Every variant reached the same operating point: VB1 of 511.230 mV without change and 511.223 mV
with the 100 MOhm bleed, whose 5 nA accounts for the difference.

The pivot that fails is on a net between rsil pieces, whichever chain is left with no other
conductance. A path of ideal resistance clears it where one of rhigh, a kit resistor with the same model as
rsil (r3_cmc), does not. A likely cause, not confirmed by a run: in the first Newton steps from 0 V the chains
see large voltages (the rsil model warns that V(i1,c) exceeds its vmax), its velocity saturation
(ecrit) takes their conductance down, and a chain whose ends reach the rails only through off
transistors is then left with too little. No drawn path tried clears it.

Status: open, listed in signoff/pending. No bleed resistor is in the design, and the decks keep
rshunt. The warning moved no figure in the variants above, which all ended at the same operating point.
