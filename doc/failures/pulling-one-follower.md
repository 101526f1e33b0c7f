# Pulling through one follower

The pulling row reads 102.7 to 115.9 MHz at the five corners against a goal of 20 MHz (pulling bench, `signoff sim` at each corner, revision bf9ed91, extracted core and output cell, 2026-12-26). Runs settled for 5 ns read 127.5 MHz at typical and 117.4 MHz at fast_hot, so the bench's 0.75 ns window reads it 6 to 10% low.

## Cause

Only the output follower xqp lies between bp and out, and at 24 GHz its current gain is small, so the impedance on out reaches the base. Against 50 ohm, 40+j30 ohm raises the frequency by 49 to 63 MHz and 40-j30 ohm lowers it by 50 to 57 MHz. At the bias point at typical the four loads change the capacitance on bp by -1.76 to +2.95 fF and its conductance by -0.339 to +0.294 mS, and at fast_hot by -1.62 to +2.75 fF and -0.306 to +0.280 mS (.ac of the core with the output cell and each load, hand runs through elvnr/runs.py at 24.158 and 24.325 GHz). The transient shifts are larger than those capacitances give, because the follower's class-AB bias follows the swing.

The conductance ratio moves with the load too: 1.831 to 1.947 at typical and 1.337 to 1.393 at fast_hot.

## Fix

None in this revision. The figure is published as measured, and the row is a stretch row. Reaching 20 MHz needs an output path that isolates the base from out, such as a second stage behind the follower, which is a change of the output cell and of its layout.
