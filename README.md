# bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip, at
transistor level on IHP SG13G2. It runs from the coin-cell-derived rail of 1.08 to 1.32 V over
-20 to 85 C and gives 14.5 to 18 dB of gain at 2.4 GHz. A MODE pin trades gain and noise for supply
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

```
            VDD ──────┬─────────────┬───────────────────┐
                      Ld 11.5 nH    Rd 245 ohm          M5 follower, drain on VDD
                      └───── D ─────┴──────────── gate ─┤
                     ┌───────┴───────┐                  ├─ OUTB ── Cout 6 pF ── RFOUT ──> 50 ohm
           VDD ── M3 cascode    M4 cascode ── CG2       M6 sink, gate on VBF through Rf, Cf
                     │               │
             G1 ── M1 wide      M2 narrow ── G2
                     └───── S ───────┘
                            Ls 1.6 nH
                            VSS

 50 ohm ── Lg 7.7 nH (off chip) ── RFIN ── Cin 5 pF ── G1 ── Cc2 0.35 pF ── G2
 VB1 ── Rb1 10 kOhm ── G1          VB2 ── Rb2 10 kOhm ── G2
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

## Results at typical

Schematic transistors, from the `signoff run signoff/lna.toml` that `.ci/run` made on a clean clone
of commit fb9b44e on 2026-12-24 (signoff 1.6c). Every figure here is from the schematic. No part
of the LNA is drawn yet, so the rows that the specification sets on extracted transistors are met
on the schematic only, and the layout and its extraction stand open in signoff/pending.

| Figure | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| S21, high gain | 12 dB min | 16.6 dB | 14.5 dB (ss_cold) | schematic |
| S21, low power | 8 dB min | 15.4 dB | 13.4 dB (ss_cold) | schematic |
| S21, high gain, 10 mismatch samples at tt | 12 dB min | 16.4 to 16.6 dB | | schematic |
| NF, high gain | 4 dB max, 3 dB stretch at tt | 1.82 dB | 2.24 dB (ss_hot) | schematic |
| S11 worst from 2.4 to 2.5 GHz, high gain | -7 dB max | -20.8 dB | -18.1 dB (ss_hot) | schematic |
| S11 worst from 2.4 to 2.5 GHz, low power | -6 dB max | -16.3 dB | -14.5 dB (ss_hot) | schematic |
| IIP3, high gain | -12 dBm min | -10.1 dBm | -11.0 dBm (ff_hot) | schematic |
| Rollett K from 1 to 6 GHz, high gain / low power | above 1 | 38 / 53 | 21 / 28 (ff_hot) | schematic |
| Rollett delta from 1 to 6 GHz, high gain / low power | below 1 | 0.46 / 0.46 | 0.47 / 0.48 (ss_cold, ff_cold) | schematic |
| Supply power, high gain | 14 mW max | 8.66 mW | (set at tt only) | schematic |
| Supply power, low power | 10 mW max | 6.93 mW | (set at tt only) | schematic |
| Transient gain, high gain | 12 dB min | 16.5 dB | 14.4 dB (ss_cold) | schematic |
| Transient gain, low power | 8 dB min | 15.3 dB | 13.3 dB (ss_cold) | schematic |
| Supply current drop at the mode change | 1.2 mA min (project) | 1.45 mA | 1.35 mA (ss_hot) | schematic |
| VB2 / CG2 in low-power mode | within 50 mV of ground (project) | 0.01 / 0.001 mV | 0.08 / 0.005 mV (ff_hot) | schematic |
| IM3 slope / sink margin | 2.7 to 3.3 / 1.5 min (project) | 3.00 / 4.0 | 3.02 (ss_hot) / 3.6 (ff_hot) | schematic |
| Least VDS - VDSAT of the stack, follower and sink | 100 mV min (project) | 286 mV | 128 mV (ss_hot) | schematic |

The model row (model S21 against the transistors within 1 dB) has no bench yet and is open in
signoff/pending. At the operating point, M1, M2 and M6 carry 0.99 to 1.07 times their replicas
times the mirror ratios over the corners.

The project adds its own rows to the specification's, at every corner: the supply current must
fall by 1.2 mA or more at the mode change and VB2 and CG2 must sit within 50 mV of ground in
low-power mode (a mode switch stuck in high gain passes every low-power row of the specification),
the IM3 slope must lie between 2.7 and 3.3 and the sink current times 50 ohm must be 1.5 times the
output envelope peak or more (else the IIP3 figure does not stand), and every device of the stack,
the follower and the sink must keep 100 mV above VDSAT.

## Design notes

- The drain tank is tuned by the cascode drains, the follower's gate and wiring alone, with Ld of
  11.5 nH. Rd (245 ohm) holds its Q near 1.2, so the MIM corners do not detune it and the gain
  follows Rd. The rsil corners partly cancel the change of gm with temperature, which keeps S21
  within 14.5 to 18.2 dB. The top of that range lies above the 17 dB that the plan allowed for
  linearity, at ff_cold and ff_hot, and IIP3 there is -9.9 and -11.0 dBm against the limit of
  -12 dBm. Narrowing the spread is work for the corner stage.
- The input resonance needs no extra capacitor between G1 and S. Ls of 1.6 nH sets the real part
  near 44 ohm in high-gain mode and 39 ohm in low-power mode, and Lg of 7.7 nH (off chip) centres
  the band.
- The follower reaches an OIP3 of +6 to +7.5 dBm at 3.5 mA, below its share of the linearity
  budget (doc/failures/follower_oip3.rst). The whole LNA's IIP3 is measured directly and holds.
- The spiral model's loss takes the top metal's 3900 ppm/K, so its Q of 10 at 27 C is 12 at -20 C
  and 8 at 85 C.
- The kit fills in junction areas and perimeters where a device gives none, and no cell gives any.
  A scratch operating point showed the filled values (a 4 um finger of M1 gets 1.36 um2 of source
  and drain).

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to
  the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
  OPEN means that every failing item is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2 0.3.0, models compiled for
  ngspice).
- Python 3 with NumPy and KLayout's Python module (`python3 -m pip install -r requirements.txt`)
  and GNU make.

## Use

On a fresh machine, after the Python requirements are installed:

```
make tt      # every bench at typical, then each bench's table
make test    # measurement tests, the open items, then signoff run on each configuration
```

`make test` is the project's test command, and .ci/run calls it. `signoff sim signoff/lna.toml
BENCH --corner tt` runs one bench at one corner while designing.

## Benches

Every bench but dc is a plain ngspice deck in benches/ that includes cells/lna.spice and the bench
parts in benches/board.spice (the off-chip gate coil with Q 30, the pads, the 20 uA reference with
1 MOhm across it, a kit inverter sg13g2_inv_1 on its own copy of VDD that drives MODE, and the
supply's bond wire). The
measurements are in rfmeas/, a Python package that reads the data files that each deck writes and
prints the figures, with tests on a matched attenuator and synthetic signals in tests/.

| Bench | Analysis | Figures | Time at tt |
|---|---|---|---|
| sp_hg, sp_lp | .sp from 1 to 6 GHz in 10 MHz steps, MODE high or low | s21_db, s11_max_db, k_min, delta_max | 1.9 s, 2.1 s |
| noise_hg | .noise at 2.4 GHz, noiseless 50 ohm source and load, IEEE figure at 290 K | nf_db | 1.5 s |
| sp_supply_hg, sp_supply_lp | .sp as sp_hg and sp_lp, VDD from the board through a bond wire of 0.25, 0.5, 1 and 2 nH with 0.1 ohm | the same, at each inductance | 8.5 s, 8.0 s for the four |
| dc | command: operating point in high-gain mode on the schematic of lna_core, then on the bench's netlist of lna_core | ratio_m1, ratio_m2, ratio_m6 (RF current over its replica times the mirror ratio), headroom_mv, all from the schematic; op_shift_mv and idd_shift_ua between the two | 3.2 s |
| mode | .tran of 1.65 us without RF, MODE falls at 50 ns and rises at 850 ns | idd_hg_ma, idd_lp_ma, idd_drop_ma, vb2_lp_mv, cg2_lp_mv, settle_fall_ns, settle_rise_ns | 8.4 s |
| bias | .tran of 4 us with uic: VDD ramps from zero in 200 ns, IREF steps by 10 % at 2.5 us with a 1 ns edge | startup_ns, and for VB1, VB2 and VBF the step, overshoot and settling to 1 % of the step | 16 s |
| iip3_hg | .tran, tones at 2.440 and 2.460 GHz at -40 dBm and then -45 dBm each, 50 ns window after 10 ns | iip3_dbm, im3_slope, sink_margin | 402 s |
| tran | .tran of 500 ns, one tone at 2.44 GHz at -40 dBm, MODE falls at 100 ns | gain_hg_db, gain_lp_db, p_hg_mw, p_lp_mw, idd_drop_ma, vb2_lp_mv, cg2_lp_mv | 530 s |

dc reads devices by name ([ids], [vdss]), which the extraction renumbers, so it is a command bench
(benches/run_deck.py) that simulates the schematic of lna_core on purpose, with the corner's models
from signoff. Its replica ratios and headroom are the schematic's, also once the core is drawn, and
its output says so. The extraction adds only capacitance, and the same operating point run on the
bench's netlist of lna_core must agree within 5 mV at the core's ports (row dc_netlist_shift).

Times are wall-clock for one run of `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`
on this machine, on 2026-12-24, with iip3_hg and tran running side by side. The whole `signoff run`
of the CI run named above (five corners and ten mismatch samples) took 16 minutes on 8 cores. The model bench comes in the third stage and is listed in signoff/pending.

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
run and are not counted. The tests in tests/test_layoutrules.py draw their own shapes with a known answer for each
rule, on both sides of each limit.

## Documents

- doc/design_review.rst holds the review of the plan: each failing case, its fix and the bench
  that covers it.
- doc/failures/ holds a short note for each design failure met on the way, with cause and fix.
