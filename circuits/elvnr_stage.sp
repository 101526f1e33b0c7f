.subckt elvnr_stage vcc bp bn emp emn ct gnd

* core devices, base on the tank, collector at vcc
* nx=10, the pcell's largest, for low rb, which limits the negative conductance more than c1 and ce do
xq1 vcc bp emp gnd npn13G2 Nx=10
xq2 vcc bn emn gnd npn13G2 Nx=10

* base-emitter divider cap, 305 fF
* c1 and ce were cut by a fifth together for the drawn wiring, which keeps the divider and its negative conductance
xc1p bp emp cap_cmim w=14.3u l=14.3u
xc1n bn emn cap_cmim w=14.3u l=14.3u

* emitter cap, 345 fF, larger than c1 so the emitter swing stays under 0.2 V
xcep emp gnd cap_cmim w=15.2u l=15.2u
xcen emn gnd cap_cmim w=15.2u l=15.2u

* centre-tap feed, about 300 ohm
* no decoupling at ct, so the common mode sees no inductive return
xrct vcc ct gnd rppd w=2u l=2.2u

.ends elvnr_stage
