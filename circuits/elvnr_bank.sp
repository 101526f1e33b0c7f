.subckt elvnr_bank bp bn vtune band0 band1 band2 band3 vcc vdig gnd

* bit drivers
* the bias node sits at 0.53 vdig for an off bit, so an off switch keeps its drain above the substrate and under 1.3 V from its gate
* for an on bit xrlift, 190 kohm against the 10 kohm of xrtop and xrbot, holds it at 0.05 vdig
* the base common mode pulls the switch terminals about 45 mV below it, to 0.02 V at fast_cold,
* where grounded terminals let the gate see 1.325 V, and 0.1 vdig would cost 9% in on resistance
xinvb0 bandb0 band0 vdig gnd elvnr_bank_inv
xinvg0 gate0 bandb0 vdig gnd elvnr_bank_inv
xrtop0 bandb0 bias0 gnd rppd w=0.5u l=40u
xrbot0 bias0 gnd gnd rppd w=0.5u l=40u
xrlift0 vdig bias0 gnd rppd w=0.5u l=380u
xinvb1 bandb1 band1 vdig gnd elvnr_bank_inv
xinvg1 gate1 bandb1 vdig gnd elvnr_bank_inv
xrtop1 bandb1 bias1 gnd rppd w=0.5u l=40u
xrbot1 bias1 gnd gnd rppd w=0.5u l=40u
xrlift1 vdig bias1 gnd rppd w=0.5u l=380u
xinvb2 bandb2 band2 vdig gnd elvnr_bank_inv
xinvg2 gate2 bandb2 vdig gnd elvnr_bank_inv
xrtop2 bandb2 bias2 gnd rppd w=0.5u l=40u
xrbot2 bias2 gnd gnd rppd w=0.5u l=40u
xrlift2 vdig bias2 gnd rppd w=0.5u l=380u
xinvb3 bandb3 band3 vdig gnd elvnr_bank_inv
xinvg3 gate3 bandb3 vdig gnd elvnr_bank_inv
xrtop3 bandb3 bias3 gnd rppd w=0.5u l=40u
xrbot3 bias3 gnd gnd rppd w=0.5u l=40u
xrlift3 vdig bias3 gnd rppd w=0.5u l=380u

* bit 0
* every bit is a set of repeated lsb units, so the steps stay binary including the switch and resistor parasitics
xu0a bp bn gate0 bias0 gnd elvnr_bank_unit

* bit 1
xu1a bp bn gate1 bias1 gnd elvnr_bank_unit
xu1b bp bn gate1 bias1 gnd elvnr_bank_unit

* bit 2
xu2a bp bn gate2 bias2 gnd elvnr_bank_unit
xu2b bp bn gate2 bias2 gnd elvnr_bank_unit
xu2c bp bn gate2 bias2 gnd elvnr_bank_unit
xu2d bp bn gate2 bias2 gnd elvnr_bank_unit

* bit 3
xu3a bp bn gate3 bias3 gnd elvnr_bank_unit
xu3b bp bn gate3 bias3 gnd elvnr_bank_unit
xu3c bp bn gate3 bias3 gnd elvnr_bank_unit
xu3d bp bn gate3 bias3 gnd elvnr_bank_unit
xu3e bp bn gate3 bias3 gnd elvnr_bank_unit
xu3f bp bn gate3 bias3 gnd elvnr_bank_unit
xu3g bp bn gate3 bias3 gnd elvnr_bank_unit
xu3h bp bn gate3 bias3 gnd elvnr_bank_unit

* varactor gate bias, 0.2 vcc + 0.131 vdig, 0.457 V at 1.5 and 1.2 V
* puts more of the tuning range below vtune 0.75 V, where the trim reads, because the bottom of a fast
* part's band rises about 270 MHz from -40 to 105 C while a slow part's stays (doc/failures/band-bottom-hot.md)
* the vcc share lowers the frequency as vcc rises, against the junctions on the tank that raise it, and
* 0.38 vdig alone let a fast part's band bottom reach 23.806 GHz at 105 C, vcc 1.57 V and vdig 1.14 V
* 30.1, 46.1 and 9.0 kohm, half the source resistance of the 62 and 38 um divider
xrgvcc vcc vgbias gnd rppd w=0.5u l=59u
xrgtop vdig vgbias gnd rppd w=0.5u l=90.4u
xrgbot vgbias gnd gnd rppd w=0.5u l=17.43u

* varactor pair
* the gates are ac coupled because at the 1.5 V base level the svaricap sits in flat accumulation
* coupling caps have their bottom plate on the base, where its substrate load only adds fixed c
* 40 um plates, because 30 um ones kept about a fifth of the varactor swing from the tank
xcvp vgp bp cap_cmim w=40u l=40u
xcvn vgn bn cap_cmim w=40u l=40u
* 40 kohm rppd, because rhigh here made the common-mode oscillation of rhigh unit resistors worse
xrvp vgp vgbias gnd rppd w=0.5u l=80u
xrvn vgn vgbias gnd rppd w=0.5u l=80u
xrwell vtune well gnd rppd w=0.5u l=40u
* l at its minimum for q, nx=10 is the largest the pcell draws
xvar vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=10
* four more columns in a second device, for range below vtune 0.75 V where a fast part's band
* bottom rises when hot (doc/failures/band-bottom-hot.md)
xvar2 vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=4

.ends elvnr_bank

.subckt elvnr_bank_unit bp bn gate bias gnd
* 13.4 fF a side on and 5.9 fF off at fast_hot, a step of 7.5 fF, with an on-state q of 16
* 3.1 um plates restore the step that the wider switch takes off
* the bottom plate sits on a and b as drawn, where an on switch holds it at the virtual ground
xca bp a cap_cmim w=3.1u l=3.1u
xcb bn b cap_cmim w=3.1u l=3.1u
* 14 um for an on-state q of 16 at fast_hot, against 11.3 with 10 um
* six 2.33 um fingers keep the unit pitch at 5 um, which the finger width sets
xsw a gate b gnd sg13_lv_nmos w=14u l=0.13u ng=6
* 20 kohm keeps the off-state loss near 19 uS
* rhigh would add less c and loss, but it set off a common-mode oscillation near 1.4 GHz at slow_cold
* a longer rppd adds more off capacitance than it saves in loss
xra a bias gnd rppd w=0.5u l=40u
xrb b bias gnd rppd w=0.5u l=40u
* 140 fF, 10 fF per um of switch, because the small bit drivers cannot hold the gate line while the
* source and drain move, and the wider channel couples more of the base common mode into it
xcg gate gnd cap_cmim w=9.7u l=9.7u
.ends elvnr_bank_unit

.subckt elvnr_bank_inv y a vdig gnd
xp y a vdig vdig sg13_lv_pmos w=1u l=0.13u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends elvnr_bank_inv
