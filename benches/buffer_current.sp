elvnr buffer current, gain, loading and stress with the bases driven from ideal sources
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

* the bases are driven without source resistance, so the base swing is the amplitude itself
* every run folder holds an overrides.spice, empty or setting amplitude, vdd and vdig again
.param amplitude=0.34
.include overrides.spice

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

* bases at vcc, antiphase
vbp bp 0 dc {vdd} ac 1 sin({vdd} {amplitude} 24.15g 0 0 0)
vbn bn 0 dc {vdd} ac 1 180 sin({vdd} {amplitude} 24.15g 0 0 180)

xbuffer bp bn out outi vbias en vccbuf 0 elvnr_buffer
xdetector outi det det_ref vbias en vccdet 0 elvnr_detector

* loads
rload out 0 50
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p

.control
set num_threads=1

* bases still
op
let still_ma = -1e3*i(vbuffer)
let outi_dc = v(outi)
print still_ma outi_dc

* base loading at the operating point
ac lin 1 24.15g 24.15g
let admittance_p = -i(vbp)/v(bp)
let admittance_n = -i(vbn)/v(bn)
let conductance_p_ms = 1e3*real(admittance_p)
let capacitance_p_ff = 1e15*imag(admittance_p)/(2*pi*24.15e9)
let conductance_n_ms = 1e3*real(admittance_n)
let capacitance_n_ff = 1e15*imag(admittance_n)/(2*pi*24.15e9)
print conductance_p_ms capacitance_p_ff conductance_n_ms capacitance_n_ff

* swing, settled over the last 2 ns
tran 0.5p 14n
meas tran out_max max v(out) from=12n to=14n
meas tran out_min min v(out) from=12n to=14n
meas tran bp_max max v(bp) from=12n to=14n
meas tran bp_min min v(bp) from=12n to=14n
meas tran outi_max max v(outi) from=12n to=14n
meas tran outi_min min v(outi) from=12n to=14n
meas tran outi_avg avg v(outi) from=12n to=14n
meas tran buffer_current avg i(vbuffer) from=12n to=14n
meas tran det_avg avg v(det) from=12n to=14n
meas tran det_ref_avg avg v(det_ref) from=12n to=14n
let out_peak_mv = 500*(out_max - out_min)
let bp_peak_mv = 500*(bp_max - bp_min)
let gain = out_peak_mv/bp_peak_mv
let buffer_ma = -1e3*buffer_current
let reading_mv = 1e3*(det_avg - det_ref_avg)
print out_peak_mv bp_peak_mv gain buffer_ma reading_mv outi_max outi_min outi_avg

* settled peaks of the lv mos pairs and npn vce
* sources and bulks sit on gnd or vcc, so these pairs include the largest of each device
* the gate of xmsg sits at vdig and is left out
let mp_ds = v(outi)
meas tran mp_ds_hi max mp_ds from=12n to=14n
meas tran mp_ds_lo min mp_ds from=12n to=14n
let mp_gs = v(xbuffer.gp)
meas tran mp_gs_hi max mp_gs from=12n to=14n
meas tran mp_gs_lo min mp_gs from=12n to=14n
let mp_dg = v(outi)-v(xbuffer.gp)
meas tran mp_dg_hi max mp_dg from=12n to=14n
meas tran mp_dg_lo min mp_dg from=12n to=14n
let mn_ds = v(xbuffer.outn)
meas tran mn_ds_hi max mn_ds from=12n to=14n
meas tran mn_ds_lo min mn_ds from=12n to=14n
let mn_gs = v(xbuffer.gn)
meas tran mn_gs_hi max mn_gs from=12n to=14n
meas tran mn_gs_lo min mn_gs from=12n to=14n
let mn_dg = v(xbuffer.outn)-v(xbuffer.gn)
meas tran mn_dg_hi max mn_dg from=12n to=14n
meas tran mn_dg_lo min mn_dg from=12n to=14n
let msg_ds = v(xbuffer.sg)
meas tran msg_ds_hi max msg_ds from=12n to=14n
meas tran msg_ds_lo min msg_ds from=12n to=14n
let msg_dg = v(xbuffer.sg)-v(en)
meas tran msg_dg_hi max msg_dg from=12n to=14n
meas tran msg_dg_lo min msg_dg from=12n to=14n
let mpd_ds = v(vccbuf)-v(xbuffer.pd)
meas tran mpd_ds_hi max mpd_ds from=12n to=14n
meas tran mpd_ds_lo min mpd_ds from=12n to=14n
let mpm_ds = v(vccbuf)-v(xbuffer.vg)
meas tran mpm_ds_hi max mpm_ds from=12n to=14n
meas tran mpm_ds_lo min mpm_ds from=12n to=14n
let mpm_dg = v(xbuffer.vg)-v(xbuffer.pd)
meas tran mpm_dg_hi max mpm_dg from=12n to=14n
meas tran mpm_dg_lo min mpm_dg from=12n to=14n
let md_ds = v(xbuffer.vg)
meas tran md_ds_hi max md_ds from=12n to=14n
meas tran md_ds_lo min md_ds from=12n to=14n
let qp_vce_v = v(vccbuf)-v(outi)
meas tran qp_vce max qp_vce_v from=12n to=14n
let qn_vce_v = v(vccbuf)-v(xbuffer.outn)
meas tran qn_vce max qn_vce_v from=12n to=14n
let qd_vce_v = v(xbuffer.vrep)-v(xbuffer.qc)
meas tran qd_vce max qd_vce_v from=12n to=14n
let qc_vce_v = v(xbuffer.qc)
meas tran qc_vce max qc_vce_v from=12n to=14n
let qs_vce_v = v(xbuffer.tc)-v(xbuffer.es)
meas tran qs_vce max qs_vce_v from=12n to=14n
let sg_vce_v = v(xbuffer.pd)-v(xbuffer.sg)
meas tran sg_vce max sg_vce_v from=12n to=14n

* harmonics of out over the last period
fourier 24.15g v(out)

* loading of each base at full swing, from the fundamentals of its current and voltage over the last period
fourier 24.15g i(vbp) v(bp) i(vbn) v(bn)
.endc
.end
