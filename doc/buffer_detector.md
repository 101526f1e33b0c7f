# Buffer and detector

## Buffer

The buffer (circuits/elvnr_buffer.sp) drives out from one emitter follower whose base is ac-coupled from bp through a 1 pF cap_cmim and a 15 ohm rppd stopper. The follower is an npn13G2 (Nx=10) with its collector at vcc, and its emitter (outi) drives out through a 1.5 pF cap_cmim. A dummy follower of the same size sits on bn behind the same coupling cap and stopper and drives an on-chip 50 ohm rppd through the same output cap, so both bases see the same load.

The follower bases take their DC level from vrep through 2.75 kohm of rhigh each. vrep is fed from vcc through 294 ohm of rppd and held down by a shunt clamp, an npn13G2 (Nx=1) whose base sits on a divider from vrep. The divider makes about 1.1 VBE, and a PTAT current of about 13 uA from an npn13G2 on vbias adds about 0.6 V across its upper rhigh. At 1.57 V the clamp therefore holds vrep between 1.45 and 1.48 V at -40 C and near 1.51 V at 27 C. Below that level vrep stays 10 to 20 mV under vcc, so at 1.43 V the bases sit within about 30 mV of where bp would hold them, the rest being the base current in the bias resistor. A diode-connected npn13G2 in the clamp collector keeps the clamp's own VCE near 0.7 V. The clamp runs while en is low, because vbias is up before en, and the bases are at their level when the oscillation starts.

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

The sink gates are biased from an npn13G2 source (Nx=1, base on vbias, en-gated emitter), an sg13_lv_pmos mirror of ratio 4 and a diode nmos (w=4u), with a sink-to-diode width ratio of 10. The mirror current of about 0.6 mA charges the gate networks after the en edge. The sinks carry about 5.7 mA each at rest at typical, and the buffer draws 12.9 mA with 0.4 V per base. The sink current follows vbias and so the PTAT tail reference. With en low the trickle of the npn source is mirrored into the sinks. An rhigh on each emitter adds a trickle of a few uA.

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
| 0.15 | 146.2 | 76.2 |
| 0.2 | 193.2 | 111.2 |
| 0.25 | 238.3 | 144.6 |
| 0.3 | 279.7 | 174.4 |
| 0.35 | 315.7 | 199.7 |
| 0.4 | 346.5 | 221.3 |
| 0.45 | 373.5 | 241.3 |
| 0.5 | 397.9 | 260.7 |

The output table (elvnr/output_table.py) is generated by tools/output_table.py from the whole macro at 27 C, 1.5 V and vdig 1.2 V. It holds one curve for each of the tt, ss and ff libraries (those of the corners typical, slow_cold and fast_cold), each at the band that the trim's own band search picks for that process, at vtune 0.75 V. Every point is the settled out peak of a run that starts near full swing.

| Process | Band | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 2 | 133.0 | 168.2 | 199.8 | 227.4 | 251.9 | 271.6 | 288.0 | 302.3 |
| tt | 7 | 146.2 | 184.2 | 219.5 | 252.3 | 282.6 | 308.7 | 331.6 | 350.4 |
| ff | 14 | 154.2 | 193.8 | 231.3 | 267.0 | 301.3 | 332.0 | 360.1 | 383.4 |

A part whose code-4 peak lies between two curves gets, at every code, the log-linear blend of those two curves with the weight that reproduces its code-4 peak. A part beyond the outermost curve is taken to run that curve at a scaled tail current. The scale is found on the curve itself from the code-4 peak, and a code whose scaled current falls outside codes 0 to 7 of the curve is not predicted. The trim raises an error for a reading outside the detector table, for a code-4 peak outside the outermost curve, and when the code it would pick has an unpredicted neighbour on the side of the target. Both tables must be regenerated after any change of the buffer, the detector or the core.

## Results

All figures come from the schematic, 2026-12-25.

Buffer alone, benches/buffer_tran.sp: both bases driven in antiphase at 24.15 GHz around vcc - 5 mV with 0.4 V from 50 ohm a side, vbias from the tail reference, out into 50 ohm, det and det_ref each into 1 Mohm and 10 pF. Peaks and currents are taken over the last 2 ns of a 14 ns transient, and the base loading from an .ac at 24.15 GHz at the operating point.

