# Band-search logic

The band-search logic sits outside the macro and sets band[3:0] at power-up or on request. It counts the VCO, divided by 256 in a prescaler outside the macro, over a window of 1024 cycles of the 40 MHz reference, so that 24.2 GHz reads 2420 counts and one count is about 10 MHz at the VCO. The search sets band[3:0] by successive approximation from the MSB and then keeps the code whose count lies nearest the target, with the lower code on a tie. This is the rule of the production trim in elvnr/trim.py (`nearest_code`), applied to counts in place of frequencies. While it runs, vtune_hold asks the circuit outside the macro to hold vtune at 0.75 V.

The RTL is synthesisable SystemVerilog with one module a file:

| File | Module | Contents |
|---|---|---|
| rtl/elvnr_band_search.sv | elvnr_band_search | top level, start detection and search state machine |
| rtl/elvnr_frequency_counter.sv | elvnr_frequency_counter | Gray counter of clk_div and its crossing into clk_ref |
| rtl/elvnr_reset_sync.sv | elvnr_reset_sync | reset, asserted asynchronously and released on the second clock edge |

## Interface

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | input | 1 | reference clock, 40 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| clk_div | input | 1 | VCO divided by 256 (about 94.5 MHz at 24.2 GHz), asynchronous to clk_ref, up to 125 MHz |
| start | input | 1 | a rising edge, sampled on clk_ref, starts a search and restarts one that runs |
| target | input | 12 | target count of one window, taken at the start edge |
| tolerance | input | 8 | largest distance of the picked count from target for a search that passes, taken at the start edge |
| band | output | 4 | band code to the macro, held at its last code until the next start |
| vtune_hold | output | 1 | high while a search runs |
| busy | output | 1 | search running |
| done | output | 1 | search finished, held until the next start |
| fail | output | 1 | valid with done, high when the picked count is more than tolerance from target or is zero |
| count | output | 12 | count of the last window |

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 1024 | window length in clk_ref cycles |
| SETTLE | 16 | clk_ref cycles from a band change to the opening of its window |

After reset, band is 8 and busy, done, fail and count are low. start passes two synchronising flops, so it may come from another clock. A zero count means that clk_div is absent, and such a search fails whatever the tolerance.

## Search

Each measurement sets band, waits SETTLE cycles and counts one window. The approximation tries bits 3 to 0 and keeps a bit when the count is at or above target, because the frequency falls as the code rises. It ends with the largest code r whose count reaches target, and the counts of r and r + 1 are then known, since r + 1 is always the last code the approximation refused. When every trial was refused (r = 0) band 0 is measured once more, because the approximation never sets it. The code nearer target of r and r + 1 is picked, r on a tie and 15 when every trial was kept, and one window at the picked code gives count and fail.

| Register | Width | Contents |
|---|---|---|
| state | 2 | idle, settling, counting or choosing |
| phase | 2 | approximation, band 0, or the final window at the picked code |
| trial_bit | 4 | bit under trial |
| result | 4 | code r kept so far |
| lower_count, upper_count | 12 each | counts of r and r + 1 |
| goal, margin | 12, 8 | target and tolerance taken at the start edge |
| opening | 12 | counter position when the window opened |

A search takes five measurements, or six when no trial was kept (target above the count of band 1). The start edge is taken on the third reference edge after start rises, each measurement takes SETTLE + WINDOW + 1 cycles, and done rises on the edge that ends the last window, so

| Measurements | Reference cycles | Time at 40 MHz |
|---|---|---|
| 5 | 5207 | 130.2 us |
| 6 | 6248 | 156.2 us |

A rising edge on start during a search restarts it from the first trial with the new target and tolerance, and done stays low.

## Clock-domain crossing

clk_div drives a free-running 12-bit Gray counter with its own reset synchroniser. clk_ref samples the Gray bus through two flops and decodes it to binary. Only one bit changes on each clk_div edge, so a sample taken during an edge reads the count just before or just after it. A window is the difference of two such samples WINDOW cycles apart, modulo 4096, which holds for up to 4095 edges a window (125 MHz gives 3200). The window therefore reads the edges of clk_div within exactly WINDOW reference cycles, with the usual uncertainty of one count from the phase. The first sample sees clk_div three reference cycles before the window opens, so the VCO and the prescaler settle for SETTLE - 3 = 13 cycles (325 ns) after each band change.

