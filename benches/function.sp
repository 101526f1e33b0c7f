elvnr function at band 8, tail 4, vtune 0.75 V
.include $ROOT/circuits/elvnr.sp
* trapezoidal at 0.5 ps reads the frequency within 0.1%, where gear at this step read 0.3% low
* the tolerances of the macro's other decks: with the default 1 uV and 1 pA the operating point with en low
* stopped on an off leg at ss and 105 C, with passives of either corner, and the typical deck reads the same
.option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10

* supplies through their source resistance
vsupply vsrc 0 {vdd}
rsupply vsrc vcc 0.5
vdigital dsrc 0 {vdig}
rdigital dsrc vdig 1

* enable edge at 0.2 ns, 50 ps, from a 200 ohm driver
venable esrc 0 pwl(0 0 0.2n 0 0.25n {vdig})
renable esrc en 200

* band 8, tail 4, vtune 0.75 V
vband0 b0src 0 0
rband0 b0src band0 1k
vband1 b1src 0 0
rband1 b1src band1 1k
vband2 b2src 0 0
rband2 b2src band2 1k
vband3 b3src 0 {vdig}
rband3 b3src band3 1k
vtail0 t0src 0 0
rtail0 t0src tail0 1k
vtail1 t1src 0 0
rtail1 t1src tail1 1k
vtail2 t2src 0 {vdig}
rtail2 t2src tail2 1k
vtune vtsrc 0 0.75
rtune vtsrc vtune 1k

xdut vcc vdig 0 en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref elvnr

* loads: 50 ohm on out, tester inputs on det and det_ref
rload out 0 50
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p

* seeded tank noise, 4kTG of a 7 mS tank at 27 C sampled every 5 ps
* a balanced transient has nothing else that starts the differential mode
inoise xdut.bp xdut.bn dc 0 trrandom(2 5p 0 3.4u 0)

.control
set num_threads=1
* the kit's varactor well diode has no capacitance above about 50 C under its default temperature law
altermod xdut.xcore.xbank.xvar:dsubw tlevc=1
altermod xdut.xcore.xbank.xvar2:dsubw tlevc=1
save v(xdut.bp) v(xdut.bn) v(out)
tran 0.5p 12n
wrdata function.txt v(xdut.bp) v(xdut.bn) v(out)
.endc
.end
