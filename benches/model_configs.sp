* OPEN-LOOP GAIN OF EACH READ AND DUMP
* The model bench puts this into the noise bench's deck, after each configuration's noise, so one CMFB search
* serves both. Each analysis solves its own operating point, so the gain needs no op of its own.
  if kk lt 10
    set wr_singlescale
    let a0 = 0
    let apos = 0
    let aneg = 0
    let offset = 0
    let offset_n = 0
    let xzero = xa_{$tag}

* The input probes drive the loop differentially. The gain is the ratio of the amplifier's own output and input
* pin voltages, so the feedback network drops out.
    alter @vprobe_{$tag}p[acmag] = 0.5
    alter @vprobe_{$tag}n[acmag] = 0.5
    alter @vprobe_{$tag}n[acphase] = 180

* Gain over frequency at the zero output
    ac dec 20 1k 1g
    let gain = (v({$x}p) - v({$x}n))/(v({$tag}inp) - v({$tag}inn))
    let gain_mag = mag(gain)
    let gain_deg = cph(gain)*180/pi
    let const.a0 = real(gain[0])
    echo "{$name}_gain = $&a0"
    wrdata {$name}_gain.dat gain_mag gain_deg
    destroy all

* Gain at the output peaks
* The offset sources in the DC feedback put the outputs 0.4 V apart, the swing of a full-scale input, one way
* and then the other.
    foreach sign 1 -1
      let offset = $sign*0.2
      let offset_n = -offset
      alter v{$tag}_offp dc = $&offset
      alter v{$tag}_offn dc = $&offset_n
{cmfb_search}
      ac lin 2 1k 2k
      let gain = (v({$x}p) - v({$x}n))/(v({$tag}inp) - v({$tag}inn))
      if $sign = 1
        let const.apos = mean(real(gain))
      else
        let const.aneg = mean(real(gain))
      end
      destroy all
    end
    alter v{$tag}_offp dc = 0
    alter v{$tag}_offn dc = 0
    echo "{$name}_gain_peak_up = $&apos"
    echo "{$name}_gain_peak_down = $&aneg"
    alter @vprobe_{$tag}p[acmag] = 0
    alter @vprobe_{$tag}n[acmag] = 0

* The next search starts from this zero-output point, as in the noise bench, so the noise figures are its own.
    let const.xa_{$tag} = xzero
  end
