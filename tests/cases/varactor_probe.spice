* coupled varactor effective capacitance at 17.5 GHz, ss corner
* ------------------------------------------------------------------------
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2:
* ngspice -b varactor_probe.spice

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125

* ring node, AC drive
Vring  ring    0  dc 1.12 ac 1

* coupling_a, varactor_a and bias_a of rtwo_cell
Xcouple ring   gate   cap_cmim     w=25u l=25u
Xvar    vtune  gate   vtune  0     sg13_lv_nmos w=160u l=0.13u ng=16
Xbias   vref   gate   0            rppd w=0.5u l=20u b=0

* bias
Vref   vref    0  1.0
Vtune  vtune   0  0.2

.control
set num_threads=1
foreach level 0.2 0.6 1.0
  alter Vtune dc=$level
  ac lin 1 17.5e9 17.5e9
  let ceff_ff = -imag(i(Vring)) / (2 * pi * 17.5e9) * 1e15
  let q = imag(i(Vring)) / real(i(Vring))
  echo vtune = $level
  print ceff_ff q
end
.endc
.end
