.subckt elvnr_buffer bp bn out outi vbias en vcc gnd

* base coupling, 1 pF against the 31 fF of the follower input
* the follower bases sit on vrep and no longer follow vcc, so outi stays under 1.3 v at 1.57 v
xccp ap bp cap_cmim w=26u l=26u
xccn an bn cap_cmim w=26u l=26u

* base stoppers, 15 ohm
* they hold the input conductance near -1 mS a side at typical
xrsp ap bqp gnd rppd w=8u l=0.2u
xrsn an bqn gnd rppd w=8u l=0.2u

* base bias, 2.75 kohm
* the base current drops about 20 mV across it at typical, 60 mV at slow_hot
xrbp vrep bqp gnd rhigh w=1u l=1.75u
xrbn vrep bqn gnd rhigh w=1u l=1.75u

* base level
* vrep sits 10 to 20 mV under vcc until xqc conducts, near 1.44 v at -40 c and 1.5 v at 27 c
* xqc and its divider make about 1.1 vbe, and the ptat current of xqs in xrs adds about 0.6 v
* the clamp stays on while en is low, so the bases are at their level before the oscillation grows
xrtop vcc vrep gnd rppd w=2u l=2u
* diode in the collector, so xqc sees about 0.7 v where vrep alone gave 1.49 v at fast_cold
xqd vrep vrep qc gnd npn13G2 Nx=1
xqc qc tc gnd gnd npn13G2 Nx=1
xtqc qc gnd gnd rhigh w=0.5u l=100u
xrs vrep tc gnd rhigh w=0.5u l=11u
xrg tc gnd gnd rhigh w=0.5u l=88u
* about 17 uA at typical
xqs tc vbias es gnd npn13G2 Nx=1
xres es gnd gnd rhigh w=0.5u l=2u
xcrep vrep gnd cap_cmim w=10u l=10u

* output follower on bp
* nx=10 for a smaller input capacitance behind the coupling cap
xqp vcc bqp outi gnd npn13G2 Nx=10

* dummy follower on bn, mirror image of the output side
xqn vcc bqn outn gnd npn13G2 Nx=10

* class-ab sinks, 5.7 mA each at rest, gate driven from the opposite follower
* each sink pulls hardest at the negative peak of its own side, where the 50 ohm load needs it
xmp outi gp gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xmn outn gn gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xcgp outn gp cap_cmim w=20u l=20u
xcgn outi gn cap_cmim w=20u l=20u
* gate coupling 600 fF, so about 88% of the opposite swing reaches the gate
* 2 kohm against 0.68 pF puts the gate bias corner near 120 MHz
xrgp vg gp gnd rppd w=1u l=7.5u
xrgn vg gn gnd rppd w=1u l=7.5u

* trickle of a few uA
xtp outi gnd gnd rhigh w=0.5u l=100u
xtn outn gnd gnd rhigh w=0.5u l=100u

* output coupling, 1.5 pF against 50 ohm
xcout outi out cap_cmim w=32u l=32u

* dummy load, same cap and 50 ohm
xcdum outn dum cap_cmim w=32u l=32u
xrdum dum gnd gnd rppd w=10u l=1.65u

* sink gate: en-gated npn source, pmos mirror, diode nmos
xsg pd vbias sg gnd npn13G2 Nx=1
xmsg sg en gnd gnd sg13_lv_nmos w=2u l=0.13u
xtsg sg gnd gnd rhigh w=0.5u l=100u
xmpd pd pd vcc vcc sg13_lv_pmos w=4u l=0.13u
* mirror 1:3.5 and a diode of w=4u, so the 0.6 mA brings both sink gates near their level about 2 ns after the en edge
* with 155 uA the supply current was still rising 10 ns after en
* 3.5 rather than 4 since the bias line carries 30% more current for the drawn tank
xmpm vg pd vcc vcc sg13_lv_pmos w=14u l=0.13u ng=4
* sink to diode width ratio 10
xmd vg vg gnd gnd sg13_lv_nmos w=4u l=0.13u

* estimated wire loads
xwbqp bqp gnd cparasitic c=2f
xwbqn bqn gnd cparasitic c=2f
xwap ap gnd cparasitic c=2f
xwan an gnd cparasitic c=2f
xwccp bp gnd cparasitic c=4f
xwccn bn gnd cparasitic c=4f
xwrep vrep gnd cparasitic c=4f
xwtc tc gnd cparasitic c=2f
xwgp gp gnd cparasitic c=4f
xwgn gn gnd cparasitic c=4f
xwoi outi gnd cparasitic c=8f
xwon outn gnd cparasitic c=8f
xwout out gnd cparasitic c=10f
xwdum dum gnd cparasitic c=10f

.ends elvnr_buffer
