* rotatingtap switch bench: on-resistance of every switch kind times its plate load

.include ../cells/rt_sampler.spice
.include ../cells/rt_holdbank.spice
.include ../cells/rt_taps.spice

.param vdd=1.8
.param vcm={vdd/3}

* SUPPLIES AND LEVEL
vvdd vdd 0 {vdd}
vlev lev 0 {vcm}
von on 0 {vdd}
voff off 0 0

* SIGNAL GATES
* Input gate alone: the readback gate is off.
xsin vdd 0 lev lev busi busi2 bfa bfb on off off on rt_sampler
vin_a busi lev 1m
* Readback gate alone.
xsrb vdd 0 inr1 inr2 busr busr2 lev lev off on on off rt_sampler
vrb_a busr lev 1m
vrb_p1 inr1 0 0
vrb_p2 inr2 0 0

* HOLD TOP SWITCHES
* Pair 0 read and sample switches in series from the buffer input to vcm; equal levels, so each is half the path.
xhb vdd 0 lev hb1 hb2 hbtp hbtn hbbp hbbn on off off off off off on off off off off off off on rt_holdbank
vhb_a hbtp lev 1m
vhb_1 hb1 0 0
vhb_2 hb2 0 0

* BUFFER RESET SWITCHES
xhr vdd 0 lev hr1 hr2 hrtp hrtn hrbp lev off off off off off off off off off off off off on off rt_holdbank
vhr_in hrtp lev 1m
vhr_sh hrbp lev 1m
vhr_1 hr1 0 0
vhr_2 hr2 0 0

* TAP SWITCHES AND CF RESET
xtc vdd 0 lev tc0 tc1 tc2 tc3 tc4 tcn0 tcn1 tcn2 tcn3 tcn4 tcsp tcsn tcop tcon
+ on on on on on off off off off off off on rt_taps
vtc0 tc0 lev 1m
vtc1 tc1 lev 1m
vtc2 tc2 lev 1m
vtcs tcsp 0 0
vtcsn tcsn 0 0
xtd vdd 0 tdv td0 td1 td2 td3 td4 tdn0 tdn1 tdn2 tdn3 tdn4 lev tdsn tdop tdon
+ off off off off off on on on on on on off rt_taps
vtdv tdv 0 {vcm}
vtd0 td0 lev 1m
vtd1 td1 lev 1m
vtd2 td2 lev 1m
vtdo tdop lev 1m
vtdsn tdsn 0 {vcm}

.control
* Signal gates over vcm +- 0.25 V (0.29 to 0.79 V at 1.62 V), the others over the levels they reach.
* Each sweep makes its own plot, so every figure is carried to the end in a variable.
op
let lo = v(lev) - 0.25
let hi = v(lev) + 0.25
let lo2 = v(lev) - 0.2
let hi2 = v(lev) + 0.2
set lo = $&lo
set hi = $&hi
set lo2 = $&lo2
set hi2 = $&hi2
let tau_hold_ns = 0.5 / abs(i(vhb_a)) * 1m * 0.75p * 1e9
let tau_bufin_ns = 1m / abs(i(vhr_in)) * 0.1p * 1e9
let tau_chg0_ns = 1m / abs(i(vtc0)) * 150f * 1e9
let tau_chg1_ns = 1m / abs(i(vtc1)) * 3 * 150f * 1e9
let tau_chg2_ns = 1m / abs(i(vtc2)) * 4 * 150f * 1e9
let tau_dump0_ns = 1m / abs(i(vtd0)) * 150f * 1e9
let tau_dump1_ns = 1m / abs(i(vtd1)) * 3 * 150f * 1e9
let tau_dump2_ns = 1m / abs(i(vtd2)) * 4 * 150f * 1e9
print tau_hold_ns tau_bufin_ns tau_chg0_ns tau_chg1_ns tau_chg2_ns tau_dump0_ns tau_dump1_ns tau_dump2_ns
let fixed = vector(8)
let fixed[0] = tau_hold_ns
let fixed[1] = tau_bufin_ns
let fixed[2] = tau_chg0_ns
let fixed[3] = tau_chg1_ns
let fixed[4] = tau_chg2_ns
let fixed[5] = tau_dump0_ns
let fixed[6] = tau_dump1_ns
let fixed[7] = tau_dump2_ns
let worst = vecmax(fixed)
set worst_fixed = $&worst

dc vlev $lo $hi 5m
let tau_input_ns = vecmax(1m / abs(i(vin_a))) * 0.78p * 1e9
let tau_readback_ns = vecmax(1m / abs(i(vrb_a))) * 0.78p * 1e9
print tau_input_ns tau_readback_ns
let worst = max(tau_input_ns, tau_readback_ns)
set worst_signal = $&worst

* The output short halves the side-to-side charge; the Cf reset discharges Cf.
dc vlev $lo2 $hi2 5m
let tau_bufshort_ns = vecmax(1m / abs(i(vhr_sh))) * 0.9p * 1e9
let tau_cfreset_ns = vecmax(1m / abs(i(vtdo))) * 12 * 150f * 1e9
print tau_bufshort_ns tau_cfreset_ns
let worst = max(tau_bufshort_ns, tau_cfreset_ns)
let worst = max(worst, $worst_signal)
let tau_ns = max(worst, $worst_fixed)
print tau_ns
.endc
.end
