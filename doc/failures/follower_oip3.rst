Follower OIP3 below its share of the linearity budget
=====================================================

The linearity split of the plan gives the follower an OIP3 of +11 dBm or better at 3.5 mA into
50 ohm. Scratch two-tone runs of lna_buffer alone (tones at 2.440 and 2.460 GHz, DFT over a whole
50 ns window, slope 3.0 against a run 5 dB lower) gave +6.1 dBm at ss_cold to +7.5 dBm at ff_hot.

Cause:

- The static nonlinearity of M5 at 3.5 mA limits a DC-coupled follower to about +9.5 dBm.
- Through Cout the 20 MHz difference tone sees no 50 ohm load, which costs about 1.8 dB.
- The sink M6 costs another 0.5 to 1.4 dB.

Widening M5 (160 um to 320 um) gained less than 1.2 dB and loads the drain tank. Scaling M5 and M6
together reaches +11 dBm near 6.5 mA, which the low-power budget of 10 mW does not allow unless
part of M6 is switched off in that mode.

Fix: none in the first cut. The row that binds is the whole LNA's IIP3 of -12 dBm or better, and
iip3_hg measures the cascade directly at every corner. The follower stays at 3.5 mA while that row
holds. Raising the follower current with a switched sink is the fallback if a corner misses.