| Corner | bp peak (mV) | out peak (mV) | Buffer current (mA) | Detector current (mA) | det - det_ref (mV) | Loading of bp | Loading of bn |
|---|---|---|---|---|---|---|---|
| typical | 401 | 366.5 | 13.03 | 0.38 | 239.7 | -1.05 mS, 31.7 fF | -1.02 mS, 31.5 fF |
| slow_cold | 389 | 313.6 | 9.54 | 0.28 | 205.2 | -0.96 mS, 35.4 fF | -0.97 mS, 34.7 fF |
| fast_cold | 407 | 395.2 | 15.66 | 0.43 | 280.0 | -0.82 mS, 25.4 fF | -0.78 mS, 25.6 fF |

At slow_cold the out peak is limited by headroom, because outi sits at 0.53 V at 1.43 V and -40 C.

Whole macro, from `signoff sim signoff/elvnr.toml BENCH --corner CORNER`. Benches that need codes run the trim at 27 C, 1.5 V and vdig 1.2 V with the corner's process and hold the codes at the corner.

| Bench | Corner | Codes (band, tail) | Figures | Run time |
|---|---|---|---|---|
| output | typical | 7, 5 | out peak 308.37 mV, trim landing 0.223 steps | 57 s |
| output, 30 mismatch samples | typical | 6 to 8, 4 to 7 | out peak 286.75 to 349.85 mV (sigma 14 mV), trim landing 0.012 to 1.206 steps, 8 samples above 0.5 | 1765 s with the nominal run |
| output | slow_cold | 2, 7 | out peak 288.52 mV, trim landing 1.009 steps | 60 s |
| output | slow_hot | 2, 7 | out peak 211.5 mV, trim landing 4.578 steps | 53 s |
| output | fast_cold | 14, 4 | out peak 397.17 mV, trim landing 2.2 steps | 58 s |
| conductance | typical | 7, 5 | 24.131 GHz, stage -15.061 mS, tank 6.504 mS, ratio 2.316, no unstable common-mode resonance | 43 s |
| function | typical | 8, 4 | 23.996 GHz, out peak 280.5 mV, common mode 0.365% | 36 s |
| supply | typical | 0, 7 | 20.47 mA | 40 s |
| stress | fast_cold, 1.57 V, vdig 1.26 V | bands 0 and 15, 7 | vce_peak 1.333 V (output follower), mos_peak 1.411 V (drain to source of the output sink) | 419 s |

The tank conductance of the conductance bench contains the buffer, whose own input conductance is about -1.05 mS a side in benches/buffer_tran.sp. Without that share the tank would be near 7.55 mS and the ratio near 2.0.

The corner figures of the output bench still come from the resistor-and-diode tail reference, which gives 2.95 mA a side at code 7 at slow_hot and 4.3 mA at fast_cold against 3.6 mA at typical. The low output at slow_hot and the high one at fast_cold follow that current.

## Limits

The trim lands within half a tail step at typical, but 8 of the 30 mismatch samples land between 0.65 and 1.21 steps from 315 mV. The reading of each sample is converted through the nominal detector table, so an offset between det and det_ref or between outi and out moves the predicted peak.


The drain of the output sink reaches 1.411 V at fast_cold, 1.57 V and tail code 7, above the 1.3 V limit (doc/failures/buffer-sink-drain-stress.md). With the tail at code 3, which gives about 2.9 mA a side at -40 C and so stands in for the PTAT reference at code 7, the same stress case (band 0, vtune 1.3 V, hand run of benches/stress.py, schematic) keeps outi below 1.224 V once settled but reaches 1.365 V at 1.14 ns, during the start-up overshoot, while the sink gates are still charging.

The ss curve reaches only 302.3 mV at tail code 7, so a part at the ss corner trims to code 7 and has no code above it. At slow_cold the output at that code is limited to about 290 mV by headroom.

The buffer current rises with the sink bias. It is 9.5 mA at slow_cold, 13.0 mA at typical and 15.7 mA at fast_cold in benches/buffer_tran.sp with the present tail reference, and will follow the PTAT reference once that is in place.
