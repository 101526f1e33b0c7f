* elvnr_buffer: two emitter followers from bp into 50 ohm, dummy follower on bn

.subckt elvnr_buffer bp bn out outi vbias en vcc gnd

* first follower on bp
* nx=2 keeps the base loading of the tank under 25 fF
xq1p vcc bp e1p gnd npn13G2 Nx=2
* 8 x 155 uA, enough to slew the coupling node at full swing
xs1p e1p vbias s1p gnd npn13G2 Nx=8
xm1p s1p en gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
xt1p s1p gnd gnd rhigh w=0.5u l=100u

* dummy follower on bn, same devices and load
xq1n vcc bn e1n gnd npn13G2 Nx=2
xs1n e1n vbias s1n gnd npn13G2 Nx=8
xm1n s1n en gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
xt1n s1n gnd gnd rhigh w=0.5u l=100u

* interstage coupling, 200 fF
xc2p e1p b2p cap_cmim w=11.5u l=11.5u
xc2n e1n b2n cap_cmim w=11.5u l=11.5u

* output base bias, a few tens of mV below vcc
* the lower leg returns through an en switch so that en low draws nothing
xr2pt vcc b2p gnd rppd w=2u l=8u
xr2pb b2p bot gnd rppd w=1u l=60u
xr2nt vcc b2n gnd rppd w=2u l=8u
xr2nb b2n bot gnd rppd w=1u l=60u
xmbot bot en gnd gnd sg13_lv_nmos w=1u l=0.13u

* dummy for the output follower input
xc2d b2n gnd cap_cmim w=5u l=5u

* output follower
xq2 vcc b2p outi gnd npn13G2 Nx=6

* sink gate: en-gated npn source, pmos mirror, diode nmos
xsg pd vbias sg gnd npn13G2 Nx=2
xmsg sg en gnd gnd sg13_lv_nmos w=4u l=0.13u
xtsg sg gnd gnd rhigh w=0.5u l=100u
xmpd pd pd vcc vcc sg13_lv_pmos w=4u l=0.13u
xmpm vg pd vcc vcc sg13_lv_pmos w=4u l=0.13u
xmd vg vg gnd gnd sg13_lv_nmos w=2u l=0.13u

* output sink
xm2 outi vg gnd gnd sg13_lv_nmos w=60u l=0.13u ng=12

* output coupling, 1.5 pF against 50 ohm
xcout outi out cap_cmim w=32u l=32u

* estimated wire loads
xwe1p e1p gnd cparasitic c=4f
xwe1n e1n gnd cparasitic c=4f
xwb2p b2p gnd cparasitic c=4f
xwb2n b2n gnd cparasitic c=4f
xwoi outi gnd cparasitic c=8f
xwout out gnd cparasitic c=10f

.ends elvnr_buffer
