# bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip, at
transistor level on IHP SG13G2. It runs from the coin-cell-derived rail of 1.08 to 1.32 V over
-20 to 85 C and gives 13.9 to 15.1 dB of gain at 2.4 GHz over its five corners, on the signed-off
view of its drawn core and with the package's bond wires. A MODE pin trades gain and noise for
supply current, a STEP pin drops the gain by about 18 dB for strong blockers, and EN powers the
whole LNA down.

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
temperature. A source follower with a sink of 3.22 mA (tt), mirrored from a replica beside it whose
drain a replica of the follower holds at the output's level, drives 50 ohm through a 6 pF MIM
capacitor.

In the gain step M2 is off as in low power. A switch closes a shunt of 2 pF and 175 ohm across M1's
gate and source, which takes about 5 dB ahead of M1 while S11 stays at -9.3 dB or less, and M1's
signal current is steered: the cascode M3 is cut into a slice of 4 fingers that feeds D in every
active state and 16 fingers that swap with a twin whose drain is VDD, so a fifth of M1's signal
reaches the tank. Each switched cascode gate group has its own MIM on GNDRF after its switch. In
power-down EN low clamps the bias, grounds every cascode gate and opens footers under the follower's
sink and its replica.

The datasheet (doc/datasheet.rst) gives every figure with its limit, its source and the run that
made it: the supply current in each state, the allowed bond wires, S22 and S12, the state changes,
the noise in low-power mode, the model, its sweeps over supply and temperature, and the plots.

```
            VDD ──────┬──────────────────┬─────────────────────────┐
                      Ld 13.5 nH         Rd: PMOS (51 ohm at tt)   M5 follower, drain on VDD
                      │                  + rsil 88 + rppd 82 ohm   │
                      └──────── D ───────┴───────────────── gate ──┤
              ┌───────────┬───┴──────────┐                         ├─ OUTB ── Cout 6 pF ── RFOUT ──> 50 ohm
   CG1 ── M3K (4)   CGA ── M3A (16)   M4 ── CG2     VDD           M6 sink 3.22 mA (29 + 5 fingers on footers),
              │           │              │           │             gate on VBF through Rf, Cf
              └─────┬─────┘              │    CGB ── M3T twin (16)
                    A1 ──────────────────┼───────────┘
                    │                    │
           G1 ── M1 wide           M2 narrow ── G2
                    └──────── S ─────────┘
                              Ls 1.35 nH
                              GNDRF (own down-bond, 0.25 nH nominal)

 50 ohm ── Lg 7.7 nH (off chip) ── RFIN ── Cin 5 pF ── G1 ── Cc2 0.35 pF ── G2
 G1 ── 2 pF ── 175 ohm ── SHB ── switch ── S (closed in the gain step), SHB ── 20 kOhm ── S
 VB1 ── Rb1 7 kOhm ── G1           VB2 ── Rb2 10 kOhm ── G2
 VDD ── 1 kOhm ── CGF ── switch ── CG1 (3.9 pF), CG1 ── switches ── CGA, CGB (2 pF each), all to GNDRF
 VDD ── 6 ohm ── 23 pF to VSS (damped decoupling, the follower's return)
 IREF ──> lna_bias ──> VB1, VB2, IBF     MODE, STEP, EN ──> lna_mode ──> EN2, VB2 pull-down, CG2, CG1, CGA, CGB, shunt
 IBF ──> M5R ──> M6R in lna_buffer, IBF ── RU ── VBF ── RL ── VSS (VBF 1/1.56 of IBF)
```

## Ports

| Pin | Direction | Level |
|---|---|---|
| RFIN | input | RF from the off-chip gate coil of 7.7 nH, DC-blocked on chip by Cin |
| RFOUT | output | RF into 50 ohm, DC-blocked by Cout |
| MODE | input | CMOS, high (VDD) for high gain, low for low power |
| STEP | input | CMOS, high for the gain step whatever MODE is, pulled low on chip when open |
| EN | input | CMOS, low turns every current of the LNA off, pulled low on chip when open |
| IREF | input | 20 uA pushed into the pin, into an NMOS diode |
| VDD | supply | 1.08 to 1.32 V through its bond wire, 0.25 to 2 nH |
| VSS | ground | substrate, bias, mode switch, follower and decoupling, through 0.1 to 0.5 nH |
| GNDRF | ground | return of Ls, of the input shunt and of the cascode gates' bypasses, on its own down-bond of 0.1 to 0.5 nH |

| EN | STEP | MODE | State |
|---|---|---|---|
| 0 | x | x | power-down |
| 1 | 0 | 1 | high gain |
| 1 | 0 | 0 | low power |
| 1 | 1 | x | gain step |

lna_mode decodes the three pins with static CMOS gates, so every combination gives one of the four
states. The pull-downs on STEP and EN (0.15 um by 10 um NMOS, gates on VDD) take 2.3 uA at tt and
3.8 uA at ff_cold from a driver that holds the pin high (an operating point on the schematic), and
nothing with the pin low, and a floating pin gives power-down or no step.

The design counts on the package's bond wires. Every bench carries the nominal ones in
benches/board.spice, each a series L with 0.1 ohm: 0.5 nH on VDD and 0.25 nH on each of VSS and
GNDRF. The GNDRF wire adds to Ls, so the on-chip coil is 1.35 nH and the source sees about 1.6 nH.
The supply rows sweep VDD's wire from 0.25 to 2 nH, and the ground rows sweep both grounds from 0.1
to 0.5 nH with VDD on 2 nH, in every mode.

## Results

Every figure below is from the `signoff run` that `.ci/run` made on a clean clone of commit 3d52018
on 2026-12-25 (signoff 1.6c), unless a row names another run. Every row simulates the signed-off
views of both drawn blocks, lna_core and lna_buffer (Magic's extraction of each layout with
pre_layout=1 put back on every MOS, which `make layout` writes). The coils, the top level's rsil,
rppd, rhigh, MIM and drain-load PMOS, and the bench parts stay schematic, except the kit inverters
that drive MODE, STEP and EN, which signoff extracts from the kit's own layout. signoff/lna_core.toml and
signoff/lna_buffer.toml ended SIGNOFF PASS. signoff/lna.toml ended SIGNOFF OPEN: 96 of 97 rows were
met and the planted faults caught, and the one row missed, the model's IIP3 in the gain step, is
open in signoff/pending.

