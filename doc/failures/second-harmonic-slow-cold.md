# Second harmonic at slow_cold

The second_harmonic row reads -14.99 dBc at slow_cold against a goal of -20 dBc, and -25.18, -20.69, -24.41 and -38.57 dBc at typical, slow_hot, fast_cold and fast_hot (output bench, `signoff sim --samples 0` at each corner, revision bf9ed91, extracted core and output cell, 2026-12-26). The output run at 1 ps and at 0.5 ps read -25.22 and -25.23 dBc at typical against -25.18 dBc at the bench's 2 ps, so the step is not the cause.

## Cause

The ss part trims to tail code 7 and swings the bases hardest. Over the last nanosecond of the output run the falling edge of out, which the class-AB sink xmp drives, takes 12.5 ps from 80 to 20% of the swing, and the rising edge, which the follower drives, takes 7.3 ps. At fast_hot the two edges take 8.6 and 8.7 ps and the harmonic is -38.57 dBc. Each base carries -27 to -30 dBc at every corner, so the buffer adds most of it. Into 50 ohm the load returns about 6 mA into outi at the negative peak, which the sink has to take (doc/failures/buffer-lean.md).

## Fix

None in this revision. A sink that takes the negative peak as fast as the follower drives the positive one at slow_cold would bring the edges together, at the cost of supply current and of the input admittance of bp, which the lean buffer was sized to hold.
