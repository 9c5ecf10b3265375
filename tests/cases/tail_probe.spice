* tail device saturation voltage at 3 mA and 0.25 V, ss corner
* ------------------------------------------------------------------------
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2:
* ngspice -b tail_probe.spice

.lib cornerMOSlv.lib mos_ss
.temp 125

* tail of rtwo_cell at the lowest drain voltage of the plan
Vdrain drain   0  0.25
Vgate  gate    0  0.5
Xtail  drain   gate   0  0  sg13_lv_nmos w=200u l=0.3u ng=20

.control
set num_threads=1
dc Vgate 0.2 1.0 0.001
let id = -i(Vdrain)
meas dc vgate_3ma when id=3e-3
alter Vgate dc=$&vgate_3ma
op
let vdsat = @n.xtail.nsg13_lv_nmos[vdss]
print vdsat
.endc
.end
