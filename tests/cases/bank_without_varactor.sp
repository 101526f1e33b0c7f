.subckt elvnr_bank bp bn vtune vcc vdig gnd
xrgvcc vcc vgbias gnd rppd w=0.5u l=59u
xrgtop vdig vgbias gnd rppd w=0.5u l=55u
xrgbot vgbias gnd gnd rppd w=0.5u l=45u
xcvp vgp bp cap_cmim w=30u l=30u
xcvn vgn bn cap_cmim w=30u l=30u
xrvp vgp vgbias gnd rppd w=0.5u l=80u
xrvn vgn vgbias gnd rppd w=0.5u l=80u
xrwell vtune well gnd rppd w=0.5u l=40u
.ends elvnr_bank
