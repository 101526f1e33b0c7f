.subckt elvnr_buffer bp bn out outi vbias en vcc gnd

* base stoppers, 25 ohm
* they set the input conductance near -1.1 mS a side; without them the sinks give -1.6 mS
xrsp bp bqp gnd rppd w=8u l=0.5u
xrsn bn bqn gnd rppd w=8u l=0.5u

* output follower on bp
* nx=12 keeps 5.7 mA and its peaks well below ikf
xqp vcc bqp outi gnd npn13G2 Nx=12

* dummy follower on bn, mirror image of the output side
xqn vcc bqn outn gnd npn13G2 Nx=12

* class-ab sinks, 5.7 mA each at rest, gate driven from the opposite follower
* each sink pulls hardest at the negative peak of its own side, where the 50 ohm load needs it
xmp outi gp gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xmn outn gn gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xcgp outn gp cap_cmim w=14u l=14u
xcgn outi gn cap_cmim w=14u l=14u
* 2 kohm against 370 fF puts the gate bias corner near 210 MHz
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
* mirror 1:4 and a diode of w=4u, so the 0.6 mA charges both sink gates within about 1 ns of the en edge
* with 155 uA the supply current was still rising 10 ns after en
xmpm vg pd vcc vcc sg13_lv_pmos w=16u l=0.13u ng=4
* sink to diode width ratio 10
xmd vg vg gnd gnd sg13_lv_nmos w=4u l=0.13u

* estimated wire loads
xwbqp bqp gnd cparasitic c=2f
xwbqn bqn gnd cparasitic c=2f
xwgp gp gnd cparasitic c=4f
xwgn gn gnd cparasitic c=4f
xwoi outi gnd cparasitic c=8f
xwon outn gnd cparasitic c=8f
xwout out gnd cparasitic c=10f
xwdum dum gnd cparasitic c=10f

.ends elvnr_buffer
