bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2
=======================================================

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip. It
takes the antenna's signal through an off-chip gate coil and drives 50 ohm, with 13.9 to 15.1 dB
of gain at 2.4 GHz over its five corners (supply 1.08 to 1.32 V, -20 to 85 C). The input stage is
a cascode with inductive source degeneration whose common-source device is split into a wide
branch M1 (160 um, moderate inversion, for noise) and a narrow branch M2 (30 um, strong
inversion). The two branches share the AC-coupled gate node and are biased separately through rsil
chains from their own replicas, and M2's third-order term opposes that of M1. In low-power mode
the mode switch grounds M2's gate bias and cascode gate, and the input match holds with the smaller
gate capacitance. The drain load is a PMOS in triode in series with rsil and rppd, which holds the
gain within 1.2 dB over the corners. A source follower with a mirrored sink of 3.2 mA drives the
50 ohm load through 6 pF. The source coil returns on its own ground pin, GNDRF.

For strong blockers the gain step (STEP high) drops the gain by about 18 dB and keeps the input
matched: M2 is off, a switched shunt across M1's gate and source takes about 5 dB ahead of M1, and
a fifth of M1's signal current reaches the drain tank while the rest is steered into VDD by a twin
of the cascode. EN low powers the LNA down to below 1 uA.

Every figure below says whether it comes from the signed-off view, the schematic or the model, and
which run made it. The signed-off view is the two drawn blocks, lna_core (the pair, the bias and
the mode switch) and lna_buffer (the follower, its sink and their replicas), each extracted by
Magic from its layout with pre_layout=1 put back on every MOS, so that the kit's model keeps the
gate fringe and overlap that Magic does not extract. The coils, the top level's rsil, rppd, rhigh,
MIM and drain-load PMOS, and the bench parts stay schematic, as the plan has it. Every bench
carries the package's nominal bond wires (0.5 nH on VDD, 0.25 nH on VSS and on GNDRF).

Block diagram
-------------

.. code-block:: text

               VDD ──────┬──────────────────┬─────────────────────────┐
                         Ld 13.5 nH         Rd: PMOS (51 ohm at tt)   M5 follower, drain on VDD
                         │                  + rsil 88 + rppd 82 ohm   │
                         └──────── D ───────┴───────────────── gate ──┤
                 ┌───────────┬───┴──────────┐                         ├─ OUTB ── Cout 6 pF ── RFOUT ──> 50 ohm
      CG1 ── M3K (4)   CGA ── M3A (16)   M4 ── CG2     VDD           M6 sink 3.2 mA (29 + 5 fingers on footers),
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
    IREF ──> lna_bias ──> VB1, VB2, VBF     MODE, STEP, EN ──> lna_mode ──> EN2, VB2, CG2, CG1, CGA, CGB, shunt

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - View
   * - lna_core
     - lna_pair (M1, M2, the slices of M3 and their twin, M4, the shunt switch, the replicas in
       their arrays), lna_bias (replica bias and mirrors from IREF, level shift, power-down clamps),
       lna_mode (decoding of MODE, STEP and EN and the gate drivers)
     - drawn (layout/lna_core.tcl), signed-off view
   * - lna_buffer
     - follower M5, sink M6 on its two footers, its bias filter
     - schematic
   * - top level (cells/lna.spice)
     - Cin, Cc2, Cout, Rb1, Rb2, Rd, the input shunt's MIM and resistors, the cascode gate filter
       and bypasses, the damped decoupling, Ls and Ld
     - schematic; Ls and Ld are spirals with a DC resistance and Q 10 at 2.4 GHz
   * - board
     - gate coil Lg with Q 30, 150 fF pads, the three bond wires, the reference current, the MODE,
       STEP and EN drivers
     - bench parts

Pins and states
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF from the off-chip gate coil of 7.7 nH, DC-blocked on chip by Cin
   * - RFOUT
     - output
     - RF into 50 ohm, DC-blocked by Cout
   * - MODE
     - input
     - CMOS level: high (VDD) for high gain, low for low power
   * - STEP
     - input
     - CMOS level: high for the gain step whatever MODE is; pulled low on chip when open
   * - EN
     - input
     - CMOS level: low powers the LNA down; pulled low on chip when open
   * - IREF
     - input
     - 20 uA pushed into the pin, into an NMOS diode
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate, bias, mode switch, follower and decoupling
   * - GNDRF
     - ground
     - return of Ls, of the input shunt and of the cascode gates' bypass capacitors, on its own
       down-bond

