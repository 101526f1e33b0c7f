.subckt elvnr_buffer bp bn out outi vbias en vcc gnd

* base coupling, 1 pF against the 31 fF of the follower input
* the follower bases sit on vrep and no longer follow vcc, so outi stays under 1.3 v at 1.57 v
* top plate on the base, so the bottom plate's substrate capacitance sits on the follower side
xccp bp ap cap_cmim w=26u l=26u
xccn bn an cap_cmim w=26u l=26u

* base stoppers, 15 ohm
* they hold the input conductance near -1 mS a side at typical
* w=13.1u at l=0.5u, the kit's shortest rppd, has the 15.2 ohm of w=8u l=0.2u, which the pcell cannot draw
xrsp ap bqp gnd rppd w=13.1u l=0.5u
xrsn an bqn gnd rppd w=13.1u l=0.5u

* base bias, 2.75 kohm
* the base current drops about 20 mV across it at typical, 60 mV at slow_hot
xrbp vrep bqp gnd rhigh w=1u l=1.75u
xrbn vrep bqn gnd rhigh w=1u l=1.75u

* base level
* vrep sits 20 to 35 mV under vcc at 1.43 v and holds 1.46 to 1.49 v from -40 to 105 c at 1.57 v
* xqc and its divider make about 1.33 vbe, and the ptat current of xqs in xrs adds about 0.3 v
* the clamp stays on while en is low, so the bases are at their level before the oscillation grows
xrtop vcc vrep gnd rppd w=2u l=2u
* diode in the collector, so xqc sees about 0.7 v where vrep alone gave 1.49 v at fast_cold
xqd vrep vrep qc gnd npn13G2 Nx=1
xqc qc tc gnd gnd npn13G2 Nx=1
* the 100 um trickles are drawn as five 20 um segments, whose contact ends add about 2% to each
xtqc0 qc tqc1 gnd rhigh w=0.5u l=20u
xtqc1 tqc1 tqc2 gnd rhigh w=0.5u l=20u
xtqc2 tqc2 tqc3 gnd rhigh w=0.5u l=20u
xtqc3 tqc3 tqc4 gnd rhigh w=0.5u l=20u
xtqc4 tqc4 gnd gnd rhigh w=0.5u l=20u
* divider 6u over 18u, was 11u over 88u: less ptat and more vbe keep the clamp flat with temperature
* so outi sits about 65 mV lower at ff, 105 c and 1.57 v, where the sink drain reached 1.33 v
xrs vrep tc gnd rhigh w=0.5u l=6u
xrg0 tc rg1 gnd rhigh w=0.5u l=9u
xrg1 rg1 gnd gnd rhigh w=0.5u l=9u
* about 17 uA at typical
xqs tc vbias es gnd npn13G2 Nx=1
xres es gnd gnd rhigh w=0.5u l=2u
xcrep vrep gnd cap_cmim w=10u l=10u

* output follower on bp
* nx=10 for a smaller input capacitance behind the coupling cap
xqp vcc bqp outi gnd npn13G2 Nx=10

* dummy follower on bn, lighter than the output side
* nx=8 at about a third of the current gives bn the loading that nx=10 gives bp at full swing
* nx=9 matched at rest but loaded bn with up to 3 fF more than bp at 0.34 v per base
xqn vcc bqn outn gnd npn13G2 Nx=8
* about 65 kohm pulls bqn some 60 mV under vrep, because the lighter follower drops a smaller vbe
* without it outn rose about 70 mV above outi at the top of a 0.63 v swing
xrpn bqn gnd gnd rhigh w=0.5u l=20.7u

* class-ab sinks, gate driven from the opposite follower
* each sink pulls hardest at the negative peak of its own side, where the load needs it
* output sink 5.7 mA at rest at typical, was 6.0 mA
xmp outi gp gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
* dummy sink 2.0 mA at rest, was 6.0 mA, for the lighter dummy load
xmn outn gn gnd gnd sg13_lv_nmos w=14u l=0.13u ng=3
xcgp outn gp cap_cmim w=20u l=20u
* 100 fF, was 600 fF: the dummy sink only has to hold outn, and its gate then stays under 1.25 v at 1.57 v
xcgn outi gn cap_cmim w=8.2u l=8.2u
* gate coupling of xmp 600 fF, so about 88% of the opposite swing reaches the gate
* 2 kohm against 0.68 pF puts the gate bias corner near 120 MHz
xrgp vg gp gnd rppd w=1u l=7.5u
xrgn vg gn gnd rppd w=1u l=7.5u

* trickle of a few uA
xtp0 outi tp1 gnd rhigh w=0.5u l=20u
xtp1 tp1 tp2 gnd rhigh w=0.5u l=20u
xtp2 tp2 tp3 gnd rhigh w=0.5u l=20u
xtp3 tp3 tp4 gnd rhigh w=0.5u l=20u
xtp4 tp4 gnd gnd rhigh w=0.5u l=20u
xtn0 outn tn1 gnd rhigh w=0.5u l=20u
xtn1 tn1 tn2 gnd rhigh w=0.5u l=20u
xtn2 tn2 tn3 gnd rhigh w=0.5u l=20u
xtn3 tn3 tn4 gnd rhigh w=0.5u l=20u
xtn4 tn4 gnd gnd rhigh w=0.5u l=20u

* output coupling, 1.5 pF against 50 ohm
xcout outi out cap_cmim w=32u l=32u

* dummy load, about 0.52 pF and 143 ohm, was 1.5 pF and 50 ohm
* it still draws enough current from xqn to hold the input admittance of bn to that of bp
xcdum outn dum cap_cmim w=18.7u l=18.7u
xrdum dum gnd gnd rppd w=3.5u l=1.65u

* sink gate: en-gated npn source, pmos mirror, diode nmos
xsg pd vbias sg gnd npn13G2 Nx=1
xmsg sg en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsg0 sg tsg1 gnd rhigh w=0.5u l=20u
xtsg1 tsg1 tsg2 gnd rhigh w=0.5u l=20u
xtsg2 tsg2 tsg3 gnd rhigh w=0.5u l=20u
xtsg3 tsg3 tsg4 gnd rhigh w=0.5u l=20u
xtsg4 tsg4 gnd gnd rhigh w=0.5u l=20u
xmpd pd pd vcc vcc sg13_lv_pmos w=4u l=0.13u
* mirror 1:2, was 1:3.5, since the gate networks now hold about 60% of the charge they held
* the 0.36 mA still brings vg within 2% of its level about 1.1 ns after the en edge
* with 155 uA the supply current was still rising 10 ns after en
xmpm vg pd vcc vcc sg13_lv_pmos w=8u l=0.13u ng=4
* diode w=2.2u, was 2.55u, for a sink to diode width ratio of 18.2
* the drawn cell's wiring took 7 to 15% of the out peak with the sinks at their old current
xmd vg vg gnd gnd sg13_lv_nmos w=2.2u l=0.13u

.ends elvnr_buffer
