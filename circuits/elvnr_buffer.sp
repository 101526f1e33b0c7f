.subckt elvnr_buffer bp bn out outi vbias en vcc gnd

* first follower on bp
* nx=4 holds the base loading near zero real part
xq1p vcc bp e1p gnd npn13G2 Nx=4
* the sink base takes bn through xcg1p, so it pulls harder on the falling edge of bp
* without it 0.93 mA cannot slew e1p at full swing
xs1p e1p g1p s1p gnd npn13G2 Nx=6
xm1p s1p en gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4
xt1p s1p gnd gnd rhigh w=0.5u l=100u
xrg1p vbias g1p gnd rppd w=1u l=20u
xcg1p bn g1p cap_cmim w=6u l=6u

* dummy follower on bn, mirror image of the bp side
xq1n vcc bn e1n gnd npn13G2 Nx=4
xs1n e1n g1n s1n gnd npn13G2 Nx=6
xm1n s1n en gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4
xt1n s1n gnd gnd rhigh w=0.5u l=100u
xrg1n vbias g1n gnd rppd w=1u l=20u
xcg1n bp g1n cap_cmim w=6u l=6u

* interstage coupling, 380 fF
xc2p e1p b2p cap_cmim w=16u l=16u
xc2n e1n b2n cap_cmim w=16u l=16u

* output base bias, about 40 mV below vcc
* low top resistor keeps base-current rectification from pulling b2p down
* the divider runs while en is low, because a switch at its foot would see vcc
xr2pt vcc b2p gnd rppd w=2u l=3u
xr2pb b2p gnd gnd rppd w=1u l=60u
xr2nt vcc b2n gnd rppd w=2u l=3u
xr2nb b2n gnd gnd rppd w=1u l=60u

* stands in for the output follower input on the dummy side
xc2d b2n gnd cap_cmim w=5u l=5u

* output follower, nx=12 keeps 7 mA well below ikf
xq2 vcc b2p outi gnd npn13G2 Nx=12

* sink gate: en-gated npn source, pmos mirror, diode nmos
xsg pd vbias sg gnd npn13G2 Nx=1
xmsg sg en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsg sg gnd gnd rhigh w=0.5u l=100u
xmpd pd pd vcc vcc sg13_lv_pmos w=4u l=0.13u
xmpm vg pd vcc vcc sg13_lv_pmos w=4u l=0.13u
xmd vg vg gnd gnd sg13_lv_nmos w=1u l=0.13u

* output sink, about 7 mA, enough for the 50 ohm load at the negative peak
xm2 outi vg gnd gnd sg13_lv_nmos w=45u l=0.13u ng=9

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