.. list-table::
   :header-rows: 1

   * - EN
     - STEP
     - MODE
     - State
   * - 0
     - x
     - x
     - power-down
   * - 1
     - 0
     - 1
     - high gain
   * - 1
     - 0
     - 0
     - low power
   * - 1
     - 1
     - x
     - gain step

Every combination of the pins gives one of the four states. The on-chip pull-downs (0.15 by 10 um
NMOS) draw 2.3 uA at tt and 3.8 uA at ff_cold from a driver that holds STEP or EN high (an
operating point on the schematic), and nothing with the pin low.

The RF pins carry no ESD protection. With the kit's 2 kV diodes on RFIN and RFOUT, K falls below 1
with VSS on 0.5 nH and GNDRF on 0.1 nH.

Bond wires allowed
------------------

Each wire is a series inductance with 0.1 ohm (bond wire and package lead). The rows hold every
figure of the specification, with the project's 1 dB of margin, over these ranges at every corner:

.. list-table::
   :header-rows: 1

   * - Pin
     - Allowed
     - Nominal, carried by every bench
     - Rows
   * - VDD
     - 0.25 to 2 nH
     - 0.5 nH
     - sp_supply_hg, sp_supply_lp and sp_supply_step at 0.25, 0.5, 1 and 2 nH
   * - VSS
     - 0.1 to 0.5 nH
     - 0.25 nH
     - sp_ground_hg, sp_ground_lp and sp_ground_step at 0.1, 0.25 and 0.5 nH on both grounds,
       VDD on 2 nH
   * - GNDRF
     - 0.1 to 0.5 nH, on its own down-bond
     - 0.25 nH, counted in the degeneration with the on-chip 1.35 nH
     - as VSS

VSS and GNDRF must not share a wire: with one ground wire of 0.5 nH for Ls and the follower, the
design review found S11 at -9.5 dB and K at 8.9 at ss_cold, as the follower's RF current fed back
into the source node. GNDRF's wire sets the degeneration, so the match and gain move with it: at tt
in high gain, S21 is 14.79, 14.45 and 13.93 dB and S11 -16.5, -18.9 and -24.0 dB with 0.1, 0.25
and 0.5 nH on both grounds (VDD on 2 nH, run CI).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, through a bond wire of 0.25 to 2 nH
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 20 uA into IREF (18 to 22 uA run as crossings)
   * - Source and load
     - 50 ohm; gate coil 7.7 nH with Q 30 between the source and RFIN
   * - Process corners signed off
     - tt at 1.2 V and 27 C; ss with low rsil and MIM at 1.08 V, -20 and 85 C; ff with high rsil
       and MIM at 1.32 V, -20 and 85 C

Runs
----

Each figure names one of these runs. The runs CI and crossings are of the present circuit, with
both blocks drawn. The runs views, sweeps and plots are of the circuit of commit e3fb0b1, with the
buffer as a schematic, the sink's replica in lna_core and the sink at 30 fingers, and were not
repeated on the drawn buffer. Against that circuit, CI now reads S21 in high gain 0.03 to 0.15 dB
higher and IIP3 in high gain and low power within 0.11 dB at each of the five corners: drawing the
buffer cost up to 0.8 dB of IIP3, which the larger sink and OUT's rewiring gave back (the failure
note on IIP3 lost to the drawn buffer).

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - ``signoff run`` of the three configurations by .ci/run on a clean clone of commit 3d52018,
       2026-12-25, every bench that a row uses at the five corners and iip3_hg with 10 mismatch
       samples at tt
   * - crossings
     - ``make crossings`` on the circuit of commit 3d52018 (the note Corners and crossings)
   * - views
     - ``make views`` on the circuit of commit e3fb0b1: sp_hg, sp_lp, noise_hg, noise_lp and
       iip3_hg at the five corners on the schematic, Magic's netlist and the signed-off view
   * - sweeps
     - ``make sweeps`` at commit 857b5a4, whose circuit is that of commit e3fb0b1
   * - plots
     - ``make plots`` on the circuit of commit e3fb0b1; each plot's footnote names its commit

