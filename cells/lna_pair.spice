.subckt lna_pair D G1 G2 S CG1 CGA CGB CG2 SHB SHUNT VB1 VB2 T1 Q VDD VSS

* M1, WIDE BRANCH
* 40 one-finger RF devices of 4 um, 160 um at 2.0 mA (12.5 uA/um, moderate inversion for noise).
* Written finger by finger because the extraction simulates RF devices so, and the RF model puts
* its fixed gate resistance in each instance.
XM1_1  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_2  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_3  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_4  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_5  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_6  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_7  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_8  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_9  A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_10 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_11 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_12 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_13 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_14 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_15 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_16 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_17 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_18 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_19 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_20 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_21 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_22 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_23 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_24 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_25 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_26 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_27 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_28 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_29 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_30 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_31 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_32 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_33 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_34 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_35 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_36 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_37 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_38 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_39 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_40 A1 G1 S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1

* M2, NARROW BRANCH
* 20 one-finger RF devices of 1.5 um, 30 um at 1.5 mA (50 uA/um, strong inversion). Its gm3 is
* negative where that of M1 is positive, and its small width keeps the match through the mode change.
XM2_1  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_2  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_3  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_4  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_5  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_6  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_7  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_8  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_9  A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_10 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_11 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_12 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_13 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_14 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_15 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_16 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_17 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_18 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_19 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1
XM2_20 A2 G2 S VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 rfmode=1

* CASCODES
* M3 is half the width of M1 in 4 um fingers, so 25 uA/um keeps its drain capacitance low. It is
* cut into a slice that stays on D and steered slices that swap with a twin on VDD in the gain
* step. All three share A1 and run at one current density, so the signal divides by width: the
* fifth left on D takes 14 dB off the gain.
XM3K D CG1 A1 VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; 4 of 20 fingers, on D in every mode
XM3A D CGA A1 VSS sg13_lv_nmos w=64u l=0.13u ng=16  ; 16 fingers, on D in high gain and low power
XM3T VDD CGB A1 VSS sg13_lv_nmos w=64u l=0.13u ng=16  ; twin of the steered slices, on in the gain step
XM4 D CG2 A2 VSS sg13_lv_nmos w=60u l=0.13u ng=20  ; twice the width of M2 for headroom at ss_cold, 0 V on CG2 cuts the branch off

* INPUT SHUNT SWITCH
* Closes the shunt from G1 to S (MIM and rppd outside the core) in the gain step.
XMSH SHB SHUNT S VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; about 25 ohm at tt, in series with the shunt resistor

* REPLICAS
* Each replica is a finger of its own array's row, drawn at the row's end beside a dummy. M3R
* has its drain on T1, which sits 10 uA x 22 kOhm above VB1, so M3R stays saturated and M1R sees
* the VDS of M1 (VDD less the cascode's VGS) at every supply. M4R keeps its drain on VB2 and runs
* in triode: M2 at its higher VGS sees nearly the VDS of its replica.
XM1R X1 VB1 Q VSS sg13_lv_nmos w=8u l=0.13u ng=2  ; two 4 um fingers of M1, 1/20
XM3R T1 VDD X1 VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; M3 at 1/20
XM2R X2 VB2 Q VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; one 1.5 um finger of M2, 1/20
XM4R VB2 VDD X2 VSS sg13_lv_nmos w=3u l=0.13u ng=1  ; M4 at 1/20

* TIE-OFF FINGERS
* One finger with its gate on VSS parts each replica from its array in the shared diffusion. The
* first three join nodes that the replicas hold within millivolts of each other.
XMI1 S VSS Q VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; M1 row, S against Q
XMI3 A1 VSS X1 VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; M3 row, A1 against X1
XMI2 S VSS Q VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; M2 row, S against Q
XMI4 A2 VSS VB2 VSS sg13_lv_nmos w=3u l=0.13u ng=1  ; M4 row, A2 against VB2
* Every row also ends in a dummy finger with gate, source and drain on one net, which LVS drops.
.ends lna_pair
