.subckt lna_bias IREF EN ENB EN2 VB1 VB2 IBF T1 Q VDD VSS

* REFERENCE AND TURN-AROUND
* Long, narrow units keep VGS near the turn-around's VDS, so the 1:2 ratio holds without a cascode.
XMR1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1  ; two units take the 20 uA of IREF
XMR2 IREF IREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMT MTD IREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1  ; one unit, 10 uA keeps the low-power budget
XMTS PG EN MTD VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; on the drain side, so its drop never moves the mirrored current

* PMOS DISTRIBUTION
* Every unit is w=8u l=1u ng=2 at 5 uA, low enough in overdrive to stay saturated above VB2 at ss_cold.
XPD1 PG PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; diode, two units for 10 uA
XPD2 PG PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA1 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; 22 units, 100 uA into M1r and 10 uA into the level shift
XPA2 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA3 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA4 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA5 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA6 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA7 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA8 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA9 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA10 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA11 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA12 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA13 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA14 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA15 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA16 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA17 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA18 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA19 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA20 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA21 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPA22 T1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB1 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; 15 units, 75 uA into M2r
XPB2 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB3 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB4 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB5 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB6 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB7 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB8 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB9 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB10 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB11 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB12 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB13 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB14 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPB15 SW2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF1 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; 21 units, 100 uA into the sink's replica in lna_buffer and 5 uA into its level shift
XPF2 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF3 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF4 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF5 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF6 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF7 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF8 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF9 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF10 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF11 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF12 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF13 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF14 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF15 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF16 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF17 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF18 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF19 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF20 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XPF21 IBF PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* M2 LEG SWITCH
* The switch sits on the drain side, so its drop costs headroom but never moves the mirrored current.
XMSW SW2 EN2B VB2 VDD sg13_lv_pmos w=20u l=0.13u ng=4  ; about 25 mV at 75 uA
XMIN EN2B EN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives only the switch gate
XMIP EN2B EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* REPLICAS' SOURCE RESISTOR
* M1R and M2R are drawn in lna_pair. Their sources share Q as M1 and M2 share S, so Q follows S
* when M2 and M2R turn off in low-power mode. Ls (1.28 ohm at DC) and the 0.1 ohm of GNDRF's wire
* drop 4.8 mV at the pair's 3.5 mA. The two halves stay where the replicas' rows end.
XRQ1 Q VSS VSS rsil w=1u l=6.6u  ; 55 ohm, with XRQ2 28 ohm at 175 uA, 20 times Ls and its wire
XRQ2 Q VSS VSS rsil w=1u l=6.6u

* LEVEL SHIFT FOR M1R
XRS1 T1 S1 VSS rsil w=0.5u l=403.75u  ; four pieces, 22 kOhm in all
XRS2 S1 S2 VSS rsil w=0.5u l=403.75u
XRS3 S2 S3 VSS rsil w=0.5u l=403.75u
XRS4 S3 VB1 VSS rsil w=0.5u l=403.75u
XMS VB1 IREF VSS VSS sg13_lv_nmos w=2u l=8u ng=1  ; one reference unit, 10 uA through the shift

* POWER-DOWN CLAMPS
* EN low holds the distribution's gate at VDD and VB1 and IBF at VSS. VB2 is held by the
* pull-down in lna_mode, whose gate is high in power-down.
XMCP PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; holds PG against the distribution's leakage only, so least size
XMCB1 VB1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; holds VB1 against the shift's leakage only
XMCBF IBF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; holds IBF, and through the buffer's divider VBF, against leakage only

.ends lna_bias
