.subckt spiral A B l=1n
* DC resistance of a TopMetal2 spiral at 11 mOhm per square (typical value in the kit's Magic
* extraction rules, ihp-sg13g2-extract.tech). A 1.6 nH coil is about 2.5 turns of a 10 um trace
* across 170 um, some 1400 um long, so 1.5 ohm, and the same proportion of 0.95 ohm per nH is
* taken for every coil (1.28 ohm for Ls).
.param rdc={0.95e9*l}
* The loss above DC sits in RSKIN across LSKIN, which shorts it at DC. With RSKIN equal to the
* reactance of LSKIN at 2.4 GHz, half of RSKIN and half of LSKIN appear in series there, so Q is
* 10 and the inductance is l at 2.4 GHz. Both resistors take the metal's 3900 ppm/K.
.param wq={6.283185307*2.4e9}
.param rskin={2*(wq*l/10 - rdc)}
.param lskin={rskin/wq}
LCOIL A M1 {l - lskin/2}
RDC M1 M2 {rdc} tc1=3.9e-3
LSKIN M2 B {lskin}
RSKIN M2 B {rskin} tc1=3.9e-3
.ends
