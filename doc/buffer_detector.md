# Buffer and detector

## Buffer

The buffer (circuits/elvnr_buffer.sp) drives out from one emitter follower whose base is ac-coupled from bp through a 1 pF cap_cmim and a 15 ohm rppd stopper. The follower is an npn13G2 (Nx=10) with its collector at vcc, and its emitter (outi) drives out through a 1.5 pF cap_cmim. A lighter dummy follower (Nx=8) sits on bn behind the same coupling cap and stopper and drives 143 ohm of rppd through 0.52 pF. It carries about a third of the current of the output follower and gives bn about the input admittance of bp. A 65 kohm rhigh from its base to ground sets it about 60 mV under vrep, so that outn does not rise above outi at the top of the swing.

The follower bases take their DC level from vrep through 2.75 kohm of rhigh each. vrep is fed from vcc through 294 ohm of rppd and held down by a shunt clamp, an npn13G2 (Nx=1) whose base sits on a divider from vrep. The divider makes about 1.33 VBE, and a PTAT current of about 17 uA at typical from an npn13G2 on vbias adds about 0.3 V across its upper rhigh. The two terms nearly cancel in temperature, and at 1.57 V the clamp holds vrep between 1.46 and 1.49 V from -40 to 105 C. Below that level vrep stays 20 to 35 mV under vcc, as it does at 1.43 V, and the base current drops a further 20 to 60 mV in the bias resistor. A diode-connected npn13G2 in the clamp collector keeps the clamp's own VCE near 0.7 V. The clamp runs while en is low, because vbias is up before en, and the bases are at their level when the oscillation starts.

| Corner | vcc (V) | vrep (V) | outi (V) |
|---|---|---|---|
| slow_cold | 1.43 | 1.409 | 0.491 |
| slow_cold | 1.57 | 1.477 | 0.557 |
| typical | 1.5 | 1.446 | 0.576 |
| typical | 1.57 | 1.475 | 0.602 |
| fast_cold | 1.57 | 1.459 | 0.564 |
| fast_hot | 1.43 | 1.395 | 0.591 |
| fast_hot | 1.57 | 1.480 | 0.673 |

These levels come from the operating point of benches/buffer_current.sp with the bases still at vcc (schematic, 2026-12-26). The clamp of 2026-12-25, with its divider of 11u over 88u, held vrep at 1.550 V at fast_hot and 1.57 V in the same bench, and outi at 0.737 V. With the bases on bp, outi sat at 0.535 V at slow_cold, 0.653 V at typical and 0.679 V at fast_cold and 1.57 V.

Each follower has an sg13_lv_nmos sink whose gate is biased through 2 kohm and ac-coupled to the emitter of the other follower. The output sink (w=40u, ng=8) is coupled through 600 fF and the dummy sink (w=14u, ng=3) through 100 fF. The sink current therefore rises while its own emitter falls, which is when the 50 ohm load returns current into outi, and the follower current stays close to constant over the cycle. The lower end of outi is set by the sink current, near 0.27 V at slow_cold, and the 600 fF gate coupling lets the sink pull about 10 mV further than 290 fF did.

The cross-coupled sinks make the input conductance of the buffer negative. Seen through the coupling cap and with the loss of the bias resistor, it is about -0.7 mS a side at 24.15 GHz at typical, and it adds to the negative conductance of the stage. The 15 ohm stoppers set it there. Without stoppers the sinks gave -1.6 mS a side, and a larger value would raise the swing at fast_cold and tail code 7.

The sink gates are biased from an npn13G2 source (Nx=1, base on vbias, en-gated emitter), an sg13_lv_pmos mirror of ratio 2 and a diode nmos (w=2.2u), with a width ratio of 18.2 to the output sink. The diode was 2.55 um, a ratio of 15.7, until the drawn cell's wiring capacitance on the sink gate lines took part of the sinks' pull (doc/failures/output-cell-wiring-loss.md); the current figures in this section are of the 2.55 um diode. The mirror current of about 0.36 mA charges the gate networks after the en edge. At rest at typical the output sink carries 5.7 mA and the dummy sink 2.0 mA, and the buffer draws 8.34 mA with the bases still and 8.67 mA with 0.34 V per base. The sink current follows vbias and so the PTAT tail reference. With en low the trickle of the npn source is mirrored into the sinks. An rhigh on each emitter adds a trickle of a few uA.

