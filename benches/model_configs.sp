* rotatingtap model bench: open-loop gain of both amplifiers in their read and dump configurations

.include {header}
.include {netlist}
.include {configs}

.options reltol=1e-4 noopiter

.control
set noaskquit
set wr_singlescale
save v(xclk.cmg)
setplot const
let vd = vddc
let cmfb_point = 0
let f0 = 0
let f = 0
let x0 = 0
let x = 0
let xbest = 0
let fbest = 0
let lo = 0
let hi = 0
let flo = 0
let fhi = 0
let dir = 0
let stp = 0
let bracketed = 0
let side = 0
let steps = 0
let xa_buf = 0
let xa_int = 0
let fa_buf = 0
let fa_int = 0
let kk = 0
let sl = 0
let ocm = 0
let a0 = 0
let apos = 0
let aneg = 0
let offset = 0
let offset_n = 0

* CMFB POINT FROM THE CLOCKED COPY
tran 2n $&tstopc
let last = length(time) - 1
let const.cmfb_point = v(xclk.cmg)[last]
echo "cmfb_point_v = $&cmfb_point"
alter vcmfb_buf dc = $&cmfb_point
alter vcmfb_int dc = $&cmfb_point
alter vsup_buf dc = $&vd
alter vsup_int dc = $&vd
delete all
foreach res rtran_intp rtran_intn rtran_bufp rtran_bufn rtran_cmbuf rtran_cmint
+ rshunt_intp rshunt_intn rshunt_bufp rshunt_bufn rshunt_cmbuf rshunt_cmint
  alter $res = 1e15
end
foreach res rint_dcp rint_dcn rcmfb_buf rcmfb_int
  alter $res = 1
end
destroy all
set bo = buf
set io = out
let const.xa_buf = cmfb_point
let const.xa_int = cmfb_point

* READ AND DUMP CONFIGURATIONS
* 0-4: read of tap s, buffer; 5-9: dump of tap s, integrator.
foreach k 0 1 2 3 4 5 6 7 8 9
  let const.kk = $k
  let const.sl = kk - 5*(kk ge 5)
  set s = "$&sl"
  foreach src vph1 vph1b vph2 vph2b vread_top0 vread_top1 vread_top2 vread_top3 vread_top4 vread_top5
  + vsamp_top0 vsamp_top1 vsamp_top2 vsamp_top3 vsamp_top4 vsamp_top5 vchg_top0 vchg_top1 vchg_top2 vchg_top3 vchg_top4
  + vdump_top0 vdump_top1 vdump_top2 vdump_top3 vdump_top4 vcfrst vcfrstb vbufrst vbufrstb vsamp vsampb vrdbk vrdbkb vnext
    alter $src dc = 0
  end
  if kk lt 5
    set high = ( vph1 vph2b vread_top$s vchg_top$s vcfrstb vbufrstb vsampb vrdbk )
    set name = "read$s"
    set tag = buf
    set y = buf
    set ip = bufinp
    set in = bufinn
    set search_amps = ( buf )
    alter rbuf_dcp = 1
    alter rbuf_dcn = 1
  else
    set high = ( vph2 vph1b vdump_top$s vcfrstb vbufrst vsampb vrdbk )
    set name = "dump$s"
    set tag = int
    set y = out
    set ip = intinp
    set in = intinn
    set search_amps = ( int )
    alter rbuf_dcp = 1e15
    alter rbuf_dcn = 1e15
  end
  foreach src $high
    alter $src dc = $&vd
  end
* The input probes drive the loop differentially. The gain is the ratio of the amplifier's own output and input
* pin voltages, so the feedback network drops out.
  alter @vprobe_{$tag}p[acmag] = 0.5
  alter @vprobe_{$tag}n[acmag] = 0.5
  alter @vprobe_{$tag}n[acphase] = 180

* Gain over frequency at the zero output
{cmfb_search}
  op
  let const.ocm = 1000*((v({$y}p) + v({$y}n))/2 - v(vcm))
  echo "{$name}_ocm_mv = $&ocm"
  ac dec 20 1k 1g
  let gain = (v({$y}p) - v({$y}n))/(v($ip) - v($in))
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
    op
    ac lin 2 1k 2k
    let gain = (v({$y}p) - v({$y}n))/(v($ip) - v($in))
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
end
.endc
.end
