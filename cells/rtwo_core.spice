* rtwo_core.spice    RTWO core, LVS schematic; the ring is one net
* written by pemring size rtwo -f0 17.5e9 -cells 4 -phases 8 -vcc 1.5 -loads designs/rtwo_loads.json; rebuild it, do not edit
.include rtwo_cell.spice

.subckt rtwo_core vcc vccbuf vss vtune ibias vref y0 y1 y2 y3 y4 y5 y6 y7
Xcell0   ring   ring   ring   ring   vcc vccbuf vss vtune ibias vref y0   y4   rtwo_cell
Xcell1   ring   ring   ring   ring   vcc vccbuf vss vtune ibias vref y5   y1   rtwo_cell
Xcell2   ring   ring   ring   ring   vcc vccbuf vss vtune ibias vref y2   y6   rtwo_cell
Xcell3   ring   ring   ring   ring   vcc vccbuf vss vtune ibias vref y7   y3   rtwo_cell
Xbias    ibias  ibias  vss vss sg13_lv_nmos w=20u l=0.3u ng=2
.ends rtwo_core
