# Stress run stopped by npn13G2 sinks

Two buffers with npn13G2 sinks (Nx=10) under the followers, base ac-coupled to the opposite follower, stopped the stress bench at fast_cold, 1.57 V and vdig 1.26 V (band 0, vtune 0.2 V, tail code 7, schematic, 2026-12-25). Each stop was a timestep too small in a buffer npn after ngspice reported that the temperature limiting function of the model received NaN:

| Sinks | Coupling | Base stopper | Input G at 24.15 GHz (typical) | Stop |
|---|---|---|---|---|
| no emitter resistor | 54 fF | 40 ohm | -0.94 mS | 14.87 ns, output follower xqp |
| 10 ohm emitter rppd | 100 fF | 55 ohm | -1.42 mS | 5.14 ns, dummy sink xsn |

The sinks saturate at the negative peak of their own side, with the collector near 0.15 V and the base driven up by the opposite follower, while the followers above them swing their bases 0.65 V above the collector at vcc. The same case ran to the end with lv NMOS sinks.

Without emitter resistors the npn sinks also drew too much current at the fast corner. With the drive of benches/buffer_tran.sp at 0.3 V per base (10 ns transients) the buffer took 18.3 mA at fast_cold against 11.2 mA at typical, because the average current of an undegenerated npn rises exponentially with its base drive.

The buffer therefore keeps lv NMOS sinks, whose drain stress is open (doc/failures/buffer-sink-drain-stress.md).
