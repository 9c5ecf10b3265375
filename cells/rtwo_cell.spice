* rtwo_cell.spice    RTWO gain cell with tap followers
* written by pemring netlist from designs/rtwo_cell.json; rebuild it, do not edit
.subckt rtwo_cell a b base_a base_b vcc vccbuf vss vtune vbias vref ya yb
Xpair_a           a           pair_base_a     emitter vss npn13G2      Nx=1
Xpair_outer_a     a           pair_base_a     emitter vss npn13G2      Nx=1
Xpair_b           b           pair_base_b     emitter vss npn13G2      Nx=1
Xpair_outer_b     b           pair_base_b     emitter vss npn13G2      Nx=1
Xbase_resistor_a  base_a      pair_base_a     vss         rppd         w=1u l=1.3u b=0
Xbase_resistor_b  base_b      pair_base_b     vss         rppd         w=1u l=1.3u b=0
Xtail             emitter     vbias           vss     vss sg13_lv_nmos w=200u l=0.3u ng=20
Xfeed_a           vcc         a               vss         rppd         w=4u l=2.8u b=0
Xfeed_b           vcc         b               vss         rppd         w=4u l=2.8u b=0
Xcoupling_a       a           gate_a                      cap_cmim     w=25u l=25u
Xcoupling_b       b           gate_b                      cap_cmim     w=25u l=25u
Xvaractor_a       vtune       gate_a          vtune   vss sg13_lv_nmos w=70u l=0.25u ng=7
Xvaractor_b       vtune       gate_b          vtune   vss sg13_lv_nmos w=70u l=0.25u ng=7
Xbias_a           vref        gate_a          vss         rppd         w=0.5u l=1.5u b=0
Xbias_b           vref        gate_b          vss         rppd         w=0.5u l=1.5u b=0
Xtap_coupling_a   a           follower_base_a             cap_cmim     w=4u l=4u
Xtap_shunt_a      vss         follower_base_a             cap_cmim     w=4.5u l=4.5u
Xfollower_bias_a  vccbuf      follower_base_a vss         rppd         w=0.5u l=3u b=0
Xtap_coupling_b   b           follower_base_b             cap_cmim     w=4u l=4u
Xtap_shunt_b      vss         follower_base_b             cap_cmim     w=4.5u l=4.5u
Xfollower_bias_b  vccbuf      follower_base_b vss         rppd         w=0.5u l=3u b=0
Xfollower_a       vccbuf      follower_base_a ya      vss npn13G2      Nx=4
Xfollower_b       vccbuf      follower_base_b yb      vss npn13G2      Nx=4
Xsink_a           ya          sink_gate_a     vss     vss sg13_lv_nmos w=80u l=0.13u ng=8
Xsink_b           yb          sink_gate_b     vss     vss sg13_lv_nmos w=80u l=0.13u ng=8
Xsink_reference_a sink_gate_a sink_gate_a     vss     vss sg13_lv_nmos w=10u l=0.13u ng=1
Xsink_feed_a      vccbuf      sink_gate_a     vss         rppd         w=0.5u l=4.5u b=0
Xsink_reference_b sink_gate_b sink_gate_b     vss     vss sg13_lv_nmos w=10u l=0.13u ng=1
Xsink_feed_b      vccbuf      sink_gate_b     vss         rppd         w=0.5u l=4.5u b=0
.ends rtwo_cell
