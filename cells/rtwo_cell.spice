* rtwo_cell.spice    RTWO gain cell with tap followers
* written by pemring netlist from designs/rtwo_cell.json; rebuild it, do not edit
.subckt rtwo_cell a b vcc vccbuf vss vtune vbias vref ya yb
Xpair_a     a       b      emitter vss npn13G2      Nx=2
Xpair_b     b       a      emitter vss npn13G2      Nx=2
Xtail       emitter vbias  vss     vss sg13_lv_nmos w=200u l=0.3u ng=20
Xfeed_a     vcc     a      vss         rppd         w=4u l=2.8u b=0
Xfeed_b     vcc     b      vss         rppd         w=4u l=2.8u b=0
Xcoupling_a a       gate_a             cap_cmim     w=25u l=25u
Xcoupling_b b       gate_b             cap_cmim     w=25u l=25u
Xvaractor_a vtune   gate_a vtune   vss sg13_lv_nmos w=160u l=0.13u ng=16
Xvaractor_b vtune   gate_b vtune   vss sg13_lv_nmos w=160u l=0.13u ng=16
Xbias_a     vref    gate_a vss         rppd         w=0.5u l=20u b=0
Xbias_b     vref    gate_b vss         rppd         w=0.5u l=20u b=0
Xfollower_a vccbuf  a      ya      vss npn13G2      Nx=1
Xfollower_b vccbuf  b      yb      vss npn13G2      Nx=1
Xsink_a     ya      vbias  vss     vss sg13_lv_nmos w=70u l=0.3u ng=7
Xsink_b     yb      vbias  vss     vss sg13_lv_nmos w=70u l=0.3u ng=7
.ends rtwo_cell
