# The share run patched files that the bench no longer read

Symptom: `make shares` stopped in 11 s with no figure. Five copies failed with
"benches/far_tap.py: no kit device to switch off", and the other two ran the mismatch bench
with every run failing on a missing build/merged/bias_ref.spice and build/gds/bias_ref.gds.

Cause: the far-tap circuit moved from benches/far_tap.py into the deck benches/far_tap.sp, the
copies left out build/, and the drawn blocks are simulated from their merged extracted netlists,
while the script still wrote mm_ok = 0 into their schematics.

Fix: the script lists benches/far_tap.sp with tap_rx, copies build/gds and build/merged into
every copy (and stops when the project has no layout yet), and switches the drawn blocks'
mismatch off in build/merged. The seven copies then ran in 19 min 20 s with six samples.
