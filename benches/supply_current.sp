* supply current of mixer, LO 2.390 GHz at 0 dBm, RF source connected and silent

* standalone models and netlist, which sign-off drops and supplies itself
.include "benches/models.spice"
.include "build/netlist/mixer.spice"

.param vdd=1.8
.param long=0
.param settle={long ? 300n : 150n}
.param window={long ? 500n : 100n}
.param tmax=20p
.param lo_emf={sqrt(8*50*1e-3)}
.csparam settle={settle}
.csparam window={window}
.csparam tmax={tmax}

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

* a corner at the window's start, so that a time point falls on it
vmark mark 0 pwl(0 0 {settle} 0 {settle+1n} 1)

.control
let stop = settle + window
tran $&tmax $&stop $&settle $&tmax

* whole LO periods in the window
let cycles = 2.39e9 * window
if abs(cycles - floor(cycles + 0.5)) > 1e-6
  echo "error: the LO does not complete whole periods in the window"
  quit 1
end

* mean of the supply current by the trapezoid rule over the raw points
let points = length(time)
let step = time[1, points - 1] - time[0, points - 2]
let current = -i(vvdd)
let idd_ma = 1e3 * mean((current[0, points - 2] + current[1, points - 1]) * step) * (points - 1) / (2 * window)
print idd_ma
.endc
.end
