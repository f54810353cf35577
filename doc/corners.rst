Corners and crossings
=====================

The specification's five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) run in CI on every row.
They pair slow transistors with low rsil and MIM and fast ones with high, which spans the gain. The
ranges also allow the crossings below, which were run once outside CI on the signed-off view of
lna_core (Magic's extraction of its layout with pre_layout=1 on every MOS), with lna_buffer and the
top level from their schematics. Every bench carries the nominal bond wires of the package (0.5 nH
on VDD, 0.25 nH on VSS and on GNDRF, each with 0.1 ohm). The dc figures (headroom and M1's shift
between the modes) are the schematic's, as in CI.

Run
---

The crossings of process with passives are the extra corners of
signoff/crossings/lna_crossings.toml: ss_wcs_cold and ss_wcs_hot (slow transistors with high rsil
and MIM, 1.08 V) and ff_bcs_cold and ff_bcs_hot (fast transistors with low rsil and MIM, 1.32 V),
at -20 and 85 C. The supply crossings use the corners of signoff/lna.toml with ``--at vdd=``, and
the reference crossings set IREF 10 % low and high (``--at iref=18u`` and ``iref=22u``) at ff_hot
and at ss_wcs_cold and ss_wcs_hot. One command runs sp_hg, sp_lp, sp_step, sp_ground_hg,
sp_ground_lp, noise_hg, dc, mode, powerdown, wakeup, bias, iip3_hg, iip3_lp, iip3_step and
compression_step in all thirteen cases, four cases at a time:

.. code-block:: sh

   make -j4 crossings
   python3 doc/tables.py crossings

The first calls ``signoff sim CONFIG BENCHES --corner C [--at NAME=VALUE] --samples 0 -j 1`` for
each case and writes each case's lines of figures, and every row that it misses, to
build/crossings/CASE.txt. The second prints the two tables below from those files, and lists every
line that is not a line of figures. The powerdown bench runs with IREF at its default of 20 uA.
The tables are the run of the circuit of commit e3fb0b1 on 2026-12-24, of eleven cases, before
IREF was moved at ss_wcs_cold and before iip3_lp was written. The two-tone runs at the reference
crossings, below, are a later run of those benches alone.

A first run, of the circuit of commit 59ea565, missed one row: VB1 took 523.5 ns to settle after
the IREF step at ss_wcs_hot with IREF at 22 uA, against 500 ns. The rhigh that holds the input
shunt's switch node at S was then 50 kOhm, and G1 dragged the shunt's 2 pF through it. At 20 kOhm
the same case gave 472 ns (the failure note on the input shunt's stale charge).

Results
-------

The ground column is the least S21 of sp_ground_hg and sp_ground_lp over 0.1, 0.25 and 0.5 nH on
VSS and GNDRF, with VDD through its worst wire of the supply rows (2 nH). Its limits are the
project's rows on the ground (13 and 9 dB), which keep 1 dB above the specification's.

.. list-table::
   :header-rows: 1

   * - Case
     - S21 hg / lp (dB)
     - S21 hg / lp, grounds 0.1 to 0.5 nH (dB)
     - S11 hg / lp (dB)
     - K hg / lp
     - NF hg (dB)
     - IIP3 (dBm)
     - Headroom (mV)
     - M1 shift (%)
     - Mode: drop (mA), settling fall / rise (ns)
     - Bias: settling VB1 / VB2 / VBF, start-up (ns)
   * - Limit
     - 12 / 8 min
     - 13 / 9 min (project)
     - -7 / -6 max
     - 1 min
     - 4 max
     - -12 min
     - 100 min
     - -2 to 2
     - 1.2 min, 300 max
     - 500 max, 1000 max
   * - ss_wcs_cold
     - 15.45 / 14.27
     - 14.86 / 13.75
     - -16.9 / -14.6
     - 7.9 / 9.6
     - 1.86
     - -10.94
     - 136
     - -0.16
     - 1.44, 160 / 137
     - 249 / 128 / 143, 491
   * - ss_wcs_hot
     - 15.12 / 13.90
     - 14.48 / 13.32
     - -17.2 / -14.8
     - 9.4 / 11.4
     - 2.50
     - -10.58
     - 136
     - 0.02
     - 1.45, 208 / 176
     - 367 / 161 / 181, 616
   * - ff_bcs_cold
     - 13.70 / 12.60
     - 13.12 / 12.11
     - -18.9 / -15.8
     - 7.8 / 9.6
     - 1.99
     - -7.56
     - 417
     - 0.42
     - 1.60, 134 / 116
     - 186 / 125 / 134, 276
   * - ff_bcs_hot
     - 13.67 / 12.55
     - 13.05 / 12.02
     - -19.6 / -16.2
     - 9.0 / 11.0
     - 2.60
     - -7.58
     - 331
     - 0.80
     - 1.62, 167 / 145
     - 243 / 151 / 164, 310
   * - ff_hot at 1.08 V
     - 14.74 / 13.52
     - 14.10 / 12.94
     - -16.5 / -14.1
     - 9.1 / 11.3
     - 2.47
     - -9.40
     - 221
     - 0.03
     - 1.53, 197 / 168
     - 287 / 156 / 177, 427
   * - tt at 1.08 V
     - 14.48 / 13.29
     - 13.90 / 12.78
     - -17.3 / -14.8
     - 8.7 / 10.7
     - 2.22
     - -9.60
     - 182
     - 0.19
     - 1.48, 158 / 136
     - 225 / 139 / 153, 392
   * - tt at 1.32 V
     - 14.61 / 13.43
     - 13.99 / 12.89
     - -18.8 / -15.6
     - 8.1 / 10.0
     - 2.18
     - -8.81
     - 400
     - 0.21
     - 1.56, 163 / 141
     - 213 / 136 / 150, 325
   * - ff_hot, IREF 18 uA
     - 14.59 / 13.34
     - 13.92 / 12.74
     - -17.3 / -14.5
     - 9.4 / 11.5
     - 2.48
     - -9.13
     - 331
     - 0.22
     - 1.50, 216 / 185
     - 333 / 161 / 183, 413
   * - ff_hot, IREF 22 uA
     - 15.45 / 14.30
     - 14.74 / 13.66
     - -18.4 / -15.3
     - 7.7 / 9.5
     - 2.34
     - -8.57
     - 329
     - 0.17
     - 1.79, 199 / 170
     - 286 / 147 / 168, 374
   * - ss_wcs_hot, IREF 18 uA
     - 14.65 / 13.36
     - 14.03 / 12.80
     - -16.7 / -14.4
     - 10.4 / 12.4
     - 2.58
     - -10.85
     - 158
     - -0.00
     - 1.31, 211 / 180
     - 323 / 164 / 186, 560
   * - ss_wcs_hot, IREF 22 uA
     - 15.50 / 14.33
     - 14.84 / 13.73
     - -17.6 / -15.1
     - 8.6 / 10.5
     - 2.44
     - -10.35
     - 116
     - 0.09
     - 1.57, 212 / 176
     - 472 / 164 / 182, 694

Delta stayed at 0.42 or below and K at 7.7 or more in every case of sp_hg and sp_lp.

The gain step and power-down in the same cases, with the powerdown bench at IREF 20 uA. The
slowest change between active states is the worst of the six changes among high gain, low power
and the step in the mode bench:

.. list-table::
   :header-rows: 1

   * - Case
     - Gain step (dB)
     - S11 step (dB)
     - IIP3 step (dBm)
     - Compression at -12 dBm (dB)
     - Step less low power (mA)
     - Power-down (uA)
     - Wake-up G1 / VB1 (ns)
     - Slowest change between active states (ns)
     - Slowest change into / out of power-down (ns)
   * - Limit
     - 15 min
     - -6 max
     - -2 min
     - -1 to 1
     - 0 max
     - 1 max
     - 1000 max
     - 300 max
     - 1000 max
   * - ss_wcs_cold
     - 17.82
     - -10.2
     - 0.40
     - 0.44
     - -0.42
     - 0.009
     - 573 / 392
     - 177
     - 176 / 615
   * - ss_wcs_hot
     - 17.88
     - -10.6
     - 1.50
     - 0.35
     - -0.43
     - 0.022
     - 708 / 520
     - 223
     - 236 / 723
   * - ff_bcs_cold
     - 18.23
     - -9.2
     - 3.81
     - 0.19
     - -0.52
     - 0.029
     - 328 / 222
     - 138
     - 163 / 332
   * - ff_bcs_hot
     - 18.27
     - -9.5
     - 4.93
     - 0.15
     - -0.52
     - 0.352
     - 381 / 259
     - 170
     - 283 / 371
   * - ff_hot at 1.08 V
     - 17.73
     - -10.7
     - 3.08
     - 0.24
     - -0.47
     - 0.311
     - 585 / 343
     - 209
     - 336 / 570
   * - tt at 1.08 V
     - 18.08
     - -9.9
     - 2.42
     - 0.27
     - -0.45
     - 0.016
     - 468 / 301
     - 166
     - 199 / 477
   * - tt at 1.32 V
     - 18.19
     - -9.7
     - 3.58
     - 0.20
     - -0.50
     - 0.021
     - 433 / 257
     - 170
     - 199 / 439
   * - ff_hot, IREF 18 uA
     - 17.95
     - -10.4
     - 4.04
     - 0.19
     - -0.47
     - 0.353
     - 573 / 355
     - 228
     - 351 / 557
   * - ff_hot, IREF 22 uA
     - 17.65
     - -10.5
     - 3.82
     - 0.20
     - -0.56
     - 0.353
     - 550 / 304
     - 211
     - 351 / 531
   * - ss_wcs_hot, IREF 18 uA
     - 18.06
     - -10.6
     - 1.77
     - 0.33
     - -0.39
     - 0.022
     - 679 / 469
     - 224
     - 235 / 696
   * - ss_wcs_hot, IREF 22 uA
     - 17.73
     - -10.7
     - 1.37
     - 0.36
     - -0.46
     - 0.022
     - 757 / 594
     - 228
     - 236 / 768

What the crossings found
------------------------

- The first run, of the circuit of commit 59ea565, missed bias_settle_vb1 at ss_wcs_hot with IREF
  at 22 uA (523.5 ns against 500 ns), which the shunt's rhigh at 20 kOhm mended (472 ns in this
  run). An earlier run, at commit 079e587 with the level shift at 26 kOhm, missed
  bias_overshoot_vb1 in the same case (the failure note on the level shift's headroom). That case
  is also the slowest to start up (694 ns against 1000 ns) and to wake G1 (757 ns against
  1000 ns), and has the least headroom (116 mV against 100 mV).
- IIP3 in high gain is least at the slow crossing with high rsil: -10.94 dBm at ss_wcs_cold,
  1.06 dB above the specification's limit and only 0.06 dB above the project's -11 dBm. High rsil
  gives the slow transistors their highest Rd there. The corners that CI runs keep 2.22 dB or more
  (-9.78 dBm at ss_cold). This case had -10.77 dBm on the previous drawing.
- S21 in high gain spans 13.67 dB (ff_bcs_hot) to 15.50 dB (ss_wcs_hot, IREF 22 uA) over the
  crossings, and 13.89 to 15.13 dB over the five corners. The least S21 with the ground wires is
  13.05 dB in high gain and 12.02 dB in low power, both at ff_bcs_hot, where low rsil takes Rd
  down. Both keep the project's 13 and 9 dB, the first by 0.05 dB.
- The gain step holds 17.65 to 18.27 dB, its S11 -9.15 dB at worst (ff_bcs_cold), its IIP3
  +0.40 dBm at worst (ss_wcs_cold) and its gain at -12 dBm within 0.44 dB of small signal. It
  draws 0.39 mA or more below low power, and power-down 0.35 uA at most (ff_hot).
- M1's current moves between the modes by 0.80 % at most (ff_bcs_hot), against the project's 2 %.

Two-tone runs at the reference crossings
----------------------------------------

The M1 to M2 current ratio sets the IM3 cancellation, and the follower's sink follows IREF, so
iip3_hg and iip3_lp were run with IREF 10 % low and high at ff_hot and at both slow crossings with
high rsil: ``signoff sim CONFIG iip3_hg iip3_lp --corner C --at iref=18u,22u --samples 0 -j 2`` at
commit b0bf0ad (circuit of commit e3fb0b1), with the two-tone benches at 16 ps. The nominal column
of ff_hot is from a run of the same benches at the five corners, and those of the slow crossings are
runs of the same benches alone, but for iip3_hg at ss_wcs_hot with IREF at 20 uA, which is from the
table above (8 ps). At ss_wcs_cold the new iip3_hg reads -10.93 dBm against -10.94 dBm in that
table.

.. list-table::
   :header-rows: 1

   * - Case
     - IIP3 hg, IREF 18 / 20 / 22 uA (dBm)
     - IIP3 lp, IREF 18 / 20 / 22 uA (dBm)
     - Least IM3 slope
     - Least sink margin
   * - Limit
     - -12 min (-11 project)
     - -12 min (project)
     - 2.7 to 3.3
     - 1.5 min
   * - ff_hot
     - -9.11 / -8.82 / -8.55
     - -8.05 / -7.81 / -7.56
     - 2.978
     - 4.38
   * - ss_wcs_cold
     - -11.37 / -10.93 / -10.52
     - -10.39 / -10.01 / -9.65
     - 2.989
     - 3.41
   * - ss_wcs_hot
     - -10.83 / -10.58 / -10.33
     - -9.79 / -9.59 / -9.38
     - 2.981
     - 3.61

IIP3 rises with IREF by 0.4 to 0.9 dB over the 20 % at each crossing, since both branches and the
follower's sink follow it. High gain at ss_wcs_cold with IREF at 18 uA reads -11.37 dBm: it keeps
0.63 dB above the specification's -12 dBm but falls 0.37 dB below the project's -11 dBm, so the
1 dB of margin of the specification's row is not kept in that case. It is listed in
signoff/pending. Low power keeps 1.6 dB or more over the same cases.

Noise of the gate bias
----------------------

Both runs below use the bench noise_split. No row holds its figures, so `signoff run` and CI skip
it, and `make tt` or `signoff sim` runs it. It reads ngspice's noise summary at 2.4 GHz, which
gives each device's output noise density, and sums the squares by group. The parts must add up to
the printed output noise within 1 %, or the measurement fails.

Rb chain against one lumped rsil. The same bench was run on a scratch copy of commit 56756c8 (Rb1
and Rb2 at 10 kOhm, Rd of 190 ohm in rsil, on Magic's netlist of the core) with each chain of ten
rsil pieces replaced by one rsil of 0.5 x 700 um. That circuit is older than the signed-off view,
and the run was not repeated on the present one:

=========  ================  ======================
Corner     NF, ten pieces    NF, one lumped rsil
=========  ================  ======================
tt         1.85 dB           1.53 dB
ss_hot     2.25 dB           1.90 dB
=========  ================  ======================

The lumped model reads 0.32 to 0.35 dB low, close to the 0.3 dB that the design review expected.
One rsil with its capacitance at the ends looks like the whole resistance from the gate, while the
distributed line conducts like a smaller resistor at 2.4 GHz and injects more noise current. The
chain is kept.

Share of each group of the added noise at ss_hot, the corner of the highest NF, on the circuit of
commit 59ea565: ``signoff sim signoff/lna.toml noise_split --corner ss_hot --samples 0``, on the
signed-off view and with ``--schematic``:

===========================  ==========  ================
Share of the added noise     Schematic   Signed-off view
===========================  ==========  ================
Rb1 and Rb2 chains           18.3 %      17.1 %
Gate-group, shunt switches   0.25 %      (in the core)
lna_bias and lna_mode        1.43 %      (in the core)
CG1 and CG2 filters          0.01 %      0.01 %
Input shunt's resistors      1.64 %      2.03 %
Input pair and cascodes      32.2 %      35.2 % (whole core)
Drain tank (Rd and Ld)       22.9 %      23.4 %
Gate coil (off chip)         12.3 %      11.4 %
Follower and sink            6.3 %       6.6 %
Source coil                  3.2 %       2.8 %
Decoupling and bond wires    1.4 %       1.4 %
Other                        0.04 %      0.03 %
NF                           2.50 dB     2.65 dB
NF without the bias network  2.10 dB     2.29 dB
===========================  ==========  ================

The extraction flattens lna_core, so its bias devices and switches are counted with the pair
there. On the schematic the bias generator and the mode logic add 1.4 % of the noise, the
switches of the gain step 0.25 % and the chains a fifth of it, which costs about 0.4 dB of NF. The
input shunt's share is mostly the rhigh that holds the open switch's node at S. The
specification's 4 dB leaves room for that, and the chains' resistance is set by the bias loops'
settling (the failure note on VB1 settling). Rd (its PMOS, rsil and rppd) carries most of the
tank's share.
