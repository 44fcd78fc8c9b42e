* rotatingtap loop bench: buffer and integrator loop gains in every phase configuration

.include ../cells/rt_ota.spice
.include ../cells/rt_bias.spice
.include ../cells/rt_sampler.spice
.include ../cells/rt_holdbank.spice
.include ../cells/rt_array.spice
.include ../cells/rt_taps.spice

.options reltol=1e-4
.param lp=0
.param tclk={lp > 0.5 ? 1/1.5e6 : 1/6e6}
.param tstop={24.5*tclk - 1n}
.csparam vddc={vdd}
.csparam tstopc={tstop}

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vlp lpin 0 {lp*vdd}
xbias vdd 0 lpin vcm ib1 ib2 rt_bias
* Newton finds the operating point in a few steps from here, and needs gmin stepping without it.
.nodeset v(vcm)={vdd/3} v(vcm_clk)={vdd/3}
* The two static amplifiers have their own supplies, off during the transient and set to vdd after it.
vsup_buf vdd_buf 0 0
vsup_int vdd_int 0 0

* SWITCH CONTROLS
* Static levels, set for each phase configuration by the control section; the netlist holds the tap 0 read.
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vread_top0 read_top0 0 {vdd}
vread_top1 read_top1 0 0
vread_top2 read_top2 0 0
vread_top3 read_top3 0 0
vread_top4 read_top4 0 0
vread_top5 read_top5 0 0
vsamp_top0 samp_top0 0 0
vsamp_top1 samp_top1 0 0
vsamp_top2 samp_top2 0 0
vsamp_top3 samp_top3 0 0
vsamp_top4 samp_top4 0 0
vsamp_top5 samp_top5 0 0
vchg_top0 chg_top0 0 {vdd}
vchg_top1 chg_top1 0 0
vchg_top2 chg_top2 0 0
vchg_top3 chg_top3 0 0
vchg_top4 chg_top4 0 0
vdump_top0 dump_top0 0 0
vdump_top1 dump_top1 0 0
vdump_top2 dump_top2 0 0
vdump_top3 dump_top3 0 0
vdump_top4 dump_top4 0 0
vcfrst cfrst 0 0
vcfrstb cfrstb 0 {vdd}
vbufrst bufrst 0 0
vbufrstb bufrstb 0 {vdd}
vsamp samp 0 0
vsampb sampb 0 {vdd}
vrdbk rdbk 0 {vdd}
vrdbkb rdbkb 0 0
vnext next 0 0

* SIGNAL PATH
* The filter's own cells around both amplifiers, wired as in rt_filter.
rsrcp inp vcm 1k
rsrcn inn vcm 1k
xsampler vdd 0 inp inn busp busn bufp bufn samp sampb rdbk rdbkb rt_sampler
xhold vdd 0 vcm busp busn topp topn bufp bufn
+ samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 bufrst bufrstb rt_holdbank
xbuf vdd_buf 0 topn topp bxp bxn vcm ph1 ph1b ph2 ph2b ib1 rt_ota
xarray tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bufp bufn sump outp sumn outn 0 rt_array
xtaps vdd 0 vcm tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 sump sumn outp outn
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb rt_taps
xint vdd_int 0 sumn sump ixp ixn vcm ph1 ph1b ph2 ph2b ib2 rt_ota

* NEXT STAGE
xmnextp outp next nextp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnextn outn next nextn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cnextp nextp 0 0.5p
cnextn nextn 0 0.5p

* DC LEVELS OF FLOATING NODES
* Hold and tap top plates keep their charge in the circuit; 1 GOhm to vcm gives them a level and is open above 1 kHz.
rfl_hp0 xhold.hp0 vcm 1g
rfl_hp1 xhold.hp1 vcm 1g
rfl_hp2 xhold.hp2 vcm 1g
rfl_hp3 xhold.hp3 vcm 1g
rfl_hp4 xhold.hp4 vcm 1g
rfl_hp5 xhold.hp5 vcm 1g
rfl_hn0 xhold.hn0 vcm 1g
rfl_hn1 xhold.hn1 vcm 1g
rfl_hn2 xhold.hn2 vcm 1g
rfl_hn3 xhold.hn3 vcm 1g
rfl_hn4 xhold.hn4 vcm 1g
rfl_hn5 xhold.hn5 vcm 1g
rfl_tp0 tp0 vcm 1g
rfl_tp1 tp1 vcm 1g
rfl_tp2 tp2 vcm 1g
rfl_tp3 tp3 vcm 1g
rfl_tp4 tp4 vcm 1g
rfl_tn0 tn0 vcm 1g
rfl_tn1 tn1 vcm 1g
rfl_tn2 tn2 vcm 1g
rfl_tn3 tn3 vcm 1g
rfl_tn4 tn4 vcm 1g
rfl_busp busp vcm 1g
rfl_busn busn vcm 1g
rfl_nextp nextp vcm 1g
rfl_nextn nextn vcm 1g

