unit_width 2.0
rf_pair {length 0.15 fingers 32}
quad {length 0.15 fingers 40}
tail {length 0.5 fingers 160}
load {model sky130_fd_pr__res_high_po_2p85 width 2.85 length 8.39 strips 2}
bias {tail_ma 1.6 mirror_fingers 5}
headroom {tail_vds 0.3 switch_source 0.55 lo_amplitude 0.57 margin 0.05}
reference {
    source {width 1.0 length 0.35 fingers 2}
    cascode_bias {width 1.0 length 4.0}
    pnp {small sky130_fd_pr__pnp_05v5_W0p68L0p68 large sky130_fd_pr__pnp_05v5_W3p40L3p40}
    unit_resistor {model sky130_fd_pr__res_xhigh_po_1p41 width 1.41 length 8.0}
    r1_units 2
    r2_units 9
    r3_strips 21
    pair {width 2.0 length 0.5 fingers 4}
    pair_load {width 1.0 length 0.35}
    sink {width 2.0 length 1.0 fingers 4}
    converter_pair {width 2.0 length 1.0 fingers 4}
    converter_load {width 1.0 length 4.0}
    output {width 2.0 length 1.0 fingers 4 ratio 4}
    compensation {width 4.0 length 4.0 fingers 4}
    startup_pull {width 0.5 length 20.0}
    startup_sense {width 2.0 length 0.5}
    startup_switch {width 0.42 length 1.0}
}
top {
    copy_fingers 1
    replica_feed {width 2.0 length 0.5 input 8 rf 20 lo 16}
    tail_strips 10
    switch_strips 21
    bias_resistor {model sky130_fd_pr__res_xhigh_po_1p41 width 1.41 length 13.5}
    rf_coupling {width 27.25 length 27.25}
    lo_coupling {width 22.2 length 22.2}
    if_filter {width 26.3 length 26.3 units 2}
}
