* conversion gain of mixer, RF 2.400 GHz at -40 dBm, LO 2.390 GHz at 0 dBm, IF 10 MHz

* standalone models and netlist, which sign-off drops and supplies itself
.include "benches/models.spice"
.include "build/netlist/mixer.spice"

.param vdd=1.8
.param long=0
.param settle={long ? 300n : 150n}
.param window={long ? 500n : 100n}
.param tmax=20p

* -40 dBm and 0 dBm available from 50 ohm differential sources, as peak differential EMF
.param rf_emf={sqrt(8*50*1e-7)}
.param lo_emf={sqrt(8*50*1e-3)}
.csparam settle={settle}
.csparam window={window}
.csparam tmax={tmax}
.csparam rf_emf={rf_emf}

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

* a corner at the window's start, so that a time point falls on it
vmark mark 0 pwl(0 0 {settle} 0 {settle+1n} 1)

.control
let stop = settle + window
tran $&tmax $&stop $&settle $&tmax

* every tone whole in the window
foreach frequency 10e6 2.39e9 2.4e9
  let cycles = $frequency * window
  if abs(cycles - floor(cycles + 0.5)) > 1e-6
    echo "error: $frequency Hz does not complete whole cycles in the window"
    quit 1
  end
end

* tones by a trapezoid-weighted DFT over the raw points
let points = length(time)
let start = time[0, points - 2]
let finish = time[1, points - 1]
let step = finish - start
let if_out = v(IFP) - v(IFN)
let rf_in = v(RFP) - v(RFN)
let lo_gate = v(xdut.lo_gate_p) - v(xdut.lo_gate_n)
let if_cos = if_out * cos(2 * pi * 10e6 * time)
let if_sin = if_out * sin(2 * pi * 10e6 * time)
let rf_cos = rf_in * cos(2 * pi * 2.4e9 * time)
let rf_sin = rf_in * sin(2 * pi * 2.4e9 * time)
let lo_cos = lo_gate * cos(2 * pi * 2.39e9 * time)
let lo_sin = lo_gate * sin(2 * pi * 2.39e9 * time)
let if_real = mean((if_cos[0, points - 2] + if_cos[1, points - 1]) * step) * (points - 1) / window
let if_imaginary = mean((if_sin[0, points - 2] + if_sin[1, points - 1]) * step) * (points - 1) / window
let rf_real = mean((rf_cos[0, points - 2] + rf_cos[1, points - 1]) * step) * (points - 1) / window
let rf_imaginary = mean((rf_sin[0, points - 2] + rf_sin[1, points - 1]) * step) * (points - 1) / window
let lo_real = mean((lo_cos[0, points - 2] + lo_cos[1, points - 1]) * step) * (points - 1) / window
let lo_imaginary = mean((lo_sin[0, points - 2] + lo_sin[1, points - 1]) * step) * (points - 1) / window
let if_amplitude = sqrt(if_real^2 + if_imaginary^2)
let rf_amplitude = sqrt(rf_real^2 + rf_imaginary^2)
let gain_db = db(if_amplitude / rf_amplitude)
let gain_emf_db = db(if_amplitude / rf_emf)

* lo fundamental at the quad's gates, differential peak
let lo_gate_v = sqrt(lo_real^2 + lo_imaginary^2)
print gain_db gain_emf_db lo_gate_v
write conversion_gain.raw v(IFP) v(IFN) v(RFP) v(RFN)
.endc
.end
