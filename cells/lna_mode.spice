.subckt lna_mode MODE EN2 VB2 CG2 VDD VSS

* MODE INVERTERS
XMN1 MODEB MODE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; drives the pull-down, the CG2 driver and EN2
XMP1 MODEB MODE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 EN2 MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; EN2 feeds one small inverter in lna_bias
XMP2 EN2 MODEB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* VB2 PULL-DOWN
XMPD VB2 MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; leaks about 1 nA in high gain at ff_hot

* CG2 DRIVER
XMN3 CG2 MODEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; settles 2 pF of bypass within 1 % in under 10 ns
XMP3 CG2 MODEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends lna_mode
