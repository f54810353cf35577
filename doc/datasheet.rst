bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2
=======================================================

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip. It
takes the antenna's signal through an off-chip gate coil and drives 50 ohm, with 14.1 to 15.3 dB
of gain at 2.4 GHz over its five corners (supply 1.08 to 1.32 V, -20 to 85 C). The input stage is
a cascode with inductive source degeneration whose common-source device is split into a wide
branch M1 (160 um, moderate inversion, for noise) and a narrow branch M2 (30 um, strong
inversion). The two branches share the AC-coupled gate node and are biased separately through rsil
chains from their own replicas, and M2's third-order term opposes that of M1. In low-power mode
the mode switch grounds M2's gate bias and cascode gate, and the input match holds with the smaller
gate capacitance. The drain load is a PMOS in triode in series with rsil and rppd, which holds the
gain within 1.2 dB over the corners. A source follower with a mirrored sink of 3.0 mA drives the
50 ohm load through 6 pF. The source coil returns on its own ground pin, GNDRF.

Every figure below says whether it comes from the signed-off view, the schematic or the model, and
which run made it. The signed-off view is lna_core (the pair, the bias and the mode switch)
extracted by Magic from its drawn layout, with pre_layout=1 put back on every MOS, so that the
kit's model keeps the gate fringe and overlap that Magic does not extract. lna_buffer, the coils,
the top level's rsil and MIM and the bench parts stay schematic, as the plan has it. Every bench
carries the package's nominal bond wires (0.5 nH on VDD, 0.25 nH on VSS and on GNDRF).

Block diagram
-------------

.. code-block:: text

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

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - View
   * - lna_core
     - lna_pair (M1, M2, cascodes M3 and M4, the replicas in their arrays), lna_bias (replica bias
       and mirrors from IREF, level shift), lna_mode
     - drawn (layout/lna_core.tcl), signed-off view
   * - lna_buffer
     - follower M5, sink M6 with its bias filter
     - schematic
   * - top level (cells/lna.spice)
     - Cin, Cc2, Cout, Rb1, Rb2, Rd, the cascode gate filters, the damped decoupling, Ls and Ld
     - schematic; Ls and Ld are spirals with a DC resistance and Q 10 at 2.4 GHz
   * - board
     - gate coil Lg with Q 30, 150 fF pads, the three bond wires, the reference current, the MODE
       driver
     - bench parts

Pins
----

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
     - return of Ls and of the cascode gates' bypass capacitors, on its own down-bond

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
     - sp_supply_hg and sp_supply_lp at 0.25, 0.5, 1 and 2 nH
   * - VSS
     - 0.1 to 0.5 nH
     - 0.25 nH
     - sp_ground_hg and sp_ground_lp at 0.1, 0.25 and 0.5 nH on both grounds, VDD on 2 nH
   * - GNDRF
     - 0.1 to 0.5 nH, on its own down-bond
     - 0.25 nH, counted in the degeneration with the on-chip 1.35 nH
     - as VSS

VSS and GNDRF must not share a wire: with one ground wire of 0.5 nH for Ls and the follower, the
design review found S11 at -9.5 dB and K at 8.9 at ss_cold, as the follower's RF current fed back
into the source node. GNDRF's wire sets the degeneration, so the match and gain move with it: at tt
in high gain, S21 is 14.92, 14.54 and 13.96 dB and S11 -17.7, -20.8 and -24.0 dB with 0.1, 0.25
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

