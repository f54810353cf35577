# bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip, at
transistor level on IHP SG13G2. It runs from the coin-cell-derived rail of 1.08 to 1.32 V over
-20 to 85 C and gives 13.7 to 17.9 dB of gain at 2.4 GHz on its extracted core. A MODE pin trades gain and noise for supply
current.

The input stage is a cascode with inductive source degeneration whose common-source device is split
in two. M1 is wide (160 um, 40 fingers) and runs at 12.5 uA/um for noise. M2 is narrow (30 um,
20 fingers) and runs at 50 uA/um in strong inversion, so its third-order term opposes that of M1
and it adds little input capacitance. This is the modified cascode with two common-source
transistors of unequal width and gate-source voltage (Design of Low Noise Amplifier for IEEE
standard 802.11b, section 2.2), here with a separate gate bias for each branch through rsil chains
from its own replica, and a mode switch. In high-gain mode both branches conduct. In low-power mode
the mode switch grounds VB2 and the cascode gate CG2 and stops the M2 replica, and the input match
holds with the smaller gate capacitance. A source follower with a mirrored sink drives 50 ohm
through a 6 pF MIM capacitor.

The datasheet (doc/datasheet.rst) gives every figure with its limit, its source (model, schematic
or extracted layout) and the run that made it, with the supply current in each mode, the mode
change, the noise in low-power mode, the model, its sweeps over supply and temperature, and the
plots.

```
            VDD ──────┬─────────────┬───────────────────┐
                      Ld 11.5 nH    Rd 190 ohm          M5 follower, drain on VDD
                      └───── D ─────┴──────────── gate ─┤
                     ┌───────┴───────┐                  ├─ OUTB ── Cout 6 pF ── RFOUT ──> 50 ohm
           CG1 ── M3 cascode    M4 cascode ── CG2       M6 sink, gate on VBF through Rf, Cf
                     │               │
             G1 ── M1 wide      M2 narrow ── G2
                     └───── S ───────┘
                            Ls 1.6 nH
                            VSS

 50 ohm ── Lg 8.9 nH (off chip) ── RFIN ── Cin 5 pF ── G1 ── Cc2 0.35 pF ── G2
 VB1 ── Rb1 7 kOhm ── G1           VB2 ── Rb2 10 kOhm ── G2
 VDD ── 1 kOhm ── CG1, 3.9 pF to VSS      VDD ── 9 ohm ── 11.7 pF to VSS (damped decoupling)
 IREF ──> lna_bias ──> VB1, VB2, VBF      MODE ──> lna_mode ──> EN2, VB2 pull-down, CG2
```

## Ports

| Pin | Direction | Level |
|---|---|---|
| RFIN | input | RF from the off-chip gate coil, DC-blocked on chip by Cin |
| RFOUT | output | RF into 50 ohm, DC-blocked by Cout |
| MODE | input | CMOS, high (VDD) for high gain, low for low power |
| IREF | input | 20 uA pushed into the pin, into an NMOS diode |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and the RF ground |

## Results

Every figure below is from the `signoff run` that `.ci/run` made on a clean clone of commit 0c3897a
on 2026-12-24 (signoff 1.6c), unless a row names another run. lna_core (the pair, the bias and the
mode switch) is simulated from its extracted layout. lna_buffer, the coils, the top level's rsil
and MIM and the bench parts stay schematic, as the plan has it, so signoff's own table calls every
row "met on the schematic": it says so whenever a listed block has no layout. Both configurations
ended as expected: signoff/lna.toml SIGNOFF OPEN with only model_s21 open, and
signoff/lna_core.toml SIGNOFF PASS.

