.subckt lna_buffer IN OUT IBF VBF EN SINKON VDD VSS

* Every MOS takes the plain model. The RF model puts a fixed 40 ohm of gate resistance on each
* instance whatever its ng, which would hide the follower's negative input resistance at 2.4 GHz.

* FOLLOWER
XM5 VDD IN OUT VSS sg13_lv_nmos w=159.9u l=0.13u ng=30  ; knee of gain against input capacitance at 3.5 mA, kept when the sink went to 3.0 mA, in 30 fingers so that one is 1/30

* SINK
* 34 fingers of the M6 replica, 3.2 mA at tt: 1.2 mA over budget, for IIP3 at the highest gain. Five of
* them stand on a footer of their own that opens in the gain step, where the output is 18 dB lower.
* Without it the step drew 12 to 16 uA more than low power, because the twin of M3 takes M1's
* current off Ld's DC drop and D and OUTB rise by 16 mV.
XM6 OUT SINK_GATE FOOT VSS sg13_lv_nmos w=174u l=0.5u ng=29  ; 29 fingers, on with EN
XM6S OUT SINK_GATE FOOTS VSS sg13_lv_nmos w=30u l=0.5u ng=5  ; 5 fingers, off in the gain step

* FOOTERS
* EN low opens the sink's source. M5's gate sits on D, which stays at VDD through Ld and Rd in
* power-down, so M5 would otherwise conduct whatever M6 leaks. SINKON is the steered slices' gate
* group CGA, which sits at the cascode rail exactly in high gain and low power.
XMF FOOT EN VSS VSS sg13_lv_nmos w=116u l=0.13u ng=29  ; one 4 um finger per sink finger, as its twin under M6R: 15 mV at 0.1 mA a finger
XMFS FOOTS SINKON VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5  ; one 4 um finger per sink finger, as XMF

* REPLICAS
* M6R is a finger of M6's row and takes the distribution's current through a finger of M5's row.
* M5R has its gate on VDD, 30 to 55 mV above D, so where it is saturated its source puts M6R's
* drain within 20 mV of OUT. M5R's drain IBF stands above VBF by the divider's shift, and the loop through
* M6R's gate sets IBF so that M6R sinks what the divider leaves of the distribution's current.
XM5R IBF VDD R6 VSS sg13_lv_nmos w=5.33u l=0.13u ng=1  ; one finger of M5, 1/30
XM6R R6 VBF F6R VSS sg13_lv_nmos w=6u l=0.5u ng=1  ; one finger of M6, 1/34
XMF6R F6R EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; one finger of the footer, 1/34, so the mirror copies its drop

* TIE-OFF FINGERS
* One finger with its gate on VSS parts each replica from its array in the shared diffusion, between
* nodes that sit within tens of millivolts of each other. Every row also ends in a dummy finger with
* gate, source and drain on one net, which LVS drops.
XMI5 OUT VSS R6 VSS sg13_lv_nmos w=5.33u l=0.13u ng=1  ; M5 row, OUT against R6
XMI6 FOOTS VSS F6R VSS sg13_lv_nmos w=6u l=0.5u ng=1  ; M6 row, FOOTS against F6R
XMIF FOOTS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; footer row, FOOTS against VSS

* LEVEL SHIFT
* IBF sits at VBF times (RU + RL) / RL, 1.56, in 20 um pieces of one rppd line so that the ratio
* holds over process and temperature. IBF must stay 0.13 to 0.17 V below VDD for the
* distribution's PMOS, and that bound sets the ratio at ss_hot. At ff_cold and ff_hot IBF stays
* below M5R's saturation (its drain would have to follow VDD, not VBF), which puts M6R's drain
* 40 to 74 mV under OUT and costs under 2 % of the sink ratio.
XRU1 IBF U1 VSS rppd w=0.5u l=20u  ; 10.4 kOhm a piece, 52 kOhm in all
XRU2 U1 U2 VSS rppd w=0.5u l=20u
XRU3 U2 U3 VSS rppd w=0.5u l=20u
XRU4 U3 U4 VSS rppd w=0.5u l=20u
XRU5 U4 VBF VSS rppd w=0.5u l=20u
XRL1 VBF L1 VSS rppd w=0.5u l=20u  ; 94 kOhm in all, 5.2 uA of the distribution's 105 uA at tt
XRL2 L1 L2 VSS rppd w=0.5u l=20u
XRL3 L2 L3 VSS rppd w=0.5u l=20u
XRL4 L3 L4 VSS rppd w=0.5u l=20u
XRL5 L4 L5 VSS rppd w=0.5u l=20u
XRL6 L5 L6 VSS rppd w=0.5u l=20u
XRL7 L6 L7 VSS rppd w=0.5u l=20u
XRL8 L7 L8 VSS rppd w=0.5u l=20u
XRL9 L8 VSS VSS rppd w=0.5u l=20u

* BIAS FILTER
* Without this filter the replicas' and the distribution's noise would reach OUT 34 times over.
* Cf shunts Rf's own noise to 33 ohm at 2.4 GHz against its 10 kOhm, so the denser rppd costs
* nothing in NF, and its 170 ppm/K holds the pole where rsil's spread moved it by a factor of 1.8.
XRF VBF SINK_GATE VSS rppd w=0.5u l=20u  ; 10.4 kOhm, noise_hg read the same NF to 0.001 dB as with 742 um of rsil
XCF1 SINK_GATE VSS cap_cmim w=18.25u l=18.25u  ; 2 pF in four units, pole near 8 MHz
XCF2 SINK_GATE VSS cap_cmim w=18.25u l=18.25u
XCF3 SINK_GATE VSS cap_cmim w=18.25u l=18.25u
XCF4 SINK_GATE VSS cap_cmim w=18.25u l=18.25u

.ends