Each figure names one of these runs. The circuit (cells/, layout/ and the bench decks' circuits)
is the same in all of them: commits e4a3a06 to 907380d changed no circuit, only comments in cells/,
two measurements in rfmeas/ (noise_split's groups and M6's mirror ratio), a fault patch, tests and
notes.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - ``signoff run`` of both configurations by .ci/run on a clean clone of commit 907380d,
       2026-12-24, every bench that a row uses at the five corners
   * - views
     - ``make views`` on the circuit of commit e4a3a06: sp_hg, sp_lp, noise_hg, noise_lp and
       iip3_hg at the five corners on the schematic, Magic's netlist and the signed-off view
   * - crossings
     - ``make -j4 crossings`` on the circuit of commit e4a3a06 (the note Corners and crossings)
   * - tt
     - ``signoff sim signoff/lna.toml mode dc --corner tt --samples 0`` at commit cc57497
   * - sweeps
     - ``make sweeps`` at commit 907380d, whose working tree held only changes to documents
   * - plots
     - ``make plots`` at commit 907380d, then ``python3 doc/plots.py`` again at commit 2a94856,
       which changed only the plots' source label; each plot's footnote names its commit

Electrical characteristics
--------------------------

At 2.4 GHz unless stated, on the signed-off view, run CI. Worst is the worst of the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
   * - S21, high gain
     - 12 dB min
     - 14.70 dB
     - 14.09 dB (ss_hot)
   * - S21, low power
     - 8 dB min
     - 13.56 dB
     - 12.99 dB (ss_hot)
   * - S21, high gain, 10 mismatch samples
     - 12 dB min
     - 14.47 to 14.84 dB
     - (tt only)
   * - S11 worst from 2.4 to 2.5 GHz, high gain
     - -7 dB max
     - -19.9 dB
     - -19.1 dB (ss_hot)
   * - S11 worst from 2.4 to 2.5 GHz, low power
     - -6 dB max
     - -16.1 dB
     - -15.5 dB (ff_hot)
   * - S22 worst from 2.4 to 2.5 GHz, high gain / low power
     - none
     - -10.6 / -10.8 dB
     - -9.7 / -9.9 dB (ss_cold)
   * - S12 greatest from 2.4 to 2.5 GHz, high gain / low power
     - none
     - -41.8 / -41.8 dB
     - -41.3 / -41.4 dB (ff_cold)
   * - NF, high gain
     - 4 dB max (3 dB stretch at tt)
     - 2.01 dB
     - 2.45 dB (ss_hot)
   * - NF, low power (run views)
     - none
     - 2.20 dB
     - 2.66 dB (ss_hot)
   * - IIP3, high gain, tones at 2.440 and 2.460 GHz
     - -12 dBm min
     - -9.03 dBm
     - -9.65 dBm (ss_cold)
   * - Rollett K from 1 to 6 GHz, high gain / low power
     - above 1
     - 8.6 / 10.6
     - 7.4 / 9.2 (ff_cold)
   * - Rollett delta from 1 to 6 GHz, high gain / low power
     - below 1
     - 0.38 / 0.39
     - 0.40 / 0.40 (ss_cold)
   * - Supply power, high gain
     - 14 mW max at tt
     - 8.13 mW
     - 9.67 mW (ff_cold, no limit there)
   * - Supply power, low power
     - 10 mW max at tt
     - 6.29 mW
     - 7.51 mW (ff_cold, no limit there)
   * - Transient gain of a 2.44 GHz tone, high gain / low power
     - 12 / 8 dB min
     - 14.60 / 13.46 dB
     - 14.01 / 12.92 dB (ss_hot)
   * - S21 with VDD through 0.25 to 2 nH, high gain / low power
     - 13 / 9 dB min (project)
     - 14.54 / 13.38 dB at 2 nH
     - 13.92 / 12.80 dB (ss_hot, 2 nH)
   * - S21 with VSS and GNDRF through 0.1 to 0.5 nH, VDD on 2 nH, high gain / low power
     - 13 / 9 dB min (project)
     - 13.96 / 12.92 dB at 0.5 nH
     - 13.38 / 12.38 dB (ss_hot, 0.5 nH)
   * - K with any wire in range, high gain / low power
     - above 1
     - 3.5 / 4.4 (grounds at 0.5 nH)
     - 3.0 / 3.8 (ff_cold, grounds at 0.5 nH)
   * - Supply current settling to 2 % after MODE falls / rises
     - 300 ns max
     - 147 / 129 ns
     - 192 / 168 ns (ff_hot)
   * - Start-up from a VDD ramp until the bias is within 1 %
     - 1000 ns max
     - 286 ns
     - 298 ns (ss_hot)
   * - Least VDS - VDSAT of the stack, follower and sink (schematic)
     - 100 mV min
     - 289 mV
     - 135 mV (ss_cold)
   * - Model S21 against the transistors, greater error of the two modes
     - 1 dB max
     - 0.07 dB
     - 0.11 dB (ss_hot)

S22 and S12 are the worst values from 2.4 to 2.5 GHz that sp_hg and sp_lp print. S22 is set by the
follower's output resistance (about 1/gm at 3.0 mA) behind Cout, and is worst at ss_cold.

The specification asks for IIP3 on schematic transistors. Our iip3_hg bench simulates the signed-off
view like every other bench. The schematic gives the same IIP3 within 0.03 dB at each corner (run
views).

Crossings
---------

The note Corners and crossings holds the crossings of process with passives, supply and IREF that
the corners leave out (run crossings). Over those eleven cases S21 in high gain spans 13.88 to
15.68 dB, IIP3 is -10.77 dBm at worst (ss_wcs_cold, and ss_wcs_hot with IREF at 18 uA), NF 2.37 dB at
worst, S21 with the ground wires 13.16 dB at worst in high gain and 12.18 dB in low power, and no
row of the specification or of the project is missed.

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
     - 14.79 / 14.17
     - 15.67 / 15.01
     - 14.70 / 14.09
   * - S21 lp, tt / ss_hot (dB)
     - 13.68 / 13.08
     - 14.51 / 13.86
     - 13.56 / 12.99
   * - S11 hg, tt / ss_hot (dB)
     - -19.9 / -17.5
     - -10.5 / -9.7
     - -19.9 / -19.1
   * - S11 lp, tt / ff_hot (dB)
     - -16.6 / -15.6
     - -10.0 / -9.5
     - -16.1 / -15.5
   * - NF hg, tt / ss_hot (dB)
     - 1.96 / 2.38
     - 1.83 / 2.25
     - 2.01 / 2.45
   * - NF lp, tt / ss_hot (dB)
     - 2.16 / 2.61
     - 2.07 / 2.52
     - 2.20 / 2.66
   * - IIP3 hg, tt / ss_cold (dBm)
     - -9.03 / -9.62
     - -10.02 / -10.59
     - -9.03 / -9.65

Magic's netlist drops the gate fringe and overlap that the kit's model takes out for pre_layout=0,
so it reads about 1 dB more gain and a match off centre (S11 -9.0 dB in low power at ss_hot), and
S21 in high gain leaves the project's 13 to 16 dB window at ff_cold and ff_hot (16.31 dB). The
README gives all five corners.

Supply current
--------------

From the mode bench at tt (run tt), against the budget of the plan at 1.2 V:

.. list-table::
   :header-rows: 1

   * - Mode
     - Measured
     - Budget
     - Difference
   * - High gain
     - 6.77 mA (8.13 mW in run CI's tran)
     - 5.8 mA, 7 mW (2.0 in M1, 1.5 in M2, 2.0 in the follower, 0.3 of bias)
     - +0.97 mA
   * - Low power
     - 5.24 mA (6.29 mW)
     - 4.3 mA, 5.2 mW
     - +0.94 mA

Both differences are the follower's sink, 3.02 mA against its budget of 2.0 mA (dc bench at tt).
Below 3.0 mA the cascade's IIP3 fell under the project's -11 dBm at the slow crossing with high
rsil (the failure note on the gain spread). The branches run at their budget: M1 carries 1.985 mA
and M2 1.480 mA at tt, and M1's current moves by 0.59 % at most between the modes (ss_hot, run
CI). Both modes stay well inside the power limits of 14 and 10 mW. The mode change removes
1.54 mA at tt (M2 and its replica branch), and the row on it asks for 1.2 mA at every corner
(1.44 mA at ss_cold).

Mode change
-----------

MODE falls from high gain to low power and rises back in the mode bench (1.65 us, no RF). The
supply current is within 2 % of its final value 147 ns after MODE falls and 129 ns after it rises
at tt, and 192 and 168 ns at ff_hot, the slowest corner (run CI). VB2 and CG2 sit within 0.41 mV of
ground in low-power mode. The step of VB2 reaches G1 through Cc2, and G1 recovers through Rb1
against its 6 pF, which sets the time.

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
     - 2.20 dB
     - 1.99 dB
     - 2.66 dB
     - 1.83 dB
     - 2.42 dB

Low power costs 0.14 to 0.22 dB of NF against high gain at the same corner, because M2's
transconductance is gone while the input network's losses stay.

.. image:: plot_noise.png

S-parameters
------------

.. image:: plot_sparameters.png

The model
---------

model/ holds the LNA's equations in Python. It is a nodal description of seven nodes (RFIN, G1,
G2, S, D, the follower's output OUTB and the die's VDD behind its bond wire) whose admittances
come from block simulations at the same corner, so the model follows the corner and the drawn
core:

