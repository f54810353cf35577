M3R in triode at the fast corners
=================================

M3R, the cascode of M1's replica, has its drain on T1, 22 kOhm of rsil times 10 uA above VB1. At
ff_cold and ff_hot it sits 128 and 173 mV below its saturation voltage, so X1 falls to 0.62 and
0.64 V and ratio_m1 reads 1.047 and 1.061 (scratch operating points of the whole LNA, and the dc
bench at the five corners). It is 29 mV above at tt and 179 mV or more at the slow corners.

This is the window of the sink replica's drain again (doc/failures/sink_replica_window.rst). T1
must stay 0.17 V under VDD for the distribution's PMOS and, for M3R, 0.26 V above X1, which M3's
VGS puts 0.6 to 0.7 V under VDD. The room rises with the supply, and the shift rises only with
rsil's temperature and corner. Saturating M3R at ff_hot needs a shift of about 0.53 V, twice today's
0.28 V, and the largest shift that the PMOS allows at ss_hot is 0.34 V, where the level shift was
already cut from 26 to 22 kOhm for the slow crossing (doc/failures/shift_headroom.rst).

We left lna_pair and the shift as they are. No row holds ratio_m1, and M1's own current is held by
m1_mode_shift and the gain rows. A shift that follows VDD would need its own reference.
