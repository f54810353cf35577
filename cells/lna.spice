.include lna_core.spice
.include lna_buffer.spice
.include spiral.spice

.subckt lna RFIN RFOUT MODE STEP EN IREF VDD VSS GNDRF

* CORE AND BUFFER
Xcore D G1 G2 S CG1 CGF CGA CGB CG2 SHB VB1 VB2 IBF IREF MODE STEP EN VDD VSS lna_core
Xbuf D OUTB IBF VBF EN CGA VDD VSS lna_buffer

* INPUT NETWORK
* Cin is 5 pF so that the RFIN pad stays a shunt ahead of the series resonance.
XCin1 RFIN G1 cap_cmim w=29u l=29u
XCin2 RFIN G1 cap_cmim w=29u l=29u
XCin3 RFIN G1 cap_cmim w=29u l=29u
XCin4 RFIN G1 cap_cmim w=29u l=29u
XCc2 G1 G2 cap_cmim w=15.2u l=15.2u  ; 0.35 pF, 4 times Cgs of M2, so the VB2 step kicks G1 half as hard as 1 pF did
Xls S GNDRF spiral l=1.35n  ; real part of Zin near 45 ohm with the gate resistance and coil losses

* INPUT SHUNT
* In the gain step the core's switch closes this shunt across M1's gate and source. It takes
* about 5 dB ahead of M1, as far as the fixed gate coil lets S11 stay below -7 dB, and the
* steering of M3 takes the rest.
XCsh G1 SHA cap_cmim w=36.5u l=36.5u  ; 2 pF, blocks G1's bias
XRsh SHA SHB VSS rppd w=4u l=2.4u  ; 175 ohm, with the switch about 200 ohm
* The open switch leaves SHA and SHB floating, and they keep the charge that a power-down pushed
* through the MIM, so closing the switch dropped G1 by 100 mV. XRshb holds them at S. G1 drags
* the 2 pF through it, which slows VB1 and G1: with 50 kOhm VB1 took 524 ns to settle at the slow
* crossing with high rsil and IREF 10 % high, against 500 ns. 20 kOhm costs 0.09 dB of NF at ss_hot.
XRshb SHB S VSS rhigh w=0.5u l=7u  ; about 20 kOhm

* GATE BIAS
* At 2.4 GHz a long rsil line is a distributed RC and conducts like a much smaller resistor, while
* the kit's model lumps its capacitance at the ends. Each bias resistor is therefore written as ten
* pieces: 700 ohm each for Rb1 and 1 kOhm each for Rb2. Rb1 is 7 kOhm because G1's 6 pF loads VB1
* through it, and with 10 kOhm VB1 took 500 ns to settle at ss with high rsil and MIM.
XRb1_1  VB1   B1_1 VSS rsil w=0.5u l=50u
XRb1_2  B1_1  B1_2 VSS rsil w=0.5u l=50u
XRb1_3  B1_2  B1_3 VSS rsil w=0.5u l=50u
XRb1_4  B1_3  B1_4 VSS rsil w=0.5u l=50u
XRb1_5  B1_4  B1_5 VSS rsil w=0.5u l=50u
XRb1_6  B1_5  B1_6 VSS rsil w=0.5u l=50u
XRb1_7  B1_6  B1_7 VSS rsil w=0.5u l=50u
XRb1_8  B1_7  B1_8 VSS rsil w=0.5u l=50u
XRb1_9  B1_8  B1_9 VSS rsil w=0.5u l=50u
XRb1_10 B1_9  G1   VSS rsil w=0.5u l=50u
XRb2_1  VB2   B2_1 VSS rsil w=0.5u l=70u
XRb2_2  B2_1  B2_2 VSS rsil w=0.5u l=70u
XRb2_3  B2_2  B2_3 VSS rsil w=0.5u l=70u
XRb2_4  B2_3  B2_4 VSS rsil w=0.5u l=70u
XRb2_5  B2_4  B2_5 VSS rsil w=0.5u l=70u
XRb2_6  B2_5  B2_6 VSS rsil w=0.5u l=70u
XRb2_7  B2_6  B2_7 VSS rsil w=0.5u l=70u
XRb2_8  B2_7  B2_8 VSS rsil w=0.5u l=70u
XRb2_9  B2_8  B2_9 VSS rsil w=0.5u l=70u
XRb2_10 B2_9  G2   VSS rsil w=0.5u l=70u

