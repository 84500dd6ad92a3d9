* top_op: operating point of the whole mixer, its bias included, at three static LO states

vvdd VDD 0 dc {vdd}
xdut VDD 0 RFP RFN LOP LON IFP IFN mixer

* each pin sees its half of the 50 ohm differential source and reaches its gate only through the coupling
rrfp RFP 0 25
rrfn RFN 0 25
rlop LOP 0 25
rlon LON 0 25
cifp IFP 0 0.5p
cifn IFN 0 0.5p

* the mirror ratio as a node, since the control section reads no parameters
vratio mirror_ratio 0 dc {tail_fingers/mirror_fingers}

* The static lo states are set across the gate bias resistors, on the cell's inner nets by their flattened
* names. The two sides draw opposite currents, so the lo common mode sees none.
vstate state 0 dc 0
elop xdut.lo_gate_p xdut.lo_common state 0 {lo_gate_amplitude/2}
elon xdut.lo_gate_n xdut.lo_common state 0 {-lo_gate_amplitude/2}

.control
set num_threads=1
set states = ( lon_high cross lop_high )
set index = 1
foreach level -1 0 1
  alter vstate dc = $level
  op
  set state = $states[$index]

  * v_ds - v_ds,sat of the core
  foreach device rf_p rf_n sw_1 sw_2 sw_3 sw_4 tail
    let margin_{$device}_$state = @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    print margin_{$device}_$state
  end

  * and of the bias devices
  foreach device mirror mirror_cascode copy rf_replica lo_replica
    let margin_{$device}_$state = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    print margin_{$device}_$state
  end
  foreach device feed_input feed_rf feed_lo
    let margin_{$device}_$state = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    print margin_{$device}_$state
  end

  * currents, the tail against the reference through the mirror ratio
  let iref_ua_$state = 1e6*@m.xdut.xmirror.msky130_fd_pr__nfet_01v8[id]
  let itail_ma_$state = 1e3*@m.xdut.xcore.xtail.msky130_fd_pr__nfet_01v8[id]
  let copied_ma_$state = 1e-3*iref_ua_$state*v(mirror_ratio)
  let irf_replica_ua_$state = 1e6*@m.xdut.xrf_replica.msky130_fd_pr__nfet_01v8[id]
  let ilo_replica_ua_$state = 1e6*@m.xdut.xlo_replica.msky130_fd_pr__nfet_01v8[id]
  let idd_ma_$state = -1e3*i(vvdd)
  print iref_ua_$state itail_ma_$state copied_ma_$state irf_replica_ua_$state ilo_replica_ua_$state idd_ma_$state

  * the stack
  let v_rf_$state = v(xdut.rf_common)
  let v_lo_$state = v(xdut.lo_common)
  let v_rf_gate_$state = v(xdut.rf_gate_p)
  let v_lop_$state = v(xdut.lo_gate_p)
  let v_lon_$state = v(xdut.lo_gate_n)
  let v_switch_p_$state = v(xdut.xcore.switch_p)
  let v_switch_n_$state = v(xdut.xcore.switch_n)
  let v_tail_$state = v(xdut.xcore.tail)
  let v_mirror_drain_$state = v(xdut.mirror_drain)
  let v_bias_$state = v(xdut.bias)
  let v_ifp_$state = v(IFP)
  let v_ifn_$state = v(IFN)
  print v_rf_$state v_lo_$state v_rf_gate_$state v_lop_$state v_lon_$state v_switch_p_$state v_switch_n_$state
  print v_tail_$state v_mirror_drain_$state v_bias_$state v_ifp_$state v_ifn_$state

  * control variables hold no arithmetic, so the count goes through a vector
  let index = $index + 1
  set index = "$&index"
end
.endc
