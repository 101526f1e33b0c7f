.subckt elvnr_detector outi det det_ref vbias en vcc gnd

* base bias, one vbe plus about 0.45 V
* the bias leg returns through an en switch so that en low draws only a trickle
xrbt vcc vdb gnd rppd w=1u l=12u
xqb vdb vdb xb gnd npn13G2 Nx=1
xrbb xb bb gnd rppd w=1u l=24u
xmb bb en gnd gnd sg13_lv_nmos w=1u l=0.13u
* the trickle holds the switch drain near 0.8 V while en is low, where it rose to 1.46 V at slow_cold
xtb bb gnd gnd rhigh w=0.5u l=100u

* detector follower, base ac-coupled from outi
* 6 kohm against the base node recovers the bias within about 1.5 ns of a step at outi
* with 24 kohm the reading still moved 1% a ns at 16 ns
xcd outi bd cap_cmim w=8.2u l=8.2u
xrd vdb bd gnd rhigh w=1u l=4u
xqd vcc bd det gnd npn13G2 Nx=1

* replica follower, same loading with its coupling cap to ground
xcr br gnd cap_cmim w=8.2u l=8.2u
xrr vdb br gnd rhigh w=1u l=4u
xqr vcc br det_ref gnd npn13G2 Nx=1

* hold caps, 1 pF
xhd det gnd cap_cmim w=26u l=26u
xhr det_ref gnd cap_cmim w=26u l=26u

* bleed sinks, 155 uA each
xsd det vbias sd gnd npn13G2 Nx=1
xmsd sd en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsd sd gnd gnd rhigh w=0.5u l=100u
xsr det_ref vbias sr gnd npn13G2 Nx=1
xmsr sr en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsr sr gnd gnd rhigh w=0.5u l=100u

.ends elvnr_detector
