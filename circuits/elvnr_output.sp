.subckt elvnr_output bp bn out outi det det_ref vbias en vcc gnd
xbuffer bp bn out outi vbias en vcc gnd elvnr_buffer
xdetector outi det det_ref vbias en vcc gnd elvnr_detector
.ends elvnr_output
