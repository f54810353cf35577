M1's current following the mode
===============================

The spiral model first applied its 2.4 GHz loss (2.4 ohm for Ls at 27 C) at DC, and each replica
had a source rsil that copied the resulting 8 mV at its own current. When M2 turns off in
low-power mode, the pair's current in Ls falls from 3.5 to 2.0 mA, S falls with it, and the
replicas' drops stay where they were. M1 then rose 4.6 % (1.962 to 2.053 mA at tt).

The spiral now has a DC resistance of its own (1.52 ohm for Ls, TopMetal2 at 11 mOhm per square),
and Ls returns through GNDRF's wire (0.1 ohm). We first sized the two resistors to the new drop,
57 ohm under M1R and 76 ohm under M2R. The dc bench, schematic of lna_core at tt, then read M1 at
1.974 mA in high gain and 2.036 mA in low power, a shift of 3.16 %, which misses the 2 % row. A
fixed drop under each replica can't follow S.

Fix: M1R and M2R share their source node Q, as M1 and M2 share S, through 32 ohm (two rsil of
65 ohm in parallel, one at each end of the pair), which is 20 times Ls and its wire. Q then falls
with S when M2R turns off. The shift is -0.17 to 0.69 % over the five corners.
