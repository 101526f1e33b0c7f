* a two-level hierarchy with every kind of kit device the stress bench looks for
.subckt leaf a b c gnd
xq a b c gnd npn13G2 Nx=2
xm c b gnd gnd sg13_lv_nmos w=1u
+ l=0.13u
xr a c gnd rppd w=1u l=2u
.ends leaf

.subckt top vcc in out 0
xleaf vcc in mid 0 leaf
xp out in vcc vcc sg13_lv_pmos w=2u l=0.13u
.ends top
