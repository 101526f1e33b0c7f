# Band-search logic through OpenROAD

The band-search logic (elvnr_band_search and its submodules in rtl/) is taken from RTL to a routed block on IHP SG13G2 by the stock OpenROAD-flow-scripts (ORFS) flow of the installed release, platform ihp-sg13g2. Nothing of ORFS is copied into the project. flow/config.mk sets the design's variables, flow/constraints.sdc holds its constraints, and benches/flow.py runs the flow and then times the final design in OpenSTA.

![Routed block](flow.png)

The picture is the routed block as the flow's final report draws it (bench flow, 2026-12-25).

## Running

    python3 benches/flow.py

synthesises rtl/elvnr_*.sv with Yosys (its built-in slang front end), then runs floorplan, placement, clock tree synthesis, routing and the final report with `make finish`, and prints three figures. A run by hand works in build/flow. Under signoff the same script is the command bench `flow` of signoff/elvnr.toml and works in $SIGNOFF_DIR/flow:

    signoff sim signoff/elvnr.toml flow --corner typical

The corner only names the run, because the flow carries its own Liberty corners. `--rtl DIR` reads the sources from another folder, and `--reuse` reads the reports of the last run again without running the flow. Every run first removes the flow's logs, objects, reports and results, because make would otherwise keep stages that predate a change of config.mk.

The script exits non-zero when the flow fails, when a report or log is missing, or when a figure cannot be read. An empty router report counts as clean only when the router's log ends on zero violations.

| Figure | Source |
|---|---|
| violations | entries of the detailed router's report (5_route_drc.rpt), checked against the count of its last iteration in 5_2_route.log, plus the nets that fail the antenna check after routing |
| slack_slow_ns | worst of setup, hold and the crossing bound, OpenSTA with the slow Liberty alone |
| slack_fast_ns | the same with the fast Liberty alone |

Each OpenSTA session reads the final netlist (6_final.v), the committed SDC, and the parasitics of the flow's own OpenRCX extraction of the final database (6_final.spef), then propagates the clocks. check_setup must print nothing, so an unclocked register, an unconstrained endpoint, a port without a delay or a timing loop stops the run. The extraction has one set of rules on this platform, so both corners read the same parasitics.

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair sees the slow setup and the fast hold in one session |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION | 40% | |
| PLACE_DENSITY | 0.60 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 also binds the clock tree |
| CTS_BUF_DISTANCE | 100 um | the root of the tree is held to the same fanout |
| MAKE_TRACKS | flow/tracks.tcl | pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cell grid, where the platform's tracks miss it |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the platform's decap fill cells are left out |
| NUM_CORES | 2 | the flow runs beside ngspice in CI |
| OR_SEED | 7 | repeatable placement and routing |

## Constraints

| Item | Value |
|---|---|
| clk_ref | 25 ns (40 MHz) |
| clk_div | 8 ns (125 MHz, the fastest divided VCO clock) |
| clock groups | clk_ref and clk_div asynchronous |
| input delay | 20% of the clk_ref period (5 ns) on rst_n, start, target and tolerance |
| output delay | 20% of the clk_ref period (5 ns) on every output |
| input drive | sg13g2_buf_4 |
| output load | 10 fF |
| derate | 0.95 early, 1.05 late, on cells and nets |

Every port belongs to the reference domain. start is synchronised inside the logic and rst_n is released through a reset synchroniser in each domain, so their input delays only give the first stage a realistic arrival.

The clock groups cut every path between the two clocks, including the Gray count of the frequency counter into gray_meta. That bus must settle within one clk_div period, or a sample can mix two counts, so the timing sessions read flow/crossing.sdc after the main SDC. It removes the groups and bounds the crossing with `set_max_delay -ignore_clock_latency 8.0` from clk_div to clk_ref, with its hold check cut. The flow itself runs with the groups only. Synthesis merges the top Gray bit with the top bit of the binary count, because they are equal, so one path of the crossing starts at binary[11].

## Results

The block was taken through the flow from the first revision of the band-search logic (three files: elvnr_band_search.sv, elvnr_frequency_counter.sv and elvnr_reset_sync.sv). The figures come from the routed layout and the flow's extraction. Two runs of 2026-12-25 gave identical figures: `python3 benches/flow.py` by hand (140 s of flow and timing) and bench flow under `signoff sim signoff/elvnr.toml flow --corner typical` (162 s of flow and timing, 2 min 43 s in all), each on 2 cores of a shared machine. Detailed routing takes about two thirds of that time.

| Item | Value |
|---|---|
| die | 255.88 um by 255.88 um (65,475 um2), core 48,303 um2 |
| cells (without fill) | 1,449: 164 registers, 1,031 combinational cells, 57 inverters, 127 repair buffers, 46 clock buffers and 24 clock inverters |
| cell area | 21,007 um2, 43.5% of the core |
| routing violations | 0 (router and antenna check) |

| Check (ns) | slow | fast |
|---|---|---|
| setup | 5.2018 | 6.8419 |
| hold | 0.2520 | 0.1036 |
| crossing bound | 7.4441 | 7.7744 |
| reported slack | 0.2520 | 0.1036 |

The worst setup path at the slow corner is the Gray encoding of the counter in the clk_div domain (binary[1] to gray[10]). The worst hold path at both corners is a direct connection between the two synchroniser stages of the Gray count (gray_meta[7] to gray_sync[7]).

## Checks outside the figures

The kit's minimal KLayout deck of the flow (`make drc` in the work folder, run by hand on the same result) reports 15 items, one each for the density rules AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. They measure the fill of a whole chip area, and the block carries no metal, Activ or GatPoly fill, so they are not counted as violations. No spacing, width or enclosure rule fails. The flow's own `make lvs` does not run on this installation, so the block has no LVS.
