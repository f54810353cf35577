Corners and crossings
=====================

The specification's five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) run in CI on every row.
They pair slow transistors with low rsil and MIM and fast ones with high, which spans the gain. The
ranges also allow the crossings below, which were run once outside CI on the signed-off views of
lna_core and lna_buffer (Magic's extraction of each layout with pre_layout=1 on every MOS), with the
top level from its schematic. Every bench carries the nominal bond wires of the package (0.5 nH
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
The tables are the run of the circuit of commit 3d52018 on 2026-12-25, of all thirteen cases, with
seven cases at a time (``make -j7 crossings``).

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
     - IIP3 hg / lp (dBm)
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
     - 15.63 / 14.44
     - 15.13 / 13.99
     - -17.3 / -14.9
     - 7.8 / 9.2
     - 1.86
     - -10.69 / -9.82
     - 136
     - -0.16
     - 1.44, 168 / 145
     - 196 / 204 / 172, 490
   * - ss_wcs_hot
     - 15.26 / 14.04
     - 14.73 / 13.55
     - -17.8 / -15.2
     - 9.3 / 10.7
     - 2.50
     - -10.40 / -9.46
     - 135
     - 0.02
     - 1.44, 209 / 180
     - 345 / 246 / 208, 619
   * - ff_bcs_cold
     - 13.73 / 12.63
     - 13.19 / 12.18
     - -19.3 / -16.1
     - 8.1 / 9.9
     - 2.00
     - -7.73 / -6.96
     - 417
     - 0.42
     - 1.60, 146 / 128
     - 161 / 115 / 136, 293
   * - ff_bcs_hot
     - 13.69 / 12.58
     - 13.14 / 12.10
     - -20.3 / -16.6
     - 9.3 / 11.1
     - 2.61
     - -7.69 / -6.80
     - 331
     - 0.80
     - 1.62, 173 / 152
     - 218 / 140 / 165, 314
   * - ff_hot at 1.08 V
     - 14.82 / 13.61
     - 14.27 / 13.10
     - -17.0 / -14.5
     - 9.2 / 10.8
     - 2.47
     - -9.25 / -8.24
     - 222
     - 0.03
     - 1.53, 199 / 173
     - 235 / 242 / 175, 426
   * - tt at 1.08 V
     - 14.61 / 13.42
     - 14.11 / 12.98
     - -17.8 / -15.2
     - 8.6 / 10.3
     - 2.22
     - -9.45 / -8.55
     - 182
     - 0.19
     - 1.47, 165 / 144
     - 187 / 196 / 158, 409
   * - tt at 1.32 V
     - 14.67 / 13.49
     - 14.12 / 13.01
     - -19.3 / -16.0
     - 8.3 / 9.9
     - 2.19
     - -8.89 / -7.99
     - 400
     - 0.21
     - 1.56, 170 / 149
     - 176 / 191 / 146, 342
   * - ff_hot, IREF 18 uA
     - 14.61 / 13.37
     - 14.03 / 12.85
     - -17.9 / -14.9
     - 9.5 / 11.1
     - 2.49
     - -9.15 / -8.10
     - 331
     - 0.22
     - 1.50, 219 / 190
     - 304 / 149 / 188, 396
   * - ff_hot, IREF 22 uA
     - 15.50 / 14.35
     - 14.87 / 13.78
     - -19.1 / -15.7
     - 7.9 / 9.5
     - 2.35
     - -8.57 / -7.61
     - 329
     - 0.17
     - 1.79, 201 / 175
     - 239 / 223 / 172, 350
   * - ss_wcs_cold, IREF 18 uA
     - 15.14 / 13.89
     - 14.66 / 13.47
     - -16.7 / -14.4
     - 8.6 / 10.1
     - 1.93
     - -11.15 / -10.21
     - 153
     - -0.16
     - 1.30, 173 / 150
     - 192 / 209 / 168, 468
   * - ss_wcs_cold, IREF 22 uA
     - 16.02 / 14.90
     - 15.51 / 14.43
     - -17.9 / -15.4
     - 7.1 / 8.5
     - 1.81
     - -10.29 / -9.47
     - 120
     - -0.16
     - 1.57, 166 / 142
     - 211 / 202 / 182, 522
   * - ss_wcs_hot, IREF 18 uA
     - 14.78 / 13.49
     - 14.26 / 13.03
     - -17.3 / -14.8
     - 10.1 / 11.6
     - 2.59
     - -10.67 / -9.67
     - 157
     - 0.00
     - 1.31, 212 / 184
     - 281 / 248 / 198, 562
   * - ss_wcs_hot, IREF 22 uA
     - 15.63 / 14.47
     - 15.09 / 13.97
     - -18.2 / -15.5
     - 8.6 / 10.0
     - 2.44
     - -10.17 / -9.25
     - 114
     - 0.10
     - 1.57, 213 / 179
     - 466 / 153 / 232, 697

Delta stayed at 0.44 or below and K at 7.07 or more in every case of sp_hg and sp_lp, with the pads
on the board's ground (the datasheet's Electrical characteristics has what that leaves out).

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
     - 17.83
     - -10.2
     - 0.40
     - 0.43
     - -0.42
     - 0.009
     - 578 / 391
     - 180
     - 198 / 608
   * - ss_wcs_hot
     - 17.88
     - -10.6
     - 1.43
     - 0.35
     - -0.42
     - 0.023
     - 714 / 524
     - 222
     - 258 / 716
   * - ff_bcs_cold
     - 18.24
     - -9.1
     - 3.65
     - 0.20
     - -0.48
     - 0.030
     - 328 / 211
     - 147
     - 184 / 321
   * - ff_bcs_hot
     - 18.27
     - -9.5
     - 4.75
     - 0.16
     - -0.48
     - 0.404
     - 380 / 247
     - 175
     - 311 / 360
   * - ff_hot at 1.08 V
     - 17.73
     - -10.6
     - 2.97
     - 0.24
     - -0.45
     - 0.358
     - 588 / 331
     - 210
     - 365 / 562
   * - tt at 1.08 V
     - 18.08
     - -9.9
     - 2.31
     - 0.27
     - -0.43
     - 0.016
     - 471 / 295
     - 171
     - 221 / 466
   * - tt at 1.32 V
     - 18.20
     - -9.7
     - 3.37
     - 0.21
     - -0.47
     - 0.022
     - 435 / 242
     - 175
     - 220 / 430
   * - ff_hot, IREF 18 uA
     - 17.94
     - -10.4
     - 3.84
     - 0.20
     - -0.44
     - 0.404
     - 575 / 340
     - 229
     - 380 / 551
   * - ff_hot, IREF 22 uA
     - 17.65
     - -10.5
     - 3.69
     - 0.20
     - -0.53
     - 0.404
     - 551 / 277
     - 212
     - 382 / 524
   * - ss_wcs_cold, IREF 18 uA
     - 18.01
     - -10.1
     - 0.42
     - 0.41
     - -0.38
     - 0.009
     - 574 / 373
     - 184
     - 197 / 606
   * - ss_wcs_cold, IREF 22 uA
     - 17.67
     - -10.3
     - 0.45
     - 0.43
     - -0.45
     - 0.009
     - 589 / 419
     - 178
     - 198 / 616
   * - ss_wcs_hot, IREF 18 uA
     - 18.06
     - -10.6
     - 1.66
     - 0.33
     - -0.38
     - 0.023
     - 685 / 471
     - 224
     - 257 / 690
   * - ss_wcs_hot, IREF 22 uA
     - 17.74
     - -10.7
     - 1.33
     - 0.36
     - -0.45
     - 0.023
     - 762 / 598
     - 228
     - 259 / 762

What the crossings found
------------------------

This run missed two project rows, both with IREF 10 % off at ss_wcs_cold, and no row of the
specification:

- IIP3 in high gain at ss_wcs_cold with IREF at 18 uA reads -11.15 dBm against the project's
  -11 dBm, 0.85 dB above the specification's -12 dBm. At 20 uA it reads -10.69 dBm. The drawn
  buffer had cost 0.8 dB here, and the sink at 34 fingers and OUT's rewiring gave back 0.9 dB (the
  failure note on IIP3 lost to the drawn buffer). It is listed in signoff/pending.
