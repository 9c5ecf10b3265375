* rtwo_cell tap follower wired straight to its tap, ss corner
* ------------------------------------------------------------------------
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2:
* ngspice -b follower_headroom.spice
*
* The follower and sink are those of the first gain cell, whose follower
* base sat on the tap. This deck gave ya_max = 0.565 V, ya_min = 0.192 V,
* vbe_min = 0.505 V and vbe_max = 0.944 V in ngspice 45: the follower is
* cut off at the tap trough and its output falls at the sink's slew.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 125

* supplies and bias
Vbuf   vccbuf  0  1.14
Ibias  0       vbias  300u
Xmirror vbias  vbias  0  0  sg13_lv_nmos w=20u l=0.3u ng=2

* taps at the ring DC level, 0.3 V amplitude, in antiphase
Va     a       0  sin(1.12 0.3 17.5e9 0 0 0)
Vb     b       0  sin(1.12 0.3 17.5e9 0 0 180)

* followers and sinks of the first gain cell
Xfollower_a vccbuf a  ya  0  npn13G2 Nx=1
Xfollower_b vccbuf b  yb  0  npn13G2 Nx=1
Xsink_a     ya  vbias 0   0  sg13_lv_nmos w=70u l=0.3u ng=7
Xsink_b     yb  vbias 0   0  sg13_lv_nmos w=70u l=0.3u ng=7

* switch load on each follower output
Cya    ya      0  30f
Cyb    yb      0  30f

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
