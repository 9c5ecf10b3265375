* pair_only.spice    schematic of pair_only
* written by pemring netlist from tests/cases/pair_only.json; rebuild it, do not edit
.subckt pair_only a b vss vcc vbias
Xpair_a a       b     emitter vss npn13G2      Nx=2
Xtail   emitter vbias vss     vss sg13_lv_nmos w=200u l=0.3u ng=20
Xfeed_a vcc     a     vss         rppd         w=4u l=2.8u b=0
Xcouple a       b                 cap_cmim     w=25u l=0.1u
.ends pair_only
