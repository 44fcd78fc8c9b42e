* rt_sampler gate bench: on-resistance of each transmission gate times its bus load

.param vdd=1.8
.param vcm={vdd/3}

* SUPPLIES AND LEVEL
vvdd vdd 0 {vdd}
vlev lev 0 {vcm}
von on 0 {vdd}
voff off 0 0

* INPUT GATES
* The readback side of each bus is tied to the bus, so the off gates carry no current.
xin vdd 0 lev lev inbp inbn inbp inbn on off off on rt_sampler
vin_p inbp lev 1m
vin_n inbn lev 1m

* READBACK GATES
xrb vdd 0 rbbp rbbn rbbp rbbn lev lev off on on off rt_sampler
vrb_p rbbp lev 1m
vrb_n rbbn lev 1m

.control
* vcm +- 0.25 V, widened where needed to take in 0.29 to 0.79 V, which vcm = vdd/3 leaves out at 1.8 and 1.98 V.
op
let lo = v(lev) - 0.25
let hi = v(lev) + 0.25
if lo > 0.29
  let lo = 0.29
end
if hi < 0.79
  let hi = 0.79
end
set lo = $&lo
set hi = $&hi
echo "sweep from $lo to $hi V"

* The 0.78 pF is the hold capacitor and the bus.
dc vlev $lo $hi 5m
let tau_input_p_ns = vecmax(1m / abs(i(vin_p))) * 0.78p * 1e9
let tau_input_n_ns = vecmax(1m / abs(i(vin_n))) * 0.78p * 1e9
let tau_readback_p_ns = vecmax(1m / abs(i(vrb_p))) * 0.78p * 1e9
let tau_readback_n_ns = vecmax(1m / abs(i(vrb_n))) * 0.78p * 1e9
print tau_input_p_ns tau_input_n_ns tau_readback_p_ns tau_readback_n_ns
let worst = max(tau_input_p_ns, tau_input_n_ns)
let worst = max(worst, tau_readback_p_ns)
let tau_ns = max(worst, tau_readback_n_ns)
print tau_ns
.endc
.end