* DC FEEDBACK
* A 1 GH inductor closes each loop at DC only: the integrator always, the buffer in the read, where its input holds a charge.
* The buffer's series resistor is raised to 1e15 Ohm outside the read.
lint_dcp outp int_dcp 1g
lint_dcn outn int_dcn 1g
rint_dcp int_dcp sump 1e15
rint_dcn int_dcn sumn 1e15
lbuf_dcp bufp buf_dcp 1g
lbuf_dcn bufn buf_dcn 1g
rbuf_dcp buf_dcp topp 1e15
rbuf_dcn buf_dcn topn 1e15

* CMFB POINT
* Both amplifiers get the stored control voltage of the clocked copy through 1 GH. During the transient this
* source stays fixed, because a static amplifier that followed the copy's clock kicks would stall the time step.
vcmfb_point cmfb_point 0 {vdd/3}
lcmfb_buf cmfb_point cmfb_buf 1g
lcmfb_int cmfb_point cmfb_int 1g
rcmfb_buf cmfb_buf xbuf.cmg 1e15
rcmfb_int cmfb_int xint.cmg 1e15

* TRANSIENT DC PATHS
* The inductors above carry no current during the transient, which keeps their flux out of the step control.
* These resistors give the unpowered static amplifiers their DC paths meanwhile, short each inductor so that its
* inner node is never left floating, and are opened after it.
rshunt_intp outp int_dcp 1meg
rshunt_intn outn int_dcn 1meg
rshunt_bufp bufp buf_dcp 1meg
rshunt_bufn bufn buf_dcn 1meg
rshunt_cmbuf cmfb_point cmfb_buf 1meg
rshunt_cmint cmfb_point cmfb_int 1meg
rtran_intp outp sump 1meg
rtran_intn outn sumn 1meg
rtran_bufp bufp topp 1meg
rtran_bufn bufn topn 1meg
rtran_cmbuf cmfb_point xbuf.cmg 1meg
rtran_cmint cmfb_point xint.cmg 1meg

* LOOP PROBES
* Differential loops are broken at the amplifier outputs by voltage and current injection (Middlebrook).
* The CMFB loop closes inside the cell, through the resistor xrcm from the capacitor node cmc to the sink gates cmg.
* A series voltage vt in that branch equals a current vt/R from cmc into cmg, so its voltage injection needs no split.
vprobe_bufp bufp bxp dc 0 ac 0
vprobe_bufn bufn bxn dc 0 ac 0
iprobe_bufp 0 bxp dc 0 ac 0
iprobe_bufn 0 bxn dc 0 ac 0
vprobe_intp outp ixp dc 0 ac 0
vprobe_intn outn ixn dc 0 ac 0
iprobe_intp 0 ixp dc 0 ac 0
iprobe_intn 0 ixn dc 0 ac 0
* Sink-gate holds, 1 F only while a differential loop is measured
chold_buf xbuf.cmg 0 1e-18
chold_int xint.cmg 0 1e-18
icmv_buf xbuf.cmc xbuf.cmg dc 0 ac 0
icmi_buf 0 xbuf.cmg dc 0 ac 0
icmv_int xint.cmc xint.cmg dc 0 ac 0
icmi_int 0 xint.cmg dc 0 ac 0

* REFERENCE RESISTOR
* The kit reports a poly resistor's value without its temperature coefficient, and the current injection needs
* the true value, so a copy of xrcm on 1 mA gives the correction at each corner.
xrref rref 0 0 sky130_fd_pr__res_high_po w=10 l=1
iref 0 rref 1m

