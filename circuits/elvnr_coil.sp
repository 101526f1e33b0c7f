.subckt elvnr_coil bp bn ct gnd

* half windings, coupled
* 45.94 pH halves with k = 0.4 give 64.3 pH a side in the differential mode, which centres the bands of the
* extracted cells on the trim's 24.2 GHz between band 0 of the ss part and band 15 of the ff part at test conditions
* both halves are written in the direction of the differential current, so the coupling aids it
lp bp wp 45.94p
ln wn bn 45.94p
kpn lp ln 0.4

* series loss, q = 15 at 24 GHz
* 0.651 ohm a side is wL/Q at 24.15 GHz; tc1 is aluminium's, so Q falls to about 12 at 105 C
rp wp ct 0.651 tc1=3e-3
rn ct wn 0.651 tc1=3e-3

* interwinding capacitance
* this and the substrate capacitance scale with the winding's diameter, about as L for one turn
cw bp bn 3.52f

* substrate capacitance and its loss, each end
csp bp sp 5.29f
rsp sp gnd 60
csn bn sn 5.29f
rsn sn gnd 60

.ends elvnr_coil
