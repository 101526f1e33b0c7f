# Buffer and detector

## Buffer

The buffer (circuits/elvnr_buffer.sp) drives out from one emitter follower whose base is ac-coupled from bp through a 1 pF cap_cmim and a 15 ohm rppd stopper. The follower is an npn13G2 (Nx=10) with its collector at vcc, and its emitter (outi) drives out through a 1.5 pF cap_cmim. A dummy follower of the same size sits on bn behind the same coupling cap and stopper and drives an on-chip 50 ohm rppd through the same output cap, so both bases see the same load.

The follower bases take their DC level from vrep through 2.75 kohm of rhigh each. vrep is fed from vcc through 294 ohm of rppd and held down by a shunt clamp, an npn13G2 (Nx=1) whose base sits on a divider from vrep. The divider makes about 1.1 VBE, and a PTAT current of about 17 uA at typical from an npn13G2 on vbias adds about 0.6 V across its upper rhigh. At 1.57 V the clamp therefore holds vrep between 1.45 and 1.48 V at -40 C and near 1.51 V at 27 C. Below that level vrep stays 10 to 20 mV under vcc, so at 1.43 V the bases sit within about 30 mV of where bp would hold them, the rest being the base current in the bias resistor. A diode-connected npn13G2 in the clamp collector keeps the clamp's own VCE near 0.7 V. The clamp runs while en is low, because vbias is up before en, and the bases are at their level when the oscillation starts.

| Corner | vcc (V) | vrep (V) | outi (V) |
|---|---|---|---|
| slow_cold | 1.43 | 1.414 | 0.502 |
| slow_cold | 1.57 | 1.475 | 0.562 |
| typical | 1.5 | 1.472 | 0.603 |
| typical | 1.57 | 1.506 | 0.636 |
| fast_cold | 1.57 | 1.446 | 0.552 |

These levels come from the operating point of benches/buffer_tran.sp (schematic, 2026-12-25). With the bases on bp, outi sat at 0.535 V at slow_cold, 0.653 V at typical and 0.679 V at fast_cold and 1.57 V.

Each follower has an sg13_lv_nmos sink (w=40u, ng=8) whose gate is biased through 2 kohm and ac-coupled to the emitter of the other follower through 600 fF. The sink current therefore rises while its own emitter falls, which is when the 50 ohm load returns current into outi, and the follower current stays close to constant over the cycle. The lower end of outi is set by the sink current, near 0.25 V at slow_cold, and the 600 fF gate coupling lets the sink pull about 10 mV further than 290 fF did.

The cross-coupled sinks make the input conductance of the buffer negative. Seen through the coupling cap and with the loss of the bias resistor, it is about -1.0 mS a side at 24.15 GHz at typical, and it adds to the negative conductance of the stage. The 15 ohm stoppers set it there. Without stoppers the sinks gave -1.6 mS a side, and a larger value would raise the swing at fast_cold and tail code 7.

The sink gates are biased from an npn13G2 source (Nx=1, base on vbias, en-gated emitter), an sg13_lv_pmos mirror of ratio 3.5 and a diode nmos (w=4u), with a sink-to-diode width ratio of 10. The mirror was 1:4 until the tail reference was raised by 30% for the drawn core, and its ratio came down to hold the sink current. The mirror current of about 0.6 mA charges the gate networks after the en edge. The sinks carry about 5.7 mA each at rest at typical, and the buffer draws 12.9 mA with 0.4 V per base. The sink current follows vbias and so the PTAT tail reference. With en low the trickle of the npn source is mirrored into the sinks. An rhigh on each emitter adds a trickle of a few uA.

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

The detector table (elvnr/detector_table.py) is generated by tools/detector_table.py from benches/detector_transfer.sp at typical and 27 C, with both bases driven in antiphase at 24.15 GHz around vcc - 5 mV through 50 ohm each.

| Drive per base (V peak) | out peak (mV) | det - det_ref (mV) |
|---|---|---|
| 0.15 | 147.4 | 74.9 |
| 0.2 | 195.0 | 110.2 |
| 0.25 | 240.9 | 144.5 |
| 0.3 | 283.8 | 175.9 |
| 0.35 | 321.9 | 202.9 |
| 0.4 | 354.4 | 225.7 |
| 0.45 | 382.6 | 246.0 |
| 0.5 | 407.7 | 265.3 |

The output table (elvnr/output_table.py) is generated by tools/output_table.py from the whole macro, with the extracted core, at 27 C, 1.5 V and vdig 1.2 V. It holds one curve for each of the tt, ss and ff libraries (those of the corners typical, slow_cold and fast_cold), each at the band that the trim's own band search picks for that process, at vtune 0.75 V. Every point is the settled out peak of a run that starts near full swing.

| Process | Band | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | 149.0 | 185.6 | 218.9 | 248.4 | 273.3 | 294.1 | 312.1 | 328.2 |
| tt | 6 | 140.9 | 178.2 | 213.0 | 245.9 | 276.6 | 304.3 | 328.4 | 349.6 |
| ff | 13 | 132.4 | 169.4 | 203.8 | 236.7 | 268.4 | 298.7 | 327.2 | 353.1 |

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

## Limits

The trim lands 1.149 steps from 315 mV at fast_cold. The ff part reads 190.4 mV at code 4 and 27 C, which the typical detector table turns into 302.5 mV against the 287.6 mV that the part gives (output bench at fast_cold, its trim run). The detector follows the positive peak of outi, and the lower level of outi flattens the negative peak, which most likely makes the reading per mV of out peak depend more on the process than it did with the bases on bp (doc/failures/buffer-detector-ff-reading.md). The ff and tt curves of the output table also lie closer together, so such an error is taken as a part beyond the ff curve and extrapolated. The trim picks code 4, which gives 279.08 mV at -40 C and 1.57 V.

At slow_cold the trim lands 1.492 steps from 315 mV, because the ss curve reaches only 317.7 mV at code 7 at 27 C and the part gives 276.64 mV at that code at -40 C and 1.43 V. The out peak there is limited by the floor of the sink near 0.25 V.

The input capacitance of the buffer is 31.6 fF a side at typical and 36.0 fF at slow_cold, close to where it was with the bases on bp (31.8 and 36.0 fF). The input conductance at fast_cold is -0.64 mS against -0.82 mS before.

The common-level bump of ct at start-up still reaches outi through the coupling caps. In hand runs of the stress case (band 0, vtune 1.3 V, 1.57 V, 8 ns) the start-up peak of outi stands 110 mV above its settled peak at typical and 94 mV above it at fast_cold.
