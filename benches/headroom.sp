* headroom of the quad and the RF pair of mixer over one LO period, LO 2.390 GHz at 0 dBm

* standalone models and netlist, which sign-off drops and supplies itself
.include "benches/models.spice"
.include "build/netlist/mixer.spice"

.param vdd=1.8
.param settle=150n
.param lo_emf={sqrt(8*50*1e-3)}
.csparam settle={settle}

* gmin stepping at a factor of 1.5 replaces the direct iteration, because from the default start about
* 5 % of mismatch samples overflow the voltage coefficient of a res_xhigh_po body and sign-off voids them
.option noopiter gminfactor=1.5

vvdd VDD 0 dc {vdd}
xdut VDD 0 RFP RFN LOP LON IFP IFN mixer
rrfp 0 RFP 25
rrfn 0 RFN 25
vlop lo_p 0 dc 0 sin(0 {lo_emf/2} 2.39g)
vlon lo_n 0 dc 0 sin(0 {-lo_emf/2} 2.39g)
rlop lo_p LOP 25
rlon lo_n LON 25
cifp IFP 0 0.5p
cifn IFN 0 0.5p
vmark mark 0 pwl(0 0 {settle} 0 {settle+1n} 1)

* the margin moves fast at each LO crossing, so the step is 5 ps, not the gain benches' 20 ps
.control
foreach device xrf_p xrf_n xsw_1 xsw_2 xsw_3 xsw_4
  save @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
let stop = settle + 1 / 2.39e9
tran 5p $&stop $&settle 5p
let headroom_mv = 1e3
foreach device xrf_p xrf_n xsw_1 xsw_2 xsw_3 xsw_4
  let margin = @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let least = 1e3 * vecmin(margin)
  let least_{$device}_mv = least
  print least_{$device}_mv
  if least < headroom_mv
    let headroom_mv = least
  end
end
print headroom_mv
.endc
.end
