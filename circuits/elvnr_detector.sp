.subckt elvnr_detector outi det det_ref vbias en vcc gnd

* base bias, one vbe plus about 0.45 V
* the bias leg returns through an en switch so that en low draws only a trickle
xrbt vcc vdb gnd rppd w=1u l=12u
xqb vdb vdb xb gnd npn13G2 Nx=1
xrbb xb bb gnd rppd w=1u l=24u
xmb bb en gnd gnd sg13_lv_nmos w=1u l=0.13u
* the trickle holds the switch drain near 0.8 V while en is low, where it rose to 1.46 V at slow_cold
xtb0 bb tb1 gnd rhigh w=0.5u l=20u
xtb1 tb1 tb2 gnd rhigh w=0.5u l=20u
xtb2 tb2 tb3 gnd rhigh w=0.5u l=20u
xtb3 tb3 tb4 gnd rhigh w=0.5u l=20u
xtb4 tb4 gnd gnd rhigh w=0.5u l=20u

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
xtsd0 sd tsd1 gnd rhigh w=0.5u l=20u
xtsd1 tsd1 tsd2 gnd rhigh w=0.5u l=20u
xtsd2 tsd2 tsd3 gnd rhigh w=0.5u l=20u
xtsd3 tsd3 tsd4 gnd rhigh w=0.5u l=20u
xtsd4 tsd4 gnd gnd rhigh w=0.5u l=20u
xsr det_ref vbias sr gnd npn13G2 Nx=1
xmsr sr en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsr0 sr tsr1 gnd rhigh w=0.5u l=20u
xtsr1 tsr1 tsr2 gnd rhigh w=0.5u l=20u
xtsr2 tsr2 tsr3 gnd rhigh w=0.5u l=20u
xtsr3 tsr3 tsr4 gnd rhigh w=0.5u l=20u
xtsr4 tsr4 gnd gnd rhigh w=0.5u l=20u

.ends elvnr_detector
