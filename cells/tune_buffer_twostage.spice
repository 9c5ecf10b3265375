* tune_buffer_twostage.spice two-stage tuning buffer, gain 2
* written by pemring netlist from designs/tune_buffer_twostage.json; rebuild it, do not edit
.subckt tune_buffer_twostage in out vbuf vss ibias
Xbias                  ibias  ibias  vbuf vbuf sg13_lv_pmos w=96.2u l=0.5u ng=20
Xtail                  tail   ibias  vbuf vbuf sg13_lv_pmos w=144.3u l=0.5u ng=30
Xinput_fb              mirror fb     tail vbuf sg13_lv_pmos w=21.4u l=0.5u ng=4
Xinput_in              stage1 in     tail vbuf sg13_lv_pmos w=21.4u l=0.5u ng=4
Xmirror_diode          mirror mirror vss  vss  sg13_lv_nmos w=3.37u l=2u ng=1
Xmirror_out            stage1 mirror vss  vss  sg13_lv_nmos w=3.37u l=2u ng=1
Xoutput                out    stage1 vss  vss  sg13_lv_nmos w=10.9u l=0.5u ng=2
Xload                  out    ibias  vbuf vbuf sg13_lv_pmos w=481u l=0.5u ng=100
Xcompensation_resistor stage1 miller vss       rppd         w=0.5u l=3.93u b=0
Xcompensation_cap      miller out              cap_cmim     w=19.66u l=19.66u
Xfeedback_top          out    fb     vss       rppd         w=0.5u l=39.11u b=0
Xfeedback_bottom       fb     vss    vss       rppd         w=0.5u l=39.11u b=0
Xfeedback_cap          out    fb               cap_cmim     w=7.05u l=7.05u
.ends tune_buffer_twostage