- S21 in high gain at ss_wcs_cold with IREF at 22 uA reads 16.02 dB against the project's window of
  13 to 16 dB, which the larger sink's gain pushed over. It is listed in signoff/pending. The
  specification's rows have no upper bound on gain.

The rest:

- S21 in high gain spans 13.69 dB (ff_bcs_hot) to 16.02 dB over the crossings, and 14.02 to 15.18 dB
  over the five corners. The least S21 with the ground wires is 13.14 dB in high gain and 12.10 dB in
  low power, both at ff_bcs_hot with 0.5 nH, where low rsil takes Rd down. Both keep the project's
  13 and 9 dB, the first by 0.14 dB.
- IIP3 in low power is -10.21 dBm at worst (ss_wcs_cold, IREF 18 uA), 1.8 dB above -12 dBm.
- NF in high gain is 2.61 dB at worst (ff_bcs_hot).
- The gain step holds 17.65 to 18.27 dB, its S11 -9.15 dB at worst (ff_bcs_cold), its IIP3
  +0.40 dBm at worst (ss_wcs_cold) and its gain at -12 dBm within 0.43 dB of small signal. It draws
  0.38 mA or more below low power, and power-down 0.40 uA at most (ff_bcs_hot).
- ss_wcs_hot with IREF at 22 uA is the slowest case to start up (697 ns against 1000 ns), to wake G1
  (762 ns against 1000 ns) and to settle VB1 after the IREF step (466 ns against 500 ns), and has the
  least headroom (114 mV against 100 mV).
- The sink ratio stays within 0.986 to 1.023, and M1's current moves between the modes by 0.80 % at
  most (ff_bcs_hot), against the project's 2 %.

IIP3 with the reference current
-------------------------------

The M1 to M2 current ratio sets the IM3 cancellation, and the follower's sink follows IREF, so the
crossings run iip3_hg and iip3_lp with IREF 10 % low and high at ff_hot and at both slow crossings
with high rsil (same run as the tables above):

.. list-table::
   :header-rows: 1

   * - Case
     - IIP3 hg, IREF 18 / 20 / 22 uA (dBm)
     - IIP3 lp, IREF 18 / 20 / 22 uA (dBm)
   * - Limit
     - -12 min (-11 project)
     - -12 min (project)
   * - ff_hot
     - -9.15 / -8.86 / -8.57
     - -8.10 / -7.86 / -7.61
   * - ss_wcs_cold
     - -11.15 / -10.69 / -10.29
     - -10.21 / -9.82 / -9.47
   * - ss_wcs_hot
     - -10.67 / -10.40 / -10.17
     - -9.67 / -9.46 / -9.25

IIP3 rises with IREF by 0.4 to 0.9 dB over the 20 % at each crossing, since both branches and the
follower's sink follow it. The ff_hot column at 20 uA is CI's.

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
