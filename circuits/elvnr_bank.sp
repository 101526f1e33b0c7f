.subckt elvnr_bank bp bn vtune band0 band1 band2 band3 vdig gnd

* bit drivers
* the bias node sits at 0.54 vdig for an off bit, so an off switch keeps its drain above the substrate and under 1.3 V from its gate
* xrlift holds it at 0.1 vdig for an on bit, because the base common mode pulls the switch terminals
* about 80 mV below their bias, and with them at ground a gate at 1.26 V saw 1.325 V
xinvb0 bandb0 band0 vdig gnd elvnr_bank_inv
xinvg0 gate0 bandb0 vdig gnd elvnr_bank_inv
xrtop0 bandb0 bias0 gnd rppd w=0.5u l=40u
xrbot0 bias0 gnd gnd rppd w=0.5u l=40u
xrlift0 vdig bias0 gnd rppd w=0.5u l=180u
xinvb1 bandb1 band1 vdig gnd elvnr_bank_inv
xinvg1 gate1 bandb1 vdig gnd elvnr_bank_inv
xrtop1 bandb1 bias1 gnd rppd w=0.5u l=40u
xrbot1 bias1 gnd gnd rppd w=0.5u l=40u
xrlift1 vdig bias1 gnd rppd w=0.5u l=180u
xinvb2 bandb2 band2 vdig gnd elvnr_bank_inv
xinvg2 gate2 bandb2 vdig gnd elvnr_bank_inv
xrtop2 bandb2 bias2 gnd rppd w=0.5u l=40u
xrbot2 bias2 gnd gnd rppd w=0.5u l=40u
xrlift2 vdig bias2 gnd rppd w=0.5u l=180u
xinvb3 bandb3 band3 vdig gnd elvnr_bank_inv
xinvg3 gate3 bandb3 vdig gnd elvnr_bank_inv
xrtop3 bandb3 bias3 gnd rppd w=0.5u l=40u
xrbot3 bias3 gnd gnd rppd w=0.5u l=40u
xrlift3 vdig bias3 gnd rppd w=0.5u l=180u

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

* varactor gate bias, 0.45 vdig
* splits the tuning range about equally above and below vtune 0.75 V, where the trim reads
xrgtop vdig vgbias gnd rppd w=0.5u l=55u
xrgbot vgbias gnd gnd rppd w=0.5u l=45u

* varactor pair
* the gates are ac coupled because at the 1.5 V base level the svaricap sits in flat accumulation
* coupling caps have their bottom plate on the base, where its substrate load only adds fixed c
xcvp vgp bp cap_cmim w=30u l=30u
xcvn vgn bn cap_cmim w=30u l=30u
* 40 kohm rppd, because rhigh here made the common-mode oscillation of rhigh unit resistors worse
xrvp vgp vgbias gnd rppd w=0.5u l=80u
xrvn vgn vgbias gnd rppd w=0.5u l=80u
xrwell vtune well gnd rppd w=0.5u l=40u
* l at its minimum for q, nx=10 is the largest the pcell draws
xvar vgp well vgn gnd sg13_hv_svaricap w=9.74u l=0.3u Nx=10

.ends elvnr_bank

.subckt elvnr_bank_unit bp bn gate bias gnd
* 10.8 fF a side on and 4.1 fF off, a step of 6.7 fF
* 3 um plates, because the drawn core's wiring capacitance narrowed the band range below the process spread
xca a bp cap_cmim w=3u l=3u
xcb b bn cap_cmim w=3u l=3u
* wider with the larger plates, so the on loss stays near that of the first unit
* four 2.5 um fingers fit the drawn unit pitch of 5 um
xsw a gate b gnd sg13_lv_nmos w=10u l=0.13u ng=4
* 20 kohm keeps the off-state loss near 22 uS
* rhigh would add less c and loss, but it set off a common-mode oscillation near 1.4 GHz at slow_cold
xra a bias gnd rppd w=0.5u l=40u
xrb b bias gnd rppd w=0.5u l=40u
* 100 fF of gate decoupling, because the small bit drivers cannot hold the gate line while the
* source and drain move at start-up, and the gate then rose 43 mV above vdig at fast_cold
xcg gate gnd cap_cmim w=8.2u l=8.2u
.ends elvnr_bank_unit

.subckt elvnr_bank_inv y a vdig gnd
xp y a vdig vdig sg13_lv_pmos w=1u l=0.13u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends elvnr_bank_inv
