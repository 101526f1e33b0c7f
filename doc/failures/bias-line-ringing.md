# Amplitude ringing through the bias line

At tail code 7 the first macro runs never settled. The differential amplitude at the bases rang by about 2% with a period of 5.3 ns, the centre tap by 4 mV and the emitters by 5 mV, and it had not decayed after 40 ns (typical, band 4, schematic, a 40 ns run from a differential initial condition). The output and detector benches refused every such record because the last two windows differed by more than 1%.

The loop ran through vbias. The emitter swing at tail code 7 reaches about 0.27 V a side, which takes the tail legs close to saturation at the negative peaks, and their bases return that to the shared bias line. A run with vbias held by an ideal source settled within 0.1%, and so did one with the centre tap decoupled (which the common mode does not allow).

vbias now has about 0.9 pF of cap_cmim to ground inside the tail. With 0.5 pF already the same run settled to 0.1% between 2 ns windows. When en rises, the line discharges from near vcc through the reference diode, so the extra capacitance does not slow the bias by more than a fraction of a nanosecond.

The cap first sat directly on vbias. While en is low the line rests near vcc, so at the en edge the charged cap held every tail leg hard on, and the start-up and stress runs at tail code 7 stopped at 0.31 ns with a timestep too small in the largest leg. The cap now hangs from vbias through a short rppd (w=2u, l=1u). The start-up run then completed, and the 24 ns run from a differential initial condition at tail code 7 settled to 0.1% between 2 ns windows.
