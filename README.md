# elvnr

elvnr is a trimmed voltage-controlled oscillator for the 24 GHz industrial radar band (23.8 to 24.5 GHz), a hard macro on IHP SG13G2. Its negative resistance comes from a pair of npn13G2 transistors whose bases sit on the resonant node and whose emitters see a capacitance to ground, so that the base terminal shows -gm/(w^2 C1 Ce). A centre-tapped coil closes the loop, a 4-bit binary bank of MIM capacitors and a pair of accumulation varactors tune it, and a 3-bit tail DAC sets the current. One base drives a two-stage emitter-follower buffer into 50 ohm, and a peak detector reads the buffer output for the production trim.

```
            vcc ── rct (rppd, no decoupling) ── coil centre tap
                  ┌──────────── coil ──────────────────────────┐
                  │                                             │
   vtune ──► bank + varactors across bp/bn ◄── band[3:0]        │
                  │                                             │
        bp ──┬── Q1 (C at vcc)                Q2 (C at vcc) ──┬── bn
             │   │ C1 (B-E)                   C1 (B-E) │      │
             │  emp ── Ce ── gnd          gnd ── Ce ── emn    │
             │   │                                      │     │
             │   └──────── tail DAC (3 bit) ◄── tail[2:0], en │
             │                                                │
          buffer (2 EF stages, AC-coupled) ── out (50 ohm)  dummy EF
                        │
                  peak detector ── det, det_ref
```

Every block is first-cut transistors from the schematic. Nothing is drawn yet.

## Results

All figures below come from the schematic, at the typical corner (tt, 1.5 V, 27 C, vdig 1.2 V), each from one run of `signoff sim signoff/elvnr.toml BENCH --corner typical` with the circuits of this revision. Rows that need codes run the production trim at 27 C, 1.5 V and vdig 1.2 V first and hold its codes (band 8, tail 7 at typical). The figures at the other corners are printed by `signoff run signoff/elvnr.toml` in CI. Rows not met are listed in signoff/pending with their reasons.

| Row | Limit | Figure at typical | Bench | Status |
|---|---|---|---|---|
| function_typical | 22.5 to 26 GHz | 24.292 GHz | function | met |
| function_corners | at least 100 mV | 163.9 mV | function | met |
| tuning_low | at most 23.8 GHz | 23.660 GHz | tuning | met |
| tuning_high | at least 24.5 GHz | 24.637 GHz | tuning | met |
| band_overlap | at least 25% | 568% | tuning | met |
| conductance_ratio | at least 2 | 2.204 | conductance | met |
| common_mode_stability | no unstable common-mode resonance | 0 | conductance | met |
| startup_time | at most 10 ns | see below | startup | |
| vce_peak | under 1.5 V at 1.57 V | see below | stress | |
| mos_peak | under 1.3 V at 1.57 V | see below | stress | |
| output_corners | 250 to 400 mV | 193.3 mV | output | missed |
| output_mismatch | 250 to 400 mV, 30 samples | 177.3 to 203.4 mV | output | missed |
| supply_current | at most 26 mA | 17.31 mA | supply | met |
| model_agreement | at most 3% | 0.378% | model | met |
| phase_noise (stretch) | at most -90 dBc/Hz | -101.3 dBc/Hz (Leeson estimate) | noise | met |
| kvco_low, kvco_high (stretch) | 0.5 to 1.5 of band mean | see below | kvco | |

Frequency runs start near full swing and measure over 1 ns after 1.5 ns of settling. They read about 0.2% higher than runs of 16 ns.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 1.43 to 1.57 V | core, buffer, detector, bias |
| vdig | supply | 1.14 to 1.26 V | control level for en, band and tail |
| gnd | ground | 0 V | one ground, tied to the substrate |
| en | input | vdig CMOS | high enables the core, the buffer and the detector |
| band[3:0] | input | vdig CMOS | bank code, band[3] is the MSB; a higher code lowers the frequency |
| tail[2:0] | input | vdig CMOS | tail current code, binary weighted |
| vtune | input | 0.2 to 1.3 V | varactor control, a higher voltage raises the frequency |
| out | output | RF | single-ended, AC-coupled on chip, drives 50 ohm to ground |
| det, det_ref | output | DC | detector output and its replica; the tester reads det minus det_ref |

The bias reference runs while en is low and draws about 150 uA (doc/failures/bias-precharge-overshoot.md).

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: elvnr_stage, elvnr_bank, elvnr_tail, elvnr_core, elvnr_coil, elvnr_buffer, elvnr_detector and the macro elvnr |
| benches/ | ngspice decks (function, supply, block benches) and the command benches of the sign-off |
| elvnr/ | measurements, the production trim, the detector table and the core model |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tools/ | corner files for hand runs, the detector table generator, the band sweep and its plot |
| doc/ | block notes, the design review and one note for each design failure |

## Running

A fresh machine needs ngspice, make, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and the `signoff` command. `signoff` is the project's sign-off and a tool this project needs: only a last line of SIGNOFF PASS is signed off. Set up the Python environment once:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH

Then

    make function

simulates the whole macro at typical (band 8, tail 4, vtune 0.75 V, from the en edge) and prints its frequency, output swing and common-mode content, and

    make test

runs the unit tests and the same macro run. CI (.ci/run) sets up the environment, runs `make test` and then `signoff run signoff/elvnr.toml` at every corner, and prints signoff/pending.

`make sweep` runs every band at 12 vtune points at every corner (about 16 minutes on 8 cores) into doc/results/sweep.txt, and `make plots` draws the typical curves of that file into doc/tuning.png.
