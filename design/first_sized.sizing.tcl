# the first sized mixer, written by nenmix size at commit eeb9a64 from design/mixer.tcl and
# design/first_cut.sizing.tcl; design/mixer.tcl holds it while the gain model is calibrated on it
unit_width 2.0
rf_pair {length 0.15 fingers 48}
quad {length 0.15 fingers 36}
tail {length 0.5 fingers 192}
load {model sky130_fd_pr__res_high_po_2p85 width 2.85 length 8.40 strips 2}
bias {tail_ma 1.6 mirror_fingers 6}
headroom {tail_vds 0.257 switch_source 0.404 lo_amplitude 0.57 margin 0.05}
reference {source {width 1.0 length 0.35 fingers 2} cascode_bias {width 1.0 length 4.0} pnp {small sky130_fd_pr__pnp_05v5_W0p68L0p68 large sky130_fd_pr__pnp_05v5_W3p40L3p40} unit_resistor {model sky130_fd_pr__res_xhigh_po_1p41 width 1.41 length 8.0} r1_units 2 r2_units 8 r3_strips 19 pair {width 2.0 length 0.5 fingers 4} pair_load {width 1.0 length 0.35} sink {width 2.0 length 1.0 fingers 4} converter_pair {width 2.0 length 1.0 fingers 4} converter_load {width 1.0 length 4.0} output {width 2.0 length 1.0 fingers 4 ratio 4} compensation {width 4.0 length 4.0 fingers 4} startup_pull {width 0.5 length 20.0} startup_sense {width 2.0 length 0.5} startup_switch {width 0.42 length 1.0}}
top {copy_fingers 1 replica_feed {width 2.0 length 0.5 input 8 rf 16 lo 32} tail_strips 14 switch_strips 11 bias_resistor {model sky130_fd_pr__res_xhigh_po_1p41 width 1.41 length 13.5} rf_coupling {width 25.0 length 25.0 units 2} lo_coupling {width 28.5 length 28.5 units 2} if_filter {width 29.5 length 29.5 units 1}}
