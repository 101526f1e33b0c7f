# Output sink left off by an npn feeding a diode nmos

The first cut fed the diode nmos of the output sink mirror straight from the collector of an npn13G2 source. An npn only sinks current, so the diode nmos received none, its gate sat at 7 mV and the output follower ran without a pull-down (out about 20 mV peak at typical).

The npn source now sinks its current from a diode-connected sg13_lv_pmos at vcc, and a second pmos sources the mirrored current into the diode nmos. With en low the npn carries only its trickle, so the pmos pair and the sink are off.