| Figure | Limit | tt | Worst of five corners | Margin | Source |
|---|---|---|---|---|---|
| S21, high gain | 12 dB min | 15.94 dB | 13.65 dB (ss_cold) | 1.65 dB | extracted core |
| S21, low power | 8 dB min | 14.86 dB | 12.64 dB (ss_cold) | 4.6 dB | extracted core |
| S21, high gain, 10 mismatch samples at tt | 12 dB min | 15.77 to 16.02 dB | | 3.8 dB | extracted core |
| NF, high gain | 4 dB max, 3 dB stretch at tt | 1.85 dB | 2.25 dB (ss_hot) | 1.75 dB | extracted core |
| S11 worst from 2.4 to 2.5 GHz, high gain | -7 dB max | -16.5 dB | -14.6 dB (ss_hot) | 7.6 dB | extracted core |
| S11 worst from 2.4 to 2.5 GHz, low power | -6 dB max | -15.2 dB | -13.3 dB (ss_hot) | 7.3 dB | extracted core |
| IIP3, high gain | -12 dBm min | -9.59 dBm | -10.66 dBm (ff_hot) | 1.34 dB | extracted core |
| Rollett K from 1 to 6 GHz, high gain / low power | above 1 | 55 / 58 | 30 / 32 (ff_hot) | | extracted core |
| Rollett delta from 1 to 6 GHz, high gain / low power | below 1 | 0.46 / 0.47 | 0.48 / 0.49 (ff_cold) | | extracted core |
| Supply power, high gain | 14 mW max | 8.66 mW | (set at tt only) | | extracted core |
| Supply power, low power | 10 mW max | 6.94 mW | (set at tt only) | | extracted core |
| Transient gain, high gain | 12 dB min | 15.90 dB | 13.59 dB (ss_cold) | 1.59 dB | extracted core |
| Transient gain, low power | 8 dB min | 14.83 dB | 12.58 dB (ss_cold) | 4.6 dB | extracted core |

The project's own rows, at every corner:

| Figure | Limit | Worst of five corners | Source |
|---|---|---|---|
| Supply current drop at the mode change (tran / mode bench) | 1.2 mA min | 1.34 / 1.34 mA (ss_hot) | extracted core |
| VB2 / CG2 in low-power mode (tran and mode bench) | within 50 mV of ground | 0.05 / 0.005 mV (ff_hot) | extracted core |
| Settling of the supply current to 2 % after MODE falls / rises | 300 ns max | 183 / 160 ns (ff_hot) | extracted core |
| Settling of VB1 / VB2 / VBF to 1 % after a 10 % step of IREF | 500 ns max | 216 / 136 / 159 ns | extracted core |
| Overshoot of VB1, VB2 and VBF after the step | 10 % max | 0.42 % (VB2, ff_hot) | extracted core |
| Start-up from a VDD ramp until the bias is within 1 % | 1000 ns max | 340 ns (ss_hot) | extracted core |
| IM3 slope / sink margin | 2.7 to 3.3 / 1.5 min | 3.005 to 3.009 / 3.79 (ff_hot) | extracted core |
| Least VDS - VDSAT of the stack, follower and sink | 100 mV min | 130 mV (ss_hot) | schematic (dc) |
| Core port voltages, netlist against schematic | 5 mV max | 0.22 mV (ff_hot) | both |
| K / delta with VDD through 0.25 to 2 nH, high gain | above 1 / below 1 | 14.0 (ss_cold, 2 nH) / 0.46 | extracted core |
| K / delta with VDD through 0.25 to 2 nH, low power | above 1 / below 1 | 21.7 (ss_cold, 2 nH) / 0.47 | extracted core |
| S11 with VDD through 0.25 to 2 nH, high gain / low power | -7 / -6 dB max | -14.3 / -13.1 dB (ss_hot, 2 nH) | extracted core |
| S21 with VDD through 0.25 to 2 nH, high gain / low power | 12 / 8 dB min | 12.80 / 11.76 dB (ss_cold, 2 nH) | extracted core |
| Largest distance from N+ to a substrate tie (own rule script) | 20 um max | 12.04 um | layout |
| Wide-line spacing violations (own rule script) | 0 | 0 | layout |

signoff/lna_core.toml gave zero DRC errors, an LVS match (146 devices and 13 ports), 712 fF of
extracted wiring, and S21 of 13.65 to 17.85 dB around the extracted core. Both planted faults were
caught: mode_slip by modebench_current_drop (0.069 mA at ff_hot against 1.2 mA), and layout_slip by
LVS (26 nets in the layout against 25). The model had no bench in that run.

The model and its bench came after that run, with no change to the circuit. From `signoff sim
signoff/lna.toml model --samples 0` at commit b1b5c04, at the five corners:

| Figure | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| Model S21 against the transistors, greater error of the two modes | 1 dB max | 0.12 dB | 0.12 dB (ss_hot) | model against extracted core |
| Model NF less the transistors', high gain | | +0.10 dB | +0.13 dB (ff_hot) | model against extracted core |
| Model IIP3 less the two-tone transient's | | -0.45 dB | -0.52 dB (ff_hot) | model against extracted core |

The planted slip in the follower's width (fault follower_slip) takes S21 in high gain below 12 dB
at every corner (3.68 dB at ss_cold to 11.64 dB at ff_hot), and the model, fitted from the slipped
buffer, follows it from 16.06 to 9.05 dB at tt.

