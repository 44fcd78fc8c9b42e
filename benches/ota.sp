* rt_ota gain bench: open-loop gain in the buffer's read configuration, at zero output and at the +-0.4 V peaks

.include ../cells/rt_ota.spice
.include ../cells/rt_bias.spice

.param vdd=1.8
.csparam supply={vdd}

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vlp lpin 0 0
xbias vdd vss lpin vcm ib ib2 rt_bias
.nodeset v(vcm)={vdd/3}

* SWITCH CONTROLS
* The CMFB switches hold their phi1 state, so Cs stays on vcm and vbn.
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

xota vdd vss inp inn outp outn vcm ph1 ph1b ph2 ph2b ib rt_ota

* LOAD
* Tap 2 of a read and the bus on each output.
ctapp outp 0 0.6p
ctapn outn 0 0.6p
cbusp outp 0 0.1p
cbusn outn 0 0.1p

* HOLD CAPACITORS
* Flip-around read: each output returns to the input of the other sign.
cholp outp inn 0.75p
choln outn inp 0.75p

* DC FEEDBACK
* The 1 GH inductors close the loop at DC only, and the offsets set the differential output.
lfbp outp fbp 1g
voffp fbp inn dc 0
lfbn outn fbn 1g
voffn fbn inp dc 0

* AC DRIVE
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cinp acp inp 1u
cinn acn inn 1u

* COMMON-MODE CONTROL
* The CMFB loop has no phases here, so cmc is held at DC by a source that the search below sets.
vcmc cmcset 0 dc 0
lcmc cmcset xota.cmc 1g

.nodeset v(xota.gp)=0.7 v(xota.gn)=0.7 v(xota.fp)=0.16 v(xota.fn)=0.16

.control
set noaskquit
set supply = $&supply
set peak = 1000
set failed = 0

foreach offset 0 0.2 -0.2
  alter voffp dc = $offset
  let offn = -1 * ($offset)
  alter voffn dc = $&offn

  * CMC SEARCH
  * Bisection on vcmc, whose rise pulls the outputs down, then secant steps once the error is under 50 mV.
  set low = 0
  set high = $supply
  let start = $supply / 2
  set cmc = $&start
  set near = 0
  set steps = 0
  set done = 0
  while $steps < 30
    alter vcmc dc = $cmc
    op
    let error = (v(outp) + v(outn)) / 2 - v(vcm)
    set error = $&error
    let count = $steps + 1
    set steps = $&count
    if abs($error) < 1m
      set done = 1
      break
    end
    if $error > 0
      set low = $cmc
    else
      set high = $cmc
    end
    let next = ($low + $high) / 2
    if $near = 1 and abs($error) < 50m
      let secant = $cmc - $error * ($cmc - $last_cmc) / ($error - $last_error)
      if secant > $low and secant < $high
        let next = secant
      end
    end
    if abs($error) < 50m
      set near = 1
    end
    set last_cmc = $cmc
    set last_error = $error
    set cmc = $&next
    destroy all
  end

  * GAIN AT 1 KHZ
  if $done = 1
    let differential = v(outp) - v(outn)
    set differential = $&differential
    ac lin 1 1k 1k
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let error_mv = 1000 * $error
    echo "point $offset: outputs $differential V apart, cmc $cmc V after $steps operating points"
    if $offset = 0
      echo "gain_db = $&gain"
      echo "cm_error_zero_mv = $&error_mv"
    else
      let lesser = min($peak, gain)
      set peak = $&lesser
      if $offset > 0
        echo "cm_error_pos_mv = $&error_mv"
      else
        echo "cm_error_neg_mv = $&error_mv"
      end
    end
  else
    echo "point $offset: no cmc within 30 operating points puts the output common mode within 1 mV of vcm"
    set failed = 1
  end
  destroy all
end

if $failed = 0
  echo "gain_peak_db = $peak"
end
.endc

.end
