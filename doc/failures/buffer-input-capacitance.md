# Base loading above 25 fF

Each base of the buffer loads the tank with 31.7 fF at typical, 35.4 fF at slow_cold and 25.4 fF at fast_cold (benches/buffer_tran.sp, .ac at 24.15 GHz, schematic, 2026-12-25), against a budget of about 25 fF. The first buffer loaded each base with about 32 fF, so the band plan of the bank is unchanged. The trim picks band 7 at typical, band 2 for ss and band 14 for ff.

Most of the capacitance is the input of the Nx=12 follower through its 25 ohm stopper, which the negative input conductance of the buffer makes look larger than the follower alone. A stopper of 35 ohm with npn sinks gave 23 fF, and the NMOS sinks without a stopper gave 25 fF, both with a more negative input conductance. Open, and to be balanced against the bank floor, which shares the same 190 fF.
