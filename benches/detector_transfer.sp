elvnr detector transfer against input amplitude
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

vsupply vcc 0 {vdd}
vdigital vdig 0 {vdig}
venable esrc 0 {vdig}
renable esrc en 200

* tail at code 0 for its reference, legs held at vcc - 1 V
vemitter emp 0 {vdd-1}
xtail emp emp vbias en 0 0 0 vcc vdig 0 elvnr_tail

* tank drive, antiphase, 50 ohm a side
.param amplitude=0.4
vbp srcp 0 sin({vdd-0.005} {amplitude} 24.15g 0 0 0)
rbp srcp bp 50
vbn srcn 0 sin({vdd-0.005} {amplitude} 24.15g 0 0 180)
rbn srcn bn 50

xbuffer bp bn out outi vbias en vcc 0 elvnr_buffer
xdetector outi det det_ref vbias en vcc 0 elvnr_detector

* loads: 50 ohm on out, tester inputs on det and det_ref
rload out 0 50
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p

.control
set num_threads=1
foreach amplitude 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  alterparam amplitude=$amplitude
  reset
  tran 0.5p 16n
  meas tran out_max max v(out) from=14n to=16n
  meas tran out_min min v(out) from=14n to=16n
  meas tran det_avg avg v(det) from=14n to=16n
  meas tran det_ref_avg avg v(det_ref) from=14n to=16n
  let out_peak = (out_max - out_min)/2
  let reading = det_avg - det_ref_avg
  echo "transfer $amplitude $&out_peak $&reading"
  destroy all
end
.endc
.end
