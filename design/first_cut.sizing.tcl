unit_width 2.0
rf_pair {length 0.15 fingers 32}
quad {length 0.15 fingers 40}
tail {length 0.5 fingers 160}
load {model sky130_fd_pr__res_high_po_2p85 width 2.85 length 8.39 strips 2}
bias {tail_ma 1.6 mirror_fingers 6}
headroom {tail_vds 0.3 switch_source 0.55 lo_amplitude 0.57 margin 0.05}
