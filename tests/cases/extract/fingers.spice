* finger cases for the collapse of parallel MOS fingers
* ------------------------------------------------------------------------
.subckt fingers vdd vss a b g1 g2 tune n1 n2
* one device in both orientations, explicit areas
Xa1 a g1 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
Xa2 vss g1 a vss sg13_lv_nmos ad=2p pd=10.4u as=1.8p ps=10.36u w=10u l=0.13u pre_layout=0
Xa3 a g1 vss vss sg13_lv_nmos ad=1.7p pd=10.34u as=2.1p ps=10.42u w=10u l=0.13u pre_layout=0
* a varactor: one finger with as=0 beside one with explicit areas
Xv1 tune n1 tune vss sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.2u pre_layout=0
Xv2 tune n1 tune vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.5p ps=9u w=10u l=0.2u pre_layout=0
* two devices that differ only in l
Xl1 b g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
Xl2 b g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
* fingers of one gate on different drains
Xd1 n1 g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
Xd2 n2 g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
* a pMOS pair and elements that are no MOS
Xp1 b g1 vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u
Xp2 b g1 vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u
Xr1 a vdd vss rppd l=2.8u w=4u b=0
C1 a vss 1e-15
.ends fingers