### Margins

Every row of the specification keeps 1 dB of margin or more at every corner on the extracted core.
The least are IIP3 at ff_hot (1.34 dB), transient gain at ss_cold (1.59 dB) and S21 at ss_cold
(1.65 dB). Two cases outside the corners have less, and both still meet their rows:

- The bond wire lowers S21, because the follower's drain current returns through the damped
  decoupling. With 2 nH, S21 in high gain at ss_cold is 12.80 dB (0.8 dB of margin). At tt it falls
  from 15.94 dB with 0.25 nH to 14.85 dB with 2 nH.
- IIP3 at the crossing of slow transistors with high rsil and MIM at 85 C is -11.74 dBm (0.26 dB of
  margin). The note Corners and crossings, section Results, holds that run and the others.

### Extracted against schematic

At tt, from `signoff sim signoff/lna.toml BENCH --corner tt --samples 0` with and without
`--schematic`, at commit c7577aa (the circuit of the CI run):

| Figure | Schematic | Extracted core | Difference |
|---|---|---|---|
| S21, high gain | 14.57 dB | 15.94 dB | +1.37 dB |
| S11, high gain | -13.6 dB | -16.5 dB | -2.8 dB |
| K, high gain | 53 | 55 | |
| S21, low power | 13.56 dB | 14.86 dB | +1.30 dB |
| S11, low power | -12.5 dB | -15.2 dB | -2.7 dB |
| K, low power | 72 | 58 | |
| NF, high gain | 2.07 dB | 1.85 dB | -0.23 dB |

The extraction gives every transistor pre_layout=0, with which the kit's model drops the gate
fringe that it estimates for a device without a layout, about 25 fF on each of Cgs and Cgd of M1.
Magic extracts no fringe in its place, and the 712 fF of extracted wiring does not make up for it
at the gates. The input pair then reaches a higher transconductance per unit of gate capacitance,
which raises S21 by 1.3 dB and lowers NF. With pre_layout=1 put back on the fingers of M1 and M2 in
an earlier extracted netlist, S21 and S11 came within 0.15 dB of the schematic (the failure note on
the input match after extraction). Since the extraction is what the specification signs off, the
off-chip gate coil was retuned to 8.9 nH on it and Rd was lowered to 190 ohm to give back the gain,
so S11 is centred on the extraction and sits 2.7 to 2.8 dB higher on the schematic.

## Design notes

- The drain tank is tuned by the cascode drains, the follower's gate and wiring alone, with Ld of
  11.5 nH. Rd (190 ohm) holds its Q near 1.0, so the MIM corners do not detune it and the gain
  follows Rd. The rsil corners partly cancel the change of gm with temperature, which keeps S21
  within 13.7 to 17.9 dB on the extracted core. Rd was set for IIP3 at ff_hot, which the highest
  gain makes the linearity corner.
- The input resonance needs no extra capacitor between G1 and S. Ls of 1.6 nH sets the real part
  near 44 ohm in high-gain mode and 39 ohm in low-power mode, and Lg of 8.9 nH (off chip) centres
  the band on the extracted core.
