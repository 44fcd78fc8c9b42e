* rotatingtap noise bench: output noise of both amplifiers in their phase configurations

.include {header}
.include {netlist}
.include {configs}

.options reltol=1e-4 sparse noopiter

* NOISE INPUT
* .noise needs an input source with an AC value; this one drives nothing.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.control
set noaskquit
save v(xclk.cmg) v(clkp) v(clkn) v(vcm_clk)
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
let cgg = 0
let vn = 0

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

* PHASE CONFIGURATIONS
* 0-4: read of tap s, buffer output; 5-9: dump of tap s, integrator output; 10: output presentation at the next stage.
* The band starts at 10 kHz, well under every loop's crossover, and leaves out flicker noise that the clocking does not sample.
foreach k 0 1 2 3 4 5 6 7 8 9 10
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
    set x = buf
    set search_amps = ( buf )
    alter rbuf_dcp = 1
    alter rbuf_dcn = 1
  else
    set high = ( vph2 vph1b vdump_top$s vcfrstb vbufrst vsampb vrdbk )
    set name = "dump$s"
    set tag = int
    set x = out
    set search_amps = ( int )
    alter rbuf_dcp = 1e15
    alter rbuf_dcn = 1e15
  end
  if kk = 10
    set high = ( vph1 vph2b vsamp_top5 vsamp vbufrst vcfrstb vrdbkb vnext )
    set name = "output"
  end
  foreach src $high
    alter $src dc = $&vd
  end

{cmfb_search}
  op
  let const.ocm = 1000*((v({$x}p) + v({$x}n))/2 - v(vcm))
  let const.cgg = @m.xcopy_pair_{$tag}.xm.msky130_fd_pr__pfet_01v8_lvt[cgg]
  echo "{$name}_ocm_mv = $&ocm"
  echo "{$name}_cgg_f = $&cgg"
  if kk lt 5
    noise v(bufp,bufn) vnoise_in dec 20 10k 10g
  else
    if kk = 10
      noise v(nextp,nextn) vnoise_in dec 20 10k 10g
    else
      noise v(outp,outn) vnoise_in dec 20 10k 10g
    end
  end
  let const.vn = onoise_total
  echo "{$name}_noise_v = $&vn"
  destroy all
{config_gains}
end
.endc
.end
