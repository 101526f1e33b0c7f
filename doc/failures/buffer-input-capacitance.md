# Base loading above 25 fF

Each base of the buffer loads the tank with about 32 fF at typical (35 fF at slow_cold), against a budget of about 25 fF. The real part is small and negative (about -0.29 mS), so the conductance budget holds.

The extra capacitance comes from the cross-coupling cap into the opposite sink base (54 fF in series with the sink input), which was added to fix the falling-edge slew of the first follower. Smaller cross caps lower the loading but give back part of the gain. Open, and to be balanced against the bank floor, which shares the same 190 fF.