* CLOCKED COPY
* Third amplifier on its own bias, inputs at vcm, running its SC CMFB for 24 clock periods.
xbias_clk vdd 0 lpin vcm_clk ib_clk ib_spare rt_bias
xclk vdd 0 vcm_clk vcm_clk clkp clkn vcm_clk ph1_clk ph1b_clk ph2_clk ph2b_clk ib_clk rt_ota
cclkp clkp 0 1p
cclkn clkn 0 1p
vph1_clk ph1_clk 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2+3.8n} {tclk})
vph1b_clk ph1b_clk 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2+3.8n} {tclk})
vph2_clk ph2_clk 0 pulse(0 {vdd} {tclk/2+4n} 0.2n 0.2n {tclk/2-4.2n} {tclk})
vph2b_clk ph2b_clk 0 pulse({vdd} 0 {tclk/2+4n} 0.2n 0.2n {tclk/2-4.2n} {tclk})
* Its start point comes from an ideal CMFB through 1 TOhm, a time constant of about a second.
bclk_start clk_start 0 v = v(xclk.vbn) + 30*((v(clkp) + v(clkn))/2 - v(vcm_clk))
rclk_start clk_start xclk.cmg 1e12

.control
set noaskquit
save v(xclk.cmg) v(clkp) v(clkn) v(vcm_clk) v(vcm) v(bxp) v(bxn) v(bufp) v(bufn) v(ixp) v(ixn) v(outp) v(outn)
+ v(xbuf.cmc) v(xint.cmc) v(xbuf.cmg) v(xint.cmg) i(vprobe_bufp) i(vprobe_bufn) i(vprobe_intp) i(vprobe_intn)
+ i(vsup_buf) i(vsup_int) v(rref) v(xbuf.fp) v(xint.fp)

* RESULTS
* Everything that outlives one analysis is kept in the const plot.
setplot const
let vd = vddc
let pm_b = 999
let cmpm_b = 999
let pm_i = 999
let cmpm_i = 999
let ok_b = 1
let okcm_b = 1
let ok_i = 1
let okcm_i = 1
let room = 9999
let dc_gain = 0
let gbw = 0
let cmfb_point = 0
let clk_ocm = 0
let kk = 0
let sl = 0
let ocm_b = 0
let ocm_i = 0
let room_b = 0
let room_i = 0
let sink_buf = 0
let casc_buf = 0
let sink_int = 0
let casc_int = 0
let high_buf = 0
let high_int = 0
let fold_buf = 0
let fold_int = 0
let sink_room = 0
let cascode_room = 0
let source_room = 0
let idd_b = 0
let cm_bad = 0
let rcm = 0
let rscale = 1

* CMFB POINT FROM THE CLOCKED COPY
* The transient ends just before phi1 falls, where the copy is settled.
tran 2n $&tstopc
let last = length(time) - 1
let const.cmfb_point = v(xclk.cmg)[last]
let const.clk_ocm = 1000*((v(clkp)[last] + v(clkn)[last])/2 - v(vcm_clk)[last])
echo "cmfb_point_v = $&cmfb_point"
echo "cmfb_clocked_ocm_mv = $&clk_ocm"
alter vcmfb_point dc = $&cmfb_point
alter vsup_buf dc = $&vd
alter vsup_int dc = $&vd
foreach res rtran_intp rtran_intn rtran_bufp rtran_bufn rtran_cmbuf rtran_cmint
+ rshunt_intp rshunt_intn rshunt_bufp rshunt_bufn rshunt_cmbuf rshunt_cmint
  alter $res = 1e15
end
foreach res rint_dcp rint_dcn rcmfb_buf rcmfb_int
  alter $res = 1
end
destroy all

* PHASE CONFIGURATIONS
* 0-4: slot s phi1, read of tap s (integrator holds); 5-9: slot s phi2, dump of tap s (buffer reset);
* 10: slot 5 phi1, sampling and output presentation; 11: slot 5 phi2, Cf reset.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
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
    set cfg_b = "read$s"
    set cfg_i = "hold"
    set dm_b = 1
    set run_i = 0
    if kk = 0
      set run_i = 1
    end
  end
  if kk ge 5 and kk lt 10
    set high = ( vph2 vph1b vdump_top$s vcfrstb vbufrst vsampb vrdbk )
    set cfg_b = "reset$s"
    set cfg_i = "dump$s"
    set dm_b = 0
    set run_i = 1
  end
  if kk = 10
    set high = ( vph1 vph2b vsamp_top5 vsamp vbufrst vcfrstb vrdbkb vnext )
    set cfg_b = "reset5a"
    set cfg_i = "output"
    set dm_b = 0
    set run_i = 1
  end
  if kk = 11
    set high = ( vph2 vph1b vcfrst vbufrst vsampb vrdbkb )
    set cfg_b = "reset5b"
    set cfg_i = "cfreset"
    set dm_b = 0
    set run_i = 1
  end
  foreach src $high
    alter $src dc = $&vd
  end
  if kk lt 5
    alter rbuf_dcp = 1
    alter rbuf_dcn = 1
  else
    alter rbuf_dcp = 1e15
    alter rbuf_dcn = 1e15
  end