* DRAIN TANK
* Rd holds the tank's Q near 1.3, so the coil's reactance at 2.4 GHz, not a resonance, sets how
* much of Rd the drain sees. The redrawn core's drain and A1 wiring cost 0.4 dB at 11.5 nH.
Xld VDD D spiral l=13.5n
* Rd is about 220 ohm at tt, set for the gain window and IIP3. The gain follows Rd and the stack's
* transconductance, and the corners pair slow transistors with low resistors, so an Rd of
* resistors alone spread the gain over 2.4 dB. A quarter of Rd is a PMOS in triode, whose
* resistance rises as the transistors slow and the supply falls (65 to 72 ohm at ss and 1.08 V,
* 35 to 39 ohm at ff and 1.32 V), and offsets the stack. The rest is rsil, whose 3100 ppm/K cancels
* the stack's loss of gain from cold to hot, in series with rppd, whose smaller process spread
* narrows the crossings of slow transistors with high resistors. Rd carries only the few hundred
* microamps that the 38 mV across Ld's resistance drives through it.
XMPd DP VSS VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; 51 ohm at tt, gate on VSS
XRd1 DP DR VSS rsil w=2u l=24u  ; 88 ohm, 3100 ppm/K
XRd2 DR D VSS rppd w=4u l=1.0u  ; 82 ohm, 170 ppm/K

* OUTPUT
* Cout is 6 pF, 11 ohm at 2.4 GHz.
XCout1 OUTB RFOUT cap_cmim w=31.6u l=31.6u
XCout2 OUTB RFOUT cap_cmim w=31.6u l=31.6u
XCout3 OUTB RFOUT cap_cmim w=31.6u l=31.6u
XCout4 OUTB RFOUT cap_cmim w=31.6u l=31.6u

* CASCODE GATES
* M3's gates have their own node, low-passed from VDD, so the supply's bond-wire resonance never
* reaches them. The core switches CG1 from the filter's end CGF, and each steered gate group from
* CG1. Every switched group has its own MIM after its switch, on GNDRF as CG1's is, so that the
* switch's resistance never reaches M1's drain as noise.
XRcg1 VDD CGF VSS rsil w=0.5u l=70u  ; 1 kOhm, pole near 40 MHz with 4 pF
XCcg1_1 CG1 GNDRF cap_cmim w=36u l=36u
XCcg1_2 CG1 GNDRF cap_cmim w=36u l=36u
XCcga_1 CGA GNDRF cap_cmim w=26u l=26u  ; steered slices, 2 pF
XCcga_2 CGA GNDRF cap_cmim w=26u l=26u
XCcgb_1 CGB GNDRF cap_cmim w=26u l=26u  ; twin, 2 pF
XCcgb_2 CGB GNDRF cap_cmim w=26u l=26u
XCcg2_1 CG2 GNDRF cap_cmim w=26u l=26u  ; cascode gate of M2, 2 pF
XCcg2_2 CG2 GNDRF cap_cmim w=26u l=26u

* DAMPED DECOUPLING
* The follower's drain current returns through this path, so its impedance at 2.4 GHz sets how much
* a long VDD wire costs in gain. 23 pF with 6 ohm halves it against 11.7 pF with 9 ohm.
XRdd VDD DEC VSS rsil w=10u l=7u  ; about 6 ohm, near sqrt(L/C) for 1 nH and 23 pF
XCdd1 DEC VSS cap_cmim w=36u l=36u
XCdd2 DEC VSS cap_cmim w=36u l=36u
XCdd3 DEC VSS cap_cmim w=36u l=36u
XCdd4 DEC VSS cap_cmim w=36u l=36u
XCdd5 DEC VSS cap_cmim w=36u l=36u
XCdd6 DEC VSS cap_cmim w=36u l=36u
XCdd7 DEC VSS cap_cmim w=36u l=36u
XCdd8 DEC VSS cap_cmim w=36u l=36u
XCdd9 DEC VSS cap_cmim w=36u l=36u
XCdd10 DEC VSS cap_cmim w=36u l=36u
XCdd11 DEC VSS cap_cmim w=36u l=36u
XCdd12 DEC VSS cap_cmim w=36u l=36u

* WIRE LOADS
XCwg1 G1 VSS cparasitic c=20f
XCwg2 G2 VSS cparasitic c=5f
XCws S VSS cparasitic c=20f
XCwd D VSS cparasitic c=30f
XCwin RFIN VSS cparasitic c=10f
XCwo RFOUT VSS cparasitic c=10f
.ends lna
