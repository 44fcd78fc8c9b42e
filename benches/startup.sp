rotatingtap bias start-up from supply ramps and from the dead core

.param lp=0
.param ramp=10u
.param on=0
.options reltol=1e-4
.include ../cells/rt_bias.spice
.include ../cells/rt_ota.spice

* SUPPLY AND MODE
* The DC values serve the operating points. The transients start with the supply at zero, or at vdd when on=1.
vsupply vdd 0 dc {vdd} pwl(0 {on*vdd} {ramp} {vdd})
vbias_supply vdd bias_vdd 0
vmode mode 0 dc {lp*vdd} pwl(0 {on*lp*vdd} {ramp} {lp*vdd})
rmode mode lp_in 1k

* BIAS
xbias bias_vdd 0 lp_in vcm bias1 bias2 rt_bias
vprobe1 ota_ib1 bias1 0
vprobe2 ota_ib2 bias2 0

* OTA LOADS
* Both amplifiers hold phase 1, with their inputs on vcm and 1.5 pF on every output.
xbuffer vdd 0 vcm vcm buffer_outp buffer_outn vcm vdd 0 0 vdd ota_ib1 rt_ota
xintegrator vdd 0 vcm vcm integrator_outp integrator_outn vcm vdd 0 0 vdd ota_ib2 rt_ota
cbuffer_outp buffer_outp 0 1.5p
cbuffer_outn buffer_outn 0 1.5p
cintegrator_outp integrator_outp 0 1.5p
cintegrator_outn integrator_outn 0 1.5p

* RUNNING POINT
* The nodesets steer the operating point to the running core, where the start-up branch is off
* and cannot move it. This is therefore the point without the branch, and dc_share shows its share there.
.nodeset v(xbias.nb)=0.6 v(xbias.pb)={vdd-1.1} v(xbias.start)=0

* INITIAL STATE
* Each transient starts from its own operating point with these nodes held, never uic: a uic run starts
* from the nodesets above, with the core already running. The ramps start from zero. With on=1 the
* supply is up and the core carries no current, so the sense chain alone must find the dead core.
.ic v(xbias.nb)=0 v(xbias.pb)={on*vdd} v(xbias.start)=0

.control
op
let src = v(xbias.src)
let srcmv = src*1e3
let share = v(xbias.startup_return)/v(xbias.src)
let ibias = i(vbias_supply)*1e6
let vcmmv = v(vcm)*1e3
set src_dc = "$&src"
echo "dc_src_mv = $&srcmv"
echo "dc_share = $&share"
echo "ibias_ua = $&ibias"
echo "vcm_mv = $&vcmmv"

* RAMPS AND THE DEAD CORE
* The reference current is read as the drop on the core resistor, and the start-up branch as the
* drop on its equal return resistor. A case passes only if it starts from its own initial state,
* settles within 5% of the running point and leaves the branch under 1% of the reference.
set pass = 1
foreach case 1 2 3 4
  if $case = 1
    alterparam ramp=100n
    alterparam on=0
    set tag = "100ns"
    set stop = 40u
    set step = 5n
  end
  if $case = 2
    alterparam ramp=10u
    alterparam on=0
    set tag = "10us"
    set stop = 60u
    set step = 20n
  end
  if $case = 3
    alterparam ramp=1m
    alterparam on=0
    set tag = "1ms"
    set stop = 1.05m
    set step = 1u
  end
  if $case = 4
    alterparam ramp=10u
    alterparam on=1
    set tag = "dead"
    set stop = 40u
    set step = 5n
  end
  reset
  tran $step $stop 0 $step

  * initial state
  let pb_start = v(xbias.pb)[0]
  if $case = 4
    let pb_start = pb_start - v(vdd)[0]
  end
  let off_start = vecmax(abs(v(xbias.nb)[0]) + abs(pb_start) + abs(v(xbias.start)[0]) + abs(v(xbias.src)[0]))
  let off_start_mv = off_start*1e3
  echo "initial_offset_{$tag}_mv = $&off_start_mv"
  if off_start > 1e-3
    set pass = 0
  end

  * settling
  let iref = v(xbias.src)
  let last = length(iref) - 1
  let final = iref[last]
  let finalmv = final*1e3
  let outside = abs(iref - final) gt 0.05*final
  let settle = vecmax(time*outside)*1e6
  let away = abs(final/$src_dc - 1)
  let startshare = v(xbias.startup_return)[last]/(final + 1e-15)
  let ib1 = i(vprobe1)[last]*1e6
  echo "startup_{$tag}_us = $&settle"
  echo "settled_{$tag}_mv = $&finalmv"
  echo "settled_{$tag}_ib1_ua = $&ib1"
  echo "startup_share_{$tag} = $&startshare"
  if away > 0.05
    set pass = 0
  end
  if startshare > 0.01
    set pass = 0
  end
  if $case = 2
    set settle10 = "$&settle"
  end
  destroy all
end
if $pass = 1
  echo "startup_us = $settle10"
end

* MIRROR OUTPUTS IN BOTH MODES
alterparam lp=0
reset
op
let ib1 = i(vprobe1)*1e6
let ib2 = i(vprobe2)*1e6
echo "ib1_fast_ua = $&ib1"
echo "ib2_fast_ua = $&ib2"
alterparam lp=1
reset
op
let ib1 = i(vprobe1)*1e6
let ib2 = i(vprobe2)*1e6
echo "ib1_lp_ua = $&ib1"
echo "ib2_lp_ua = $&ib2"
.endc
.end
