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
and at ss_wcs_hot. One command runs sp_hg, sp_lp, sp_step, sp_ground_hg, sp_ground_lp, noise_hg,
dc, mode, powerdown, wakeup, bias, iip3_hg, iip3_step and compression_step in all eleven cases, four
cases at a time:

.. code-block:: sh

   make -j4 crossings
   python3 doc/tables.py crossings

The first calls ``signoff sim CONFIG BENCHES --corner C [--at NAME=VALUE] --samples 0 -j 1`` for
each case and writes each case's lines of figures, and every row that it misses, to
build/crossings/CASE.txt. The second prints the two tables below from those files, and lists every
line that is not a line of figures. The powerdown bench runs with IREF at its default of 20 uA.
The tables are the run of the circuit of commit e3fb0b1 on 2026-12-24.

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
     - 15.53 / 14.42
     - 14.78 / 13.76
     - -18.8 / -15.7
     - 8.1 / 9.8
     - 1.70
     - -10.77
     - 134
     - -0.17
     - 1.46, 150 / 131
     - 180 / 122 / 136, 352
   * - ss_wcs_hot
     - 15.31 / 14.15
     - 14.46 / 13.38
     - -18.2 / -15.1
     - 9.5 / 11.4
     - 2.28
     - -10.46
     - 147
     - 0.01
     - 1.47, 191 / 165
     - 265 / 153 / 171, 448
   * - ff_bcs_cold
     - 13.88 / 12.83
     - 13.21 / 12.26
     - -21.6 / -17.2
     - 8.1 / 9.9
     - 1.82
     - -7.40
     - 422
     - 0.42
     - 1.62, 123 / 108
     - 153 / 122 / 130, 256
   * - ff_bcs_hot
     - 13.89 / 12.81
     - 13.16 / 12.18
     - -20.0 / -16.5
     - 9.3 / 11.2
     - 2.37
     - -7.51
     - 339
     - 0.79
     - 1.63, 152 / 134
     - 197 / 148 / 160, 275
   * - ff_hot at 1.08 V
     - 14.98 / 13.80
     - 14.15 / 13.06
     - -17.5 / -14.5
     - 9.3 / 11.4
     - 2.25
     - -9.34
     - 231
     - 0.02
     - 1.55, 184 / 160
     - 217 / 149 / 169, 325
   * - tt at 1.08 V
     - 14.63 / 13.50
     - 13.91 / 12.87
     - -18.9 / -15.6
     - 8.9 / 10.9
     - 2.03
     - -9.49
     - 180
     - 0.18
     - 1.49, 145 / 127
     - 177 / 133 / 147, 304
   * - tt at 1.32 V
     - 14.77 / 13.64
     - 14.02 / 12.99
     - -20.8 / -16.6
     - 8.4 / 10.4
     - 2.00
     - -8.67
     - 398
     - 0.21
     - 1.58, 150 / 132
     - 171 / 131 / 145, 279
   * - ff_hot, IREF 18 uA
     - 14.84 / 13.62
     - 14.00 / 12.88
     - -18.6 / -15.0
     - 9.7 / 11.7
     - 2.27
     - -9.08
     - 338
     - 0.21
     - 1.51, 200 / 175
     - 244 / 156 / 176, 298
   * - ff_hot, IREF 22 uA
     - 15.65 / 14.54
     - 14.76 / 13.73
     - -20.1 / -16.0
     - 8.0 / 9.8
     - 2.14
     - -8.47
     - 337
     - 0.15
     - 1.81, 186 / 162
     - 213 / 142 / 161, 293
   * - ss_wcs_hot, IREF 18 uA
     - 14.85 / 13.61
     - 14.03 / 12.88
     - -17.6 / -14.7
     - 10.5 / 12.5
     - 2.36
     - -10.77
     - 166
     - -0.01
     - 1.33, 193 / 168
     - 238 / 157 / 177, 406
   * - ss_wcs_hot, IREF 22 uA
     - 15.68 / 14.58
     - 14.81 / 13.79
     - -18.8 / -15.6
     - 8.7 / 10.5
     - 2.22
     - -10.15
     - 130
     - 0.08
     - 1.61, 196 / 165
     - 343 / 156 / 172, 505

Delta stayed at 0.43 or below and K at 7.9 or more in every case of sp_hg and sp_lp.

What the crossings found
------------------------

- The run at commit 079e587, with the level shift at 26 kOhm, missed bias_overshoot_vb1 at
  ss_wcs_hot with IREF at 22 uA: the PMOS units that feed T1 left saturation, and VB1 stepped the
  wrong way. The shift is now 22 kOhm, and the failure note on the level shift's headroom gives
  the cause and the runs. In this run that case settles VB1 in 343 ns, the slowest of the table
  against 500 ns, and starts up in 505 ns against 1000 ns.
- IIP3 is least at the slow crossings: -10.77 dBm at ss_wcs_cold and at ss_wcs_hot with IREF 10 %
  low, 1.23 dB above the specification's limit and 0.23 dB above the project's -11 dBm. High rsil
  gives the slow transistors their highest Rd there. The corners that CI runs keep 2.35 dB or more
  (-9.65 dBm at ss_cold).
- S21 in high gain spans 13.88 dB (ff_bcs_cold) to 15.68 dB (ss_wcs_hot, IREF 22 uA) over the
  crossings, and 14.09 to 15.29 dB over the five corners. The least S21 with the ground wires is
  13.16 dB in high gain at ff_bcs_hot and 12.18 dB in low power at ff_bcs_cold, where low rsil
  takes Rd down. Both keep the project's 13 and 9 dB.
- Headroom is least with slow transistors at 1.08 V (130 mV at ss_wcs_hot with IREF 22 uA, 134 mV
  at ss_wcs_cold), as at the corners (135 mV or more).
- M1's current moves between the modes by 0.79 % at most (ff_bcs_hot), against the project's 2 %.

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
