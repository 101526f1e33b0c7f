# Fault patch left behind by a change of its file

The sign-off of revision 1df4ba5 ended SIGNOFF FAIL in CI because the patch of the planted fault coil_coupling_sign no longer applied: it had been written against the 81.9 pH coil, and the coil had since become 72.9 pH with other lines and comments ("1 out of 1 hunk FAILED"). A fault that cannot be applied is an error of the fault check, so the run failed after 104 minutes.

The patch was made again from the present coil (tests/faults/coil_coupling_sign.patch), and tests/test_faults.py now checks in the unit tests that every patch in tests/faults applies to the tree with `git apply --check` and says in its first line that it is a deliberate test bug. A stale patch now fails `make test` within seconds instead of the sign-off at its end.
