bacoral LNA: 2.4 GHz split-branch cascode on IHP SG13G2
=======================================================

This is the low-noise amplifier of the Bluetooth Low Energy receiver of a wearable patch chip. It
takes the antenna's signal through an off-chip gate coil and drives 50 ohm, with 13.7 to 17.9 dB
of gain at 2.4 GHz over the supply range of 1.08 to 1.32 V and -20 to 85 C. The input stage is a
cascode with inductive source degeneration whose common-source device is split into a wide branch
M1 (160 um, moderate inversion, for noise) and a narrow branch M2 (30 um, strong inversion). The
two branches share the AC-coupled gate node and are biased separately through rsil chains from
their own replicas, and M2's third-order term opposes that of M1. In low-power mode the mode switch
grounds M2's gate bias and cascode gate, and the input match holds with the smaller gate
capacitance. A source follower with a mirrored sink drives the 50 ohm load through 6 pF.

Every figure below says whether it comes from the extracted layout, the schematic or the model,
and which run made it. "Extracted" means lna_core (the pair, the bias and the mode switch) from its
drawn layout. lna_buffer, the coils, the top level's rsil and MIM and the bench parts stay
schematic, as the plan has it.

Block diagram
-------------

.. code-block:: text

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

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - View
   * - lna_core
     - lna_pair (M1, M2, cascodes M3 and M4), lna_bias (replicas and mirrors from IREF), lna_mode
     - drawn (layout/lna_core.tcl), extracted
   * - lna_buffer
     - follower M5, sink M6 with its bias filter
     - schematic
   * - top level (cells/lna.spice)
     - Cin, Cc2, Cout, Rb1, Rb2, Rd, the cascode gate filter, the damped decoupling, Ls and Ld
     - schematic; Ls and Ld are lumped spirals with Q 10
   * - board
     - gate coil Lg with Q 30, 150 fF pads, the reference current, the MODE driver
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
     - RF from the off-chip gate coil of 8.9 nH, DC-blocked on chip by Cin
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
     - substrate and RF ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, through a bond wire of up to 2 nH
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 20 uA into IREF
   * - Source and load
     - 50 ohm; gate coil 8.9 nH with Q 30 between the source and RFIN
   * - Process corners signed off
     - tt at 1.2 V and 27 C; ss with low rsil and MIM at 1.08 V, -20 and 85 C; ff with high rsil
       and MIM at 1.32 V, -20 and 85 C

Runs
----

