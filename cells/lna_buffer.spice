.subckt lna_buffer IN OUT VBF EN SINKON VDD VSS

* Both devices take the plain model. The RF model puts a fixed 40 ohm of gate resistance on each
* instance whatever its ng, which would hide the follower's negative input resistance at 2.4 GHz.

* FOLLOWER
XM5 VDD IN OUT VSS sg13_lv_nmos w=160u l=0.13u ng=40  ; knee of gain against input capacitance at 3.5 mA, kept when the sink went to 3.0 mA

* SINK
* 30 fingers of the M6 replica, 3.0 mA: 1 mA over budget, for IIP3 at the highest gain. Five of
* them stand on a footer of their own that opens in the gain step, where the output is 18 dB lower.
* Without it the step drew 12 to 16 uA more than low power, because the twin of M3 takes M1's
* current off Ld's DC drop and D and OUTB rise by 16 mV.
XM6 OUT SINK_GATE FOOT VSS sg13_lv_nmos w=150u l=0.5u ng=25  ; 25 fingers, on with EN
XM6S OUT SINK_GATE FOOTS VSS sg13_lv_nmos w=30u l=0.5u ng=5  ; 5 fingers, off in the gain step

* FOOTERS
* EN low opens the sink's source. M5's gate sits on D, which stays at VDD through Ld and Rd in
* power-down, so M5 would otherwise conduct whatever M6 leaks. SINKON is the steered slices' gate
* group CGA, which sits at the cascode rail exactly in high gain and low power.
XMF FOOT EN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=25  ; one 4 um finger per sink finger, as its twin under M6R: 15 mV at 3.0 mA
XMFS FOOTS SINKON VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5  ; one 4 um finger per sink finger, as XMF

* BIAS FILTER
* Without this filter the replica's and the distribution's noise would reach OUT 30 times over.
XRF VBF SINK_GATE VSS rsil w=0.5u l=742u  ; 10 kohm
XCF SINK_GATE VSS cap_cmim w=36.5u l=36.5u  ; 2 pF, pole below 13 MHz at ss_cold

* WIRE LOADS
XCW_IN IN VSS cparasitic c=20f
XCW_OUT OUT VSS cparasitic c=20f

.ends
