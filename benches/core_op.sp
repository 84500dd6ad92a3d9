* core_op: operating point of mixer_core at three static LO states

vvdd VDD 0 dc {vdd}
xdut VDD 0 RFP RFN LOP LON IFP IFN BIAS mixer_core

* tail mirror input fed by the reference, with the top cell's cascode on the rf common mode
xref VDD 0 reference_out ptat_reference
vreference reference_out BIAS dc 0
xmirror_cascode BIAS rf_cm mirror_drain 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={rf_length} nf=1 m={mirror_cascode_fingers}
xmirror mirror_drain BIAS 0 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={tail_length} nf=1 m={mirror_fingers}

* rf gate common mode from the top cell's rf replica on its strips, fed by a copy of the reference
frf_replica 0 rf_cm vreference {rf_copy_gain}
xrf_replica rf_cm rf_cm rf_source 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={rf_length} nf=1 m={rf_replica_fingers}
xtail_strips rf_source 0 0 tail_strips
vrfp RFP rf_cm dc 0
vrfn RFN rf_cm dc 0

* lo common mode from the top cell's lo replica on its strips, the offset set by vstate
flo_replica 0 lo_cm vreference {lo_copy_gain}
xlo_replica lo_cm lo_cm lo_source 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={quad_length} nf=1 m={lo_replica_fingers}
xswitch_strips lo_source 0 0 switch_strips
vstate state 0 dc 0
elop LOP lo_cm state 0 {lo_gate_amplitude/2}
elon LON lo_cm state 0 {-lo_gate_amplitude/2}

.control
set num_threads=1
set states = ( lon_high cross lop_high )
set index = 1
foreach level -1 0 1
  alter vstate dc = $level
  op
  set state = $states[$index]

  * v_ds - v_ds,sat of every device
  foreach device rf_p rf_n sw_1 sw_2 sw_3 sw_4 tail
    let margin_{$device}_$state = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    print margin_{$device}_$state
  end

  * the stack
  let v_ifp_$state = v(IFP)
  let v_ifn_$state = v(IFN)
  let v_switch_p_$state = v(xdut.switch_p)
  let v_switch_n_$state = v(xdut.switch_n)
  let v_tail_$state = v(xdut.tail)
  let v_lop_$state = v(LOP)
  let v_lon_$state = v(LON)
  let v_rf_$state = v(RFP)
  let v_bias_$state = v(BIAS)
  let idd_ma_$state = -1000*i(vvdd)
  let itail_ma_$state = 1000*@m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
  let iref_ua_$state = 1e6*i(vreference)
  print v_ifp_$state v_ifn_$state v_switch_p_$state v_switch_n_$state v_tail_$state
  print v_lop_$state v_lon_$state v_rf_$state v_bias_$state idd_ma_$state itail_ma_$state iref_ua_$state

  * control variables hold no arithmetic, so the count goes through a vector
  let index = $index + 1
  set index = "$&index"
end
.endc
