# Logic bench whose clk_div domain never left X

The first run of the logic bench (2026-12-25, RTL in Icarus, stand-in band table) failed 404 checks. Every count and fail read X and the search ended at band 1 in every case. The testbench declared rst_n with an initial value of 0, which Icarus sets without a falling edge, and it held clk_div low until the first case. The flops of the clk_div domain are reset only by a falling edge of rst_n or by a clk_div edge while rst_n is low, so the Gray counter and its reset synchroniser stayed X and carried X into every window.

Both testbenches now leave rst_n undriven at time 0 and drive it low after 1 ns, which is a falling edge from X, so the asynchronous resets act before any clock runs. The RTL was not changed. In silicon the reset acts on its level, so the failure belonged to the testbench alone. The next run gave no failure.