The Gray bus from the clk_div flops to the first sampling flops must reach them with a skew below one clk_div period (8 ns at 125 MHz). It is constrained with set_max_delay rather than declared a false path. The reset of the clk_div domain is released on clk_div, so it stays asserted while clk_div is absent and the counter then reads zero.

## Testbench

benches/logic.py is the command bench `logic` of signoff/elvnr.toml. It reads the table of each band at vtune 0.75 V, 27 C and 1.5 V for the processes tt, ss and ff from benches/logic_bands.txt (lines of `process band frequency_hz`, or the file named by ELVNR_LOGIC_BANDS), builds the cases, compiles benches/logic_tb.sv with the RTL in Icarus Verilog (`iverilog -g2012`) and runs it in $SIGNOFF_DIR (build/logic by hand). It prints `failures` (checks that failed over all cases) and `unknown_outputs` (output bits that were X or Z in the reset test). It exits non-zero without printing a figure when iverilog or the table is missing, the table is garbled, or either run stops before its last check.

The testbench runs clk_div at the frequency of the band on band[3:0], rounded to a whole count a window (at most half a count, about 5 MHz at the VCO). The clock is re-anchored on the reference edge of every band change, 1/(2 count) of a reference period late, so that no divided edge falls within 4 ps of a reference edge and every window holds exactly its count at any phase. The expected code is `nearest_code` on these counts, and the expected fail follows from its distance to target.

Every process table gives these cases:

| Case | Target | Tolerance | Expected |
|---|---|---|---|
| every band (16) | the band's count | 0 | that band, pass |
| tie, where two neighbouring counts sum to an even number | half-way | the distance | the lower code, pass |
| near tie, where they sum to an odd number | one count below half-way | the distance | the upper code, pass |
| near tie, where they sum to an odd number | one count above half-way | the distance less one | the lower code, fail |
| above band 0 | 30 above its count | 30 | band 0, pass |
| above band 0 | 31 above its count | 30 | band 0, fail |
| below band 15 | 30 below its count | 30 | band 15, pass |
| below band 15 | 31 below its count | 30 | band 15, fail |
| full scale | 4095 | 255 | band 0, fail |
| zero | 0 | 255 | band 15, fail |
| restart | the count of band 12, after a start towards band 3 was cut off 1.5 windows in | 0 | band 12, pass |
| no divided clock | the count of band 8 | 255 | band 0 with count 0, fail |

Each case makes eight checks: busy rises within 8 cycles of start, done rises within 8 windows, band, fail and count equal their expected values, vtune_hold follows busy at every edge, busy and done are never equal, and band, fail, count and done hold for 64 cycles after done while target and tolerance change. The reset test (benches/logic_reset_tb.sv) is its own run. It holds rst_n low with both clocks running and every input driven, and reads all 20 output bits for X or Z once while reset is asserted and once ten cycles after its release.

## Results

The run of 2026-12-25 read the model's band table (benches/logic_bands.txt, generated by tools/model_records.py from the model fitted with the extracted core at tt, ss and ff). These figures come from the RTL in Icarus Verilog 13, `signoff sim signoff/elvnr.toml logic --corner typical`.

| Figure | Result | Limit |
|---|---|---|
| cases | 141 (1128 checks) | |
| failures | 0 | 0 |
| unknown_outputs | 0 of 40 bits | 0 |
| search length | 5207 to 6248 reference cycles | |

The planted fault logic_tie_upper (tests/faults/logic_tie_upper.patch) makes the search keep the upper code on a tie. Applied by hand to a copy of the tree and run on the model's table, it gave 45 failures, in the exact ties and in the three cases without a divided clock, where every count is zero and ties with every other. On a stand-in table of the same format (16 bands on the 1/f^2 line between 24.95 and 23.55 GHz for ss, 25.65 and 24.15 GHz for tt and 26.55 and 24.95 GHz for ff) it gave 53, band and count in each of its 25 exact ties and band in the three cases without a divided clock.