| Port | Function |
|---|---|
| bp, bn | tank bases, bn carries the dummy |
| out | RF output, ac-coupled, 50 ohm to ground |
| outi | output follower emitter, sensed by the detector |
| vbias | base line of the tail reference |
| en | enable, vdig level |
| vcc, gnd | supply and ground |

## Detector

The detector (circuits/elvnr_detector.sp) is an emitter-follower peak detector. An npn13G2 (Nx=1) takes outi through 100 fF, its base is set by 6 kohm of rhigh from a bias node, and its emitter (det) holds on 1 pF with a 155 uA npn13G2 bleed sink. The replica is identical, with its coupling cap to ground, and gives det_ref from the same bias node. The bias node is one VBE above about 0.45 V and is made by an rppd, a diode-connected npn13G2 and a second rppd in a leg that returns through an en switch. An rhigh across that switch carries a few uA while en is low, which holds the switch drain near 0.8 V and keeps the diode alive.

The base resistor was 24 kohm. With the larger swing of the new buffer its base node took about 4 ns to recover from the start of a run, and the reading at 16 ns still moved 1% a ns, so the trim refused it. With 6 kohm the reading moves about 0.3% a ns at 16 ns. The reading sits below the out peak by the drop of the follower and the rectification loss, and is converted through the detector table below.

| Port | Function |
|---|---|
| outi | sensed node, from the buffer |
| det, det_ref | hold node and its replica, read by the tester as det minus det_ref |
| vbias, en, vcc, gnd | as for the buffer |

## Trim tables

The production trim (elvnr/trim.py) converts det minus det_ref at tail code 4 to the out peak through the detector table, predicts the out peak of every tail code from the output table, and picks the code closest to 315 mV on a log scale.

The detector table (elvnr/detector_table.py) is generated by tools/detector_table.py from the macro itself, with the extracted core and the extracted output cell, at test conditions (27 C, 1.5 V, vdig 1.2 V): the typical part at its trimmed band 6 and vtune 0.75 V, at every tail code, each a detector run of the trim (start near full swing, 16 ns), which gives the out peak and det minus det_ref in the same run. Until 2026-12-26 it came from a bench of the buffer and detector alone with the bases driven in antiphase through 50 ohm. With the lean buffer that bench read 1.9% high against the macro at typical (300.5 mV for the 294.8 mV that the part gave at code 4), which made the trim pick code 4 where code 5 lay nearer 315 mV. The table of the run of 2026-12-26 with both cells extracted and the coil of 64.3 pH a side:

| Tail code | out peak (mV) | det - det_ref (mV) |
|---|---|---|
| 0 | 157.9 | 82.1 |
| 1 | 194.2 | 109.5 |
| 2 | 227.5 | 134.2 |
| 3 | 258.9 | 156.4 |
| 4 | 287.0 | 176.0 |
| 5 | 309.1 | 193.1 |
| 6 | 330.7 | 208.7 |
| 7 | 348.6 | 223.3 |

The output table (elvnr/output_table.py) is generated by tools/output_table.py from the whole macro, with the extracted core and the extracted output cell, at 27 C, 1.5 V and vdig 1.2 V. It holds one curve for each of the tt, ss and ff libraries (those of the corners typical, slow_cold and fast_cold), each at the band that the trim's own band search picks for that process, at vtune 0.75 V. Every point is the settled out peak of a run that starts near full swing. The table of the run of 2026-12-26 with both cells extracted:

| Process | Band | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0 | 161.7 | 195.8 | 226.0 | 251.9 | 274.2 | 292.4 | 308.1 | 323.3 |
| tt | 6 | 157.5 | 193.7 | 226.8 | 258.2 | 286.5 | 310.6 | 330.6 | 348.8 |
| ff | 14 | 153.2 | 190.7 | 225.1 | 257.5 | 288.6 | 317.2 | 342.8 | 365.9 |

A part whose code-4 peak lies between two curves gets, at every code, the log-linear blend of those two curves with the weight that reproduces its code-4 peak. A part beyond the outermost curve is taken to run that curve at a scaled tail current. The scale is found on the curve itself from the code-4 peak, and a code whose scaled current falls outside codes 0 to 7 of the curve is not predicted. The trim raises an error for a reading outside the detector table, for a code-4 peak outside the outermost curve, and when the code it would pick has an unpredicted neighbour on the side of the target. Both tables must be regenerated after any change of the buffer, the detector or the core.

## Results

All figures come from the schematic, 2026-12-25.

