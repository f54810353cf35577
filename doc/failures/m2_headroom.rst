M2 near the edge of saturation at the slow corners
==================================================

With its cascode M4 as wide as M2 (30 um), M2 sat only 55 mV (ss_cold) and 61 mV (ss_hot) above
its saturation voltage, against 100 mV in the plan. M2 runs at 50 uA/um in strong inversion, so its
VDSAT is high, and M4 at the same width needs a large VGS, which leaves M2 little VDS under a
cascode gate at VDD.

Fix: M4 is twice as wide (60 um, 20 fingers) and its replica M4R follows (3 um). M2 now keeps 133
to 145 mV at the slow corners, and the row headroom of the dc bench holds every device of the stack
at 100 mV or more at every corner.