- benches/model_blocks.sp puts the signed-off lna_core and lna_buffer between bias tees and takes
  their admittance at G1, G2, S, D, the follower's input and its output from 1 to 5 GHz. Each entry
  is fitted as g + jwc + w^2 h.
- benches/model_passives.sp gives the admittance of Cin, Cc2, Cout, Rd (its PMOS, rsil and rppd,
  both ends at VDD), the damped decoupling and the Rb chains at the corner, with their sizes from
  the top level.
- benches/model_poly.sp holds S and D at their operating levels and sweeps each gate, and sweeps
  the follower's input and output, for the Taylor coefficients of the drain currents and of the
  follower's current.
- benches/model_noise.sp gives the short-circuit noise current at D and at the follower's output.

From these the model gives Zin and S11, the voltage gain to the gates, the effective
transconductance, the drain tank with Rd and the follower into 50 ohm, hence S21. Ls carries the
nominal GNDRF wire, and the die's VDD the nominal VDD wire with the decoupling, through which the
follower's drain current returns. NF is the sum of eleven sources referred to the output (the gate
coil, Cin, Cc2, Rb1, Rb2, M1's and M2's gate resistance, the channels, Ls, Ld with Rd, and the
follower). IIP3 is a Volterra series in the same network: the second-order currents of M1, M2 and
the follower return to their controlling voltages at the tone spacing and at twice the tone, and
mix with the tones again. The coils and thermal noise take the temperature, and the fitted
parameters take the process, supply and temperature of their block run. Rd enters as a linear
admittance: the PMOS's own nonlinearity is not in the Volterra series.