Buffer alone, benches/buffer_tran.sp: both bases driven in antiphase at 24.15 GHz around vcc - 5 mV with 0.4 V from 50 ohm a side, vbias from the tail reference, out into 50 ohm, det and det_ref each into 1 Mohm and 10 pF. Peaks, the range of outi and currents are taken over the last 2 ns of a 14 ns transient, and the base loading from an .ac at 24.15 GHz at the operating point. Each run takes about 30 s.

| Corner | bp peak (mV) | out peak (mV) | outi (V) | Buffer current (mA) | Detector current (mA) | det - det_ref (mV) | Loading of bp | Loading of bn |
|---|---|---|---|---|---|---|---|---|
| typical | 401 | 346.5 | 0.263 to 0.963 | 12.87 | 0.37 | 220.3 | -0.99 mS, 31.6 fF | -0.96 mS, 31.4 fF |
| slow_cold | 393 | 290.7 | 0.254 to 0.843 | 9.00 | 0.26 | 184.3 | -1.05 mS, 36.0 fF | -1.05 mS, 35.3 fF |
| slow_hot | 391 | 309.7 | 0.265 to 0.892 | 11.82 | 0.40 | 182.5 | -1.13 mS, 39.5 fF | -1.14 mS, 38.7 fF |
| fast_cold | 402 | 347.3 | 0.217 to 0.919 | 12.95 | 0.34 | 234.1 | -0.64 mS, 26.5 fF | -0.60 mS, 26.8 fF |

These figures come from the schematic tail of the first PTAT reference and the 1:4 sink mirror. With the reference raised by 30% and the mirror at 1:3.5, the same bench at each corner's own supply gives 354.4, 301.0 and 361.4 mV of out peak and 13.62, 9.58 and 13.86 mA of buffer current at typical, slow_cold and fast_cold, and -0.99, -1.06 and -0.64 mS of loading on bp (hand runs of benches/buffer_tran.sp, schematic, 2026-12-25).

With the bases on bp the same bench gave 365.6, 302.1, 330.9 and 382.0 mV of out peak at typical, slow_cold, slow_hot and fast_cold. The coupling cap costs about 3%, and the rest is the lower level of outi against the floor that the sink sets.

Whole macro, from `signoff sim signoff/elvnr.toml BENCH --corner CORNER`, on the schematic core before the tank was re-centred for the drawn core. Benches that need codes run the trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold the codes at the corner. The figures of the macro with the extracted core are in the README.

| Bench | Corner | Codes (band, tail) | Figures | Run time |
|---|---|---|---|---|
| output | typical | 6, 5 | out peak 307.17 mV, trim landing 0.264 steps | 69 s |
| output | slow_cold | 0, 7 | out peak 276.64 mV, trim landing 1.492 steps | 72 s |
| output | slow_hot | 0, 7 | out peak 299.82 mV, trim landing 0.568 steps | 66 s |
| output | fast_cold | 14, 4 | out peak 279.08 mV, trim landing 1.149 steps | 80 s |
| conductance | slow_hot | 0, 7 | 24.101 GHz, stage -15.917 mS, tank 6.691 mS, ratio 2.379, no unstable common-mode resonance | 53 s |
| supply | typical | 0, 7 | 20.888 mA | 52 s |
| stress | fast_cold, 1.57 V, vdig 1.26 V | bands 0 and 15, 7 | vce_peak 1.3458 V (output follower), mos_peak 1.288 V (tail inverter), output sink drain 1.2297 V | 614 s |
| stress | typical, 1.57 V, vdig 1.26 V | bands 0 and 15, 7 | vce_peak 1.2963 V (dummy follower), mos_peak 1.2899 V (tail inverter), output sink drain 1.2315 V | 551 s |
| stress | slow_cold, 1.57 V, vdig 1.26 V | bands 0 and 15, 7 | vce_peak 1.2938 V (dummy follower), mos_peak 1.2963 V (tail inverter) | 495 s |
| stress | slow_hot, 1.57 V, vdig 1.26 V | bands 0 and 15, 7 | vce_peak 1.2353 V (dummy follower), mos_peak 1.2907 V (tail inverter) | 503 s |

The drain figures of the output sink are read from the waveforms of the same stress runs. Both peaks fall in the case of band 0 and vtune 1.3 V, at 1.14 ns at fast_cold and 1.37 ns at typical, while the oscillation grows.

The tank conductance of the conductance bench contains the buffer, whose own input conductance is -1.13 mS a side at slow_hot in benches/buffer_tran.sp.

## Current, gain and stress of the buffer

