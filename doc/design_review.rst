Design review
=============

The plan of the split-branch LNA was reviewed once before design work, by reading and hand
calculation against the specification and its locked limits. No circuit was simulated in that
review. Each finding below is a case that failed on paper, the fix that the plan took, and the
bench or run that now covers it. A second reading of the plan added case 13. Cases 14 and 15 were
found while the first circuit was built. The review of the first cut gave cases 16 to 21, and
cases 22 to 25 were found while the core was drawn and extracted, and case 26 by the crossings.
The review of the drawn core gave cases 27 to 42, and the review of the signed-off view with the
real ground cases 43 to 46. The next four sections hold them, and the last one holds case 52, on
the RF pins.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Two-tone test at ff_cold with tones at -30 dBm and 17 dB of gain: the output envelope peak
       needs 2.8 mA from a 2.0 mA sink, the follower cuts off and IIP3 reads -13 to -14 dBm.
       The plan's own linearity split also summed to -11.2 dBm.
     - serious
     - Follower at 3.5 mA. Tones at -40 dBm per tone, with the IM3 slope checked against a run at
       -45 dBm. The sink current times 50 ohm is held at 1.5 times the output envelope peak or more.
     - iip3_hg at every corner prints iip3_dbm, im3_slope and sink_margin.
   * - 2
     - NF at every corner: a 10 kOhm rsil of 0.5 um width is a distributed RC line at 2.4 GHz and
       conducts like about 4.5 kOhm from the gate, while the kit's model lumps its capacitance, so
       the bench would read about 0.3 dB too low.
     - serious
     - Rb1 and Rb2 are each a chain of ten rsil pieces of about 1 kOhm.
     - noise_hg with the chained resistors. The run of one chain against one lumped resistor comes
       with the corner work of the second stage (listed in signoff/pending).
   * - 3
     - NF at ss_hot: the sink M6 copies a small replica through an unfiltered VBF, so the replica's
       and the distribution's noise reaches RFOUT many times over, and NF reaches 3.8 to 4.0 dB.
     - serious
     - Rf (rsil) and Cf (cap_cmim) low-pass on VBF at the gate of M6, pole at 20 MHz or lower.
     - noise_hg at every corner. The printed contribution of the bias network comes with the
       second stage (listed in signoff/pending).
   * - 4
     - NF and S11 after extraction: the RF model puts a fixed gate resistance in each instance and
       the extraction is simulated finger by finger with up to 20 % more Cgs, so a pair written as
       one multi-finger instance moves by about 1 dB of NF and from -30 to -11 dB of S11.
     - serious
     - M1 and M2 are written finger by finger (40 and 20 one-finger instances, rfmode 1). The input
       match is centred with room for Cgs to grow.
     - sp_hg, sp_lp and noise_hg on the schematic now. The same benches on the extracted core come
       with the layout in the second stage (listed in signoff/pending).
   * - 5
     - The planted fault in a block that the model fits: the model refits the slipped block, so
       model and transistors move together and the model's S21 agreement never catches it.
     - serious
     - The model's own sweep target checks its IIP3 and NF over mode, supply and temperature
       against the specification's limits and fails plainly. The fault is a command fault on it.
     - Model and fault come in the third stage (listed in signoff/pending).
   * - 6
     - The first corners paired slow transistors with high passives at 85 C and fast ones with low
       passives at -20 C, so rsil's 3100 ppm/K nearly cancelled the passive corner and the extremes
       of Rd and Rb were never simulated.
     - serious
     - The locked corners pair slow with low passives and fast with high at both temperatures, so
       rsil runs from 0.73 (ss_cold) to 1.34 (ff_hot) of typical.
     - The five locked corners. The crossings are run once outside CI in the second stage (listed
       in signoff/pending).
   * - 7
     - Diode replicas of M1 and M2 sit at VDS = VGS (about 0.45 V) while M1 and M2 sit near 0.8 V
       at 1.32 V, so the RF currents run high at the fast corners, where IIP3 is tightest.
     - minor
     - The replicas carry cascodes with their gates on VDD, and M1R's cascode has a level shift
       (case 14).
     - dc at every corner prints ratio_m1, ratio_m2 and ratio_m6 (each RF current over its replica
       times the ratio), and the row headroom holds every device of the stack 100 mV above VDSAT.
   * - 8
     - S21 at ss_hot with MIM low: a MIM-tuned drain tank at Q 4 moves to 2.53 GHz and loses
       0.7 dB.
     - minor
     - The drain tank is tuned by the devices and wiring alone (no MIM in it) and runs at a Q near
       1.2, so the MIM corners do not detune it.
     - sp_hg at ss_hot and ss_cold.
   * - 9
     - S11 in low-power mode at ss_hot: the RFIN pad was counted inside the series resonance, but it
       is a shunt ahead of Cin that lowers the real part.
     - minor
     - The pad is a bench part ahead of Cin, Cin is 5 pF, and the real part is centred so that
       low-power mode reaches the limit at ss_hot.
     - sp_lp at ss_hot and ss_cold.
   * - 10
     - A transient that settles for 1 us before the low-power window costs about 2600 RF cycles,
       some 45 minutes a corner.
     - minor
     - MODE falls at 100 ns and the low-power window ends by 0.5 us. Each bench is timed once at
       tt.
     - tran at every corner, bench times in the README.
   * - 11
     - NF counted the 50 ohm load's noise, which the IEEE figure leaves out.
     - minor
     - Source and load resistors of the noise bench are noiseless, and the 4kT0Rs reference is
       added in the measurement.
     - noise_hg, and the noise-figure test on a matched attenuator at two temperatures.
   * - 12
     - IREF pushed into the pin needs an NMOS diode, and the PMOS distribution then needs a
       turn-around leg that was not counted.
     - minor
     - lna_bias holds the NMOS diode and a 10 uA turn-around leg inside the 0.3 mA budget.
     - tran's supply power at tt.
   * - 13
     - A slip in lna_mode that holds EN2 and CG2 high and leaves the VB2 pull-down off keeps M2
       drawing 1.5 mA with MODE low. Every low-power row of the specification still passes,
       so neither the rows nor a fault aimed at sp_lp would see it.
     - serious
     - tran also prints the supply-current drop at the mode change and the low-power levels of VB2
       and CG2. Project rows hold the drop at 1.2 mA or more and both levels at 50 mV or less at
       every corner.
     - tran rows mode_current_drop, mode_vb2_lp and mode_cg2_lp. The planted mode-switch fault that
       aims at them comes in the second stage (listed in signoff/pending).
   * - 14
     - The fix of case 7 as planned: with the gate of M3R on VDD and its drain at VB1 (the gate of
       M1R), M3R runs in triode and M1R still sits at VDS near VGS. At ff_hot, M1 then carries
       22 % more than 20 times its replica.
     - minor
     - M3R's drain sits 10 uA times 26 kOhm (rsil) above VB1, so M3R is saturated and M1R sees
       VDD less the cascode's VGS, as M1 does. The rsil corner tracks the needed shift. M2 keeps the
       plain cascoded replica, because at its higher VGS the error stays near 5 %.
     - dc at every corner (ratio_m1 and ratio_m2).
   * - 15
     - The DC resistance of Ls carries the 3.5 mA of the pair and lifts S by about 8 mV, while the
       replicas sit with their sources on VSS. M1 and M2 then ran 8 to 10 % below 20 times their
       replicas at every corner.
     - minor
     - Each replica of M1 and M2 has a source rsil that drops the same 8 mV at its own current.
     - dc at every corner (ratio_m1 and ratio_m2).
   * - 16
     - Supply impedance. Fed through a bond wire of 0.5 nH and 0.2 ohm instead of an ideal source,
       K fell to 0.20 at 2.26 GHz in high gain and to -0.04 in low power at ff_hot, because the
       gate of M3 sat on VDD and 11.7 pF of undamped MIM decoupling resonated with the wire.
     - serious
     - M3 has its own gate node CG1, fed from VDD through 1 kOhm of rsil with 3.9 pF of MIM. The
       decoupling has a 9 ohm rsil in series, near the square root of L over C for 1 nH.
     - sp_supply_hg and sp_supply_lp with VDD through 0.25, 0.5, 1 and 2 nH with 0.1 ohm, with K,
       delta, S11 and S21 held at every corner (rows supply_*).
   * - 17
     - dc read devices by name, which the extraction renumbers, so dc and the headroom row would
       fail at every corner once lna_core had its layout.
     - serious
     - dc is a command bench that simulates the schematic of lna_core on purpose and says so. It
       also runs the same operating point on the extracted core and compares the core's port
       voltages, since the extraction should add capacitance only.
     - dc at every corner, rows headroom and dc_netlist_shift (5 mV at most).
   * - 18
     - The bias is not an open chain. M1R's gate is driven from T1 through the 26 kOhm shift, a
       loop with two poles, and M2R with M4R is a cascoded diode. No bench showed their step
       response or start-up.
     - serious
     - bias bench: VDD ramps from zero with no operating point, then IREF steps by 10 % with a
       1 ns edge. The step showed no ringing (largest overshoot 0.3 %), so T1 got no capacitor.
     - bias at every corner, rows bias_overshoot_*, bias_settle_* and bias_startup.
   * - 19
     - The mode rows sat on tran only, about 530 s a corner, and a fault reruns its row at every
       corner.
     - minor
     - mode bench of 1.65 us without RF, MODE falling and then rising, with rows at the tran rows'
       limits. The tran rows stay.
     - mode at every corner, rows modebench_*. Fault A (VB2 pull-down's gate on MODE) aimed at
       modebench_current_drop until the sink went to 34 fingers, when the slipped mode bench stopped
       at ss_hot. It now aims at the dc bench's headroom row, shorter still.
   * - 20
     - Mode-change recovery. At ss_cold the output fell from 11.8 to 5.0 mV rms after MODE fell,
       because VB2's step coupled through Cc2 into G1, whose bias recovers through 10 kOhm.
     - serious
     - Cc2 from 1 pF to 0.35 pF, which halves G1's dip. The notes on mode settling give the values
       tried.
     - mode at every corner, rows mode_settle_fall and mode_settle_rise (300 ns at most).
   * - 21
     - CI time. The first cut took 59 CPU-minutes, mostly iip3_hg and tran at 1 and 4 ps, and the
       extraction slows the transients further.
     - minor
     - iip3_hg at 8 ps and tran at 16 ps, each shown by a run at half the step whose figures move
       by less than 0.1 dB. The README gives each bench's time.
     - The README's table of bench times and the CI run's wall and CPU time.
   * - 22
     - Once drawn, a slip in the core's schematic alone would be seen only by LVS, since every row
       simulates the extraction.
     - minor
     - Fault A patches lna_mode's schematic and the layout script alike, and its build remakes the
       GDS. Fault C leaves a via out of the layout script.
     - Faults mode_slip (signoff/lna.toml) and layout_slip (signoff/lna_core.toml).
   * - 23
     - The layout was rebuilt over the lna_core.mag that Magic had left in build/layout, so a
       shape removed from the script stayed in the GDS, and fault C went uncaught at first.
     - serious
     - `make layout` empties build/layout before Magic runs.
     - Fault layout_slip, caught by LVS.
   * - 24
     - On the extracted core S21 rose by about 1.1 dB and IIP3 at ff_hot fell to -12.24 dBm, below
       the specification's -12 dBm. The extraction gives every device pre_layout=0, which drops
       the kit's estimated gate fringe (about 25 fF on each of Cgs and Cgd of M1), and Magic
       extracts none in its place.
     - serious
     - Rd from 245 to 190 ohm, and the off-chip gate coil from 7.7 to 8.9 nH to centre the match
       on the extraction.
     - iip3_hg, sp_hg and sp_lp at every corner on the extracted core.
   * - 25
     - The transient benches stopped at their first step on the extracted core with the
       trapezoidal rule, after a singular matrix in the Rb2 chain during the operating point.
     - minor
     - mode integrates with Gear. tran and iip3_hg keep the trapezoidal rule, with 1 TOhm from
       every node to ground, because Gear read tran's gain 0.15 dB low at 16 ps.
     - mode, tran and iip3_hg at every corner on the extracted core.
   * - 26
     - At the crossing of slow transistors with high rsil and MIM at 85 C, VB1 took 500.2 ns to
       settle within 1 % after the step of IREF, against the project's 500 ns. G1's 6 pF loads VB1
       through Rb1.
     - minor
     - Rb1 from 10 to 7 kOhm (442 ns there). Capacitors across the shift or on VB1 did not help.
     - bias at every corner, and `make crossings` once outside CI (the note Corners and crossings).


Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The review of the drawn core found cases 27 to 42. The rows below are those that the work on the
signed-off view and the real ground closed or left open. Cases 33, 34, 38, 39 and 42 belong to the
gain step and power-down, in the next section. Cases 31, 32, 35 and 40 belong to IIP3 in every
mode, the buffer's layout and the antennas, which come after them. The figures are from the CI run of commit 907380d and, for the crossings, from the run
that the note Corners and crossings names, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - Magic's netlist gives every MOS pre_layout=0, which drops the gate fringe and overlap that
       the kit's model expects an extractor to add back, and Magic adds none. With pre_layout=1 on
       M1 and M2, S21 at ss_cold read 12.29 dB against 13.65 dB on Magic's netlist, and the S11
       null moved from 2.525 to 2.26 GHz. Lg and Rd had been retuned on the lighter netlist.
     - serious
     - Every row runs on the signed-off view: Magic's extraction of lna_core with pre_layout=1 on
       every MOS (layout/signed_off.py), given to signoff through the cell's `extracted` key and
       made by `make layout` after the GDS. The match and the gain were re-centred on it (Ls
       1.35 nH, Lg 7.7 nH, Rd with a PMOS in triode, rsil and rppd).
     - Every row of signoff/lna.toml. `make views` prints sp_hg, sp_lp, noise_hg, noise_lp and
       iip3_hg at five corners on the schematic, Magic's netlist and the signed-off view, and the
       README sets them side by side.
   * - 28
     - Every bench grounded VSS ideally. With 0.5 nH and 0.1 ohm in VSS at ss_cold, S11 went from
       -17.0 to -9.5 dB and K from 108 to 8.9: the follower's RF current returns through the
       decoupling and VSS, which was also Ls's ground.
     - serious
     - Ls returns on its own pin GNDRF. Every bench feeds VDD, VSS and GNDRF each through its own
       wire (board_power in benches/board.spice), nominally 0.5 nH on VDD and 0.25 nH on each
       ground, with 0.1 ohm. The cascode gates' bypasses return to GNDRF. The decoupling is
       23 pF behind 6 ohm.
     - sp_ground_hg and sp_ground_lp at every corner with 0.1, 0.25 and 0.5 nH on both grounds
       and 2 nH on VDD: K 3.0 or more, S11 -14.3 dB or less, S21 13.38 dB or more in high gain
       and 12.38 dB in low power. The rows hold S21 and S11 1 dB inside the specification's limits.
   * - 29
     - S21 spanned 13.65 to 17.85 dB over the corners. S21 at ss_cold and IIP3 at ff_hot pulled
       Rd in opposite ways, and the follower ran at 3.5 mA for the IIP3 at the highest gain.
     - serious
     - Rd is a PMOS in triode (a quarter at tt) in series with rsil and rppd. The PMOS offsets the
       pairing of slow transistors with low resistors, the rsil the stack's loss from cold to
       hot. S21 in high gain spans 14.09 to 15.29 dB over the corners and 13.88 to 15.68 dB with
       the crossings. The follower went from 3.5 to 3.0 mA. At 2.5 mA IIP3 missed -11 dBm at the
       slow crossing with high passives, so 3.0 mA stays, 1 mA over its budget (listed in
       signoff/pending). The failure note on the gain spread has the runs.
     - s21_window_hg (13 to 16 dB) and iip3_window (-11 dBm) at every corner; the crossings
       (the note Corners and crossings).
   * - 30
     - The replicas were islands of one or two fingers beside arrays of 20 to 40 with no dummies.
       Their source resistors copied a drop that came from the spiral model's 2.4 GHz loss applied
       at DC, and M1's current rose 4.6 % in low power.
     - serious
     - Each replica is a finger of its array's row with a tie-off finger between, and every array
       ends in dummy fingers. The spiral model has a DC resistance of 0.95 ohm per nH apart from
       its loss at 2.4 GHz. M1R and M2R share the source node Q through 28 ohm, 20 times Ls and
       its wire, so Q follows S when M2 turns off.
     - dc prints M1's current in each mode, and m1_mode_shift holds the change within 2 %: -0.11
       to 0.59 % over the corners. LVS of the redrawn core (259 MOS in the extraction).
   * - 36
     - S22 was -7.3 dB at ff_cold in both modes, and no document gave S22 or S12.
     - minor
     - sp prints s22_max_db and s12_max_db, the worst from 2.4 to 2.5 GHz. The follower at 3.0 mA
       and the new tank give S22 of -9.7 dB or less at every corner in high gain.
     - sp_hg and sp_lp at every corner; the datasheet's table.
   * - 37
     - Some operating points reached a solution only through gmin stepping, after "singular
       matrix" at a node of the Rb2 chain.
     - minor
     - Open. The failing pivot follows the rsil chains: replacing a chain by ideal resistors moves
       it to another chain. Ideal resistors to VSS clear it; 2 MOhm of rhigh, antenna diodes and
       a starting value on VB1 and VB2 each moved it to other runs. Every variant ended at the
       same operating point. The failure note on the singular matrix has the runs.
     - signoff/pending, row review:case37_singular_matrix.
   * - 41
     - Rd in rppd alone would leave a spread of about 3.7 dB by hand, since rsil's 3100 ppm/K was
       cancelling the transistors' loss from cold to hot.
     - serious
     - Rd keeps rsil for the temperature term, beside rppd and the PMOS (case 29). The cold and
       hot corners of each process agree within 0.25 dB.
     - s21_window_hg at every corner.


Gain step and power-down
------------------------

Cases 33, 34, 38, 39 and 42 come from the review of the drawn core, and cases 43 and 46 from the
review of the signed-off view with the real ground, which read the planned power-down clamps as
ideal switches and moved the cascode-gate bypass onto VSS in a scratch run. The figures are from
the CI run of commit e3fb0b1 on the signed-off view of the redrawn core, unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - With IREF off, the PMOS distribution's leakage held VB1 at 126 mV and VB2 at 190 mV, and
       the LNA drew 55 uA at ff_hot (2.9 uA at tt). Waking by IREF, G1 settled in 274 to 362 ns
       through Rb1, after the bias.
     - serious
     - An EN pin. EN low clamps PG to VDD and VB1, VB2 and VBF to VSS, and the sink's footer opens
       (case 43). The supply current with EN low is 0.008 to 0.35 uA over the corners (ff_hot
       worst) with IREF at 20 uA or at zero. After EN rises G1 is within 1 % of its operating
       point in 373 to 560 ns, the bias in 327 ns at most.
     - powerdown_current at both IREF values and wake_vb1, wake_vb2, wake_vbf, wake_g1 and
       wake_g2 (1000 ns) at every corner; the mode bench's changes into and out of power-down.
   * - 34
     - Input 1 dB compression was -19.8 dBm in high gain, set by the follower's current into
       50 ohm, where BLE asks for a wanted signal up to -10 dBm.
     - serious
     - The gain step (STEP high): M2 off, a switched shunt across M1's gate and source, and M1's
       signal steered by slices of M3. The step is 17.8 to 18.4 dB below high gain, and the gain
       at -12 dBm is 0.19 to 0.36 dB below its small-signal value. IIP3 in the step is +1.3 dBm
       at worst (ss_cold).
     - step_gain, step_compression, step_iip3 with its slope and sink margin, step_s11, step_k
       and step_delta at every corner.
   * - 38
     - With steering alone the low-power match leaves M1 20 to 25 mS of RF current per volt of
       source, so at -12 dBm M1 would swing 3.2 to 4.0 mA peak on 1.96 mA and lose about 1.7 dB.
       The plan took about 10 dB ahead of M1 by a shunt that keeps the match.
     - serious
     - A hand calculation found that the fixed 7.7 nH gate coil leaves a single shunt about 5 dB
       of M1's current before S11 passes -7 dB (the failure note on the input shunt). The shunt is
       2 pF and 175 ohm of rppd from G1 to S through a 20 um switch, and M3 keeps 4 of its 20
       fingers on D while 16 swap with a twin on VDD, which takes 14 dB. M1 then swings 1.19 to
       1.32 times its bias at -12 dBm and turns class AB, with the fundamental nearly linear. S11
       in the step is -9.3 dB at worst.
     - compression_step, which prints M1's peak RF current over its bias, and step_s11.
   * - 39
     - With EN low and IREF still flowing, the turn-around leg MT would sink 10 uA from the clamped
       PG, and M1 behind a conducting cascode leaked about 1.2 uA at ff_hot.
     - serious
     - A series switch on MT's drain side, open with EN low, so its drop never moves the mirrored
       current. Power-down grounds every cascode gate: CG1 is switched from the end of its RC
       filter, CGA and CGB from CG1, and CG2 by its driver.
     - powerdown_current with IREF at 20 uA; modebench_gates_off.
   * - 42
     - A pass switch of about 300 ohm in a cascode gate would add about 0.05 of noise factor per
       100 ohm at tt through M1's drain node, taking NF at ss_hot from 2.54 to about 3.2 dB.
     - serious
     - Each switched gate group (CG1, CGA, CGB) has its own MIM of 2 pF or more after its
       switch. noise_split on the schematic gives the switches 0.25 % of the added noise at
       ss_hot and 0.32 % at tt. NF in high gain is 2.70 dB at ss_hot on the signed-off view.
     - nf_hg at every corner; noise_split (not run by CI, since no row holds it).
   * - 43
     - With ideal clamps and IREF at 20 uA or zero, the LNA still drew 3.38 uA at ff_hot, 3.20 uA
       of it in M6: D stays at VDD through Ld and Rd, so M5 conducts whatever M6 leaks. A 120 um
       off NMOS under M6 gave 0.27 uA, but its 15 mV drop alone cut the sink to 2.29 mA at ss_cold.
     - serious
     - An EN-driven footer under M6, one 4 um finger per sink finger, with a one-finger twin under
       M6R, so the mirror copies its drop. The sink reads 2.60 to 3.05 mA over the corners (dc),
       and the headroom row counts M6 from OUTB to the footer. Five of the 30 sink fingers stand
       on a second footer that opens in the gain step (the failure note on the step's current).
     - powerdown_current; headroom (137.3 mV at ss_cold); dc's i_sink_ma and ratio_m6.
   * - 46
     - With CG1's bypass moved from GNDRF to VSS, K fell from 3.0 to 1.74 at ff_cold with 0.5 nH
       on both grounds. The plan had put the slices' gate MIMs on VSS.
     - minor
     - The MIMs of CGA and CGB return on GNDRF, as CG1's and CG2's do.
     - ground_k_step, ground_k_hg and ground_k_lp at 0.1 to 0.5 nH on both grounds: K 16.8 at
       worst in the step and 2.87 in high gain (ff_cold, 0.5 nH).

Drawn buffer
------------

Cases 40 and 44 come from the review of the signed-off view and were closed when the buffer was
drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - Once the buffer is drawn, a follower_slip that patches only its schematic leaves the
       signed-off netlist, which comes from the GDS, unchanged: S21 stays near 16 dB and only LVS
       fails.
     - serious
     - follower_slip patches cells/lna_buffer.spice and layout/lna_buffer.tcl alike (27 of M5's 30
       fingers with their gates on OUT), and its build, make layout, remakes the GDS and the
       signed-off netlist, which match. sp_hg read 5.83 to 10.34 dB at the five corners.
     - the fault follower_slip on s21_hg.
   * - 44
     - ratio_m6 ran from 0.937 (ss_cold) to 1.082 (ff_hot), because M6R's drain sat on VBF and
       M6's on OUTB, and M6R was drawn in lna_core's reference row, away from M6 and on another
       block's VSS.
     - serious
     - M6R moved into lna_buffer as a finger of M6's row, fed 100 uA from the distribution through
       IBF. A finger of M5's row, M5R, with its gate on VDD, holds M6R's drain at OUTB's level, and
       an rppd divider puts IBF 1.56 times above VBF. The PMOS stays saturated at every corner,
       and M5R runs in triode at ff_cold and ff_hot (the failure note on the window of the sink
       replica's drain). ratio_m6 reads 0.991 to 1.018. M3R keeps its triode at the fast corners
       for the same reason (the failure note on M3R in triode).
     - sink_ratio (0.95 to 1.05) at every corner; LVS of lna_core and lna_buffer.

IIP3 in every mode, the model's IIP3 and the antennas
-----------------------------------------------------

Cases 31, 32 and 35 come from the review of the drawn core, and case 45 from the review of the
signed-off view. The figures are from the CI run of commit 3d52018 on the signed-off views of both
drawn blocks, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The only mismatch row was S21 at tt, while the M1 to M2 current ratio sets the IM3
       cancellation, and IIP3 had no mismatch or reference-current run.
     - serious
     - iip3_hg runs 10 fixed-seed mismatch samples at tt: -9.34 to -8.93 dBm against a nominal -9.12 dBm. The crossings run iip3_hg
       and iip3_lp with IREF at 18 and 22 uA at ff_hot and at both slow crossings with high
       passives. With IREF 10 % low at ss_wcs_cold high gain reads -11.15 dBm, inside the
       specification's -12 dBm but not the project's -11 dBm, which stays an open item.
     - iip3_mismatch (-11 dBm, 10 samples); make crossings; open item crossing:iip3_slow.
   * - 32
     - The model's IIP3 met transistors in high gain alone, low power had no transistor figure,
       and the sweeps paired ss only with low passives, missing the crossing where the transistors
       read -11.74 dBm.
     - serious
     - iip3_lp at every corner (-8.92 dBm at ss_cold at worst). The model bench runs one level of each
       two-tone bench itself and prints the error in every mode. The follower's fit was narrowed
       to 60 mV about its operating point, the spirals take their own DC resistance at the tone
       spacing, and the branches' nonlinear currents reach D and VDD through the core's transfer at
       each frequency: the error is -0.21 to -0.10 dB in high gain and +0.07 to +0.18 dB in low power. In the step the model
       reads +1.85 to +2.85 dB high after three recorded attempts, which stays open (the failure note on the
       model's IIP3). make sweeps covers ss and ff with both passive extremes in every mode.
     - model_iip3_hg, model_iip3_lp and model_iip3_step (1 dB either way); iip3_lp with its slope and
       sink margin; make sweeps.
   * - 35
     - signoff checks no antennas, and G1 with Cin's bottom plate reaches a ratio of 162 against
       200 once the top level is drawn.
     - minor
     - A command bench runs the kit's KLayout antenna deck on each drawn block's GDS, and a second
       run with every limit at zero lists each gate's ratios. lna_core reads zero violations
       (largest metal ratio 52 on a gate without a diode) and lna_buffer zero (largest 14). The
       top level is not drawn, so G1 with Cin is not checked yet.
     - antenna_violations (0) on lna_core and lna_buffer, with the bench's tests on a drawn gate
       with long and short wires.
   * - 45
     - iip3_hg read the sink's current as @n.xdut.xbuf.xm6, which stops ngspice once the buffer is
       extracted and its devices renamed, so every two-tone row would fail.
     - serious
     - The two-tone benches are command benches. An operating point of the schematics gives the
       sink current, and the tones run on signoff's netlist, with every drawn cell swapped in. A
       test fails if a deck that runs on the netlist reads a device of a drawn block by name.
     - iip3_hg, iip3_lp and iip3_step at every corner on the drawn buffer; the bench-name test.

RF pins
-------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 52
     - K, delta and S12 were read with the pads on the board's ground, not on VSS, and no
       document said the RF pins lack ESD protection.
     - minor
     - The datasheet says both.
     - the datasheet's Electrical characteristics and Pins and states
