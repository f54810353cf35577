.subckt lna_buffer IN OUT VBF EN VDD VSS

* Both devices take the plain model. The RF model puts a fixed 40 ohm of gate resistance on each
* instance whatever its ng, which would hide the follower's negative input resistance at 2.4 GHz.

* FOLLOWER
XM5 VDD IN OUT VSS sg13_lv_nmos w=160u l=0.13u ng=40  ; knee of gain against input capacitance at 3.5 mA, kept when the sink went to 3.0 mA

* SINK
XM6 OUT SINK_GATE FOOT VSS sg13_lv_nmos w=180u l=0.5u ng=30  ; 30 fingers of the M6 replica, 3.0 mA: 1 mA over budget, for IIP3 at the highest gain

* FOOTER
* EN low opens the sink's source. M5's gate sits on D, which stays at VDD through Ld and Rd in
* power-down, so M5 would otherwise conduct whatever M6 leaks.
XMF FOOT EN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=30  ; 30 fingers of its twin under M6R, 15 mV at 3.0 mA

* BIAS FILTER
* Without this filter the replica's and the distribution's noise would reach OUT 30 times over.
XRF VBF SINK_GATE VSS rsil w=0.5u l=742u  ; 10 kohm
XCF SINK_GATE VSS cap_cmim w=36.5u l=36.5u  ; 2 pF, pole below 13 MHz at ss_cold

* WIRE LOADS
XCW_IN IN VSS cparasitic c=20f
XCW_OUT OUT VSS cparasitic c=20f

.ends
