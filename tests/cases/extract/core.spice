* rtwo_core, extracted by Magic
.subckt rtwo_core vcc vss y0 y4
Xpair_a ring xcell0_pair_base_a xcell0_emitter vss npn13g2 nx=2
Xpair_b ring xcell0_pair_base_b xcell0_emitter vss npn13g2 nx=2
X3 ring xcell0_gate_a cap_cmim l=25u w=25u
X4 xcell0_pair_base_a ring vss rppd l=1.3u w=1u b=0
X5 ring vcc vss rppd l=2.8u w=4u b=0
X6 vcc ring vss rppd l=2.8u w=4u
+ b=0
X7 xcell0_follower_base_a vccbuf y0 vss npn13g2 nx=4
X8 ring xcell0_pair_base_b vss rppd l=1.3u w=1u b=0
Cw0 ring vss 2e-14
Cw1 ring 0 1e-14
Cw2 ring xcell0_gate_a 1.5e-15
Cw3 ring xcell0_emitter 4e-16
Cw4 ring y0 3e-16
Cw5 vcc vss 5e-15
Rfloat0 net_1_2 0 1e15
.ends rtwo_core