| Figure | Limit | tt | Worst of five corners | Margin |
|---|---|---|---|---|
| S21, high gain | 12 dB min | 14.63 dB | 14.02 dB (ss_hot) | 2.02 dB |
| S21, low power | 8 dB min | 13.44 dB | 12.87 dB (ss_hot) | 4.87 dB |
| S21, high gain, 10 mismatch samples at tt | 12 dB min | 14.36 to 14.82 dB | | 2.36 dB |
| NF, high gain | 4 dB max, 3 dB stretch at tt | 2.20 dB | 2.70 dB (ss_hot) | 1.30 dB |
| S11 worst from 2.4 to 2.5 GHz, high gain | -7 dB max | -18.6 dB | -17.7 dB (ff_cold) | 10.7 dB |
| S11 worst from 2.4 to 2.5 GHz, low power | -6 dB max | -15.6 dB | -14.8 dB (ff_cold) | 8.8 dB |
| IIP3, high gain | -12 dBm min | -9.12 dBm | -9.66 dBm (ss_cold) | 2.34 dB |
| Rollett K from 1 to 6 GHz, high gain / low power | above 1 | 8.5 / 10.1 | 7.4 / 8.9 (ff_cold) | |
| Rollett delta from 1 to 6 GHz, high gain / low power | below 1 | 0.40 / 0.41 | 0.42 / 0.42 (ss_cold) | |
| Supply power, high gain | 14 mW max | 8.31 mW | (set at tt only) | |
| Supply power, low power | 10 mW max | 6.48 mW | (set at tt only) | |
| Transient gain, high gain | 12 dB min | 14.40 dB | 13.80 dB (ss_hot) | 1.80 dB |
| Transient gain, low power | 8 dB min | 13.19 dB | 12.64 dB (ss_hot) | 4.64 dB |
| Model S21 against the transistors, greater error of the two modes | 1 dB max | 0.14 dB | 0.18 dB (ss_cold) | |

The project's own rows, at every corner:

| Figure | Limit | Worst of five corners |
|---|---|---|
| S21, high gain (gain window) | 13 to 16 dB | 14.02 to 15.18 dB |
| IIP3, high gain (1 dB of margin) | -11 dBm min | -9.66 dBm (ss_cold) |
| IM3 slope / sink margin, high gain | 2.7 to 3.3 / 1.5 min | 2.996 to 3.010 / 4.49 (ss_cold) |
| IIP3 in high gain, 10 mismatch samples at tt | -11 dBm min | -9.34 to -8.93 dBm |
| IIP3 in low power / IM3 slope / sink margin | -12 dBm min / 2.7 to 3.3 / 1.5 min | -8.92 dBm (ss_cold) / 2.975 to 3.003 / 5.16 |
| IIP3 in the step / IM3 slope / sink margin | -2 dBm min / 2.7 to 3.3 / 1.5 min | +1.26 dBm (ss_cold) / 2.946 to 2.991 / 5.82 |
| Model IIP3 less the transistors', high gain / low power / step | within 1 dB either way | -0.21 / +0.18 / +2.85 dB, the step missed at every corner |
| S21 with VDD through 0.25 to 2 nH, high gain / low power | 13 / 9 dB min | 13.98 / 12.81 dB (ss_hot, 1 nH) |
| S11 with VDD through 0.25 to 2 nH, high gain / low power / step | -8 / -7 / -7 dB max | -17.3 / -14.5 / -9.3 dB |
| K / delta with VDD through 0.25 to 2 nH, every mode | above 1 / below 1 | 5.9 (ff_cold, 2 nH) / 0.45 |
| S21 with VSS and GNDRF through 0.1 to 0.5 nH, VDD on 2 nH, high gain / low power | 13 / 9 dB min | 13.55 / 12.45 dB (ss_hot, 0.5 nH) |
| S11 with the ground wires, high gain / low power / step | -8 / -7 / -7 dB max | -16.2 / -13.7 / -9.3 dB |
| K / delta with the ground wires, every mode | above 1 / below 1 | 3.03 (ff_cold, 0.5 nH, high gain) / 0.42 |
| Gain step, least drop of S21 from high gain over 2.4 to 2.5 GHz | 15 dB min | 17.76 dB (ff_cold) |
| S11 / K / delta in the step | -6 dB max / above 1 / below 1 | -9.3 dB (ss_cold) / 62.1 / 0.35 |
| Gain at -12 dBm in the step against small signal | within 1 dB | 0.35 dB lower (ss_cold) |
| Sink current over its replica's times 34 (dc, schematic) | 0.95 to 1.05 | 0.988 (ss_hot) to 1.015 (ff_hot) |
| Supply current in the step less that in low power (mode bench) | 0 max | -0.41 mA (ss_cold) |
| Supply current with EN low, IREF at 20 uA and at zero | 1 uA max | 0.40 uA (ff_hot) |
| VB1, VB2, VBF, G1 and G2 within 1 % after EN rises | 1000 ns max | 561 ns (G1, ff_hot) |
| Twin's gate on the way out of power-down / any gate group held off through a change | 100 mV max | 2.2 / 5.0 mV (ff_cold) |
| Supply current drop at the mode change (tran / mode bench) | 1.2 mA min | 1.42 / 1.42 mA (ss_cold) |
| VB2 / CG2 in low-power mode (tran and mode bench) | within 50 mV of ground | 0.43 / 0.38 mV (ff_hot) |
| Settling of the supply current to 2 % after a change between active states | 300 ns max | 220 ns (high gain to step, ff_hot) |
| Settling after a change into / out of power-down | 1000 ns max | 380 / 536 ns (ff_hot) |
| Settling of VB1 / VB2 / VBF to 1 % after a 10 % step of IREF | 500 ns max | 270 / 221 / 180 ns |
| Overshoot of VB1, VB2 and VBF after the step | 10 % max | 1.15 % (VB2, ff_cold) |
| Start-up from a VDD ramp until the bias is within 1 % | 1000 ns max | 424 ns (ss_hot) |
| Least VDS - VDSAT of the stack, follower and sink (schematic) | 100 mV min | 137 mV (ss_cold) |
| M1's current in low power against high gain (schematic) | within 2 % | +0.59 % (ss_hot) |
| Core port voltages, signed-off netlist against schematic | 5 mV max | 0.23 mV (ff_hot) |