The model bench fits all of this, runs the whole LNA's sp_hg, sp_lp, noise_hg and noise_lp decks
on the same netlist, and prints both. Its S21 is held to 1 dB of the transistors in both modes by
the row model_s21 at every corner. Against the transistors (run CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 hg, model / transistors (dB)
     - S21 lp, model / transistors (dB)
     - NF hg, model / transistors (dB)
     - IIP3, model / transistors (dBm)
   * - tt
     - 14.77 / 14.70
     - 13.54 / 13.56
     - 2.08 / 2.01
     - -10.49 / -9.03
   * - ss_cold
     - 14.38 / 14.30
     - 13.25 / 13.25
     - 1.86 / 1.85
     - -10.69 / -9.65
   * - ss_hot
     - 14.07 / 14.09
     - 12.88 / 12.99
     - 2.53 / 2.45
     - -10.59 / -9.33
   * - ff_cold
     - 15.40 / 15.29
     - 14.18 / 14.16
     - 1.73 / 1.67
     - -9.97 / -8.67
   * - ff_hot
     - 15.27 / 15.27
     - 14.01 / 14.11
     - 2.34 / 2.20
     - -10.30 / -8.77

The model's S21 is within 0.11 dB of the transistors' and its NF 0.01 to 0.14 dB above it. Its
IIP3 reads 1.04 to 1.53 dB below the two-tone transient, more than the plan's 1 dB. That error is
on the safe side for the sweeps below, and it is listed in signoff/pending as model:iip3_error
until its project rows are built. The IIP3 column of the transistors is iip3_hg at the corner; the
model's comes from the fit at the same corner.

Sweeps
------

``make sweeps`` fits the model at nine points of each process (1.08, 1.2 and 1.32 V at -20, 27 and
85 C) through the model bench, with the passives of the process's hot corner (tt's, ss_hot's and
ff_hot's), and runs the model at 7 supplies from 1.08 to 1.32 V and 15 temperatures from -20 to
85 C in both modes. Each fitted parameter is quadratic in supply and temperature between the
fitted points. Every point is held to the specification's limits. The sweeps pair ss only with low
passives and ff only with high, so they do not cover the crossings; the note Corners and crossings
covers those with the transistors. The run (run sweeps) gave, over 315 points in each mode:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst point
     - Points that miss
   * - S21, high gain
     - 12 dB min
     - 14.07 dB (ss, 1.08 V, 85 C)
     - none
   * - S21, low power
     - 8 dB min
     - 12.88 dB (ss, 1.08 V, 85 C)
     - none
   * - NF, high gain
     - 4 dB max
     - 2.53 dB (ss, 1.08 V, 85 C)
     - none
   * - IIP3, high gain
     - -12 dBm min
     - -10.96 dBm (tt, 1.08 V, 32.5 C)
     - none

The model's IIP3 is least at tt and 1.08 V, where the transistors give -9.49 dBm (tt at 1.08 V and
27 C, run crossings): the model's own error of about 1.5 dB at tt sets that worst point, not the
circuit. The transistors' least IIP3 is at the slow crossings with high rsil (-10.77 dBm).

.. image:: plot_model.png

Layout
------

.. image:: lna_core_layout.png

lna_core as drawn by layout/lna_core.tcl passes the kit's DRC and LVS (150 devices, 13 ports) and
our own rule script (largest distance from N+ to a substrate tie 12.03 um, no wide-line spacing
violation), run CI. Each replica is a finger of its own array's row, parted from the array by a
tie-off finger, and every row of M1 to M4 ends in a dummy finger at each end. The kit's antenna
rules were not run: signoff runs none, and the antenna bench is not built yet.

Not covered
-----------

- The gain-step mode for strong blockers and power-down are not built (signoff/pending, gain_step).
- IIP3 in low-power mode has no limit and no transistor bench. iip3_hg has no mismatch samples.
- Noise in low-power mode, noise_split and the noise sweeps are not run by CI, since no row holds
  them.
- lna_buffer is not drawn; it is simulated from its schematic.
