Corners and crossings
=====================

The specification's five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) run in CI on every row.
They pair slow transistors with low rsil and MIM and fast ones with high, which spans the gain. The
ranges also allow the crossings below, which we ran once outside CI on the extracted core
(lna_core from its layout, lna_buffer and the top level from their schematics). The dc figures
(headroom) are the schematic's, as in CI.

Run
---

The crossings of process with passives are the extra corners of
signoff/crossings/lna_crossings.toml (ss_wcs_cold and ss_wcs_hot at 1.08 V, ff_bcs_cold and
ff_bcs_hot at 1.32 V, at -20 and 85 C). The supply crossings use the corners of signoff/lna.toml
with ``--at vdd=``. One command runs the short benches of every block, and iip3_hg, at all seven:

.. code-block:: sh

   make crossings

It calls ``signoff sim signoff/crossings/lna_crossings.toml BENCH --corner C --samples 0`` or
``signoff sim signoff/lna.toml BENCH --corner C --at vdd=V --samples 0`` for each case and bench,
and writes every line of figures and every missed row to build/crossings.txt. The table is that
file of the run at commit 79cc143 on 2026-12-24, which missed no row.

Results
-------

.. list-table::
   :header-rows: 1

   * - Case
     - S21 hg / lp (dB)
     - S11 hg / lp (dB)
     - K hg / lp
     - NF (dB)
     - IIP3 (dBm)
     - Headroom (mV)
     - Mode: drop (mA), settling fall / rise (ns)
     - Bias: settling VB1 / VB2 / VBF, start-up (ns)
   * - Limit
     - 12 / 8 min
     - -7 / -6 max
     - 1 min
     - 4 max
     - -12 min
     - 100 min
     - 1.2 min, 300 max
     - 500 max, 1000 max
   * - ss_wcs_cold
     - 16.04 / 14.99
     - -18.3 / -16.8
     - 70 / 70
     - 1.59
     - -10.74
     - 131
     - 1.38, 149 / 129
     - 197 / 113 / 130, 413
   * - ss_wcs_hot
     - 17.02 / 15.93
     - -15.6 / -13.7
     - 39 / 41
     - 2.06
     - -11.74
     - 128
     - 1.36, 209 / 167
     - 442 / 155 / 177, 582
   * - ff_bcs_cold
     - 14.36 / 13.34
     - -17.2 / -16.9
     - 85 / 89
     - 1.72
     - -7.17
     - 406
     - 1.53, 116 / 102
     - 144 / 111 / 122, 252
   * - ff_bcs_hot
     - 15.67 / 14.61
     - -15.0 / -13.8
     - 46 / 50
     - 2.16
     - -8.58
     - 315
     - 1.51, 144 / 126
     - 188 / 135 / 151, 272
   * - ff_hot at 1.08 V
     - 17.34 / 16.25
     - -16.8 / -14.6
     - 32 / 34
     - 2.02
     - -11.09
     - 212
     - 1.43, 180 / 155
     - 231 / 137 / 161, 374
   * - tt at 1.08 V
     - 15.65 / 14.58
     - -16.8 / -15.3
     - 57 / 60
     - 1.87
     - -9.95
     - 177
     - 1.40, 141 / 122
     - 179 / 123 / 139, 327
   * - tt at 1.32 V
     - 16.17 / 15.09
     - -16.1 / -15.0
     - 54 / 57
     - 1.83
     - -9.33
     - 395
     - 1.47, 142 / 125
     - 164 / 120 / 137, 281

Delta stayed between 0.42 and 0.52 in every case, and the bias steps overshot by 0.4 % at most.

What the crossings found
------------------------

- The first run, at commit 56756c8 with Rb1 of 10 kOhm, missed bias_settle_vb1 at ss_wcs_hot
  (500.2 ns against 500 ns). G1's capacitance loads VB1 through Rb1. Rb1 is now 7 kOhm, and the
  failure note on VB1 settling gives the changes tried.
- IIP3 at ss_wcs_hot is -11.74 dBm, 0.26 dB above the specification's limit and the least margin of
  any case. High rsil and MIM give that crossing 17.0 dB of gain with slow transistors. At ff_hot
  and 1.08 V, IIP3 is -11.09 dBm. Both meet the row, and neither is a corner that CI runs, so
  neither is kept as a row. The specification's corners keep 1 dB or more (see the README).
- Headroom is least with slow transistors at 1.08 V (128 mV at ss_wcs_hot), as at the corners.

Noise of the gate bias
----------------------

Both runs below use the bench noise_split. No row holds its figures, so `signoff run` and CI skip
it, and `make tt` or `signoff sim` runs it. It reads ngspice's noise
summary at 2.4 GHz, which gives each device's output noise density, and sums the squares by group.
The parts must add up to the printed output noise within 1 %, or the measurement fails.

Rb chain against one lumped rsil. The same bench was run on a scratch copy of commit 56756c8 (Rb1
and Rb2 at 10 kOhm) with each chain of ten rsil pieces replaced by one rsil of 0.5 x 700 um, on the
extracted core:

=========  ================  ======================
Corner     NF, ten pieces    NF, one lumped rsil
=========  ================  ======================
tt         1.85 dB           1.53 dB
ss_hot     2.25 dB           1.90 dB
=========  ================  ======================

The lumped model reads 0.32 to 0.35 dB low, close to the 0.3 dB that the design review expected.
One rsil with its capacitance at the ends looks like the whole 10 kOhm from the gate, while the
distributed line conducts like a smaller resistor at 2.4 GHz and injects more noise current. The
chain is kept.

Share of the bias network at ss_hot, at commit c7c883e with Rb1 and Rb2 at 10 kOhm,
``signoff sim signoff/lna.toml noise_split --corner ss_hot --samples 0`` (add ``--schematic`` for
the schematic):

===========================  ==========  ==========
Share of the added noise     Schematic   Extracted
===========================  ==========  ==========
Rb1 and Rb2 chains           24.3 %      26.6 %
lna_bias and lna_mode        0.36 %      (in the core)
CG1 and CG2 filters          0.04 %      0.02 %
Input pair and cascodes      29.3 %      27.2 % (whole core)
Drain tank (Rd and Ld)       21.6 %      19.7 %
Gate coil (off chip)         14.1 %      16.3 %
Follower and sink            7.1 %       6.1 %
Source coil                  3.1 %       4.1 %
NF                           2.51 dB     2.25 dB
NF without the bias network  2.01 dB     1.76 dB
===========================  ==========  ==========

The extraction flattens lna_core, so its bias devices are counted with the pair there. On the
schematic, the bias generator adds 0.36 % of the noise and the chains a quarter of it, which costs
about 0.5 dB of NF. The specification's 4 dB leaves room for that, and the chains' resistance is
set by the bias loops' settling (see the note on VB1 settling).
