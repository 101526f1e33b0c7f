elvnr buffer and detector driven from an ideal tank at 0.4 V peak
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

* separate supplies, so each block's current can be read
vtail vcc 0 {vdd}
vbuffer vccbuf 0 {vdd}
vdetector vccdet 0 {vdd}
vdigital vdig 0 {vdig}

venable esrc 0 {vdig}
renable esrc en 200

* tail at code 0 for its reference, legs held at vcc - 1 V
vemitter emp 0 {vdd-1}
xtail emp emp vbias en 0 0 0 vcc vdig 0 elvnr_tail

* tank drive, antiphase, 50 ohm a side
.param amplitude=0.4
vbp srcp 0 dc {vdd-0.005} ac 1 sin({vdd-0.005} {amplitude} 24.15g 0 0 0)
rbp srcp bp 50
vbn srcn 0 dc {vdd-0.005} ac 1 180 sin({vdd-0.005} {amplitude} 24.15g 0 0 180)
rbn srcn bn 50

xbuffer bp bn out outi vbias en vccbuf 0 elvnr_buffer
xdetector outi det det_ref vbias en vccdet 0 elvnr_detector

* loads: 50 ohm on out, tester inputs on det and det_ref
rload out 0 50
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p

.control
set num_threads=1

* base loading at the operating point, each side
ac lin 1 24.15g 24.15g
let admittance_p = -i(vbp)/v(bp)
let admittance_n = -i(vbn)/v(bn)
let conductance_p_ms = 1e3*real(admittance_p)
let capacitance_p_ff = 1e15*imag(admittance_p)/(2*pi*24.15e9)
let conductance_n_ms = 1e3*real(admittance_n)
let capacitance_n_ff = 1e15*imag(admittance_n)/(2*pi*24.15e9)
print conductance_p_ms capacitance_p_ff conductance_n_ms capacitance_n_ff

tran 0.5p 14n
meas tran out_max max v(out) from=12n to=14n
meas tran out_min min v(out) from=12n to=14n
meas tran bp_max max v(bp) from=12n to=14n
meas tran bp_min min v(bp) from=12n to=14n
meas tran outi_max max v(outi) from=12n to=14n
meas tran outi_min min v(outi) from=12n to=14n
meas tran buffer_current avg i(vbuffer) from=12n to=14n
meas tran detector_current avg i(vdetector) from=12n to=14n
meas tran det_avg avg v(det) from=12n to=14n
meas tran det_ref_avg avg v(det_ref) from=12n to=14n
meas tran det_early avg v(det) from=4n to=6n
let out_peak_mv = 500*(out_max - out_min)
let bp_peak_mv = 500*(bp_max - bp_min)
let buffer_ma = -1e3*buffer_current
let detector_ma = -1e3*detector_current
let reading_mv = 1e3*(det_avg - det_ref_avg)
let reading_early_mv = 1e3*(det_early - det_ref_avg)
print out_peak_mv bp_peak_mv buffer_ma detector_ma reading_mv reading_early_mv
print outi_max outi_min
.endc
.end
