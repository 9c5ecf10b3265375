* tune_buffer_foldedcascode.spice folded-cascode tuning buffer, gain 2
* written by pemring netlist from designs/tune_buffer_foldedcascode.json; rebuild it, do not edit
.subckt tune_buffer_foldedcascode in out vbuf vss ibias
Xbias                  ibias  ibias  vbuf   vbuf sg13_lv_pmos w=96.2u l=0.5u ng=20
Xtail                  tail   ibias  vbuf   vbuf sg13_lv_pmos w=192.4u l=0.5u ng=40
Xinput_fb              fold_a fb     tail   vbuf sg13_lv_pmos w=28.5u l=0.5u ng=6
Xinput_in              fold_b in     tail   vbuf sg13_lv_pmos w=28.5u l=0.5u ng=6
Xsink_a                fold_a mirror vss    vss  sg13_lv_nmos w=3.97u l=1u ng=1
Xsink_b                fold_b mirror vss    vss  sg13_lv_nmos w=3.97u l=1u ng=1
Xcascode_a             mirror ncas   fold_a vss  sg13_lv_nmos w=3.1u l=0.5u ng=1
Xcascode_b             stage1 ncas   fold_b vss  sg13_lv_nmos w=3.1u l=0.5u ng=1
Xtop_a                 mirror ibias  vbuf   vbuf sg13_lv_pmos w=96.2u l=0.5u ng=20
Xtop_b                 stage1 ibias  vbuf   vbuf sg13_lv_pmos w=96.2u l=0.5u ng=20
Xcascode_source        ncas   ibias  vbuf   vbuf sg13_lv_pmos w=48.1u l=0.5u ng=10
Xcascode_diode         ncas   ncas   vss    vss  sg13_lv_nmos w=0.37u l=2u ng=1
Xoutput                out    stage1 vss    vss  sg13_lv_nmos w=7.04u l=0.5u ng=1
Xload                  out    ibias  vbuf   vbuf sg13_lv_pmos w=625.3u l=0.5u ng=130
Xcompensation_resistor stage1 miller vss         rppd         w=0.5u l=3.66u b=0
Xcompensation_cap      miller out                cap_cmim     w=19.66u l=19.66u
Xfeedback_top          out    fb     vss         rppd         w=0.5u l=39.11u b=0
Xfeedback_bottom       fb     vss    vss         rppd         w=0.5u l=39.11u b=0
Xfeedback_cap          out    fb                 cap_cmim     w=8.06u l=8.06u
.ends tune_buffer_foldedcascode
