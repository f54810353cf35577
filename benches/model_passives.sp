model_passives: admittance of each passive group of the LNA's top level, one end driven, the other grounded
* The groups are copied from the top level of the LNA with the same sizes. Each is driven by
* its own 1 V source, so the source's current is the group's admittance.

* CIN, CC2 AND COUT
Vcin cin 0 dc 0 ac 1
XCin1 cin 0 cap_cmim w=29u l=29u
XCin2 cin 0 cap_cmim w=29u l=29u
XCin3 cin 0 cap_cmim w=29u l=29u
XCin4 cin 0 cap_cmim w=29u l=29u
Vcc2 cc2 0 dc 0 ac 1
XCc2 cc2 0 cap_cmim w=15.2u l=15.2u
Vcout cout 0 dc 0 ac 1
XCout1 cout 0 cap_cmim w=31.6u l=31.6u
XCout2 cout 0 cap_cmim w=31.6u l=31.6u
XCout3 cout 0 cap_cmim w=31.6u l=31.6u
XCout4 cout 0 cap_cmim w=31.6u l=31.6u

* RD, FROM D WITH VDD AT AC GROUND
* Both ends sit at VDD, as in the LNA, so the PMOS third of Rd is in triode with its gate on ground.
Vrdv rdv 0 dc {vdd}
XMPd dp 0 rdv rdv sg13_lv_pmos w=40u l=0.13u ng=8
XRd1 dp dr 0 rsil w=2u l=24u
XRd2 dr rd 0 rppd w=4u l=1.0u
Vrd rd 0 dc {vdd} ac 1

* RB1 AND RB2, FROM THE GATE WITH THE BIAS END GROUNDED
Vrb1 g1 0 dc 0 ac 1
XRb1_1  0    b1_1 0 rsil w=0.5u l=50u
XRb1_2  b1_1 b1_2 0 rsil w=0.5u l=50u
XRb1_3  b1_2 b1_3 0 rsil w=0.5u l=50u
XRb1_4  b1_3 b1_4 0 rsil w=0.5u l=50u
XRb1_5  b1_4 b1_5 0 rsil w=0.5u l=50u
XRb1_6  b1_5 b1_6 0 rsil w=0.5u l=50u
XRb1_7  b1_6 b1_7 0 rsil w=0.5u l=50u
XRb1_8  b1_7 b1_8 0 rsil w=0.5u l=50u
XRb1_9  b1_8 b1_9 0 rsil w=0.5u l=50u
XRb1_10 b1_9 g1   0 rsil w=0.5u l=50u
Vrb2 g2 0 dc 0 ac 1
XRb2_1  0    b2_1 0 rsil w=0.5u l=70u
XRb2_2  b2_1 b2_2 0 rsil w=0.5u l=70u
XRb2_3  b2_2 b2_3 0 rsil w=0.5u l=70u
XRb2_4  b2_3 b2_4 0 rsil w=0.5u l=70u
XRb2_5  b2_4 b2_5 0 rsil w=0.5u l=70u
XRb2_6  b2_5 b2_6 0 rsil w=0.5u l=70u
XRb2_7  b2_6 b2_7 0 rsil w=0.5u l=70u
XRb2_8  b2_7 b2_8 0 rsil w=0.5u l=70u
XRb2_9  b2_8 b2_9 0 rsil w=0.5u l=70u
XRb2_10 b2_9 g2   0 rsil w=0.5u l=70u

* INPUT SHUNT, MIM AND RPPD, FROM G1 WITH THE SWITCH'S END GROUNDED
Vsh sh 0 dc 0 ac 1
XCsh sh sha cap_cmim w=36.5u l=36.5u
XRsh sha 0 0 rppd w=4u l=2.4u

* DAMPED DECOUPLING, FROM VDD
Vdec dec 0 dc 0 ac 1
XRdd dec dec1 0 rsil w=10u l=7u
XCdd1 dec1 0 cap_cmim w=36u l=36u
XCdd2 dec1 0 cap_cmim w=36u l=36u
XCdd3 dec1 0 cap_cmim w=36u l=36u
XCdd4 dec1 0 cap_cmim w=36u l=36u
XCdd5 dec1 0 cap_cmim w=36u l=36u
XCdd6 dec1 0 cap_cmim w=36u l=36u
XCdd7 dec1 0 cap_cmim w=36u l=36u
XCdd8 dec1 0 cap_cmim w=36u l=36u
XCdd9 dec1 0 cap_cmim w=36u l=36u
XCdd10 dec1 0 cap_cmim w=36u l=36u
XCdd11 dec1 0 cap_cmim w=36u l=36u
XCdd12 dec1 0 cap_cmim w=36u l=36u

* WIRE LOAD OF 100 FF
Vwire wire 0 dc 0 ac 1
XCwire wire 0 cparasitic c=100f

.control
set num_threads=1
ac lin 41 1e9 5e9
set wr_singlescale
set wr_vecnames
wrdata passives.dat i(vcin) i(vcc2) i(vcout) i(vrd) i(vrb1) i(vrb2) i(vdec) i(vsh) i(vwire)
.endc
.end
