* headroom of the quad and the RF pair of mixer over LO periods, LO 2.390 GHz at 0 dBm, RF off or one tone

* standalone models and netlist, which sign-off drops and supplies itself
.include "benches/models.spice"
.include "build/netlist/mixer.spice"

.param vdd=1.8
.param settle=150n
.param lo_emf={sqrt(8*50*1e-3)}

* an rf tone, off unless set; 239 LO periods make one 10 MHz IF period
.param rf_emf=0
.param periods=1
.csparam settle={settle}
.csparam periods={periods}

* gmin stepping at a factor of 1.5 replaces the direct iteration, because from the default start about
* 5 % of mismatch samples overflow the voltage coefficient of a res_xhigh_po body and sign-off voids them
.option noopiter gminfactor=1.5

vvdd VDD 0 dc {vdd}
xdut VDD 0 RFP RFN LOP LON IFP IFN mixer
vrfp rf_p 0 dc 0 sin(0 {rf_emf/2} 2.4g)
vrfn rf_n 0 dc 0 sin(0 {-rf_emf/2} 2.4g)
rrfp rf_p RFP 25
rrfn rf_n RFN 25
vlop lo_p 0 dc 0 sin(0 {lo_emf/2} 2.39g)
vlon lo_n 0 dc 0 sin(0 {-lo_emf/2} 2.39g)
rlop lo_p LOP 25
rlon lo_n LON 25
cifp IFP 0 0.5p
cifn IFN 0 0.5p
vmark mark 0 pwl(0 0 {settle} 0 {settle+1n} 1)

* the margin moves fast at each LO crossing, so the step is 5 ps, not the gain benches' 20 ps
.control
* devices of the schematic as drawn, which nenmix sim sets from the netlist by their connections;
* the extraction writes some with drain and source swapped, so V_DS is taken as a magnitude
set probe_rf_devices = ( m.xdut.xcore.xrf_p.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xrf_n.msky130_fd_pr__nfet_01v8 )
set probe_switch_devices = ( m.xdut.xcore.xsw_1.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xsw_2.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xsw_3.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xsw_4.msky130_fd_pr__nfet_01v8 )
foreach device $probe_rf_devices $probe_switch_devices
  save @{$device}[vds] @{$device}[vdsat]
end
save v(IFP) v(IFN)
let stop = settle + periods / 2.39e9
tran 5p $&stop $&settle 5p
let rf_margin_mv = 1e3
let quad_margin_mv = 1e3
foreach device $probe_rf_devices
  let margin = 1e3 * vecmin(abs(@{$device}[vds]) - @{$device}[vdsat])
  if margin < rf_margin_mv
    let rf_margin_mv = margin
  end
end
foreach device $probe_switch_devices
  let margin = 1e3 * vecmin(abs(@{$device}[vds]) - @{$device}[vdsat])
  if margin < quad_margin_mv
    let quad_margin_mv = margin
  end
end
let headroom_mv = min(rf_margin_mv, quad_margin_mv)
let if_out = v(IFP) - v(IFN)
let if_peak_mv = 1e3 * (vecmax(if_out) - vecmin(if_out)) / 2
print headroom_mv rf_margin_mv quad_margin_mv if_peak_mv
.endc
.end