The buffer draws 8.67 mA at typical with 0.34 V per base, 4.79 mA less than the buffer of 2026-12-25 in the same bench, and 8.34 mA with the bases still, 4.46 mA less. Most of the saving is on the dummy side, whose sink went from 6.0 to 2.0 mA at rest and whose load went from 50 ohm and 1.5 pF to 143 ohm and 0.52 pF. The sink mirror went from 1:3.5 to 1:2 and the output sink lost 0.3 mA. The gain from base to out fell by 3 to 7%, and the loading of bp at rest moved by at most 0.35 mS, towards a less negative conductance, and 0.9 fF.

The bench, benches/buffer_current.sp, drives bp and bn at vcc from ideal antiphase sources at 24.15 GHz, so the base swing is the amplitude itself. The tail reference, the detector and the loads are those of benches/buffer_tran.sp. tools/corners.py writes the run folder of a corner, and an overrides.spice in the folder sets the amplitude and, for the stress runs, vcc 1.57 V and vdig 1.26 V. The current, the peaks and the pairs come from 12 to 14 ns of a 14 ns transient (gear, 0.5 ps step), the loading from an .ac at the operating point and the second harmonic from a Fourier analysis of the last period of out. A run takes about 25 s.

All rows below are runs of benches/buffer_current.sp, schematic, 2026-12-26, at each corner's own supply. The old buffer is circuits/elvnr_buffer.sp of 2026-12-25. The current and the second harmonic are taken at 0.34 V per base.

| Corner | Buffer | Current (mA) | Bases still (mA) | Gain at 0.30, 0.34, 0.42 V | out peak at 0.34, 0.42 V (mV) | Loading of bp | Loading of bn | Second harmonic (dBc) |
|---|---|---|---|---|---|---|---|---|
| typical | old | 13.46 | 12.80 | 0.935, 0.918, 0.869 | 312.2, 365.1 | -1.00 mS, 31.3 fF | -0.96 mS, 31.1 fF | -23.1 |
| typical | new | 8.67 | 8.34 | 0.885, 0.866, 0.813 | 294.4, 341.4 | -0.70 mS, 30.9 fF | -0.75 mS, 29.6 fF | -22.7 |
| slow_cold | old | 9.30 | 8.15 | 0.833, 0.798, 0.737 | 271.4, 309.6 | -1.07 mS, 35.5 fF | -1.06 mS, 34.8 fF | -16.3 |
| slow_cold | new | 5.83 | 5.33 | 0.778, 0.741, 0.677 | 251.8, 284.3 | -0.76 mS, 35.0 fF | -0.94 mS, 33.3 fF | -15.7 |
| slow_hot | old | 12.42 | 12.58 | 0.864, 0.839, 0.780 | 285.3, 327.5 | -1.13 mS, 39.2 fF | -1.14 mS, 38.4 fF | -22.9 |
| slow_hot | new | 8.25 | 8.23 | 0.827, 0.803, 0.746 | 273.1, 313.3 | -0.79 mS, 38.3 fF | -0.96 mS, 35.7 fF | -22.7 |
| fast_cold | old | 13.62 | 12.48 | 0.950, 0.935, 0.888 | 317.8, 372.9 | -0.64 mS, 26.1 fF | -0.60 mS, 26.4 fF | -22.0 |
| fast_cold | new | 8.74 | 8.20 | 0.906, 0.887, 0.832 | 301.7, 349.6 | -0.40 mS, 26.0 fF | -0.43 mS, 25.3 fF | -21.7 |
| fast_hot | old | 16.48 | 17.18 | 0.917, 0.905, 0.870 | 307.7, 365.5 | -0.69 mS, 29.2 fF | -0.64 mS, 29.5 fF | -30.9 |
| fast_hot | new | 10.87 | 11.13 | 0.889, 0.874, 0.839 | 297.3, 352.2 | -0.41 mS, 28.8 fF | -0.42 mS, 27.3 fF | -32.5 |

The gain at 0.34 V is 5.7% lower at typical, 7.2% at slow_cold, 4.3% at slow_hot, 5.1% at fast_cold and 3.4% at fast_hot. Over 0.30 to 0.42 V the gain falls by 6 to 13%, against 5 to 12% before. At typical the buffer reaches 315 mV of out peak at about 0.375 V per base, against 0.344 V before. At slow_cold neither buffer reaches 315 mV at 0.42 V per base. The second harmonic misses -20 dBc at slow_cold with both buffers, where the sink floor clips the negative peak of outi.

