.subckt elvnr_coil bp bn ct gnd

* half windings, coupled
* l = 58p with k = 0.4 gives 81 pH a side in the differential mode, sized for the 490 fF a side at band 8
* both halves are written in the direction of the differential current, so the coupling aids it
lp bp wp 58p
ln wn bn 58p
kpn lp ln 0.4

* series loss
* 0.82 ohm is wL/Q at 24.15 GHz; tc1 is aluminium's, so Q falls to about 12 at 105 C
rp wp ct 0.82 tc1=3e-3
rn ct wn 0.82 tc1=3e-3

* interwinding capacitance
cw bp bn 4f

* substrate capacitance and its loss, each end
csp bp sp 6f
rsp sp gnd 60
csn bn sn 6f
rsn sn gnd 60

.ends elvnr_coil
