.subckt elvnr vcc vdig gnd en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref
xcore vcc vdig gnd bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias elvnr_core
xcoil bp bn ct gnd elvnr_coil
xoutput bp bn out outi det det_ref vbias en vcc gnd elvnr_output

* supply decoupling, 10 pF on vcc and 2 pF on vdig
xdvcc vcc gnd cap_cmim w=82u l=82u
xdvdig vdig gnd cap_cmim w=36u l=37u
.ends elvnr
