* conversion gain of mixer split into its chain, RF 2.400 GHz at -40 dBm, LO 2.390 GHz at 0 dBm, IF 10 MHz

* standalone models and netlist, which sign-off drops and supplies itself
.include "benches/models.spice"
.include "build/netlist/mixer.spice"

.param vdd=1.8
.param long=0
.param settle={long ? 300n : 150n}
.param window={long ? 500n : 100n}
.param tmax=20p
.param rf_hz=2.4g
.param lo_hz=2.39g

* -40 dBm and 0 dBm available from 50 ohm differential sources, as peak differential EMF
.param rf_emf={sqrt(8*50*1e-7)}
.param lo_emf={sqrt(8*50*1e-3)}
.csparam settle={settle}
.csparam window={window}
.csparam tmax={tmax}
.csparam rf_hz={rf_hz}
.csparam lo_hz={lo_hz}
.csparam if_hz={abs(rf_hz-lo_hz)}

* gmin stepping at a factor of 1.5 replaces the direct iteration, because from the default start about
* 5 % of mismatch samples overflow the voltage coefficient of a res_xhigh_po body and sign-off voids them
.option noopiter gminfactor=1.5

vvdd VDD 0 dc {vdd}
xdut VDD 0 RFP RFN LOP LON IFP IFN mixer
vrfp rf_p 0 dc 0 sin(0 {rf_emf/2} {rf_hz})
vrfn rf_n 0 dc 0 sin(0 {-rf_emf/2} {rf_hz})
rrfp rf_p RFP 25
rrfn rf_n RFN 25
vlop lo_p 0 dc 0 sin(0 {lo_emf/2} {lo_hz})
vlon lo_n 0 dc 0 sin(0 {-lo_emf/2} {lo_hz})
rlop lo_p LOP 25
rlon lo_n LON 25
cifp IFP 0 0.5p
cifn IFN 0 0.5p

* a corner at the window's start, so that a time point falls on it
vmark mark 0 pwl(0 0 {settle} 0 {settle+1n} 1)

.control
* probes of the schematic as drawn, which nenmix sim sets from the netlist by their connections
set probe_saves = ( @m.xdut.xcore.xrf_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xrf_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsw_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsw_2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsw_3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsw_4.msky130_fd_pr__nfet_01v8[id] )
set probe_rf_gate = "v(xdut.rf_gate_n)-v(xdut.rf_gate_p)"
set probe_rf_current = "@m.xdut.xcore.xrf_n.msky130_fd_pr__nfet_01v8[id]-@m.xdut.xcore.xrf_p.msky130_fd_pr__nfet_01v8[id]"
set probe_if_current = "@m.xdut.xcore.xsw_1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xsw_4.msky130_fd_pr__nfet_01v8[id]-@m.xdut.xcore.xsw_2.msky130_fd_pr__nfet_01v8[id]-@m.xdut.xcore.xsw_3.msky130_fd_pr__nfet_01v8[id]"

save all $probe_saves
let stop = settle + window
tran $&tmax $&stop $&settle $&tmax

* every tone whole in the window
foreach frequency $&if_hz $&lo_hz $&rf_hz
  let cycles = $frequency * window
  if abs(cycles - floor(cycles + 0.5)) > 1e-6
    echo "error: $frequency Hz does not complete whole cycles in the window"
    quit 1
  end
end

* each signal and its tone; the switches' IF current is their channel current [id] summed
* by IF node, which leaves out the charge currents of their drain junctions and overlaps
let pin_voltage = v(RFP) - v(RFN)
let pin_voltage_hz = rf_hz
let gate_voltage = $probe_rf_gate
let gate_voltage_hz = rf_hz
let rf_current = $probe_rf_current
let rf_current_hz = rf_hz
let if_current = $probe_if_current
let if_current_hz = if_hz
let if_voltage = v(IFP) - v(IFN)
let if_voltage_hz = if_hz

* a probe that names no device leaves its vector undefined, which ngspice reads as false
foreach signal gate_voltage rf_current if_current
  if length($signal) = length(time)
  else
    echo "error: the probe of $signal names no device or node of the netlist"
    quit 1
  end
end

* tones by a trapezoid-weighted DFT over the raw points
let points = length(time)
let start = time[0, points - 2]
let finish = time[1, points - 1]
let step = finish - start
foreach signal pin_voltage gate_voltage rf_current if_current if_voltage
  let tone_hz = {$signal}_hz
  let tone_cos = {$signal} * cos(2 * pi * tone_hz * time)
  let tone_sin = {$signal} * sin(2 * pi * tone_hz * time)
  let tone_real = mean((tone_cos[0, points - 2] + tone_cos[1, points - 1]) * step) * (points - 1) / window
  let tone_imaginary = mean((tone_sin[0, points - 2] + tone_sin[1, points - 1]) * step) * (points - 1) / window
  let {$signal}_amplitude = sqrt(tone_real^2 + tone_imaginary^2)
end

* the chain, whose product is the gain from the pins to the IF
let gate_over_pin = gate_voltage_amplitude / pin_voltage_amplitude
let gm_ms = 1e3 * rf_current_amplitude / gate_voltage_amplitude
let current_ratio = if_current_amplitude / rf_current_amplitude
let rout_ohm = if_voltage_amplitude / if_current_amplitude
let gain_db = db(if_voltage_amplitude / pin_voltage_amplitude)
let chain_db = db(gate_over_pin * gm_ms * 1e-3 * current_ratio * rout_ohm)
print gate_over_pin gm_ms current_ratio rout_ohm gain_db chain_db
.endc
.end
