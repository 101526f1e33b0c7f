.subckt elvnr_tail emp emn vbias en tail0 tail1 tail2 vcc vdig gnd

* ptat core, about 78 uA a branch at 27 c
* the current is vt ln 8 over xrr2, whose rppd moves only 170 ppm/k
xmr1 pg pg vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2
xmr2 vr pg vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2
* nx 1 against nx 8 for the vbe difference
xqr1 vr vr gnd gnd npn13G2 Nx=1
xqr2 pg vr er2 gnd npn13G2 Nx=8
* about 0.69 kohm, 54 mV at 27 c, for about 78 uA
* the drawn tank with its larger varactor takes about half as much current again as the schematic's
xrr2 er2 gnd gnd rppd w=1u l=2.54u

* bias line driver, six times the core branch into two units at the leg density
* a separate diode keeps the leg base current out of the ptat loop
xmr3 vbias pg vcc vcc sg13_lv_pmos w=60u l=0.5u ng=12
xqr3 vbias vbias er3 gnd npn13G2 Nx=2
* replica of the leg switches, two units wide, on the legs' own gate level
* vcc and vdig come from separate regulators, and a replica gate at 0.8 vcc lost the output 9%
* against the legs at vdig 1.14 V and vcc 1.57 V
xmr3s er3 en gnd gnd sg13_lv_nmos w=4u l=0.13u
* standby replica, on while en is low, so the bias line holds its level then
xmr3b er3 rgb gnd gnd sg13_lv_nmos w=4u l=0.13u
* rgb is rg with en low and ground with en high; the pmos well sits on rg
xmbp rgb en rg rg sg13_lv_pmos w=1u l=0.13u
xmbn rgb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* about 10 fF, so the en edge coupled through the inverter's overlap kicks rgb a few mV above rg
* instead of 40 mV, where it reached 1.295 V against ground at slow_cold and 1.57 V
xcgb gnd rgb cap_cmim w=2.6u l=2.6u

* standby gate level at 0.8 vcc, about 2.5 uA
* this equals vdig at every corner (1.144, 1.2, 1.256 V) and never comes from vdig,
* so the bias line holds its level while en is low or vdig is still down
xrg0 vcc rg gnd rhigh w=0.5u l=40u
xrg1 rg rg1 gnd rhigh w=0.5u l=40u
xrg2 rg1 rg2 gnd rhigh w=0.5u l=40u
xrg3 rg2 rg3 gnd rhigh w=0.5u l=40u
xrg4 rg3 gnd gnd rhigh w=0.5u l=40u
* about 80 fF on rg, which pays the charge of the standby gate when en falls
* without it rg dipped from 1.24 to 0.75 V and the bias line rose 0.12 V for a nanosecond
xcrg rg gnd cap_cmim w=12u l=4.4u

* start-up
* with the core off, ss sits at ground and xmsu pulls vr up
* once the core runs, xmss is in triode and holds ss within 0.1 V of vcc, so xmsu leaks under 0.1 nA
xmss ss pg vcc vcc sg13_lv_pmos w=2u l=0.5u
* about 590 kohm, 2.5 uA
xrss0 ss ssm gnd rhigh w=0.5u l=100u
xrss1 ssm gnd gnd rhigh w=0.5u l=100u
* long and narrow to keep the kick small
xmsu vr ss vcc vcc sg13_lv_pmos w=0.5u l=2u

* bit enables, en and tail bit
xnand0 g0b en tail0 vdig gnd elvnr_tail_nand
xinv0 g0 g0b vdig gnd elvnr_tail_inv
xnand1 g1b en tail1 vdig gnd elvnr_tail_nand
xinv1 g1 g1b vdig gnd elvnr_tail_inv
xnand2 g2b en tail2 vdig gnd elvnr_tail_nand
xinv2 g2 g2b vdig gnd elvnr_tail_inv

* legs, emp side
* base leg 1.9 mA, then 0.39, 0.78, 1.55 mA; emitter switch width tracks nx
xqpb emp vbias epb gnd npn13G2 Nx=10
xmpb epb en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
xtpb epb gnd gnd rhigh w=0.5u l=100u
xqp0 emp vbias ep0 gnd npn13G2 Nx=2
xmp0 ep0 g0 gnd gnd sg13_lv_nmos w=4u l=0.13u
xtp0 ep0 gnd gnd rhigh w=0.5u l=100u
xqp1 emp vbias ep1 gnd npn13G2 Nx=4
xmp1 ep1 g1 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xtp1 ep1 gnd gnd rhigh w=0.5u l=100u
xqp2 emp vbias ep2 gnd npn13G2 Nx=8
xmp2 ep2 g2 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
xtp2 ep2 gnd gnd rhigh w=0.5u l=100u

* legs, emn side
xqnb emn vbias enb gnd npn13G2 Nx=10
xmnb enb en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
xtnb enb gnd gnd rhigh w=0.5u l=100u
xqn0 emn vbias en0 gnd npn13G2 Nx=2
xmn0 en0 g0 gnd gnd sg13_lv_nmos w=4u l=0.13u
xtn0 en0 gnd gnd rhigh w=0.5u l=100u
xqn1 emn vbias en1 gnd npn13G2 Nx=4
xmn1 en1 g1 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xtn1 en1 gnd gnd rhigh w=0.5u l=100u
xqn2 emn vbias en2 gnd npn13G2 Nx=8
xmn2 en2 g2 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
xtn2 en2 gnd gnd rhigh w=0.5u l=100u

* bias line decoupling, about 0.9 pF
* without it the tail bases couple the emitter swing onto vbias and the amplitude rings at about 190 MHz
* the cap sits behind about 130 ohm of rppd
xrvb vbias vbf gnd rppd w=2u l=1u
xcvb vbf gnd cap_cmim w=24u l=24u

.ends elvnr_tail

.subckt elvnr_tail_nand y a b vdig gnd
xpa y a vdig vdig sg13_lv_pmos w=1u l=0.13u
xpb y b vdig vdig sg13_lv_pmos w=1u l=0.13u
xna y a mid gnd sg13_lv_nmos w=1u l=0.13u
xnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
* about 10 fF, so the en edge coupled through the gate-drain overlap kicks the output
* a few mV above vdig instead of up to 63 mV
xcy y gnd cap_cmim w=2.6u l=2.6u
* about 30 fF on the series node, bottom plate on the node
* a bit falling while en is low leaves the node between two off devices, and the bit's gate
* kicked it 0.14 V below ground, 1.40 V across xna; this holds the kick near 20 mV
xcm gnd mid cap_cmim w=4.5u l=4.5u
.ends elvnr_tail_nand

.subckt elvnr_tail_inv y a vdig gnd
* sized to drive up to 32 um of switch gate on both sides
xp y a vdig vdig sg13_lv_pmos w=3u l=0.13u
xn y a gnd gnd sg13_lv_nmos w=1.5u l=0.13u
.ends elvnr_tail_inv
