Window of the sink replica's drain
==================================

The first cut of the moved sink replica put M5R (one finger of the follower, gate on VDD) between
IBF and M6R's drain, with IBF held at 1.79 times VBF by an rppd divider (RU 150 um, RL 190 um).
Scratch operating points of the whole LNA at the five corners gave ratio_m6 within 1 % of one,
but neither device on IBF stayed saturated at every corner:

- the distribution's PMOS sat 20 mV (ss_cold) and 34 mV (ss_hot) below its saturation voltage, and
  the sink's replica got 77 uA at ss_cold, against 94 uA as a diode in lna_core.
- M5R sat 63 mV (ff_cold) and 143 mV (ff_hot) below its saturation voltage.

Cause: the two devices share VDD less OUT, which is M5's VGS (0.67 V at ss_cold, 0.60 V at ff_hot),
and need 0.28 V (ss_cold) to 0.40 V (ff_hot) of it together. The room for IBF therefore lies 0.17
to 0.39 V under VDD and rises with the supply, by 0.3 V from ss_cold to ff_hot, while VBF falls
from 0.54 to 0.44 V. A divider on VBF would need a ratio of at most 1.72 at the slow corners and at
least 2.17 at the fast ones. A fixed shift of 10 uA in rsil, whose 3100 ppm/K follows the need, would
take about 45 kOhm, some 3 mm of line, and a reference unit.

Fix: the ratio is 1.56 (RU five and RL nine 20 um pieces of rppd), chosen for the PMOS, which now
stays 61 mV (ss_hot) or more above its saturation voltage. M5R runs in triode at ff_cold and ff_hot,
where M6R's drain sits 40 and 74 mV under OUT, and that costs under 2 % of the ratio, because M6 is
0.5 um long. A 21st PMOS unit feeds the divider's 5 uA. `signoff sim signoff/lna.toml dc` at the
five corners gave ratio_m6 0.991 (ss_hot) to 1.018 (ff_hot), against 0.939 to 1.067 with the replica
as a diode in lna_core. The crossings with high and low rppd (lna_crossings at ss_wcs_cold,
ss_wcs_hot, ff_bcs_cold and ff_bcs_hot) and the supply at 1.08 and 1.32 V at tt and ff_hot gave
0.991 to 1.018 as well.
