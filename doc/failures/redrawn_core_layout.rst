Layout of the gain step and power-down in lna_core
==================================================

These were met while layout/lna_core.tcl was extended with M3's slices and twin, the shunt switch,
the new decoding and the power-down clamps, each found by `make layout` or `signoff run
signoff/lna_core.toml` and mended before the drawing landed.

- LVS found the twin's drains floating. Its Metal2 VDD plate had no via onto the VDD track. Five
  Via2 now join them at y 21.8.
- LVS found the pin pull-downs' gates floating. The script took the helper `mid`, which returns a
  device's y, as the x of its centre, so the Metal1 join from the gate contacts to VDD was drawn
  beside the device. The centre now comes from the device record.
- KLayout's DRC flagged the 0.15 um wide, 10 um long pull-downs from Magic's generator. With the
  default `polycov 100` the gate contact's Metal1 sits 0.15 um from the end contacts (M1.b), and
  `polycov 90` clears it. The small end contacts also failed M1.d, mended by a 0.3 x 0.4 um Metal1
  patch. A Via1 placed by hand against the generator's own gave V1.a, so only a Metal2 pad is drawn
  there.
- A loop variable named `net` collided with the distribution's array `net(...)` and stopped the
  script. The loop variables were renamed.
