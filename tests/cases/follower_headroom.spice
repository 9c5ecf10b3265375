* rtwo_cell tap followers driven at the tap swing, ss corner
* ------------------------------------------------------------------------
* Run in a folder that holds the kit's .spiceinit and cells/rtwo_cell.spice,
* with PDK=ihp-sg13g2: ngspice -b follower_headroom.spice

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 125
.include rtwo_cell.spice

* supplies and bias
Vcc    vcc     0  1.425
Vbuf   vccbuf  0  1.14
Vtune  vtune   0  0.6
Vref   vref    0  1.0
Ibias  0       vbias  300u
Xmirror vbias  vbias  0  0  sg13_lv_nmos w=20u l=0.3u ng=2

* taps at the ring DC level, 0.3 V amplitude, in antiphase
Va     a       0  sin(1.12 0.3 17.5e9 0 0 0)
Vb     b       0  sin(1.12 0.3 17.5e9 0 0 180)

* switch load on each follower output
Cya    ya      0  30f
Cyb    yb      0  30f

Xcell  a b vcc vccbuf 0 vtune vbias vref ya yb rtwo_cell

.control
set num_threads=1
tran 0.5p 1n
let vbe = v(a) - v(ya)
meas tran ya_max     max v(ya) from=0.5n to=1n
meas tran ya_min     min v(ya) from=0.5n to=1n
meas tran vbe_min    min vbe   from=0.5n to=1n
meas tran vbe_max    max vbe   from=0.5n to=1n
.endc
.end
