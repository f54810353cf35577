# bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip, at
transistor level on IHP SG13G2. It runs from the coin-cell-derived rail of 1.08 to 1.32 V over
-20 to 85 C and gives 14.1 to 15.3 dB of gain at 2.4 GHz over its five corners, on the signed-off
view of its drawn core and with the package's bond wires. A MODE pin trades gain and noise for
supply current.

The input stage is a cascode with inductive source degeneration whose common-source device is split
in two. M1 is wide (160 um, 40 fingers) and runs at 12.5 uA/um for noise. M2 is narrow (30 um,
20 fingers) and runs at 50 uA/um in strong inversion, so its third-order term opposes that of M1
and it adds little input capacitance. This is the modified cascode with two common-source
transistors of unequal width and gate-source voltage (Design of Low Noise Amplifier for IEEE
standard 802.11b, section 2.2), here with a separate gate bias for each branch through rsil chains
from its own replica, and a mode switch. In high-gain mode both branches conduct. In low-power mode
the mode switch grounds VB2 and the cascode gate CG2 and stops the M2 replica, and the input match
holds with the smaller gate capacitance. The drain load Rd is a PMOS in triode in series with rsil
and rppd, so that it follows the transistors' corners and cancels their loss of gain with
temperature. A source follower with a mirrored sink of 3.0 mA drives 50 ohm through a 6 pF MIM
capacitor.

The datasheet (doc/datasheet.rst) gives every figure with its limit, its source and the run that
made it: the supply current in each mode, the allowed bond wires, S22 and S12, the mode change, the
noise in low-power mode, the model, its sweeps over supply and temperature, and the plots.

```
            VDD ──────┬──────────────────┬─────────────────────────┐
                      Ld 11.5 nH         Rd: PMOS (51 ohm at tt)   M5 follower, drain on VDD
                      │                  + rsil 88 + rppd 82 ohm   │
                      └──────── D ───────┴───────────────── gate ──┤
                     ┌──────────┴─────┐                            ├─ OUTB ── Cout 6 pF ── RFOUT ──> 50 ohm
           CG1 ── M3 cascode    M4 cascode ── CG2                  M6 sink 3.0 mA, gate on VBF through Rf, Cf
                     │                │
             G1 ── M1 wide      M2 narrow ── G2
                     └────── S ───────┘
                             Ls 1.35 nH
                             GNDRF (own down-bond, 0.25 nH nominal)

 50 ohm ── Lg 7.7 nH (off chip) ── RFIN ── Cin 5 pF ── G1 ── Cc2 0.35 pF ── G2
 VB1 ── Rb1 7 kOhm ── G1           VB2 ── Rb2 10 kOhm ── G2
 VDD ── 1 kOhm ── CG1, 3.9 pF to GNDRF        CG2, 2 pF to GNDRF
 VDD ── 6 ohm ── 23 pF to VSS (damped decoupling, the follower's return)
 IREF ──> lna_bias ──> VB1, VB2, VBF          MODE ──> lna_mode ──> EN2, VB2 pull-down, CG2
```

## Ports

| Pin | Direction | Level |
|---|---|---|
| RFIN | input | RF from the off-chip gate coil of 7.7 nH, DC-blocked on chip by Cin |
| RFOUT | output | RF into 50 ohm, DC-blocked by Cout |
| MODE | input | CMOS, high (VDD) for high gain, low for low power |
| IREF | input | 20 uA pushed into the pin, into an NMOS diode |
| VDD | supply | 1.08 to 1.32 V through its bond wire, 0.25 to 2 nH |
| VSS | ground | substrate, bias, mode switch, follower and decoupling, through 0.1 to 0.5 nH |
| GNDRF | ground | return of Ls and of the cascode gates' bypass, on its own down-bond of 0.1 to 0.5 nH |

