Layout built over a stale cell
==============================

The first run of fault C (a via left out of the layout script) through `signoff run
signoff/lna_core.toml` was not caught: LVS of the patched copy matched with 25 nets, where the same
patch applied by hand to a fresh checkout gave 26 nets and an LVS failure.

The copy that signoff patches holds the build folder, and with it the lna_core.mag that Magic had
written there. The layout script opens its cell with `load lna_core -force`, which reads that file
when it exists, so the patched script painted over the old drawing and the via was still there.
Every rebuild of the product in a used checkout did the same, so a shape deleted from the script
would have stayed in the GDS.

Fix: `make layout` removes build/layout before Magic runs. The fault is now caught by LVS.