At full swing the loading differs from the .ac figures at rest. The table below takes it from the fundamentals of the base current and voltage over the last period of the same runs at 0.34 V per base.

| Corner | Buffer | Loading of bp | Loading of bn |
|---|---|---|---|
| typical | old | -0.97 mS, 34.8 fF | -0.94 mS, 34.5 fF |
| typical | new | -0.59 mS, 35.8 fF | -0.61 mS, 36.1 fF |
| slow_cold | old | -0.92 mS, 43.0 fF | -0.94 mS, 42.3 fF |
| slow_cold | new | -0.41 mS, 42.8 fF | -0.36 mS, 42.6 fF |
| slow_hot | old | -0.95 mS, 43.4 fF | -0.98 mS, 42.6 fF |
| slow_hot | new | -0.48 mS, 43.3 fF | -0.55 mS, 42.1 fF |
| fast_cold | old | -0.70 mS, 29.3 fF | -0.65 mS, 29.5 fF |
| fast_cold | new | -0.42 mS, 30.5 fF | -0.45 mS, 31.3 fF |
| fast_hot | old | -0.62 mS, 31.6 fF | -0.57 mS, 31.9 fF |
| fast_hot | new | -0.33 mS, 32.2 fF | -0.38 mS, 31.1 fF |

At full swing bp is 0.28 to 0.51 mS less negative than before and within 1.2 fF of it, and bn lies within 1.2 fF of bp. A dummy of Nx=9 matched bn to bp within 1 fF at rest but loaded bn with 1.3 to 3.3 fF more than bp at full swing. The dummy is therefore Nx=8, which lies 0.7 to 2.6 fF under bp at rest.

The detector sees outi through 100 fF, so the lower rest level of outi does not move its bias. Its reading follows the out peak. The readings below are det minus det_ref averaged over 12 to 14 ns, before the hold node has fully settled, and serve only to compare the two buffers.

| Corner | Buffer | outi at rest (V) | outi at 0.34 V (V) | det - det_ref at 0.34 V (mV) |
|---|---|---|---|---|
| typical | old | 0.612 | 0.297 to 0.927 | 196.0 |
| typical | new | 0.576 | 0.283 to 0.878 | 183.3 |
| slow_cold | old | 0.505 | 0.254 to 0.804 | 165.1 |
| slow_cold | new | 0.495 | 0.275 to 0.787 | 161.6 |
| slow_hot | old | 0.542 | 0.266 to 0.843 | 162.8 |
| slow_hot | new | 0.539 | 0.275 to 0.828 | 154.5 |
| fast_cold | old | 0.595 | 0.275 to 0.916 | 213.7 |
| fast_cold | new | 0.564 | 0.265 to 0.874 | 202.4 |
| fast_hot | old | 0.607 | 0.306 to 0.928 | 193.1 |
| fast_hot | new | 0.594 | 0.302 to 0.903 | 185.0 |

The stress rows of the same bench run every corner at vcc 1.57 V and vdig 1.26 V with 0.42 V per base, and fast_hot once more with 0.63 V per base. The largest sink pair is the largest of drain, gate and drain to gate of xmp and xmn, settled. The gate of the en switch xmsg sits at vdig, 1.26 V, with either buffer, and its drain to gate reaches 1.16 to 1.22 V.

| Corner | Base swing (V) | Buffer | Largest sink pair (V) | outi (V) | Largest npn VCE (V) |
|---|---|---|---|---|---|
| typical | 0.42 | old | 1.183, xmp gate | 0.288 to 1.050 | 1.283, xqn |
| typical | 0.42 | new | 1.124, xmn gate | 0.266 to 0.975 | 1.304, xqp |
| slow_cold | 0.42 | old | 1.153, xmp gate | 0.275 to 0.958 | 1.308, xqn |
| slow_cold | 0.42 | new | 1.107, xmn gate | 0.296 to 0.921 | 1.274, xqp |
| slow_hot | 0.42 | old | 1.264, xmp gate | 0.311 to 1.033 | 1.269, xqn |
| slow_hot | 0.42 | new | 1.202, xmn gate | 0.297 to 0.976 | 1.273, xqp |
| fast_cold | 0.42 | old | 1.106, xmn gate | 0.232 to 0.985 | 1.338, xqp |
| fast_cold | 0.42 | new | 1.054, xmn gate | 0.236 to 0.945 | 1.334, xqp |
| fast_hot | 0.42 | old | 1.224, xmn gate | 0.354 to 1.136 | 1.216, xqp |
| fast_hot | 0.42 | new | 1.151, xmn gate | 0.312 to 1.056 | 1.258, xqp |
| fast_hot | 0.63 | old | 1.323, xmn gate | 0.270 to 1.314 | 1.300, xqp |
| fast_hot | 0.63 | new | 1.248, xmn drain | 0.259 to 1.240 | 1.311, xqp |