Each figure names one of these runs. The circuit (cells/, layout/ and the bench decks' circuits)
has not changed between commit 0c3897a and commit b1b5c04.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - ``signoff run`` of both configurations by .ci/run on a clean clone of commit 0c3897a,
       2026-12-24, every bench at the five corners
   * - sim
     - ``signoff sim signoff/lna.toml BENCH --samples 0`` at commit b1b5c04, five corners
       (model, noise_lp, iip3_hg) or tt alone (mode, dc)
   * - sweeps
     - ``make sweeps`` at commit b1b5c04
   * - plots
     - ``make plots`` at commit b1b5c04

Electrical characteristics
--------------------------

At 2.4 GHz unless stated. Worst is the worst of the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
     - Source
     - Run
   * - S21, high gain
     - 12 dB min
     - 15.94 dB
     - 13.65 dB (ss_cold)
     - extracted
     - CI
   * - S21, low power
     - 8 dB min
     - 14.86 dB
     - 12.64 dB (ss_cold)
     - extracted
     - CI
   * - S21, high gain, 10 mismatch samples
     - 12 dB min
     - 15.77 to 16.02 dB
     - (tt only)
     - extracted
     - CI
   * - S11 worst from 2.4 to 2.5 GHz, high gain
     - -7 dB max
     - -16.5 dB
     - -14.6 dB (ss_hot)
     - extracted
     - CI
   * - S11 worst from 2.4 to 2.5 GHz, low power
     - -6 dB max
     - -15.2 dB
     - -13.3 dB (ss_hot)
     - extracted
     - CI
   * - NF, high gain
     - 4 dB max (3 dB stretch at tt)
     - 1.85 dB
     - 2.25 dB (ss_hot)
     - extracted
     - CI
   * - NF, low power
     - none
     - 2.00 dB
     - 2.44 dB (ss_hot)
     - extracted
     - sim
   * - IIP3, high gain, tones at 2.440 and 2.460 GHz
     - -12 dBm min
     - -9.59 dBm
     - -10.66 dBm (ff_hot)
     - extracted
     - CI, sim
   * - Rollett K from 1 to 6 GHz, high gain / low power
     - above 1
     - 55 / 58
     - 30 / 32 (ff_hot)
     - extracted
     - CI
   * - Rollett delta from 1 to 6 GHz, high gain / low power
     - below 1
     - 0.46 / 0.47
     - 0.48 / 0.49 (ff_cold)
     - extracted
     - CI
   * - Supply power, high gain
     - 14 mW max at tt
     - 8.66 mW
     - (set at tt only)
     - extracted
     - CI
   * - Supply power, low power
     - 10 mW max at tt
     - 6.94 mW
     - (set at tt only)
     - extracted
     - CI
   * - Transient gain of a 2.44 GHz tone, high gain / low power
     - 12 / 8 dB min
     - 15.90 / 14.83 dB
     - 13.59 / 12.58 dB (ss_cold)
     - extracted
     - CI
   * - S21 with VDD through a 2 nH bond wire, high gain / low power
     - 12 / 8 dB min
     - 14.85 dB (high gain)
     - 12.80 / 11.76 dB (ss_cold)
     - extracted
     - CI
   * - Supply current settling to 2 % after MODE falls / rises
     - 300 ns max
     - 141 / 123 ns
     - 183 / 160 ns (ff_hot)
     - extracted
     - sim (tt), CI (worst)
   * - Start-up from a VDD ramp until the bias is within 1 %
     - 1000 ns max
     -
     - 340 ns (ss_hot)
     - extracted
     - CI
   * - Least VDS - VDSAT of the stack, follower and sink
     - 100 mV min
     - 286 mV
     - 130 mV (ss_hot)
     - schematic
     - sim (tt), CI (worst)
   * - Model S21 against the transistors, greater error of the two modes
     - 1 dB max
     - 0.12 dB
     - 0.12 dB (ss_hot)
     - model
     - sim
   * - Model NF less the transistors', high gain / low power
     - none
     - +0.10 / +0.09 dB
     - +0.13 / +0.12 dB (ff_hot)
     - model
     - sim
   * - Model IIP3 less the transistors', high gain
     - none
     - -0.45 dB
     - -0.52 dB (ff_hot)
     - model
     - sim

The specification asks for IIP3 on schematic transistors. Our iip3_hg bench simulates the extracted
core like every other bench, and the extracted core has 1.3 dB more gain than its schematic, so the
figure above is the harder of the two.

Supply current
--------------

From the mode bench at tt (run sim), against the specification's budget at 1.2 V:

.. list-table::
   :header-rows: 1

   * - Mode
     - Measured
     - Budget
     - Difference
   * - High gain
     - 7.22 mA (8.66 mW)
     - 5.8 mA (2.0 in M1, 1.5 in M2, 2.0 in the follower, 0.3 of bias)
     - +1.4 mA
   * - Low power
     - 5.78 mA (6.94 mW)
     - 4.3 mA
     - +1.5 mA

Both differences are the follower, which runs at 3.5 mA rather than 2.0 mA. At 2.0 mA its output
into 50 ohm limited the cascade's IIP3 (the failure note on the follower's OIP3). The branches run
at their budget: the dc bench reads M1 and M2 within 1.5 % of their replicas times the mirror ratio
at tt. Both modes stay well inside the power limits of 14 and 10 mW. The mode change removes
1.44 mA at tt (M2 and its 75 uA replica branch), and the row on it asks for 1.2 mA at every corner.

Mode change
-----------

MODE falls from high gain to low power and rises back in the mode bench (1.65 us, no RF). The
supply current is within 2 % of its final value 141 ns after MODE falls and 123 ns after it rises
at tt, and 183 and 160 ns at ff_hot, the slowest corner. VB2 and CG2 sit within 0.05 mV of ground
in low-power mode. The step of VB2 reaches G1 through Cc2, and G1 recovers through Rb1 against its
6 pF, which sets the time.

.. image:: plot_mode.png

Noise in low-power mode
-----------------------