- The follower reaches an OIP3 of +6 to +7.5 dBm at 3.5 mA, below its share of the linearity
  budget (see the failure note on the follower's OIP3). The whole LNA's IIP3 is measured
  directly and holds.
- The spiral model's loss takes the top metal's 3900 ppm/K, so its Q of 10 at 27 C is 12 at -20 C
  and 8 at 85 C.
- The kit fills in junction areas and perimeters where a device gives none, and no cell gives any.
  A scratch operating point showed the filled values (a 4 um finger of M1 gets 1.36 um2 of source
  and drain).
- M3's gate CG1 is low-passed from VDD (1 kOhm, 3.9 pF) and the on-chip decoupling is damped by
  9 ohm, so a bond wire on VDD leaves K at 14 or more. The cascode gate used to sit on VDD, where
  the wire's resonance with undamped MIM took K below 1.
- Cc2 is 0.35 pF, four times the gate capacitance of M2, so the step of VB2 at the mode change
  kicks G1 half as hard as 1 pF did, and the supply current settles within 183 ns.
- Rb1 is 7 kOhm and Rb2 10 kOhm, each as ten rsil pieces. G1's 6 pF loads VB1 through Rb1, and with
  10 kOhm VB1 took 500 ns to settle at ss with high rsil and MIM.
- The bias loops (M1R driven from T1 through the 26 kOhm shift, and the cascoded diode M2R with
  M4R) overshoot by 0.42 % at most after a step of IREF, so T1 needs no compensation capacitor.
- The Rb chains carry a quarter of the added noise (the note Corners and crossings has the split
  at ss_hot), and one lumped rsil would read NF 0.3 dB low.

## Layout

The core is drawn by layout/lna_core.tcl, a Magic script that places the kit's device generators
and wires them by hand-set rectangles. `make layout` builds build/layout/lna_core.gds from an empty
folder, and CI builds it before signoff runs. No GDS is committed.

![lna_core](doc/lna_core_layout.png)

- The cell is 106 x 101 um (10818 um2). M1 (40 fingers of 4 um) and M2 (20 of 1.5 um) share one
  3 um wide Metal2 source bus beneath them, and each RF column has a single via at its bus end so
  that source and drain Metal2 never run side by side.
- The replicas M1R, M3R, M2R and M4R sit beside their RF devices with the same finger width and
  vertical fingers. M6R sits with the reference row, because M6 is in lna_buffer, which is not
  drawn.
- The PMOS distribution is three rows of 20, 20 and 19 units in one n-well, with the four groups
  spread along the rows and a dummy finger at each row end, every terminal on VDD. LVS drops the
  dummies as shorted devices.
- The gates of M1 to M4 are contacted at both ends. The PMOS gates are fed from the top row only.
- The level shift is 40 straight rsil pieces of 47.5 um in series (a bent rsil extracts wrongly).
- Substrate ties run under the pair, under the reference row and above the mode switch. Our rule
  script measured 12.04 um as the largest distance from N+ to a tie.
- Not drawn: common-centroid placement of the pair, a guard ring round it, or a shield under G1.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to
  the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
  OPEN means that every failing item is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2 0.3.0, models compiled for
  ngspice).
- Magic with the kit's tech files and device generators (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`),
  which draws the core.
- Python 3 and GNU make. NumPy, KLayout's Python module and Matplotlib are in requirements.txt,
  which `make tt`, `make test` and `make sweeps` install with pip when it is new or has changed.

## Use

On a fresh machine these two commands do all the set-up, the Python requirements included:

```
make tt          # every bench at typical on the drawn core, then each bench's table
make test        # tests, the open items, the layout, then signoff run on each configuration
```

Outside CI:

```
make layout      # draws lna_core with Magic into build/layout/lna_core.gds
make sweeps      # the model over mode, supply and temperature at each process, about 4 minutes
make plots       # the sweeps, then the datasheet's plots into doc/ and the layout picture
make crossings   # the short benches at the crossings
```

