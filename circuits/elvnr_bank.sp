.subckt elvnr_bank bp bn vtune band0 band1 band2 band3 vdig gnd

* bit drivers
* the bias node is the complement of the bit divided to about 0.65 V, so an off switch keeps its drain above the substrate and under 1.3 V from its gate
xinvb0 bandb0 band0 vdig gnd elvnr_bank_inv
xinvg0 gate0 bandb0 vdig gnd elvnr_bank_inv
xrtop0 bandb0 bias0 gnd rppd w=0.5u l=46u
xrbot0 bias0 gnd gnd rppd w=0.5u l=54u
xinvb1 bandb1 band1 vdig gnd elvnr_bank_inv
xinvg1 gate1 bandb1 vdig gnd elvnr_bank_inv
xrtop1 bandb1 bias1 gnd rppd w=0.5u l=46u
xrbot1 bias1 gnd gnd rppd w=0.5u l=54u
xinvb2 bandb2 band2 vdig gnd elvnr_bank_inv
xinvg2 gate2 bandb2 vdig gnd elvnr_bank_inv
xrtop2 bandb2 bias2 gnd rppd w=0.5u l=46u
xrbot2 bias2 gnd gnd rppd w=0.5u l=54u
xinvb3 bandb3 band3 vdig gnd elvnr_bank_inv
xinvg3 gate3 bandb3 vdig gnd elvnr_bank_inv
xrtop3 bandb3 bias3 gnd rppd w=0.5u l=46u
xrbot3 bias3 gnd gnd rppd w=0.5u l=54u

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

* varactor gate bias, about 0.45 V
* centres the 1.1 V vtune range on the steepest part of the c-v curve
xrgtop vdig vgbias gnd rppd w=0.5u l=62u
xrgbot vgbias gnd gnd rppd w=0.5u l=38u

* varactor pair
* the gates are ac coupled because at the 1.5 V base level the svaricap sits in flat accumulation
* coupling caps have their bottom plate on the base, where its substrate load only adds fixed c
xcvp vgp bp cap_cmim w=30u l=30u
xcvn vgn bn cap_cmim w=30u l=30u
xrvp vgp vgbias gnd rppd w=0.5u l=80u
xrvn vgn vgbias gnd rppd w=0.5u l=80u
xrwell vtune well gnd rppd w=0.5u l=40u
* l at its minimum for q, nx=11 for about 55 fF of swing
xvar vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=11

* estimated wire loads
xwbp bp gnd cparasitic c=3f
xwbn bn gnd cparasitic c=3f

.ends elvnr_bank

.subckt elvnr_bank_unit bp bn gate bias gnd
* 10.9 fF each, 7.1 fF per side once the off state is taken away
xca a bp cap_cmim w=2.65u l=2.65u
xcb b bn cap_cmim w=2.65u l=2.65u
* 105 ohm on, 3.9 fF off, the balance between bank loss and floor
xsw a gate b gnd sg13_lv_nmos w=6u l=0.13u ng=2
* 20 kohm keeps the off-state loss small
xra a bias gnd rppd w=0.5u l=40u
xrb b bias gnd rppd w=0.5u l=40u
.ends elvnr_bank_unit

.subckt elvnr_bank_inv y a vdig gnd
xp y a vdig vdig sg13_lv_pmos w=1u l=0.13u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends elvnr_bank_inv
