Mode bench through every change of MODE, STEP and EN
====================================================

These were met while the mode bench was extended to all twelve changes between the four states and
the power-down and wake-up benches were written, on the schematic of commit 2fb7d4a.

- Settling read as the whole interval. The first cut ended each state's record at the next pin's
  mid-level, but the LNA answers EN before that point, and the driving inverter's input edge
  kicks the EN pin by -4 mV and the supply current by -8 uA before the pin moves. Each state's
  record now ends 5 ns before the next edge.
- The operating point failed at ss_cold with IREF at zero from the start: high gain with no
  reference gave "timestep too small" at A1 and 23 mA of supply current. The power-down bench now
  runs the reference at 20 uA while the LNA is on and steps it to the row's value as EN falls.
- The power-down current has a slow tail. After the footer opens, OUTB keeps charging through M5
  and the current falls as C n Vt / t, about 0.2 uA after 1 us and 10 nA after 20 us at tt. The
  bench reads it from 18 to 20 us after EN falls and refuses a reading that is still rising by
  more than 5 %.