The design counts on the package's bond wires. Every bench carries the nominal ones in
benches/board.spice, each a series L with 0.1 ohm: 0.5 nH on VDD and 0.25 nH on each of VSS and
GNDRF. The GNDRF wire adds to Ls, so the on-chip coil is 1.35 nH and the source sees about 1.6 nH.
The supply rows sweep VDD's wire from 0.25 to 2 nH, and the ground rows sweep both grounds from 0.1
to 0.5 nH with VDD on 2 nH.

## Results

Every figure below is from the `signoff run` that `.ci/run` made on a clean clone of commit 907380d
on 2026-12-24 (signoff 1.6c), unless a row names another run. Every row simulates the signed-off
view of lna_core (Magic's extraction of its layout with pre_layout=1 put back on every MOS, which
`make layout` writes), with lna_buffer, the coils, the top level's rsil and MIM and the bench parts
from their schematics. signoff's own table says "met on the schematic" for every row, as it does
whenever a listed block (here lna_buffer) has no layout. Both configurations ended SIGNOFF PASS.
The commits after 907380d change documents, plots, the plots' label in doc/plots.py and a project
row of signoff/pending (model:iip3_error, a key of the project's own, which signoff does not judge);
no row reads any of them.

| Figure | Limit | tt | Worst of five corners | Margin |
|---|---|---|---|---|
| S21, high gain | 12 dB min | 14.70 dB | 14.09 dB (ss_hot) | 2.09 dB |
| S21, low power | 8 dB min | 13.56 dB | 12.99 dB (ss_hot) | 4.99 dB |
| S21, high gain, 10 mismatch samples at tt | 12 dB min | 14.47 to 14.84 dB | | 2.47 dB |
| NF, high gain | 4 dB max, 3 dB stretch at tt | 2.01 dB | 2.45 dB (ss_hot) | 1.55 dB |
| S11 worst from 2.4 to 2.5 GHz, high gain | -7 dB max | -19.9 dB | -19.1 dB (ss_hot) | 12.1 dB |
| S11 worst from 2.4 to 2.5 GHz, low power | -6 dB max | -16.1 dB | -15.5 dB (ff_hot) | 9.5 dB |
| IIP3, high gain | -12 dBm min | -9.03 dBm | -9.65 dBm (ss_cold) | 2.35 dB |
| Rollett K from 1 to 6 GHz, high gain / low power | above 1 | 8.6 / 10.6 | 7.4 / 9.2 (ff_cold) | |
| Rollett delta from 1 to 6 GHz, high gain / low power | below 1 | 0.38 / 0.39 | 0.40 / 0.40 (ss_cold) | |
| Supply power, high gain | 14 mW max | 8.13 mW | (set at tt only) | |
| Supply power, low power | 10 mW max | 6.29 mW | (set at tt only) | |
| Transient gain, high gain | 12 dB min | 14.60 dB | 14.01 dB (ss_hot) | 2.01 dB |
| Transient gain, low power | 8 dB min | 13.46 dB | 12.92 dB (ss_hot) | 4.92 dB |
| Model S21 against the transistors, greater error of the two modes | 1 dB max | 0.07 dB | 0.11 dB (ss_hot) | |

The project's own rows, at every corner:

| Figure | Limit | Worst of five corners |
|---|---|---|
| S21, high gain (gain window) | 13 to 16 dB | 14.09 to 15.29 dB |
| IIP3, high gain (1 dB of margin) | -11 dBm min | -9.65 dBm (ss_cold) |
| IM3 slope / sink margin | 2.7 to 3.3 / 1.5 min | 2.997 to 3.009 / 4.06 (ss_cold) |
| S21 with VDD through 0.25 to 2 nH, high gain / low power | 13 / 9 dB min | 13.92 / 12.80 dB (ss_hot, 2 nH) |
| S11 with VDD through 0.25 to 2 nH, high gain / low power | -8 / -7 dB max | -18.5 / -15.2 dB (0.25 nH) |
| K / delta with VDD through 0.25 to 2 nH, both modes | above 1 / below 1 | 5.9 (ff_cold, 2 nH) / 0.43 |
| S21 with VSS and GNDRF through 0.1 to 0.5 nH, VDD on 2 nH, high gain / low power | 13 / 9 dB min | 13.38 / 12.38 dB (ss_hot, 0.5 nH) |
| S11 with the ground wires, high gain / low power | -8 / -7 dB max | -17.4 / -14.3 dB (ff_hot, 0.1 nH) |
| K / delta with the ground wires, both modes | above 1 / below 1 | 3.0 (ff_cold, 0.5 nH) / 0.40 |
| Supply current drop at the mode change (tran / mode bench) | 1.2 mA min | 1.44 / 1.44 mA (ss_cold) |
| VB2 / CG2 in low-power mode (tran and mode bench) | within 50 mV of ground | 0.41 / 0.36 mV (ff_hot) |
| Settling of the supply current to 2 % after MODE falls / rises | 300 ns max | 192 / 168 ns (ff_hot) |
| Settling of VB1 / VB2 / VBF to 1 % after a 10 % step of IREF | 500 ns max | 227 / 148 / 168 ns (ff_hot) |
| Overshoot of VB1, VB2 and VBF after the step | 10 % max | 0.30 % (VB2, ff_hot) |
| Start-up from a VDD ramp until the bias is within 1 % | 1000 ns max | 298 ns (ss_hot) |
| Least VDS - VDSAT of the stack, follower and sink (schematic) | 100 mV min | 135 mV (ss_cold) |
| M1's current in low power against high gain (schematic) | within 2 % | +0.59 % (ss_hot) |
| Core port voltages, signed-off netlist against schematic | 5 mV max | 0.23 mV (ff_hot) |
| Largest distance from N+ to a substrate tie (own rule script) | 20 um max | 12.03 um |
| Wide-line spacing violations (own rule script) | 0 | 0 |

signoff/lna_core.toml gave zero DRC errors, an LVS match (150 devices and 13 ports), 687 fF and
36 resistors of extracted wiring, a cell of 9965 um2, and S21 of 14.09 to 15.29 dB around the
signed-off core. The three planted faults were caught: follower_slip by s21_hg (4.79 dB at ss_hot
against 12 dB, below it at all five corners), mode_slip by modebench_current_drop (0.069 mA at
ff_hot against 1.2 mA), and layout_slip by LVS (an rsil split in two at a missing via, 25 nets in
the layout against 24).

S22 and S12 are in the datasheet: S22 is -9.7 dB at worst (ss_cold, high gain) and S12 -41.3 dB.

### Supply current against the budget

From the mode bench at tt (`signoff sim signoff/lna.toml mode dc --corner tt --samples 0` at
commit cc57497), against the budget of the plan at 1.2 V:

| Mode | Measured | Budget | Over |
|---|---|---|---|
| High gain | 6.77 mA (8.13 mW in the CI run's tran) | 5.8 mA, 7 mW (2.0 in M1, 1.5 in M2, 2.0 in the follower, 0.3 of bias) | 0.97 mA |
| Low power | 5.24 mA (6.29 mW) | 4.3 mA, 5.2 mW | 0.94 mA |

The branches run at their budget (M1 1.985 mA and M2 1.480 mA at tt, from the dc bench). Both
differences are the follower's sink, 3.02 mA against 2.0 mA, which holds IIP3 at the highest gain
of the range (the failure note on the gain spread). Both stay in signoff/pending as
budget:follower_current and budget:supply_power. Both modes are well inside the specification's 14
and 10 mW; at ff_cold high gain draws 9.67 mW.

### Schematic, Magic's netlist and the signed-off view

`make views` runs sp_hg, sp_lp, noise_hg, noise_lp and iip3_hg at the five corners on each of the
core's three netlists, and `python3 doc/tables.py views` prints the table. The run was of the
circuit of commit e4a3a06 on 2026-12-24.

| View | Corner | S21 hg (dB) | S11 hg (dB) | S21 lp (dB) | S11 lp (dB) | NF hg (dB) | NF lp (dB) | IIP3 hg (dBm) |
|---|---|---|---|---|---|---|---|---|
| Schematic | tt | 14.79 | -19.9 | 13.68 | -16.6 | 1.96 | 2.16 | -9.03 |
| Schematic | ss_hot | 14.17 | -17.5 | 13.08 | -14.8 | 2.38 | 2.61 | -9.34 |
| Schematic | ss_cold | 14.35 | -21.1 | 13.32 | -18.0 | 1.80 | 1.95 | -9.62 |
| Schematic | ff_cold | 15.39 | -23.3 | 14.30 | -18.8 | 1.63 | 1.79 | -8.66 |
| Schematic | ff_hot | 15.41 | -19.3 | 14.28 | -15.6 | 2.14 | 2.37 | -8.80 |
| Magic's netlist | tt | 15.67 | -10.5 | 14.51 | -10.0 | 1.83 | 2.07 | -10.02 |
| Magic's netlist | ss_hot | 15.01 | -9.7 | 13.86 | -9.0 | 2.25 | 2.52 | -10.28 |
| Magic's netlist | ss_cold | 15.23 | -10.9 | 14.17 | -10.6 | 1.67 | 1.85 | -10.59 |
| Magic's netlist | ff_cold | 16.31 | -11.5 | 15.18 | -11.2 | 1.51 | 1.69 | -9.68 |
| Magic's netlist | ff_hot | 16.31 | -10.3 | 15.10 | -9.5 | 2.02 | 2.29 | -9.79 |
| Signed-off view | tt | 14.70 | -19.9 | 13.56 | -16.1 | 2.01 | 2.20 | -9.03 |
| Signed-off view | ss_hot | 14.09 | -19.1 | 12.99 | -15.9 | 2.45 | 2.66 | -9.33 |
| Signed-off view | ss_cold | 14.30 | -20.5 | 13.26 | -16.9 | 1.85 | 1.99 | -9.65 |
| Signed-off view | ff_cold | 15.29 | -19.6 | 14.16 | -15.8 | 1.67 | 1.83 | -8.67 |
| Signed-off view | ff_hot | 15.27 | -19.3 | 14.11 | -15.5 | 2.20 | 2.42 | -8.77 |

Magic's extraction gives every MOS pre_layout=0, with which the kit's model shortens the overlap and
drops the gate fringe that it expects an extractor to add back, and Magic adds none of it. Its
netlist is therefore lighter than silicon: on it S21 reads 0.87 to 1.04 dB higher, the match moves
off centre (S11 -9.0 dB in low power at ss_hot), and S21 in high gain leaves the project's window
at ff_cold and ff_hot (16.31 dB against 16), the one row that this run missed on that netlist. The
signed-off view puts pre_layout=1 back and keeps Magic's wiring. It sits 0.05 to 0.17 dB below
the schematic in S21 and 0.04 to 0.07 dB above it in NF at each corner, with the extracted wiring
(687 fF and 36 resistors) and the drawn junction areas as the only differences, and the design is
centred on it. The failure note on the input match after
extraction tells how the first drawn core was tuned on Magic's netlist.

### Margins

Every row of the specification keeps 1 dB of margin or more at every corner on the signed-off
view, with the supply and ground wires of the project's rows, and at every crossing of the note
Corners and crossings:

- S21 in high gain is least with both grounds on 0.5 nH and VDD on 2 nH: 13.38 dB at ss_hot
  (1.38 dB above 12 dB) and 13.16 dB at the crossing ff_bcs_hot.
- IIP3 is least at the slow crossings with high rsil: -10.77 dBm at ss_wcs_cold and at ss_wcs_hot
  with IREF 10 % low (1.23 dB). The corners keep 2.35 dB.
- NF at ss_hot is 2.45 dB against the plan's 3 dB, and 2.37 dB at most at the crossings.
- S11 is -14.3 dB or lower in both modes at every corner and wire, against -7 and -6 dB.
- S21 in high gain spans 14.09 to 15.29 dB over the corners (1.2 dB) and 13.88 to 15.68 dB with
  the crossings.

## Design notes

- Rd (about 220 ohm at tt) sets the gain with the stack's transconductance. A PMOS in triode with
  its gate on VSS (w=40u, 51 ohm at tt) is a quarter of it: its resistance rises as the
  transistors slow and the supply falls, and offsets the stack. The rest is rsil (88 ohm,
  3100 ppm/K), which cancels the stack's loss of gain from cold to hot, in series with rppd
  (82 ohm, 170 ppm/K), whose smaller spread narrows the crossings. The failure note on the gain
  spread gives the mixes tried.
- The drain tank is tuned by the cascode drains, the follower's gate and wiring alone, with Ld of
  11.5 nH. Rd holds its Q near 1.3, so the MIM corners barely detune it.
- Ls is 1.35 nH on chip and returns on GNDRF, whose nominal 0.25 nH adds to it. With one ground for
  Ls and the follower, the follower's RF current fed back into the source node (S11 -9.5 dB and K
  8.9 with 0.5 nH in VSS, as the design review found). Lg of 7.7 nH (off chip) centres the S11 null
  near 2.45 GHz on the signed-off view.
- The spiral model carries a DC resistance (0.95 ohm per nH, from TopMetal2's sheet resistance)
  apart from the loss that gives Q 10 at 2.4 GHz. The replicas' source resistors RQ1 and RQ2
  (55 ohm each, 28 ohm together) copy 20 times the drop across Ls and its wire, so M1's current
  moves by 0.6 % at most between the modes (the failure note on M1's current following the mode).
- The follower's sink runs at 3.0 mA, 1 mA over its budget, for IIP3 at the highest gain of the
  range. At 2.5 mA, with an earlier Rd (a third of it in PMOS), IIP3 read -11.61 dBm at the
  crossing ss_wcs_cold, below the project's -11 dBm.
- The spiral model's loss takes the top metal's 3900 ppm/K, so its Q of 10 at 27 C is 12 at -20 C
  and 8 at 85 C.
- M3's gate CG1 is low-passed from VDD (1 kOhm, 3.9 pF to GNDRF) and the decoupling is damped
  (23 pF behind 6 ohm), so K stays at 5.9 or more with 0.25 to 2 nH on VDD. The follower's drain
  current returns through the decoupling, and 23 pF with 6 ohm halves the loss of gain on a long
  VDD wire against 11.7 pF with 9 ohm.
- Cc2 is 0.35 pF, four times the gate capacitance of M2, so the step of VB2 at the mode change
  kicks G1 half as hard as 1 pF did, and the supply current settles within 192 ns.
- Rb1 is 7 kOhm and Rb2 10 kOhm, each as ten rsil pieces. G1's 6 pF loads VB1 through Rb1, and with
  10 kOhm VB1 took 500 ns to settle at ss with high rsil and MIM. The chains carry about a fifth of
  the added noise (the note Corners and crossings has the split at ss_hot), and one lumped rsil
  would read NF 0.3 dB low.
- The bias loops (M1R driven from T1 through the 22 kOhm level shift, and the cascoded diode M2R
  with M4R) overshoot by 0.30 % at most after a step of IREF, so T1 needs no compensation
  capacitor. The shift was 26 kOhm until the crossing of slow transistors, high rsil and IREF
  10 % high took the PMOS units feeding T1 out of saturation (the failure note on the level
  shift's headroom).
- Some operating points still reach a solution only after a "singular matrix" on a net of the rsil
  bias chains and gmin stepping. Every variant tried ended at the same operating point; the item
  stays open in signoff/pending as review:case37_singular_matrix.

## Layout

The core is drawn by layout/lna_core.tcl, a Magic script that places the kit's device generators
and wires them by hand-set rectangles. `make gds` builds build/layout/lna_core.gds from an empty
folder, and `make layout` then makes the signed-off view from `signoff extract`. CI builds both
before signoff runs. No GDS or extraction is committed.

![lna_core](doc/lna_core_layout.png)

- The cell is about 98 x 101 um (9965 um2 in signoff's figure). M1 and M2 share one Metal2 source bus beneath them, and each
  RF column has a single via at its bus end so that source and drain Metal2 never run side by
  side.
- Each replica is a finger of its own array's row, in the same diffusion and with the same finger
  width: the M1 row holds M1's 40 fingers, M1R's two and a tie-off finger (gate on VSS) that parts
  them, and the M3, M2 and M4 rows hold 20 fingers, the replica's and a tie-off. Every row ends in
  a dummy finger at each end, with gate, source and drain on one net. M6R sits with the reference
  row, because M6 is in lna_buffer, which is not drawn.
- RQ1 and RQ2 sit one under each end of the pair, joined on Metal3.
- The PMOS distribution is three rows in one n-well, with the four groups spread along the rows by
  largest deficit and a dummy finger at each row end, every terminal on VDD. LVS drops the
  dummies as shorted devices.
- The gates of M1 to M4 are contacted at both ends. The PMOS gates are fed from the top row only.
- The level shift is 34 straight rsil pieces of 47.5 um in series (a bent rsil extracts wrongly).
- Substrate ties run under the pair, under the reference row and above the mode switch. Our rule
  script measured 12.03 um as the largest distance from N+ to a tie.
- Not drawn: common-centroid placement of the pair, a guard ring round it, or a shield under G1.
  The kit's antenna rules are not run (signoff runs none).

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner, the kit's DRC, LVS and
  extraction on the drawn core, and the planted faults, and holds each figure to the
  specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that every failing item is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2 0.3.0, models compiled for
  ngspice).
- Magic with the kit's tech files and device generators (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`),
  which draws the core.
- Python 3 and GNU make. NumPy, KLayout's Python module and Matplotlib are in requirements.txt,
  which `make tt`, `make test` and `make sweeps` install with pip when it is new or has changed.

## Use

On a fresh machine these two commands do all the set-up, the Python requirements included:

```
make tt          # every bench at typical on the signed-off view, then each bench's table
make test        # tests, the open items, the layout, then signoff run on each configuration
```

Outside CI:

```
make gds         # draws lna_core with Magic into build/layout/lna_core.gds
make layout      # the GDS, then the signed-off view build/signedoff/lna_core.spice
make views       # five benches at five corners on the schematic, Magic's netlist and the signed-off view
make -j4 crossings  # the short benches at the crossings of process, passives, supply and IREF
make sweeps      # the model over mode, supply and temperature at each process, about 4 minutes
make plots       # the sweeps, then the datasheet's plots into doc/ and the layout picture
```

`python3 doc/tables.py views` and `python3 doc/tables.py crossings` print the tables of the README
and of the note Corners and crossings from the last `make views` and `make crossings`.

`make test` is the project's test command, and .ci/run calls it. `signoff sim signoff/lna.toml
BENCH --corner tt` runs one bench at one corner while designing, on the signed-off view once `make
layout` has run, and `--schematic` runs it on the schematic.

## Benches

Every bench but dc and model is a plain ngspice deck in benches/ that includes cells/lna.spice and
the bench parts in benches/board.spice: the off-chip gate coil with Q 30, the pads, the 20 uA
reference with 1 MOhm across it, a kit inverter sg13g2_inv_1 on its own copy of VDD that drives
MODE, and the three bond wires. The measurements are in rfmeas/, a Python package that reads the
data files that each deck writes and prints the figures, with tests on a matched attenuator and
synthetic signals in tests/.

| Bench | Analysis | Figures | CPU at tt |
|---|---|---|---|
| sp_hg, sp_lp | .sp from 1 to 6 GHz in 10 MHz steps, MODE high or low | s21_db, s11_max_db, s22_max_db, s12_max_db, k_min, delta_max | 3.1 s, 3.4 s |
| sp_supply_hg, sp_supply_lp | as sp_hg and sp_lp, VDD's wire at 0.25, 0.5, 1 and 2 nH | the same, at each inductance | 7.1 s, 9.2 s for the four |
| sp_ground_hg, sp_ground_lp | as sp_hg and sp_lp, VDD's wire at 2 nH, both ground wires at 0.1, 0.25 and 0.5 nH | the same, at each inductance | 6.4 s, 7.5 s for the three |
| noise_hg, noise_lp | .noise at 2.4 GHz, noiseless 50 ohm source and load, IEEE figure at 290 K | nf_db | 2.6 s, 3.3 s |
| noise_split | .noise at 2.4 GHz with a summary, as noise_hg | nf_db, each group's share of the added noise, nf_without_bias_db | 2.8 s |
| dc | command: operating point in both modes on the schematic of lna_core, then on the bench's netlist of lna_core | ratio_m1, ratio_m2, ratio_m6 (RF current over its replica times the mirror ratio), headroom_mv, i_m1_hg_ma, i_m1_lp_ma, m1_mode_shift_pct, all from the schematic; op_shift_mv and idd_shift_ua between the two | 3.9 s |
| mode | .tran of 1.65 us without RF, MODE falls at 50 ns and rises at 850 ns, Gear integration | idd_hg_ma, idd_lp_ma, idd_drop_ma, vb2_lp_mv, cg2_lp_mv, settle_fall_ns, settle_rise_ns | 11.5 s |
| bias | .tran of 4 us with uic: VDD ramps from zero in 200 ns, IREF steps by 10 % at 2.5 us with a 1 ns edge | startup_ns, and for VB1, VB2 and VBF the step, overshoot and settling to 1 % of the step | 22 s |
| iip3_hg | .tran at 8 ps, tones at 2.440 and 2.460 GHz at -40 dBm and then -45 dBm each, 50 ns window after 10 ns | iip3_dbm, im3_slope, sink_margin | 96 s |
| tran | .tran of 500 ns at 16 ps, one tone at 2.44 GHz at -40 dBm, MODE falls at 100 ns | gain_hg_db, gain_lp_db, p_hg_mw, p_lp_mw, idd_drop_ma, vb2_lp_mv, cg2_lp_mv | 192 s |
| model | command: the model's block benches on the signed-off core and the buffer in both modes, the fit, then sp_hg, sp_lp, noise_hg and noise_lp on the same netlist | s21_error_db, the model's and the transistors' S21 and NF in each mode, the model's IIP3 | 27 s |
| noise_sweep_hg, noise_sweep_lp | .noise from 1.5 to 3.5 GHz, as noise_hg and noise_lp, for the datasheet's plot | nf_db | 2.9 s, 3.5 s |

dc reads devices by name ([ids], [vdss]), which the extraction renumbers, so it is a command bench
(benches/run_deck.py) that simulates the schematic of lna_core on purpose, with the corner's models
from signoff. Its replica ratios, currents and headroom are the schematic's, also once the core is
drawn, and its output says so. The extraction adds only capacitance, and the same operating point
run on the bench's netlist of lna_core must agree within 5 mV at the core's ports (row
dc_netlist_shift). signoff refuses a command bench that never reads the netlist it is given, which
is why dc runs both.

The model bench is python3 -m model bench (model/). Its decks are benches/model_*.sp, and it
includes the kit's standard cells for the MODE driver of the whole-LNA decks, which signoff's
netlist of a command bench does not hold.

noise_split, noise_lp and the noise sweeps hold no row, so `signoff run` skips them ("not run, as
no row uses them") and CI does not run them. `make tt` runs noise_split and noise_lp, `make plots`
runs the sweeps, and the note Corners and crossings, section Noise of the gate bias, gives
noise_split's figures at ss_hot.

### CI time

The CI run named above took 445 s of wall time (7 minutes 25 s) and 2634 s of user CPU with 39 s
of system CPU (45 CPU-minutes) on 8 cores, from the installs to the last verdict, measured with
`/usr/bin/time -v`. CI runs every bench that a row uses at five corners, sp_hg ten more times for
mismatch, the sp_supply benches at four inductances and the sp_ground benches at three, and each
fault's build and row. The CPU times in the table are one run each of `signoff sim
signoff/lna.toml BENCH --corner tt --samples 0 -j 1` at commit 907380d, four at a time, each
the user and system CPU that `/usr/bin/time` measured, including the netlisting that each run
makes.

The transients use the longest step whose figures hold, shown by a run at half the step:

| Bench | Step | Half-step run | Moved by |
|---|---|---|---|
| iip3_hg | 8 ps | 4 ps, schematic of commit 2abde08 (Rd 245 ohm, Cc2 1 pF), tt and ff_hot | 0.025 and 0.026 dB of IIP3 |
| tran | 16 ps | 8 ps, Magic's netlist of the core at commit 14e6e29, tt | 0.028 dB of both gains |

Those half-step runs are of earlier circuits and were not repeated on the present one. The
extracted core once stopped tran at its first step with the trapezoidal rule, after a singular
matrix in the Rb2 chain during the operating point. Gear integration ran, but read the gain
0.15 dB low at 16 ps, so tran and iip3_hg keep the trapezoidal rule with 1 TOhm from every node to
ground. mode, which measures no RF, uses Gear.

### Layout rules

Beside the kit's DRC, our own script measures two rules on the drawn core.
`python3 -m layoutrules build/layout/lna_core.gds --cell lna_core` reads the GDS with KLayout's
Python module and prints the figures below. The bench layout_rules in signoff/lna_core.toml runs it
with no_corners, since no corner changes the layout, and holds max_tie_distance_um to 20 um and
spacing_violations to zero. signoff requires a command bench with a cell to read
`$SIGNOFF_NETLIST`, so the script is given it and stops when it defines no subcircuit of the
measured cell.

| Figure | Rule |
|---|---|
| max_tie_distance_um | largest distance from N+ active outside an N-well to a contacted substrate tie (LU.b) |
| lub_violations | N+ areas with any part more than 20 um from a tie |
| spacing_m1_wide | 0.22 um on Metal1 beside a line wider than 0.3 um, parallel run above 1 um |
| spacing_mx_wide | 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, parallel run above 1 um |
| spacing_m1_10um, spacing_mx_10um | 0.6 um where width and parallel run pass 10 um (Metal1, Metal2 to Metal5) |
| spacing_tm2_wide | 5 um on TopMetal2 beside a line wider than 5 um, parallel run above 50 um |
| spacing_violations | sum of the five spacing counts |

N+ is Activ without pSD or nSD.block, and a tie is Activ with pSD that holds a contact. Both leave
out NWell and PWell.block. The ties are grown by a 128-sided polygon that lies inside the circle of
the radius, and the radius that covers every N+ area is bisected on a 0.01 um grid. The printed
distance is therefore never below the true one and at most 0.02 um above it.

The wide part of a metal layer is what survives shrinking and regrowing it by half the width. From
each outer edge of a wide part, a band as deep as the rule's space is searched for metal, and every
neighbour whose run along the edge exceeds the rule's run is a violation. The gap between two
facing wide lines counts once. Shapes that face each other only corner to corner have no parallel
run and are not counted. The tests in tests/test_layoutrules.py draw their own shapes with a
known answer for each rule, on both sides of each limit.

## Open items

signoff/pending lists what is not yet met or built, and `make test` prints it: the gain-step mode
(gain_step), the follower's current and the supply power over their budgets, the model's IIP3
error against the plan's 1 dB, and the "singular matrix" that some operating points still meet.

## Documents

- Design review (doc/design_review.rst) holds the reviews of the plan, of the first cut and of the
  drawn core: each failing case, its fix and the bench or run that covers it.
- doc/failures/ holds a short note for each design failure met on the way, with cause and fix.
- Corners and crossings (doc/corners.rst) holds the crossings run outside CI and the noise split of
  the gate bias.
- The datasheet (doc/datasheet.rst) holds every figure with its source and run, the model's
  agreement with the transistors, the sweeps and the plots, which doc/plots.py draws.
