* unit_points: one unit finger of each group at its first-cut current and drain voltage
* w reads in metres, so I_D/W in A/m is the same number as in uA/um

* rf pair, half the tail current shared by its fingers
irf 0 rf_drain dc {1m*tail_ma/2/rf_fingers}
xrf rf_drain rf_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={rf_length} nf=1
vrf_target rf_target 0 dc {switch_source-tail_vds}
erf rf_gate 0 rf_drain rf_target 1000

* quad device at the crossing, a quarter of the tail current
iquad 0 quad_drain dc {1m*tail_ma/4/quad_fingers}
xquad quad_drain quad_gate quad_source 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={quad_length} nf=1
vquad_source quad_source 0 dc {switch_source}
vquad_target quad_target 0 dc {switch_source+0.4}
equad quad_gate 0 quad_drain quad_target 1000

* tail
itail 0 tail_drain dc {1m*tail_ma/tail_fingers}
xtail tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={tail_length} nf=1
vtail_target tail_target 0 dc {tail_vds}
etail tail_gate 0 tail_drain tail_target 1000

* one load strip, xstrip between strip and ground, comes with the header
vstrip strip 0 dc 1

.control
set num_threads=1
op
foreach group rf quad tail
  let current_ua_per_um_$group = @m.x{$group}.msky130_fd_pr__nfet_01v8[id]/@m.x{$group}.msky130_fd_pr__nfet_01v8[w]
  let gm_id_$group = @m.x{$group}.msky130_fd_pr__nfet_01v8[gm]/@m.x{$group}.msky130_fd_pr__nfet_01v8[id]
  let vgs_$group = @m.x{$group}.msky130_fd_pr__nfet_01v8[vgs]
  let vdsat_$group = @m.x{$group}.msky130_fd_pr__nfet_01v8[vdsat]
  * the model's cgg leaves out the overlap capacitances
  let cgg_$group = @m.x{$group}.msky130_fd_pr__nfet_01v8[cgg] + @m.x{$group}.msky130_fd_pr__nfet_01v8[cgso] + @m.x{$group}.msky130_fd_pr__nfet_01v8[cgdo] + @m.x{$group}.msky130_fd_pr__nfet_01v8[cgbo]
  let ft_ghz_$group = 1e-9*@m.x{$group}.msky130_fd_pr__nfet_01v8[gm]/(2*pi*cgg_$group)
  print current_ua_per_um_$group gm_id_$group vgs_$group vdsat_$group ft_ghz_$group
end
let load_strip_ohm = -1/i(vstrip)
print load_strip_ohm
.endc