Electrical characteristics
--------------------------

At 2.4 GHz unless stated, on the signed-off views of both blocks, run CI. Worst is the worst of the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
   * - S21, high gain
     - 12 dB min
     - 14.63 dB
     - 14.02 dB (ss_hot)
   * - S21, low power
     - 8 dB min
     - 13.44 dB
     - 12.87 dB (ss_hot)
   * - S21, gain step
     - none
     - -3.66 dB
     - -4.45 to -2.73 dB (ss_hot, ff_cold)
   * - Gain step, least drop of S21 from high gain over 2.4 to 2.5 GHz
     - 15 dB min (project)
     - 18.16 dB
     - 17.76 dB (ff_cold)
   * - S21, high gain, 10 mismatch samples
     - 12 dB min
     - 14.36 to 14.82 dB
     - (tt only)
   * - S11 worst from 2.4 to 2.5 GHz, high gain
     - -7 dB max
     - -18.6 dB
     - -17.7 dB (ff_cold)
   * - S11 worst from 2.4 to 2.5 GHz, low power
     - -6 dB max
     - -15.6 dB
     - -14.8 dB (ff_cold)
   * - S11 worst from 2.4 to 2.5 GHz, gain step
     - -6 dB max (project)
     - -9.8 dB
     - -9.3 dB (ss_cold)
   * - S22 worst from 2.4 to 2.5 GHz, high gain / low power / step
     - none
     - -10.3 / -10.5 / -12.2 dB
     - -9.2 / -9.5 / -11.1 dB (ss_cold)
   * - S12 greatest from 2.4 to 2.5 GHz, high gain / low power / step
     - none
     - -40.1 / -40.2 / -42.5 dB
     - -39.6 / -39.9 / -41.9 dB (ff_cold)
   * - NF, high gain
     - 4 dB max (3 dB stretch at tt)
     - 2.20 dB
     - 2.70 dB (ss_hot)
   * - NF, low power (model bench's own run)
     - none
     - 2.41 dB
     - 2.93 dB (ss_hot)
   * - NF, gain step (model bench's own run)
     - none
     - 13.4 dB
     - 14.7 dB (ss_hot)
   * - IIP3, high gain, tones at 2.440 and 2.460 GHz
     - -12 dBm min
     - -9.12 dBm
     - -9.66 dBm (ss_cold)
   * - IIP3, high gain, 10 mismatch samples
     - -11 dBm min (project)
     - -9.34 to -8.93 dBm
     - (tt only)
   * - IIP3, low power, same tones
     - -12 dBm min (project)
     - -8.22 dBm
     - -8.92 dBm (ss_cold)
   * - IIP3, gain step, same tones
     - -2 dBm min (project)
     - +2.93 dBm
     - +1.26 dBm (ss_cold)
   * - Gain at -12 dBm against small signal, gain step
     - within 1 dB (project)
     - 0.23 dB lower
     - 0.35 dB lower (ss_cold)
   * - Rollett K from 1 to 6 GHz, high gain / low power / step
     - above 1
     - 8.5 / 10.1 / 73
     - 7.4 / 8.9 / 62 (ff_cold)
   * - Rollett delta from 1 to 6 GHz, high gain / low power / step
     - below 1
     - 0.40 / 0.41 / 0.32
     - 0.42 / 0.42 (ss_cold) / 0.35 (ss_hot)
   * - Supply power, high gain
     - 14 mW max at tt
     - 8.31 mW
     - 9.83 mW (ff_hot, no limit there)
   * - Supply power, low power
     - 10 mW max at tt
     - 6.48 mW
     - 7.61 mW (ff_cold, no limit there)
   * - Supply current, gain step (mode bench)
     - low power's or less (project)
     - 4.96 mA (0.45 mA below low power)
     - 0.41 mA below low power (ss_cold)
   * - Supply current, power-down, IREF at 20 uA or zero
     - 1 uA max (project)
     - 0.018 uA
     - 0.40 uA (ff_hot)
   * - Transient gain of a 2.44 GHz tone, high gain / low power
     - 12 / 8 dB min
     - 14.40 / 13.19 dB
     - 13.80 / 12.64 dB (ss_hot)
   * - S21 with VDD through 0.25 to 2 nH, high gain / low power
     - 13 / 9 dB min (project)
     - 14.60 / 13.38 dB at 2 nH
     - 13.98 / 12.81 dB (ss_hot, 1 nH)
   * - S21 with VSS and GNDRF through 0.1 to 0.5 nH, VDD on 2 nH, high gain / low power
     - 13 / 9 dB min (project)
     - 14.10 / 12.98 dB at 0.5 nH
     - 13.55 / 12.45 dB (ss_hot, 0.5 nH)
   * - K with any wire in range, high gain / low power / step
     - above 1
     - 3.5 / 4.4 (grounds at 0.5 nH) / 19 or more
     - 3.0 / 3.8 (ff_cold, grounds at 0.5 nH) / 18.0
   * - Supply current settling to 2 % after a change between active states
     - 300 ns max
     - 172 ns (high gain to step)
     - 220 ns (high gain to step, ff_hot)
   * - Wake-up after EN rises: G1 within 1 % of its operating point
     - 1000 ns max
     - 445 ns
     - 561 ns (ff_hot)
   * - Start-up from a VDD ramp until the bias is within 1 %
     - 1000 ns max
     - 367 ns
     - 424 ns (ss_hot)
   * - Least VDS - VDSAT of the stack, follower and sink (schematic)
     - 100 mV min
     - 291 mV
     - 137 mV (ss_cold)
   * - Model S21 against the transistors, greater error of high gain and low power
     - 1 dB max
     - 0.14 dB
     - 0.18 dB (ss_cold)

S22 and S12 are the worst values from 2.4 to 2.5 GHz that sp_hg, sp_lp and sp_step print. S22 is
set by the follower's output resistance (about 1/gm at 3.2 mA) behind Cout, and is worst at
ss_cold. K, delta and S12 are read with the 150 fF pad estimates returned to the board's ground. On
the die a pad returns through VSS and its bond wire, which lowers K and raises S12, so these figures
overstate the margin of stability.

The specification asks for IIP3 on schematic transistors. Our iip3_hg bench simulates the signed-off
view like every other bench. The schematic, with 0.32 to 0.46 dB more gain, gives 0.22 to 0.35 dB
less IIP3 at each corner: -9.42 dBm at tt and -10.00 dBm at worst (ss_cold), 2.00 dB inside the
specification's limit (run views).

Crossings
---------

The note Corners and crossings holds the crossings of process with passives, supply and IREF that
the corners leave out (run crossings, thirteen cases). S21 in high gain spans 13.69 to 16.02 dB,
NF is 2.61 dB at worst, and S21 with the ground wires 13.14 dB at worst in high gain and 12.10 dB in
low power (ff_bcs_hot). IIP3 follows the reference current by 0.4 to 0.9 dB for 20 %, and is least
at ss_wcs_cold with IREF at 18 uA: -11.15 dBm in high gain, 0.85 dB above the specification's
limit but 0.15 dB below the project's -11 dBm, and -10.21 dBm in low power. With IREF at 22 uA
in the same case S21 in high gain reads 16.02 dB, just over the project's window of 13 to 16 dB.
Both cases are in signoff/pending. No row of the specification is missed. The gain step holds
17.65 dB or more with IIP3 of +0.40 dBm or more, and power-down draws 0.40 uA at most.

Schematic, Magic's netlist and the signed-off view
--------------------------------------------------

Run views, at tt and at the worst corner of the signed-off view for each figure:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Magic's netlist
     - Signed-off view
   * - S21 hg, tt / ss_hot (dB)
     - 14.92 / 14.29
     - 15.70 / 15.02
     - 14.53 / 13.89
   * - S21 lp, tt / ss_hot (dB)
     - 13.81 / 13.19
     - 14.48 / 13.81
     - 13.34 / 12.74
   * - S11 hg, tt / ff_cold (dB)
     - -22.8 / -22.3
     - -12.4 / -13.5
     - -18.1 / -17.4
   * - S11 lp, tt / ff_cold (dB)
     - -17.9 / -17.8
     - -11.8 / -13.2
     - -15.2 / -14.5
   * - NF hg, tt / ss_hot (dB)
     - 2.08 / 2.55
     - 1.97 / 2.44
     - 2.20 / 2.70
   * - NF lp, tt / ss_hot (dB)
     - 2.28 / 2.78
     - 2.20 / 2.70
     - 2.40 / 2.92
   * - IIP3 hg, tt / ss_cold (dBm)
     - -9.42 / -10.00
     - -10.33 / -10.90
     - -9.15 / -9.78

Magic's netlist drops the gate fringe and overlap that the kit's model takes out for pre_layout=0,
so it reads 1.09 to 1.24 dB more gain and a match off centre (S11 -10.8 dB in low power at
ss_hot), and S21 in high gain leaves the project's 13 to 16 dB window at ff_cold and ff_hot
(16.33 dB). The signed-off view reads 0.32 to 0.46 dB less gain in high gain than the schematic,
with the extracted wiring of the redrawn core (833 fF). The README gives all five corners.

Supply current
--------------

From the mode bench (run CI), against the budget of the plan at 1.2 V:

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - Range over the five corners
     - Budget at tt
   * - High gain
     - 6.67 mA (8.01 mW in tran)
     - 6.12 to 7.21 mA
     - 5.8 mA, 7 mW (2.0 in M1, 1.5 in M2, 2.0 in the follower, 0.3 of bias)
   * - Low power
     - 5.15 mA (6.18 mW in tran)
     - 4.70 to 5.58 mA
     - 4.3 mA, 5.2 mW
   * - Gain step
     - 4.68 mA
     - 4.28 to 5.06 mA
     - no more than low power
   * - Power-down (power-down bench, IREF at 20 uA or zero)
     - 0.018 uA
     - 0.008 to 0.35 uA
     - 1 uA

The excess of high gain and low power over their budgets is the follower's sink, 3.22 mA at tt
against its budget of 2.0 mA (dc bench). With the buffer drawn, the sink went from 30 to 34
fingers to hold the project's -11 dBm of IIP3 at the slow crossing with high rsil (the failure
note on IIP3 lost to the drawn buffer). M1 carries 1.963 mA at tt and moves by 0.59 % at most
between the modes (ss_hot). Both modes stay well inside
the power limits of 14 and 10 mW. The mode change removes 1.52 mA at tt (M2 and its replica
branch), and the row on it asks for 1.2 mA at every corner (1.42 mA at ss_cold). The gain step
sheds five of the sink's 34 fingers, since its output is 18 dB below high gain's, and draws 0.42
to 0.52 mA less than low power. The power-down current is largest at ff_hot, and it agrees within
0.6 % with IREF at 20 uA and at zero.

State changes
-------------

The mode bench runs without RF through all twelve changes between the four states, one pin at a
time: high gain, low power, step, low power, power-down, low power, high gain, step, power-down,
step, high gain, power-down and high gain. It reads the time until the supply current stays within
2 % of its final value after each change, or below 1 uA after a change into power-down (run CI):

.. list-table::
   :header-rows: 1

   * - Change
     - Limit
     - tt
     - Worst (corner)
   * - High gain to low power / back
     - 300 ns
     - 160 / 138 ns
     - 207 / 177 ns (ff_hot)
   * - High gain to step / back
     - 300 ns
     - 167 / 139 ns
     - 219 / 177 ns (ff_hot)
   * - Low power to step / back
     - 300 ns
     - 7 / 25 ns
     - 10 ns (ss_hot) / 29 ns (ff_hot)
   * - High gain, low power or step into power-down
     - 1000 ns
     - 197 to 199 ns
     - 348 to 351 ns (ff_hot)
   * - Power-down to high gain / low power / step
     - 1000 ns
     - 408 / 450 / 400 ns
     - 488 / 542 / 490 ns (ff_hot)

The step of VB2 at a change of M2's state reaches G1 through Cc2, and G1 recovers through Rb1
against its 6 pF, which sets the time between high gain and the other active states. Between low
power and the step only the cascode gates, the shunt and five sink fingers switch. After EN rises
the bias settles first (VB1, VB2 and VBF within 1 % in 327 ns at most), and G1 last, within 560 ns
at ff_hot (wake-up bench). G1 charges through Rb1 and must also charge the shunt's 2 pF through the
rhigh of about 20 kOhm that holds the shunt's far side at S. VB2 and CG2 sit within 0.40 mV of
ground in low power, the twin's gate stays within 2.7 mV of ground on the way out of power-down, and
every gate group held off through a change stays within 4.9 mV.

.. image:: plot_mode.png

Noise in low-power mode
-----------------------

The specification sets no noise limit in low-power mode. noise_lp measures it as noise_hg does in
high gain (run views, signed-off view):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - NF, low power
     - 2.40 dB
     - 2.17 dB
     - 2.92 dB
     - 1.99 dB
     - 2.64 dB

Low power costs 0.15 to 0.23 dB of NF against high gain at the same corner, because M2's
transconductance is gone while the input network's losses stay.

.. image:: plot_noise.png

S-parameters
------------

.. image:: plot_sparameters.png

The model
---------

model/ holds the LNA's equations in Python. It is a nodal description of eight nodes (RFIN, G1,
G2, S, D, the follower's output OUTB, the die's VDD behind its bond wire, and SHB, the input
shunt's switch) whose admittances come from block simulations at the same corner and state, so
the model follows the corner, the mode and the drawn core:

- benches/model_blocks.sp puts the signed-off lna_core and lna_buffer between bias tees and takes
  their admittance at G1, G2, S, D, SHB, the core's own VDD pin, the follower's input and its
  output from 1 to 5 GHz, with the cascode gates on their own MIMs. Each entry is fitted as
  g + jwc + w^2 h.
- benches/model_passives.sp gives the admittance of Cin, Cc2, Cout, Rd (its PMOS, rsil and rppd,
  both ends at VDD), the damped decoupling, the input shunt's MIM and rppd and the Rb chains at
  the corner, with their sizes from the top level.
- benches/model_poly.sp holds S and D at their operating levels and sweeps each gate, and sweeps
  the follower's gate-source voltage and output by up to 60 mV each about their operating levels,
  for the Taylor coefficients of M1's current into S, of the drain currents and of the follower's
  current (a fifth-order fit within that range).
- benches/model_noise.sp gives the short-circuit noise current at D and at the follower's output.

From these the model gives Zin and S11, the voltage gain to the gates, the effective
transconductance, the drain tank with Rd and the follower into 50 ohm, hence S21. Ls carries the
nominal GNDRF wire, and the die's VDD the nominal VDD wire with the decoupling, through which the
follower's drain current and, in the gain step, the twin's share of M1's current return. NF is the
sum of thirteen sources referred to the output (the gate coil, Cin, Cc2, Rb1, Rb2, M1's and M2's
gate resistance, the channels, Ls, Ld with Rd, the follower, the input shunt and its switch).
IIP3 is a Volterra series in the same network: M1's and M2's nonlinear currents enter S and leave
D and VDD as their linear currents do, by the core's own transfer from their gate at each
frequency, and the second-order currents of M1, M2 and the follower return to their controlling
voltages at the tone spacing and at twice the tone, and mix with the tones again. The spirals take
their own model at every frequency, so at the tone spacing Ls and Ld are their DC resistance. The
coils and thermal noise take the temperature, and the fitted parameters take the process, supply
and temperature of their block run. Rd enters as a linear admittance: the PMOS's own nonlinearity
is not in the Volterra series.

The model bench fits all of this in high gain, low power and the gain step, runs the whole LNA's
sp_hg, sp_lp, sp_step, noise decks and the first level of the two-tone decks (-40 dBm per tone,
-25 dBm in the step) on the same netlist, and prints both. Its S21 is held to 1 dB of the
transistors in high gain and low power by the row model_s21, and its IIP3 to 1 dB either way in
each mode by the project's rows model_iip3_hg, model_iip3_lp and model_iip3_step, at every
corner. Against the transistors (run CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 hg, model / transistors (dB)
     - S21 lp, model / transistors (dB)
     - S21 step, model / transistors (dB)
     - NF hg, model / transistors (dB)
     - IIP3 hg, model / transistors (dBm)
     - IIP3 lp, model / transistors (dBm)
     - IIP3 step, model / transistors (dBm)
   * - tt
     - 14.55 / 14.63
     - 13.31 / 13.44
     - -3.50 / -3.65
     - 2.21 / 2.20
     - -9.30 / -9.12
     - -8.07 / -8.22
     - +5.20 / +2.93
   * - ss_cold
     - 14.22 / 14.35
     - 13.06 / 13.24
     - -3.89 / -4.05
     - 1.98 / 2.02
     - -9.76 / -9.66
     - -8.74 / -8.92
     - +4.02 / +1.26
   * - ss_hot
     - 13.94 / 14.02
     - 12.74 / 12.87
     - -4.25 / -4.45
     - 2.68 / 2.70
     - -9.58 / -9.37
     - -8.48 / -8.55
     - +5.19 / +2.34
   * - ff_cold
     - 15.09 / 15.18
     - 13.85 / 13.99
     - -2.62 / -2.73
     - 1.85 / 1.83
     - -9.11 / -8.94
     - -7.87 / -7.99
     - +4.76 / +2.68
   * - ff_hot
     - 15.02 / 15.08
     - 13.77 / 13.89
     - -2.77 / -2.87
     - 2.48 / 2.41
     - -9.00 / -8.86
     - -7.74 / -7.86
     - +5.63 / +3.78

The model's S21 is within 0.18 dB of the transistors' in high gain and low power and within
0.20 dB in the step, and its NF in high gain 0.05 dB below to 0.06 dB above theirs. Its IIP3 reads
0.10 to 0.21 dB below the transistors in high gain and 0.07 to 0.18 dB above them in low power. In
the step it reads 1.85 to 2.85 dB above them, and the row model_iip3_step is in signoff/pending
with three recorded attempts (the failure note on the model's IIP3). The model's IIP3 in the step
is therefore not used for any claim. In the step the model's NF reads 0.6 to 1.05 dB below the
transistors' (printed by the model bench, no row).

Sweeps
------

``make sweeps`` fits the model at nine points (1.08, 1.2 and 1.32 V at -20, 27 and 85 C) of each
process with each of its passive extremes: tt, ss with low and with high passives (the passives of
ss_hot and of ss_wcs_hot), and ff with low and with high passives (ff_bcs_hot and ff_hot). It uses
the bench model_fit, which is the model bench without the transistors' runs, and runs the model
at 7 supplies from 1.08 to 1.32 V and 15 temperatures from -20 to 85 C in high gain, low power and
the gain step. Each fitted parameter is quadratic in supply and temperature between the fitted
points. Every point is held to the limits of the specification and, for IIP3 in low power and in
the step, of the project's rows. The run (run sweeps) took 31 minutes on two cores and gave, over
525 points in each mode:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst point
     - Points that miss
   * - S21, high gain
     - 12 dB min
     - 13.41 dB (ff with low passives, 1.08 V, 85 C)
     - none
   * - S21, low power
     - 8 dB min
     - 12.19 dB (ff with low passives, 1.08 V, 85 C)
     - none
   * - NF, high gain
     - 4 dB max
     - 2.67 dB (ss with low passives, 1.08 V, 85 C)
     - none
   * - IIP3, high gain
     - -12 dBm min
     - -11.27 dBm (ss with high passives, 1.08 V, 10 C)
     - none
   * - IIP3, low power
     - -12 dBm min (project)
     - -10.08 dBm (ss with high passives, 1.08 V, 2.5 C)
     - none
   * - IIP3, gain step
     - -2 dBm min (project)
     - +2.97 dBm (ss with high passives, 1.08 V, -20 C)
     - none

IIP3 is least with slow transistors, high passives and the lowest supply, in high gain and in low
power alike. High rsil gives the slow transistors their highest Rd there, and so the highest gain
ahead of the follower. Over temperature it moves by 0.3 dB at most at 1.08 V, and is least near
10 C. The model reads 0.1 to 0.2 dB below the transistors in high gain, which give -10.69 dBm at
ss_wcs_cold on the present circuit (run crossings). The step's figures carry the model's error of 2 to 3 dB in that mode
and are not a claim.

The sweeps are of the circuit of commit e3fb0b1 and were not run again on the drawn buffer (see
Runs). The plot below is of the earlier sweeps, which paired ss only with low passives and ff only with
high, and of the model before its IIP3 was corrected. ``make plots`` was not run again.

.. image:: plot_model.png

Layout
------

.. image:: lna_core_layout.png

lna_core as drawn by layout/lna_core.tcl passes the kit's DRC and LVS (184 devices, 19 ports) and
our own rule script (largest distance from N+ to a substrate tie 12.03 um, no wide-line spacing
violation), run CI. The cell is about 98 x 102 um. Each replica is a finger of its own array's
row, parted from the array by a tie-off finger, and every row of M1 to M4 ends in a dummy finger at
each end. M3's row holds the twin of the steered slices, the steered slices and the kept slice in
one diffusion, with every A1 column shared by two fingers.

signoff runs no antenna rules, so the bench antenna runs the kit's KLayout deck
(rule_decks/antenna.drc, rules Ant.a to Ant.i) on the GDS, and a project row holds its violations
at zero. It finds none on lna_core. A second run of the same deck with every limit at zero lists
each gate with its ratios. The worst cumulative metal-to-gate area ratio is 48.1 on a gate with no
diode on its net (limit 200, 77 such gates) and 227 on one with a diode (limit 20000), and the
worst via ratio is 0.82 (limit 20). These figures are from ``signoff sim signoff/lna_core.toml
antenna`` on the layout of commit 272b780; CI has not run the bench yet.

Touchstone views
----------------

``make touchstone`` writes the LNA's two-port S-parameters from 0.1 to 10 GHz in 10 MHz steps, one
file for each mode at each of the five corners, as build/touchstone/lna_MODE_CORNER.s2p with MODE
hg, lp or step. The files are built, never committed, and CI does not make them. The benches
touchstone_hg, touchstone_lp and touchstone_step hold the circuit of sp_hg, sp_lp and sp_step
(benches/lna_board.inc) with the wider sweep. ``signoff sim`` runs them on the netlists of every
row, the signed-off view of lna_core and the schematic of the rest, and each run's post
(python3 -m rfmeas.touchstone) writes the file from the run's sp.dat. The whole target took 54 s of
CPU and 31 s of wall time with two runs at a time. At 2.4 GHz the files give the S21 of sp_hg,
sp_lp and sp_step at the same corner (14.53, 13.34 and -3.77 dB at tt).

Port 1 is a 50 ohm source on the board side of the off-chip gate coil and port 2 a 50 ohm load at
RFOUT, so the data include the gate coil and the pad estimates but no board trace. The pads return
to the board's ground, as the note beneath the table of Electrical characteristics describes. The
data follow the option line ``# HZ S RI R 50``, one frequency a line in ascending order with S11,
S21, S12 and S22. The comment lines above it hold:

- the mode and the levels of EN, STEP and MODE
- the corner's name, process, supply, temperature and passive corners
- the bond wires on VDD, VSS and GNDRF and the gate coil, each as its inductance and series
  resistance, and the pad estimates, all read back from the simulated circuit
- the commit (``git describe --always --dirty``) and the bench

The wires are the nominal ones of every bench: 0.5 nH on VDD and 0.25 nH on VSS and on GNDRF, each
with 0.1 ohm, and the gate coil of 7.7 nH with Q 30 at 2.4 GHz.

Not covered
-----------

- The model's IIP3 in the gain step reads +1.85 to +2.85 dB above the transistors, against its row's 1 dB
  (open in signoff/pending).
- IIP3 in high gain at the slow crossing with high rsil and IREF 10 % low is -11.15 dBm, inside the
  specification's -12 dBm but not the project's -11 dBm (open in signoff/pending).
- Noise in low-power mode, noise_split and the noise sweeps are not run by CI, since no row holds
  them.
- The top level is not drawn. Its rsil, rppd, rhigh, MIM and drain-load PMOS, and the coils, are
  simulated from their schematics with estimated wire loads, and no antenna check covers G1 with
  Cin's bottom plate.
