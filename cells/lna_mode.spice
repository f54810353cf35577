.subckt lna_mode MODE STEP EN ENB M2OFF EN2 VB2 CG2 CGF CG1 CGA CGB SHUNT VDD VSS

* PIN PULL-DOWNS
* A floating EN powers the LNA down and a floating STEP leaves the gain step off, so an open pin
* never gives a state outside the truth table. A pin held high drives 2.3 uA into each at tt.
XMKE EN VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1  ; long and narrow, 2.3 uA at tt from a driver that holds the pin high
XMKS STEP VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* INPUT INVERTERS
XMN4 ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; drives the bias clamps and the CG1 switch
XMP4 ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN5 STEPB STEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives the gates of two NANDs only
XMP5 STEPB STEP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* M2 OFF: NAND OF EN, STEPB AND MODE
* High in low power, in the gain step and in power-down. It drives the VB2 pull-down, the CG2
* driver and EN2 as MODEB did before STEP and EN.
XMN1A M2OFF MODE N1A VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series, 1.5 times the inverter's width
XMN1B N1A STEPB N1B VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN1C N1B EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1A M2OFF MODE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1B M2OFF STEPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1C M2OFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 EN2 M2OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; EN2 feeds one small inverter in lna_bias
XMP2 EN2 M2OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* VB2 PULL-DOWN
XMPD VB2 M2OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; leaks about 1 nA in high gain at ff_hot

* CG2 DRIVER
XMN3 CG2 M2OFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; settles 2 pF of bypass within 1 % in under 10 ns
XMP3 CG2 M2OFF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* STEERING DECODE
* MAINOFF is low when the steered slices of M3 sit on D (high gain and low power), STEPOFF is low
* in the gain step.
XMN6A MAINOFF EN N6 VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; least size, drives one gate-group inverter
XMN6B N6 STEPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP6A MAINOFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP6B MAINOFF STEPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN7A STEPOFF EN N7 VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; least size, drives the CGB inverter and the shunt's inverter
XMN7B N7 STEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP7A STEPOFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP7B STEPOFF STEP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* CASCODE GATE SWITCHES
* Each gate group of M3 is an inverter whose PMOS takes its source from the filtered cascode rail,
* so a group is either on CG1 or on VSS. Every group carries its own MIM to GNDRF outside the core,
* which shorts the switch's noise at 2.4 GHz. CG1 itself is switched from CGF, the end of the
* RC filter, so that power-down grounds every cascode gate without current in the filter.
XMN8 CG1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; grounds CG1's 3.9 pF in power-down, where no speed is needed
XMP8 CG1 ENB CGF VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; about 60 ohm, small beside the filter's 1 kOhm
XMN9 CGA MAINOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; discharges 2 pF within 10 ns
XMP9 CGA MAINOFF CG1 VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; twice its pull-down, as PMOS mobility is about half
XMN10 CGB STEPOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP10 CGB STEPOFF CG1 VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMP9

* INPUT SHUNT DRIVE
XMN11 SHUNT STEPOFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives only the 20 um shunt switch's gate
XMP11 SHUNT STEPOFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends lna_mode