* Operating point: output common mode and tail room
  op
  let const.ocm_b = 1000*((v(bxp) + v(bxn))/2 - v(vcm))
  let const.ocm_i = 1000*((v(ixp) + v(ixn))/2 - v(vcm))
  let const.room_b = 1000*(abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let const.room_i = 1000*(abs(@m.xint.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let const.room = min(room, min(room_b, room_i))
  let const.rscale = v(rref)/1e-3/(@r.xrref.rhead[resistance] + @r.xrref.rbody[resistance])
  if kk = 0
    let const.idd_b = -1e6*i(vsup_buf)
    echo "ota_idd_ua = $&idd_b"
  end
  echo "buffer_{$cfg_b}_ocm_mv = $&ocm_b"
  if $run_i = 1
    echo "integrator_{$cfg_i}_ocm_mv = $&ocm_i"
  end
  destroy all

* Output stacks at the signal peaks
* The probe sources put each amplifier's outputs 0.4 V apart inside its DC loop, the swing of a full-scale input,
* so P is at the negative peak and N at the positive one. The NMOS sink and cascode of P and the PMOS source and
* cascode of N must stay out of triode there.
  if kk = 0
    foreach tag buf int
      alter vprobe_{$tag}p dc = 0.2
      alter vprobe_{$tag}n dc = -0.2
    end
    op
    foreach tag buf int
      let const.sink_{$tag} = 1000*(@m.x{$tag}.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.x{$tag}.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
      let const.casc_{$tag} = 1000*(@m.x{$tag}.xmcnp.msky130_fd_pr__nfet_01v8[vds] - @m.x{$tag}.xmcnp.msky130_fd_pr__nfet_01v8[vdsat])
      let const.high_{$tag} = 1000*min(abs(@m.x{$tag}.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$tag}.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.x{$tag}.xmcpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$tag}.xmcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let const.fold_{$tag} = 1000*v(x{$tag}.fp)
      alter vprobe_{$tag}p dc = 0
      alter vprobe_{$tag}n dc = 0
    end
    echo "buffer_sink_room_mv = $&sink_buf"
    echo "buffer_cascode_room_mv = $&casc_buf"
    echo "integrator_sink_room_mv = $&sink_int"
    echo "integrator_cascode_room_mv = $&casc_int"
    echo "buffer_source_room_mv = $&high_buf"
    echo "integrator_source_room_mv = $&high_int"
    echo "buffer_fold_peak_mv = $&fold_buf"
    echo "integrator_fold_peak_mv = $&fold_int"
    let const.sink_room = min(sink_buf, sink_int)
    let const.cascode_room = min(casc_buf, casc_int)
    let const.source_room = min(high_buf, high_int)
    destroy all
  end

  foreach o b i
    strcmp is_int "$o" "i"
    if $is_int = 0
      set y = out
      set x = ix
      set tag = int
      set cfg = $cfg_i
      set name = integrator
      set dm = 1
      set run = $run_i
      let const.cm_bad = abs(ocm_i) gt 10
    else
      set y = buf
      set x = bx
      set tag = buf
      set cfg = $cfg_b
      set name = buffer
      set dm = $dm_b
      set run = 1
      let const.cm_bad = abs(ocm_b) gt 10
    end

    if $run = 1
      let const.rcm = (@r.x{$tag}.xrcm.rhead[resistance] + @r.x{$tag}.xrcm.rbody[resistance])*rscale

* Common-mode injection
      alter @icmv_{$tag}[acmag] = 1/rcm
      ac dec 20 10k 3g
      set plot_cv = $curplot
      alter @icmv_{$tag}[acmag] = 0
      alter @icmi_{$tag}[acmag] = 1
      ac dec 20 10k 3g
      set plot_ci = $curplot
      alter @icmi_{$tag}[acmag] = 0
      set modes = ( cm )

* Differential injection
* Any P/N imbalance of the drawn array's parasitics mixes the two modes (a first drawing differed by 20%), so the
* differential loop is measured with the sink gates held at AC ground, the common-mode loop open.
      if $dm = 1
        alter chold_{$tag} = 1
        alter @vprobe_{$tag}p[acmag] = 1
        alter @vprobe_{$tag}n[acmag] = 1
        alter @vprobe_{$tag}n[acphase] = 180
        ac dec 20 10k 3g
        set plot_dv = $curplot
        alter @vprobe_{$tag}p[acmag] = 0
        alter @vprobe_{$tag}n[acmag] = 0
        alter @iprobe_{$tag}p[acmag] = 1
        alter @iprobe_{$tag}n[acmag] = 1
        alter @iprobe_{$tag}n[acphase] = 180
        ac dec 20 10k 3g
        alter @iprobe_{$tag}p[acmag] = 0
        alter @iprobe_{$tag}n[acmag] = 0
        alter chold_{$tag} = 1e-18
        let tv = -({$plot_dv}.v({$x}p) - {$plot_dv}.v({$x}n))/({$plot_dv}.v({$y}p) - {$plot_dv}.v({$y}n))
        let iy = (i(vprobe_{$tag}p) - i(vprobe_{$tag}n))/2
        let ti = -(1 + iy)/iy
        let loop_dm = (tv*ti - 1)/(tv + ti + 2)
        set modes = ( dm cm )
      end

      let tv = -({$plot_cv}.v(x{$tag}.cmg) - 1)/{$plot_cv}.v(x{$tag}.cmg)
      let ix = ({$plot_ci}.v(x{$tag}.cmg) - {$plot_ci}.v(x{$tag}.cmc))/rcm
      let ti = ix/(1 - ix)
      let loop_cm = (tv*ti - 1)/(tv + ti + 2)

* Crossover and margin
      foreach mode $modes
        let tt = loop_{$mode}
        let mg = mag(tt)
        let phd = cph(tt)*180/pi
        let fr = real(frequency)
        let npt = length(mg)
        let above = mg ge 1
        let fall = above[0,npt-2] - above[1,npt-1]
        let first = vecmax((npt - vector(npt-1))*(fall gt 0))
        let fc = -1
        let pmv = -999
        if first gt 0
          let kx = npt - first
          let wx = ln(mg[kx])/(ln(mg[kx]) - ln(mg[kx+1]))
          let fc = exp(ln(fr[kx]) + wx*(ln(fr[kx+1]) - ln(fr[kx])))
          let pmv = 180 + phd[kx] + wx*(phd[kx+1] - phd[kx])
        end
        let bad = cm_bad or (fc lt 0) or (real(tt[0]) lt 0)
        let fcm = fc/1e6
        strcmp is_cm "$mode" "cm"
        if $is_cm = 0
          if bad = 0
            echo "{$name}_{$cfg}_cm_pm_deg = $&pmv"
            let const.cmpm_{$o} = min(cmpm_{$o}, pmv)
          else
            let const.okcm_{$o} = 0
          end
        else
          if bad = 0
            echo "{$name}_{$cfg}_pm_deg = $&pmv"
            echo "{$name}_{$cfg}_fc_mhz = $&fcm"
            let const.pm_{$o} = min(pm_{$o}, pmv)
          else
            let const.ok_{$o} = 0
          end
          strcmp is_cf "$cfg" "cfreset"
          if $is_cf = 0
            let const.dc_gain = db(tt[0])
            let const.gbw = fcm
          end
        end
      end
      destroy all
    end
  end
end

* SUMMARY
* A minimum is printed only when every configuration of its amplifier gave a margin.
if ok_b = 1
  echo "buffer_pm_deg = $&pm_b"
end
if okcm_b = 1
  echo "buffer_cm_pm_deg = $&cmpm_b"
end
if ok_i = 1
  echo "integrator_pm_deg = $&pm_i"
end
if okcm_i = 1
  echo "integrator_cm_pm_deg = $&cmpm_i"
end
echo "tail_room_mv = $&room"
echo "sink_room_mv = $&sink_room"
echo "cascode_room_mv = $&cascode_room"
echo "source_room_mv = $&source_room"
if gbw gt 0
  echo "dc_gain_db = $&dc_gain"
  echo "gbw_mhz = $&gbw"
end
.endc
.end
