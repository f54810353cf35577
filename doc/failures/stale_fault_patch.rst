Fault patch left behind by the sink's new size
==============================================

The patch of fault follower_slip carried the line of M6 as a context line, with 35 fingers and
3.5 mA. When the sink went to 30 fingers and 3.0 mA (the note on the gain spread), the patch no
longer applied: `git apply --check tests/faults/follower_slip.patch` on commit e4a3a06 ended with
"patch does not apply". No CI had run between the change and that check, so no run recorded it.

The header of the patch also gave figures of the circuit of commit 9d22be4 (Rd of 190 ohm and the
follower at 3.5 mA), which no longer described the fault.

Fix: the patch was made again against the current buffer and its figures were read from one run of
sp_hg and the model on a patched copy, which its header names. Every patch in tests/faults/ is
checked with `git apply --check` before a CI run.