The specification sets no noise limit in low-power mode. noise_lp measures it as noise_hg does in
high gain (run sim, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - NF, low power
     - 2.00 dB
     - 1.92 dB
     - 2.44 dB
     - 1.67 dB
     - 2.15 dB

Low power costs 0.12 to 0.19 dB of NF against high gain at the same corner, because M2's
transconductance is gone while the input network's losses stay.

.. image:: plot_noise.png

S-parameters
------------

.. image:: plot_sparameters.png

The model
---------

model/ holds the LNA's equations in Python. It is a nodal description of six nodes (RFIN, G1, G2,
S, D and the follower's output OUTB) whose admittances come from block simulations at the same
corner, so the model follows the corner and the drawn core:

- benches/model_blocks.sp puts the extracted lna_core and lna_buffer between bias tees and takes
  their admittance at G1, G2, S, D, the follower's input and its output from 1 to 5 GHz. Each entry
  is fitted as g + jwc + w^2 h.
- benches/model_passives.sp gives the admittance of Cin, Cc2, Cout, Rd and the Rb chains at the
  corner, with their sizes from the top level.
- benches/model_poly.sp holds S and D at their operating levels and sweeps each gate, and sweeps
  the follower's input and output, for the Taylor coefficients of the drain currents and of the
  follower's current.
- benches/model_noise.sp gives the short-circuit noise current at D and at the follower's output.

From these the model gives Zin and S11, the voltage gain to the gates, the effective
transconductance, the drain tank with Rd and the follower into 50 ohm, hence S21. NF is the sum of
eleven sources referred to the output (the gate coil, Cin, Cc2, Rb1, Rb2, M1's and M2's gate
resistance, the channels, Ls, Ld with Rd, and the follower). IIP3 is a Volterra series in the same
network: the second-order currents of M1, M2 and the follower return to their controlling voltages
at the tone spacing and at twice the tone, and mix with the tones again. The coils and thermal noise
take the temperature, and the fitted parameters take the process, supply and temperature of their
block run.

The model bench fits all of this, runs the whole LNA's sp_hg, sp_lp, noise_hg and noise_lp decks
on the same netlist, and prints both. Its S21 is held to 1 dB of the transistors in both modes by
the row model_s21 at every corner. Against the transistors (run sim):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 hg, model / transistors (dB)
     - S21 lp, model / transistors (dB)
     - NF hg, model / transistors (dB)
     - IIP3, model / transistors (dBm)
   * - tt
     - 16.06 / 15.94
     - 14.96 / 14.86
     - 1.95 / 1.85
     - -10.05 / -9.59
   * - ss_cold
     - 13.77 / 13.65
     - 12.74 / 12.64
     - 1.86 / 1.78
     - -8.67 / -8.70
   * - ss_hot
     - 14.97 / 14.85
     - 13.89 / 13.80
     - 2.38 / 2.25
     - -9.94 / -9.78
   * - ff_cold
     - 16.88 / 16.76
     - 15.80 / 15.69
     - 1.62 / 1.54
     - -9.64 / -9.33
   * - ff_hot
     - 17.98 / 17.85
     - 16.85 / 16.76
     - 2.11 / 1.98
     - -11.18 / -10.66

The model reads S21 0.09 to 0.12 dB high and NF 0.07 to 0.13 dB high. Its IIP3 is 0.03 dB above
to 0.52 dB below the two-tone transient, so the sweeps below err on the safe side. M1's and M2's
currents are polynomials in their gate-source voltages alone, with S and D held, so the body effect
of S's swing and the cascodes enter only linearly. The follower's current is a polynomial of the
third order in its gate-source voltage and its output's voltage together.

Sweeps
------

``make sweeps`` fits the model at nine points of each process (1.08, 1.2 and 1.32 V at -20, 27 and
85 C) through the model bench, with the passives of the process's corners, and runs the model at
7 supplies from 1.08 to 1.32 V and 15 temperatures from -20 to 85 C in both modes. Each fitted
parameter is quadratic in supply and temperature between the fitted points. Every point is held to
the specification's limits. The run at commit b1b5c04 gave, over 315 points in each mode:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst point
     - Points that miss
   * - S21, high gain
     - 12 dB min
     - 13.77 dB (ss, 1.08 V, -20 C)
     - none
   * - S21, low power
     - 8 dB min
     - 12.74 dB (ss, 1.08 V, -20 C)
     - none
   * - NF, high gain
     - 4 dB max
     - 2.38 dB (ss, 1.08 V, 85 C)
     - none
   * - IIP3, high gain
     - -12 dBm min
     - -11.54 dBm (ff, 1.08 V, 85 C)
     - none

IIP3 is least where fast transistors meet high rsil at low supply and high temperature. The
transistors give -11.09 dBm at that point (ff_hot at 1.08 V, the note Corners and crossings). An
earlier version of the model missed the IIP3 limit at 7 points there, which were its own error
(the failure note on the model's IIP3).

.. image:: plot_model.png

Layout
------

.. image:: lna_core_layout.png

lna_core as drawn by layout/lna_core.tcl passes the kit's DRC and LVS (146 devices, 13 ports) and
our own rule script (largest distance from N+ to a substrate tie 12.04 um, no wide-line spacing
violation), run CI.

Not covered
-----------

- The gain-step mode for strong blockers is not built.
- IIP3 in low-power mode has no limit and no transistor bench. The model gives -7.0 to -10.3 dBm
  over the sweeps.
- Noise in low-power mode and the noise sweeps are not run by CI, since no row holds them.
