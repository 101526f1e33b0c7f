.subckt elvnr_stage vcc bp bn emp emn ct gnd

* core devices, base on the tank, collector at vcc
* nx=10, the pcell's largest, for low rb, which limits the negative conductance more than c1 and ce do
xq1 vcc bp emp gnd npn13G2 Nx=10
xq2 vcc bn emn gnd npn13G2 Nx=10

* base-emitter divider cap, 380 fF
xc1p bp emp cap_cmim w=16u l=16u
xc1n bn emn cap_cmim w=16u l=16u

* emitter cap, 430 fF, larger than c1 so the emitter swing stays under 0.2 V
xcep emp gnd cap_cmim w=17u l=17u
xcen emn gnd cap_cmim w=17u l=17u

* centre-tap feed, about 300 ohm
* no decoupling at ct, so the common mode sees no inductive return
xrct vcc ct gnd rppd w=2u l=2.2u

* estimated wire loads
xwbp bp gnd cparasitic c=6f
xwbn bn gnd cparasitic c=6f
xwep emp gnd cparasitic c=4f
xwen emn gnd cparasitic c=4f

.ends elvnr_stage