The dc bench's ratios, headroom and currents come from the schematics of both blocks on purpose,
because it reads devices by name. The two-tone benches take the sink current from an operating
point of the schematics, and run the tones on the signed-off views.

signoff's table calls every row met, not "met on the schematic": both listed blocks have their
layout, and the kit inverters on the board are extracted from the kit's own layout.

signoff/lna_core.toml gave zero DRC errors, an LVS match (183 devices and 19 ports), 828 fF and
36 resistors of extracted wiring, a cell of 10024 um2, zero antenna violations (largest metal ratio
52 on a gate without a diode), and S21 of 14.10 to 15.24 dB around the signed-off core with the
buffer as schematic. signoff/lna_buffer.toml gave zero DRC errors, an LVS match (30 devices and 8
ports), 241 fF and 15 resistors of wiring, a cell of 4111 um2, zero antenna violations (largest
metal ratio 14), and S21 of 14.54 to 15.66 dB around the signed-off buffer with the core as
schematic. Our rule script gave 12.03 um (core) and 3.96 um (buffer) as the largest distance from
N+ to a tie, and no wide-line spacing violation. The four planted faults were caught:
follower_slip by s21_hg (5.49 dB at ss_hot against 12 dB, below it at all five corners),
mode_slip by headroom (15.2 mV at ff_hot against 100 mV, below it at all five corners), twin_slip
by step_gain (the twin's drain on D, 5.05 dB at ff_cold against 15 dB), and layout_slip by LVS
(an rsil split in two at a missing via, 41 nets in the layout against 40).

The buffer's extraction against its schematic: `signoff sim` of sp_hg, noise_hg and iip3_hg at
commit 3d52018 with the buffer as schematic (and the core signed off) gave, at tt and ss_cold, S21
14.70 and 14.37 dB, NF 2.19 and 2.01 dB and IIP3 -8.57 and -9.00 dBm, against 14.63 and 14.35 dB,
2.20 and 2.02 dB and -9.12 and -9.66 dBm on both signed-off views in CI. The buffer's wiring costs
0.55 to 0.66 dB of IIP3 and next to nothing in gain and noise (the failure note on IIP3 lost to the
drawn buffer).

S22 and S12 are in the datasheet: S22 is -9.2 dB at worst (ss_cold, high gain) and S12 -39.6 dB.
K, delta and S12 are read with the pads on the board's ground, which overstates the margin of
stability (the datasheet's Electrical characteristics).

### Supply current in each state

From the mode bench at every corner (CI run of commit 3d52018), against the budget of the plan at 1.2 V:

| State | tt | Range over the corners | Budget at tt |
|---|---|---|---|
| High gain | 6.93 mA | 6.41 to 7.45 mA | 5.8 mA, 7 mW (2.0 in M1, 1.5 in M2, 2.0 in the follower, 0.3 of bias) |
| Low power | 5.41 mA | 4.99 to 5.80 mA | 4.3 mA, 5.2 mW |
| Gain step | 4.96 mA | 4.58 to 5.32 mA | no more than low power |
| Power-down | 0.018 uA | 0.008 to 0.40 uA | 1 uA |

M1 runs at its budget (1.963 mA at tt from the dc bench). The excess of high gain and low power
over their budgets is the follower's sink, 3.22 mA at tt against 2.0 mA, which holds IIP3 at the
highest gain of the range (the failure notes on the gain spread and on IIP3 lost to the drawn
buffer). Both stay in signoff/pending as budget:follower_current and budget:supply_power; tran
reads 8.31 and 6.48 mW at tt, well inside the specification's 14 and 10 mW. The step sheds five of
the sink's 34 fingers, since its output is 18 dB lower, and draws 0.41 to 0.49 mA less than low
power. The power-down figures are from the power-down bench, 18 to 20 us after EN falls, and agree
within 0.6 % with IREF at 20 uA and at zero.

### Schematic, Magic's netlist and the signed-off view

`make views` runs sp_hg, sp_lp, noise_hg, noise_lp and iip3_hg at the five corners on each of the
core's three netlists, and `python3 doc/tables.py views` prints the table. The run was of the
circuit of commit e3fb0b1 on 2026-12-24, with the buffer as a schematic and the sink at 30 fingers,
and was not repeated after the buffer was drawn.

| View | Corner | S21 hg (dB) | S11 hg (dB) | S21 lp (dB) | S11 lp (dB) | NF hg (dB) | NF lp (dB) | IIP3 hg (dBm) |
|---|---|---|---|---|---|---|---|---|
| Schematic | tt | 14.92 | -22.8 | 13.81 | -17.9 | 2.08 | 2.28 | -9.42 |
| Schematic | ss_hot | 14.29 | -20.2 | 13.19 | -16.5 | 2.55 | 2.78 | -9.73 |
| Schematic | ss_cold | 14.52 | -23.7 | 13.48 | -19.3 | 1.92 | 2.07 | -10.00 |
| Schematic | ff_cold | 15.51 | -22.3 | 14.42 | -17.8 | 1.72 | 1.88 | -9.11 |
| Schematic | ff_hot | 15.51 | -22.2 | 14.40 | -16.9 | 2.27 | 2.50 | -9.19 |
| Magic's netlist | tt | 15.70 | -12.4 | 14.48 | -11.8 | 1.97 | 2.20 | -10.33 |
| Magic's netlist | ss_hot | 15.02 | -11.5 | 13.81 | -10.8 | 2.44 | 2.70 | -10.60 |
| Magic's netlist | ss_cold | 15.29 | -12.8 | 14.17 | -12.5 | 1.80 | 1.98 | -10.90 |
| Magic's netlist | ff_cold | 16.33 | -13.5 | 15.15 | -13.2 | 1.61 | 1.80 | -10.05 |
| Magic's netlist | ff_hot | 16.29 | -12.2 | 15.04 | -11.4 | 2.16 | 2.43 | -10.08 |
| Signed-off view | tt | 14.53 | -18.1 | 13.34 | -15.2 | 2.20 | 2.40 | -9.15 |
| Signed-off view | ss_hot | 13.89 | -18.7 | 12.74 | -15.9 | 2.70 | 2.92 | -9.44 |
| Signed-off view | ss_cold | 14.20 | -18.3 | 13.09 | -15.8 | 2.02 | 2.17 | -9.78 |
| Signed-off view | ff_cold | 15.13 | -17.4 | 13.94 | -14.5 | 1.82 | 1.99 | -8.86 |
| Signed-off view | ff_hot | 15.05 | -17.9 | 13.84 | -14.9 | 2.41 | 2.64 | -8.84 |

Magic's extraction gives every MOS pre_layout=0, with which the kit's model shortens the overlap and
drops the gate fringe that it expects an extractor to add back, and Magic adds none of it. Its
netlist is therefore lighter than silicon: on it S21 in high gain reads 1.09 to 1.24 dB above the
signed-off view, the match moves off centre (S11 -10.8 dB in low power at ss_hot), and S21 in high
gain leaves the project's window at ff_cold and ff_hot (16.33 dB against 16), the one row that this
run missed on that netlist. The signed-off view puts pre_layout=1 back and keeps Magic's wiring. It
sits 0.32 to 0.46 dB below the schematic in S21 in high gain (0.39 to 0.56 dB in low power) and 0.10
to 0.15 dB above it in NF at each corner, with the extracted wiring (833 fF and 36 resistors) and
the drawn junction areas as the only differences, more than on the previous drawing because M3's row
and the D and A1 wiring grew with the gain step. Its IIP3 is 0.22 to 0.35 dB above the schematic's,
since its gain is lower. The design is centred on the signed-off view. The failure note on the input
match after extraction tells how the first drawn core was tuned on Magic's netlist.

### Margins

Every row of the specification keeps 1 dB of margin or more at every corner on the signed-off
views, with the supply and ground wires of the project's rows, and at every crossing of the note
Corners and crossings but one, IIP3 at ss_wcs_cold with IREF 10 % low (`make crossings` on the
circuit of commit 3d52018):

- S21 in high gain is least with both grounds on 0.5 nH and VDD on 2 nH: 13.55 dB at ss_hot
  (1.55 dB above 12 dB) and 13.14 dB at the crossing ff_bcs_hot, 0.14 dB above the project's row.
- IIP3 in high gain is least at the slow crossing with high rsil: -10.69 dBm at ss_wcs_cold, and
  -11.15 dBm there with IREF 10 % low, 0.85 dB above the specification's limit: that crossing does
  not keep the 1 dB, and is open in signoff/pending. The corners keep 2.34 dB. IIP3 in low power
  keeps 1.8 dB or more in the same cases.
- NF at ss_hot is 2.70 dB against the plan's 3 dB, and 2.61 dB at most at the crossings.
- S11 is -13.7 dB or lower in high gain and low power at every corner and wire, against -7 and
  -6 dB, and -9.1 dB or lower in the step against -6 dB.
- S21 in high gain spans 14.02 to 15.18 dB over the corners (1.2 dB) and 13.69 to 16.02 dB with the
  crossings. The top of that range, at ss_wcs_cold with IREF 10 % high, passes the project's 16 dB
  window by 0.02 dB and is open in signoff/pending.
- The gain step keeps 17.65 dB or more, its IIP3 +0.40 dBm or more and its compression at -12 dBm
  0.43 dB or less over the corners and crossings.

## Design notes

- Rd (about 220 ohm at tt) sets the gain with the stack's transconductance. A PMOS in triode with
  its gate on VSS (w=40u, 51 ohm at tt) is a quarter of it: its resistance rises as the
  transistors slow and the supply falls, and offsets the stack. The rest is rsil (88 ohm,
  3100 ppm/K), which cancels the stack's loss of gain from cold to hot, in series with rppd
  (82 ohm, 170 ppm/K), whose smaller spread narrows the crossings. The failure note on the gain
  spread gives the mixes tried.
- The drain tank is the cascode drains, the follower's gate and wiring with Ld of 13.5 nH. Rd holds
  its Q near 1.3, so the MIM corners barely detune it, and the coil's reactance at 2.4 GHz rather
  than a resonance sets how much of Rd the drain sees. Ld went from 11.5 to 13.5 nH when the core
  was redrawn for the gain step, whose wiring cost 0.4 dB of gain (the failure note on the gain
  lost to the redrawn core).
- Ls is 1.35 nH on chip and returns on GNDRF, whose nominal 0.25 nH adds to it. With one ground for
  Ls and the follower, the follower's RF current fed back into the source node (S11 -9.5 dB and K
  8.9 with 0.5 nH in VSS, as the design review found). Lg of 7.7 nH (off chip) centres the S11 null
  near 2.45 GHz on the signed-off view.
- The spiral model carries a DC resistance (0.95 ohm per nH, from TopMetal2's sheet resistance)
  apart from the loss that gives Q 10 at 2.4 GHz. The replicas' source resistors RQ1 and RQ2
  (55 ohm each, 28 ohm together) copy 20 times the drop across Ls and its wire, so M1's current
  moves by 0.6 % at most between the modes (the failure note on M1's current following the mode).
- The follower's sink runs at 3.2 mA, 1.2 mA over its budget, for IIP3 at the highest gain of the
  range. At 2.5 mA, with an earlier Rd (a third of it in PMOS), IIP3 read -11.61 dBm at the
  crossing ss_wcs_cold, below the project's -11 dBm. The drawn buffer's wiring on OUT cost another
  0.8 dB there, and the sink went from 30 to 34 fingers (the failure note on IIP3 lost to the drawn
  buffer).
- The spiral model's loss takes the top metal's 3900 ppm/K, so its Q of 10 at 27 C is 12 at -20 C
  and 8 at 85 C.
- M3's gates are low-passed from VDD (1 kOhm to CGF, then a switch to CG1 with 3.9 pF to GNDRF)
  and the decoupling is damped (23 pF behind 6 ohm), so K stays at 5.7 or more with 0.25 to 2 nH
  on VDD (pads on the board's ground, as the datasheet's Electrical characteristics notes). The
  follower's drain current returns through the decoupling, and 23 pF with 6 ohm halves the loss of
  gain on a long VDD wire against 11.7 pF with 9 ohm.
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
- The gain step takes about 5 dB ahead of M1 and 14 dB by steering. A shunt from G1 to S that
  keeps the match cannot take more than about 5 dB of M1's current, because the off-chip gate coil
  must still be resonated (the failure note on the input shunt's reach). The steering divides M1's
  current by width among slices that share A1 and one gate voltage, so the step holds within
  0.6 dB over the corners (17.76 to 18.36 dB). M1 still swings 1.19 to 1.32 times its bias at
  -12 dBm and turns class AB, and the gain at that level stays within 0.36 dB of small signal.
- Every switched cascode gate group (CG1, the steered slices' CGA, the twin's CGB) is an inverter
  whose PMOS takes its source from the filtered rail, with a MIM of 2 pF or more to GNDRF after the
  switch. noise_split on the schematic gives the switches 0.25 to 0.32 % of the added noise at
  ss_hot and tt. On VSS the bypasses would cost K (case 46 of the design review).
- The open shunt's far side is held at S by about 20 kOhm of rhigh. Left floating it kept the
  charge that the last power-down pushed through the 2 pF, and closing the switch dropped G1 by
  100 mV (the failure note on the input shunt's stale charge). G1 must also charge the 2 pF
  through it, so it slows G1's wake-up and VB1's settling. 50 kOhm let VB1 take 524 ns at the
  slow crossing with high rsil and IREF 10 % high, and 20 kOhm costs 0.09 dB of NF at ss_hot.
- In the step the twin takes four fifths of M1's current off Ld's DC drop, so D and OUTB rise by
  16 mV and M6 drew more through its output conductance: the step drew 12 to 16 uA more than low
  power. Five of M6's fingers (of 30 then, 34 now) stand on a footer of their own whose gate is
  CGA, so the step sheds part of the sink.
- The sink's replica M6R is a finger of M6's row in lna_buffer, fed 100 uA by the distribution
  through IBF. A finger of M5's row, M5R, stands on M6R's drain with its gate on VDD, so that
  drain sits where OUTB does, and IBF sits 1.56 times VBF above it through an rppd divider that
  takes 5 uA of a 21st PMOS unit. The loop through M6R's gate sets IBF. The divider keeps the
  PMOS saturated at every corner, and M5R falls into triode at ff_cold and ff_hot, which costs
  under 2 % of the ratio (the failure note on the window of the sink replica's drain). The dc
  bench reads ratio_m6 from 0.991 to 1.018 over the corners, and the row sink_ratio holds it
  within 5 %. M3R keeps its triode at the fast corners for the same reason (the failure note on
  M3R in triode).
- Power-down clamps PG to VDD and VB1 and IBF to VSS (VB2 through its pull-down), opens a switch
  on the drain side of the turn-around leg MT so that IREF is not drawn from the clamped PG, and
  grounds every cascode gate. M5's gate sits on D, which stays at VDD through Ld and Rd, so M5
  would conduct whatever M6 leaks: M6 stands on an EN-driven footer, one 4 um finger per sink
  finger, with a one-finger twin under M6R so that the mirror copies the 15 to 20 mV drop. The
  LNA then draws 0.35 uA at ff_hot and 18 nA at tt. OUTB keeps charging through M5 after the
  footer opens, so the current falls as the inverse of time and is read 18 to 20 us after EN
  falls.
- Some operating points still reach a solution only after a "singular matrix" on a net of the rsil
  bias chains and gmin stepping. Every variant tried ended at the same operating point; the item
  stays open in signoff/pending as review:case37_singular_matrix.

## Layout

The core and the buffer are drawn by layout/lna_core.tcl and layout/lna_buffer.tcl, Magic scripts
that place the kit's device generators and wire them by hand-set rectangles, with the helpers that
both use in layout/common.tcl. `make gds` builds both GDS files in build/layout from an empty
folder and adds the EXTBlock layer over the buffer's rppd (layout/extblock.py), which Magic does not
write. `make layout` then makes each signed-off view from `signoff extract`. CI builds both before
signoff runs. No GDS or extraction is committed.

![lna_core](doc/lna_core_layout.png)

- The cell is about 98 x 102 um (10024 um2 in signoff's figure). M1 and M2 share one Metal2
  source bus beneath them, and each RF column has a single via at its bus end so that source and
  drain Metal2 never run side by side.
- Each replica is a finger of its own array's row, in the same diffusion and with the same finger
  width: the M1 row holds M1's 40 fingers, M1R's two and a tie-off finger (gate on VSS) that parts
  them, and the M2 and M4 rows hold 20 fingers, the replica's and a tie-off. Every row ends in a
  dummy finger at each end, with gate, source and drain on one net.
- M3's row is one diffusion of 40 fingers: a dummy, M3R, the tie-off, the twin (16), the steered
  slices (16), the kept slice (4) and a dummy. Every A1 column is shared by two fingers, so the
  twin adds 8 A1 columns for its 16 fingers, the least possible. The twin's drains rise to a Metal2
  VDD plate at the left, and the slices' drains meet M4's on a short D bus.
- Each gate group of M3 is fed from both ends: the kept slice (CG1) by the end strap beyond the
  dummy, CGA and CGB by Metal3 bars above and below the row, joined by a Metal4 spine to each
  group's driver.
- The shunt switch XMSH (4 fingers of 5 um) stands under the left end of the S bus, its sources
  straight into S and its drains on an SHB bar below.
- lna_mode, the EN2B inverter, the M2 leg switch and the clamps are one PMOS row (in the
  distribution's well) and one NMOS row with a band of eight Metal3 tracks between them. MT's
  series switch stands on MT's drain column in the reference row. The script stops without a GDS
  when risers of two nets come too close.
- RQ1 and RQ2 sit one under each end of the pair, joined on Metal3.
- The PMOS distribution is three rows in one n-well, with the four groups spread along the rows by
  largest deficit and a dummy finger at each row end, every terminal on VDD. LVS drops the
  dummies as shorted devices.
- The gates of M1 to M4 are contacted at both ends. The PMOS gates are fed from the top row only.
- The level shift is 34 straight rsil pieces of 47.5 um in series (a bent rsil extracts wrongly).
- Substrate ties run under the pair, under the reference row and above the mode strip. Our rule
  script measured 12.03 um as the largest distance from N+ to a tie.
- The pins STEP and EN sit on the pull-downs' drain stacks at the top edge, MODE and CGF at the
  mode strip's left end, and CGA, CGB, CG1 and SHB next to the gates and the switch that they
  reach, where the bypass MIMs and the shunt join them. Not every pin is on the cell's edge.
- Not drawn: common-centroid placement of the pair, a guard ring round it, or a shield under G1.
  The kit's antenna deck runs on it as a command bench (signoff runs no antenna rules).

The buffer is 4111 um2 in signoff's figure, and Cf takes about 40 um of its width.

![lna_buffer](doc/lna_buffer_layout.png)

- Three rows: the footers (38 fingers of 4 um, l 0.13 um), the sink (38 of 6 um, l 0.5 um) and the
  follower (34 of 5.33 um, l 0.13 um). Each row holds, from the left, a dummy, its array (MF and MFS,
  M6 and M6S, or M5), a tie-off finger with its gate on VSS, the replica (MF6R, M6R or M5R) and a
  dummy. M6R therefore has the neighbours of M6's fingers, and the three replicas stand in one
  column.
- Each net of a row runs on its own Metal3 track over the row, and Metal4 joins the tracks of
  neighbouring rows (FOOT, FOOTS, F6R, OUT and R6). In the follower and sink rows each column rises
  through a single via at the end that faces its track, as in lna_core's RF rows: with Metal2 along
  every column, OUT's columns ran beside VDD's and FOOT's, and Magic found 55 fF from OUT to VDD.
- The gates of every array are contacted at both ends. The replicas' gates take a stack at their
  free end, and the tie-offs drop on Metal1 to the substrate ties that run between the rows.
- RU, RL and Rf are fifteen straight rppd pieces of 20 um, joined alternately at the bottom and
  the top. Cf is four cap_cmim units of 18.25 um with both plates joined between the columns.
- IN, OUT, VDD, EN and SINKON leave on Metal3 at the left edge and VSS on Metal1 there, IBF at the
  top edge and VBF at the bottom. Our rule script measured 3.96 um as the largest distance from N+
  to a tie.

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
make gds         # draws lna_core and lna_buffer with Magic into build/layout
make layout      # the GDS, then the signed-off views in build/signedoff
make views       # five benches at five corners on the schematic, Magic's netlist and the signed-off view
make -j4 crossings  # the short benches at the crossings of process, passives, supply and IREF
make sweeps      # the model over mode, supply and temperature at each process and passive extreme, about 30 minutes
make plots       # the sweeps, then the datasheet's plots into doc/ and the layout pictures
make touchstone  # two-port .s2p files from 0.1 to 10 GHz for each mode at each corner into build/touchstone
```

`python3 doc/tables.py views` and `python3 doc/tables.py crossings` print the tables of the README
and of the note Corners and crossings from the last `make views` and `make crossings`.

`make test` is the project's test command, and .ci/run calls it. `signoff sim signoff/lna.toml
BENCH --corner tt` runs one bench at one corner while designing, on the signed-off view once `make
layout` has run, and `--schematic` runs it on the schematic.

## Benches

Every bench but dc, the two-tone benches, model and model_fit is a plain ngspice deck in benches/
that includes cells/lna.spice and the bench parts in benches/board.spice: the off-chip gate coil
with Q 30, the pads, the 20 uA reference with 1 MOhm across it, kit inverters sg13g2_inv_1 on their
own copy of VDD that drive MODE, STEP and EN, and the three bond wires. The measurements are in
rfmeas/, a Python package that reads the data files that each deck writes and prints the figures,
with tests on a matched attenuator and synthetic signals in tests/.

| Bench | Analysis | Figures | CPU at tt |
|---|---|---|---|
| sp_hg, sp_lp | .sp from 1 to 6 GHz in 10 MHz steps, MODE high or low | s21_db, s11_max_db, s22_max_db, s12_max_db, k_min, delta_max | 6.3 s, 7.8 s |
| sp_step | .sp as sp_hg in high gain, then again with STEP high | the step's figures as sp_hg's, s21_hg_db, gain_step_db (least drop of S21 from high gain over 2.4 to 2.5 GHz) | 7.9 s |
| sp_supply_hg, sp_supply_lp, sp_supply_step | as sp_hg, sp_lp and the step, VDD's wire at 0.25, 0.5, 1 and 2 nH | the same, at each inductance | 15.9 s, 19.8 s, 15.9 s for the four |
| sp_ground_hg, sp_ground_lp, sp_ground_step | as sp_hg, sp_lp and the step, VDD's wire at 2 nH, both ground wires at 0.1, 0.25 and 0.5 nH | the same, at each inductance | 13.3 s, 16.7 s, 14.8 s for the three |
| noise_hg, noise_lp, noise_step | .noise at 2.4 GHz, noiseless 50 ohm source and load, IEEE figure at 290 K | nf_db | 5.5 s, 6.2 s, 5.9 s |
| noise_split | .noise at 2.4 GHz with a summary, as noise_hg | nf_db, each group's share of the added noise (the switches of the gain step among them), nf_without_bias_db | 5.5 s |
| dc | command: operating point in both modes on the schematics of lna_core and lna_buffer, then on the bench's netlist of lna_core | ratio_m1, ratio_m2, ratio_m6 (RF current over its replica times the mirror ratio), i_sink_ma, headroom_mv (M6 counted from OUTB to its footer), i_m1_hg_ma, i_m1_lp_ma, m1_mode_shift_pct, all from the schematic; op_shift_mv and idd_shift_ua between the two | 10.6 s |
| mode | .tran of 12.95 us without RF through all twelve changes of MODE, STEP and EN, one pin at a time, Gear integration | each state's supply current, idd_drop_ma, step_over_lp_ma, vb2_lp_mv, cg2_lp_mv, gate_off_peak_mv, visit_spread_pct, and the settling of the supply current after each change | 93.7 s |
| powerdown | .tran of 20 us: EN falls at 100 ns from high gain and IREF steps to the row's value, the current read from 18 to 20 us after | idd_pd_ua | 58.9 s for both IREF values |
| wakeup | .tran from the power-down operating point, EN rises at 100 ns | time for VB1, VB2, VBF, G1 and G2 to stay within 1 % of their operating point, cgb_peak_mv | 22.5 s |
| bias | .tran of 4 us with uic: VDD ramps from zero in 200 ns, IREF steps by 10 % at 2.5 us with a 1 ns edge | startup_ns, and for VB1, VB2 and VBF the step, overshoot and settling to 1 % of the step | 66.7 s |
| iip3_hg | command: an operating point of the schematics for the sink current (benches/sink_op.sp), then on the bench's netlist a .tran at 16 ps with tones at 2.440 and 2.460 GHz at -40 dBm and then -45 dBm each, 50 ns window after 5 ns | iip3_dbm, im3_slope, sink_margin | 61 s |
| iip3_lp | as iip3_hg in low-power mode | iip3_dbm, im3_slope, sink_margin | 59 s |
| iip3_step | as iip3_hg in the gain step, tones at -25 and -30 dBm each | iip3_dbm, im3_slope, sink_margin | 75 s |
| compression_step | .tran at 16 ps in the gain step, one tone at 2.44 GHz at -12 dBm and then at -32 dBm | gain_drop_db, m1_bias_ma, m1_peak_over_bias, m1_mean_rise_pct (M1's current from Ls's less the shunt's) | 61 s (commit 272b780) |
| tran | .tran of 430 ns at 20 ps, one tone at 2.44 GHz at -40 dBm, MODE falls at 80 ns | gain_hg_db, gain_lp_db, p_hg_mw, p_lp_mw, idd_drop_ma, vb2_lp_mv, cg2_lp_mv | 230 s (commit 272b780) |
| model | command: the model's block benches on the signed-off core and the buffer in all three modes, the fit, then sp_hg, sp_lp, sp_step, the three noise decks and the first level of the three two-tone decks on the same netlist | s21_error_db (high gain and low power), the model's and the transistors' S21, NF and IIP3 in each mode, s21_step_error_db, iip3_hg_error_db, iip3_lp_error_db, iip3_step_error_db | 153 s |
| model_fit | command: the model bench's block benches and fit alone, for `make sweeps` | the model's S21, NF and IIP3 in each mode | 83 s |
| noise_sweep_hg, noise_sweep_lp | .noise from 1.5 to 3.5 GHz, as noise_hg and noise_lp, for the datasheet's plot | nf_db | not timed in this run |
| touchstone_hg, touchstone_lp, touchstone_step | .sp from 0.1 to 10 GHz in 10 MHz steps in each mode, for `make touchstone` (no row) | the two-port file lna.s2p, whose header names the corner, the mode, the board's wires and the commit | 54 s for all fifteen runs, with make layout |
| antenna | command, no corners: the kit's KLayout antenna deck on a drawn block's GDS, then again with every limit at zero | violations, the count of each rule, unprotected_gates, the worst metal and via ratios with and without a diode | about 6 s |

dc reads devices by name ([ids], [vdss]), which the extraction renumbers, so it is a command bench
(benches/run_deck.py) that simulates the schematics of lna_core and lna_buffer on purpose, with the
corner's models from signoff. Its replica ratios, currents and headroom are the schematics', also
now that both blocks are drawn, and its output says so. The extraction adds only capacitance, and the same operating point
run on the bench's netlist of lna_core must agree within 5 mV at the core's ports (row
dc_netlist_shift). signoff refuses a command bench that never reads the netlist it is given, which
is why dc runs both.

The two-tone benches are command benches for the same reason. The sink current of the sink margin is
read by device name (M6 and M6S), which an extraction of lna_buffer would rename, so it comes from
an operating point of the schematics in the bench's mode (benches/sink_op.sp), and the two tones
then run on the bench's netlist. benches/run_deck.py and the model share one way of putting the
netlist in place of the schematics (model/simulate.py): every cell that the netlist defines replaces
its schematic in the top level, so a drawn lna_buffer will be taken from the netlist as lna_core is
now. No deck that runs on the netlist reads a device by name (tests/test_bench_names.py checks every
such deck). With XM6 and XM6S renamed in a copy of the netlist, as an extraction renames them,
iip3_hg ran at tt and printed the same figures.

The model bench is python3 -m model bench (model/). Its decks are benches/model_*.sp, and it
includes the kit's standard cells for the MODE driver of the whole-LNA decks, which signoff's
netlist of a command bench does not hold. model_fit runs the same command with `--fit-only` and
holds no row, so CI skips it.

noise_split, noise_lp and the noise sweeps hold no row, so `signoff run` skips them ("not run, as
no row uses them") and CI does not run them. `make tt` runs noise_split and noise_lp, `make plots`
runs the sweeps, and the note Corners and crossings, section Noise of the gate bias, gives
noise_split's figures at ss_hot.

### CI time

A clean-clone run of .ci/run of commit 3d52018 on an otherwise idle machine took 16 minutes 42 s
of wall time and 7046 s of user CPU with 51 s of system CPU (118 CPU-minutes) on 8 cores, measured
with `/usr/bin/time -v`: 84 s of tests, 850 s for the rows of signoff/lna.toml, 32 s for its three
faults, and under a minute for the layouts and the two drawn blocks' configurations. A second run,
of commit cb96267 (documents changed since), took 18 minutes 51 s and 8091 s of user CPU (979 s for
the rows) with the same verdicts, which gives an idea of the spread between runs. By that CPU
time a 2-core machine would need about an hour. CI runs every bench that a row uses at five
corners, sp_hg and iip3_hg ten more times each for mismatch, the supply benches at four
inductances, the ground benches at three, the power-down bench at two reference currents, and each
fault's build and row. signoff was seen to start the benches in the order of the rows that use
them, so the rows of the two-tone and compression benches come first among the project's rows,
and the long runs no longer end the run. Two earlier clean-clone runs of this stage took longer:
31 minutes at commit f25484b (1225 s for the rows, beside another job on two cores for part of
the time, and 482 s for the faults, while mode_slip reran the mode bench at five corners two at a
time), and 996 s for the rows at commit ee6e3af, whose mode_slip run then stopped at ss_hot.

A machine busy with eight runs reads higher CPU times than an idle one, up to twice as high for the
transients: iip3_hg took 61 to 80 s at tt alone and about 110 s a run in CI. The CPU times in the
table are one run each of `signoff sim signoff/lna.toml BENCH --corner tt --samples 0 -j 1`, each
the user and system CPU that `/usr/bin/time` measured, including the netlisting that each run
makes: sp_hg to bias on the circuit of commit 59ea565, four at a time beside a crossings run; the
two-tone benches, model and model_fit at commit b0bf0ad, two at a time on a machine shared with
other runs (they vary by up to a third between runs); compression_step, tran, the Touchstone
benches and antenna at commit 272b780. None was repeated on the drawn buffer.

The transients use the longest step whose figures hold, shown by a run at half the step:

| Bench | Step | Half-step run | Moved by |
|---|---|---|---|
| iip3_hg | 16 ps | 8 ps, signed-off view of commit 272b780, tt, first level | 0.006 dB of IIP3 (0.034 dB on the better side) |
| iip3_lp | 16 ps | 8 ps, signed-off view of commit b0bf0ad, tt, first level | 0.021 dB of IIP3 |
| tran | 20 ps | 10 ps, signed-off view of commit 272b780, tt | 0.046 dB of the gain in high gain, 0.048 dB in low power |
| iip3_step | 16 ps | 8 ps, signed-off view of commit b0bf0ad, tt, first level | 0.042 dB of IIP3 |
| compression_step | 16 ps | 8 ps, signed-off view of commit 272b780, tt | 0.009 dB of the gain drop |
| mode | 5 ns at most | 1 ns at most, schematic of commit 2fb7d4a, tt | 0.3 ns of the settling times, 1.8 ns of the wake-up times |

The two-tone benches went from 8 to 16 ps and from 10 to 5 ns of settling ahead of their 50 ns
window, which halved their CPU time (iip3_hg from 157 to 80 s at tt in the paired run above). The
window starting at 5 ns moved IIP3 in high gain by 0.007 dB against 10 ns, and at 3 ns by 0.003 dB.
A longer step saves nothing, because ngspice's own step control already keeps the step near 16 ps:
at 24 and 32 ps one level took 32 and 31 s against 33 s at 16 ps, and the IIP3 of one side moved by
0.21 and 0.63 dB. tran went from 16 ps over 500 ns to 20 ps over 430 ns, with MODE falling at 80 ns
and its low-power window starting 300 ns after, the settling rows' limit. At 24 and 32 ps its gains
moved by 0.06 and 0.10 dB against 16 ps.
The extracted core once stopped tran at its first step with the trapezoidal rule, after a singular
matrix in the Rb2 chain during the operating point. Gear integration ran, but read the gain 0.15 dB
low at 16 ps, so tran and the two-tone benches keep the trapezoidal rule with 1 TOhm from every node
to ground. mode, which measures no RF, uses Gear.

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

### Antennas

signoff runs no antenna rules, so the bench antenna in signoff/lna_core.toml and
signoff/lna_buffer.toml runs the kit's KLayout antenna deck (rules Ant.a to Ant.i, unchanged, one
thread) on the block's GDS with no_corners, and prints the violation count for a row of zero. A
second run of the same deck with every limit at zero, through the deck's own switch for its limits,
lists every gate with its ratios, and the bench prints the worst metal and via ratios with and
without a diode on the net. `python3 -m antenna GDS --cell CELL` runs it alone. A missing GDS or
cell, a deck that writes no report, an unreadable report or one without every rule's category, and
a survey that lists no gate each stop it with an error. tests/test_antenna.py draws a minimum gate on
Metal1 wires of 200, 25 and 20 um (flagged at 200 and 25 um, clear at 20 um) and two gates in both
orders.

## Open items

signoff/pending lists what is not yet met or built, and `make test` prints it. Every row of the
specification is built and met. Open are:

- the model's IIP3 in the gain step, +1.85 to +2.85 dB above the transistors against the project's 1 dB,
  after three recorded attempts, so signoff/lna.toml ends SIGNOFF OPEN;
- IIP3 in high gain at the slow crossing with IREF 10 % low, -11.15 dBm against the project's
  -11 dBm, and S21 in high gain at the same crossing with IREF 10 % high, 16.02 dB against the
  project's window of 13 to 16 dB;
- the follower's current and the supply power, over the plan's budgets;
- the "singular matrix" that some operating points still meet before gmin stepping.

## Documents

- Design review (doc/design_review.rst) holds the reviews of the plan, of the first cut, of the
  drawn core and of the signed-off view: each failing case, its fix and the bench or run that
  covers it.
- doc/failures/ holds a short note for each design failure met on the way, with cause and fix.
- Corners and crossings (doc/corners.rst) holds the crossings run outside CI and the noise split of
  the gate bias.
- The datasheet (doc/datasheet.rst) holds every figure with its source and run, the model's
  agreement with the transistors, the sweeps and the plots, which doc/plots.py draws.