The whole macro swings wider than 0.42 V per base at 1.57 V. In the stress cases of benches/stress.py (tail code 7, bands 0 and 15, vtune 0.2 and 1.3 V, 30 ns from the en edge, extracted core) the bases settle at up to 0.61 V a side at fast_hot (0.63 V with the old buffer), 0.58 V at fast_cold and 0.53 V at typical. The table below comes from those four cases run by hand at each corner with the new buffer, and at fast_hot with the old one (schematic buffer and detector, extracted core, 2026-12-26). The case runs take 1 to 2 minutes each. mos_peak is the largest lv MOS pair of the whole macro.

| Corner | Buffer | Largest base swing (V) | mos_peak (V) | Largest sink pair (V) | Largest buffer VCE (V) |
|---|---|---|---|---|---|
| typical | new | 0.525 | 1.2909, core | 1.1638, xmn gate | 1.2929, xqp |
| slow_cold | new | 0.417 | 1.2918, core | 1.1019, xmn gate | 1.2595, xqp |
| slow_hot | new | 0.428 | 1.2915, core | 1.1917, xmn gate | 1.2499, xqp |
| fast_cold | new | 0.581 | 1.2913, detector en switch | 1.1550, xmp drain | 1.3221, xqp |
| fast_hot | new | 0.608 | 1.2897, detector en switch | 1.2472, xmp drain | 1.2803, xqp |
| fast_hot | old | 0.632 | 1.3266, xmp drain | 1.3266, xmp drain | 1.2655, xqp |

The drain of xmp peaks at 1.37 ns, while the oscillation grows and vg is still rising, in the case of band 0 and vtune 1.3 V. Settled, outi tops out at 1.215 V there and outn at 1.225 V, against 1.301 and 1.294 V with the old buffer. vg now reaches 98% of its level 1.1 ns after the en edge, against 3.2 ns before. The en switches of the buffer and the detector see 1.29 V from gate to source at the en edge with either buffer, where en overshoots vdig by about 30 mV.

## Limits

The trim lands 1.149 steps from 315 mV at fast_cold. The ff part reads 190.4 mV at code 4 and 27 C, which the typical detector table turns into 302.5 mV against the 287.6 mV that the part gives (output bench at fast_cold, its trim run). The detector follows the positive peak of outi, and the lower level of outi flattens the negative peak, which most likely makes the reading per mV of out peak depend more on the process than it did with the bases on bp (doc/failures/buffer-detector-ff-reading.md). The ff and tt curves of the output table also lie closer together, so such an error is taken as a part beyond the ff curve and extrapolated. The trim picks code 4, which gives 279.08 mV at -40 C and 1.57 V.

At slow_cold the trim lands 1.492 steps from 315 mV, because the ss curve reaches only 317.7 mV at code 7 at 27 C and the part gives 276.64 mV at that code at -40 C and 1.43 V. The out peak there is limited by the floor of the sink near 0.25 V.

The input capacitance of the buffer is 31.6 fF a side at typical and 36.0 fF at slow_cold, close to where it was with the bases on bp (31.8 and 36.0 fF). The input conductance at fast_cold is -0.64 mS against -0.82 mS before.

The common-level bump of ct at start-up still reaches outi through the coupling caps. In hand runs of the stress case (band 0, vtune 1.3 V, 1.57 V, 8 ns) the start-up peak of outi stands 110 mV above its settled peak at typical and 94 mV above it at fast_cold.

The buffer of 2026-12-26 gives 3 to 7% less out peak per volt of base swing, so the detector table and the output table must be made again, and the trim and output rows run again, before the figures of the trim above hold for it. At slow_cold, where the trim already runs out of codes, the out peak at 0.42 V per base falls from 309.6 to 284.3 mV in benches/buffer_current.sp. outi also rests 36 mV lower at typical and 1.5 V, where the trim runs, and its effect on the ff reading has not been run. The loading of bp and bn is 0.12 to 0.35 mS less negative a side than before at rest and 0.28 to 0.58 mS at full swing, which the conductance ratio of the core gives up.
