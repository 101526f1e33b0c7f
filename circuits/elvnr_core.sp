.subckt elvnr_core vcc vdig gnd bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias
xstage vcc bp bn emp emn ct gnd elvnr_stage
xbank bp bn vtune band0 band1 band2 band3 vcc vdig gnd elvnr_bank
xtail emp emn vbias en tail0 tail1 tail2 vcc vdig gnd elvnr_tail
.ends elvnr_core