`make test` is the project's test command, and .ci/run calls it. `signoff sim signoff/lna.toml
BENCH --corner tt` runs one bench at one corner while designing, on the drawn core once
`make layout` has run, and `--schematic` runs it on the schematic.

## Benches

Every bench but dc is a plain ngspice deck in benches/ that includes cells/lna.spice and the bench
parts in benches/board.spice (the off-chip gate coil with Q 30, the pads, the 20 uA reference with
1 MOhm across it, a kit inverter sg13g2_inv_1 on its own copy of VDD that drives MODE, and the
supply's bond wire). The
measurements are in rfmeas/, a Python package that reads the data files that each deck writes and
prints the figures, with tests on a matched attenuator and synthetic signals in tests/.

| Bench | Analysis | Figures | CPU at tt |
|---|---|---|---|
| sp_hg, sp_lp | .sp from 1 to 6 GHz in 10 MHz steps, MODE high or low | s21_db, s11_max_db, k_min, delta_max | 3.4 s, 3.2 s |
| sp_supply_hg, sp_supply_lp | .sp as sp_hg and sp_lp, VDD from the board through a bond wire of 0.25, 0.5, 1 and 2 nH with 0.1 ohm | the same, at each inductance | 7.7 s, 16 s for the four |
| noise_hg | .noise at 2.4 GHz, noiseless 50 ohm source and load, IEEE figure at 290 K | nf_db | 3.4 s |
| noise_split | .noise at 2.4 GHz with a summary, as noise_hg | nf_db, each group's share of the added noise, nf_without_bias_db | 4.0 s |
| dc | command: operating point in high-gain mode on the schematic of lna_core, then on the bench's netlist of lna_core | ratio_m1, ratio_m2, ratio_m6 (RF current over its replica times the mirror ratio), headroom_mv, all from the schematic; op_shift_mv and idd_shift_ua between the two | 4.8 s |
| mode | .tran of 1.65 us without RF, MODE falls at 50 ns and rises at 850 ns, Gear integration | idd_hg_ma, idd_lp_ma, idd_drop_ma, vb2_lp_mv, cg2_lp_mv, settle_fall_ns, settle_rise_ns | 13 s |
| bias | .tran of 4 us with uic: VDD ramps from zero in 200 ns, IREF steps by 10 % at 2.5 us with a 1 ns edge | startup_ns, and for VB1, VB2 and VBF the step, overshoot and settling to 1 % of the step | 22 s |
| iip3_hg | .tran at 8 ps, tones at 2.440 and 2.460 GHz at -40 dBm and then -45 dBm each, 50 ns window after 10 ns | iip3_dbm, im3_slope, sink_margin | 98 s |
| tran | .tran of 500 ns at 16 ps, one tone at 2.44 GHz at -40 dBm, MODE falls at 100 ns | gain_hg_db, gain_lp_db, p_hg_mw, p_lp_mw, idd_drop_ma, vb2_lp_mv, cg2_lp_mv | 235 s |
| model | command: the model's block benches on the extracted core and the buffer in both modes, the fit, then sp_hg, sp_lp, noise_hg and noise_lp on the same netlist | s21_error_db, the model's and the transistors' S21 and NF in each mode, the model's IIP3 | 44 s |
| noise_lp | .noise at 2.4 GHz in low-power mode, as noise_hg | nf_db | 4.3 s |
| noise_sweep_hg, noise_sweep_lp | .noise from 1.5 to 3.5 GHz, as noise_hg and noise_lp, for the datasheet's plot | nf_db | 3.7 s, 4.6 s |

dc reads devices by name ([ids], [vdss]), which the extraction renumbers, so it is a command bench
(benches/run_deck.py) that simulates the schematic of lna_core on purpose, with the corner's models
from signoff. Its replica ratios and headroom are the schematic's, also once the core is drawn, and
its output says so. The extraction adds only capacitance, and the same operating point run on the
bench's netlist of lna_core must agree within 5 mV at the core's ports (row dc_netlist_shift).
signoff refuses a command bench that never reads the netlist it is given, which is why dc runs both.

The model bench is python3 -m model bench (model/). Its decks are benches/model_*.sp, and it
includes the kit's standard cells for the MODE driver of the whole-LNA decks, which signoff's
netlist of a command bench does not hold.

noise_split, noise_lp and the noise sweeps hold no row, so `signoff run` skips them ("not run, as
no row uses them") and CI does not run them. `make tt` runs noise_split and noise_lp, `make plots`
runs the sweeps, and the note Corners and crossings, section Noise of the gate bias, gives
noise_split's figures at ss_hot.

### CI time

The CI run named above took 376 s of wall time and 2101 s of user CPU (35 minutes) on 8 cores,
from the installs to the last verdict, with the extracted core. The first cut took 11.5 minutes and
59 CPU-minutes on the schematic. The CPU times in the table are one run of `signoff sim
signoff/lna.toml BENCH --corner tt --samples 0` each, one after the other, on the extracted core at
commit 1448fbe, including the extraction that each run makes. The model's time is from commit
d5e6f6d, and those of noise_lp and the noise sweeps from the working tree of commit 5e65c1b with
their decks added. The CI run above had no model bench, which adds about 44 s of CPU at each of the
five corners, and no fault follower_slip, which reruns sp_hg at five corners. CI runs every bench at five corners,
sp_hg ten more times for mismatch, the sp_supply benches at four inductances, and each fault's row
at five corners.

The transients use the longest step whose figures hold, shown by a run at half the step:

| Bench | Step | Half-step run | Moved by |
|---|---|---|---|
| iip3_hg | 8 ps | 4 ps, schematic of commit 2abde08 (Rd 245 ohm, Cc2 1 pF), tt and ff_hot | 0.025 and 0.026 dB of IIP3 |
| tran | 16 ps | 8 ps, extracted core of commit 14e6e29, tt | 0.028 dB of both gains |

The extracted core stopped tran at its first step with the trapezoidal rule, after a singular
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

## Documents

- Design review (doc/design_review.rst) holds the review of the plan and of the first cut: each failing case, its
  fix and the bench that covers it.
- doc/failures/ holds a short note for each design failure met on the way, with cause and fix.
- Corners and crossings (doc/corners.rst) holds the crossings run outside CI and the noise runs of the gate bias.
- The datasheet (doc/datasheet.rst) holds every figure with its source and run, the model's
  agreement with the transistors, the sweeps and the plots, which doc/plots.py draws.
