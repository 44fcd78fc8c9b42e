* rotatingtap loop bench: buffer and integrator loop gains in every phase configuration

.include ../cells/rt_ota.spice
.include ../cells/rt_bias.spice
.include ../cells/rt_sampler.spice
.include ../cells/rt_holdbank.spice
.include ../cells/rt_array.spice
.include ../cells/rt_taps.spice

.options reltol=1e-4 noopiter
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
* A 1 GH inductor closes each loop at DC only, in every configuration. In a read the buffer's input holds a charge. In
* a reset its outputs are shorted and its inputs held at vcm, so the path also holds the output common mode, which
* otherwise has no DC path and a gain of about 1e4 per microvolt of the sink gates that no operating point resolves.
lint_dcp outp int_dcp 1g
lint_dcn outn int_dcn 1g
rint_dcp int_dcp int_dcsp 1e15
vint_offp int_dcsp sump 0
rint_dcn int_dcn int_dcsn 1e15
vint_offn int_dcsn sumn 0
lbuf_dcp bufp buf_dcp 1g
lbuf_dcn bufn buf_dcn 1g
rbuf_dcp buf_dcp buf_dcsp 1e15
vbuf_offp buf_dcsp topp 0
rbuf_dcn buf_dcn buf_dcsn 1e15
vbuf_offn buf_dcsn topn 0

* CMFB POINT
* Each amplifier gets its own imposed control voltage through 1 GH, first the stored one of the clocked copy and
* then the one that the operating-point search finds. During the transient these sources stay fixed, because a
* static amplifier that followed the copy's clock kicks would stall the time step.
vcmfb_buf cmfb_point_buf 0 {vdd/3}
vcmfb_int cmfb_point_int 0 {vdd/3}
lcmfb_buf cmfb_point_buf cmfb_buf 1g
lcmfb_int cmfb_point_int cmfb_int 1g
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
rshunt_cmbuf cmfb_point_buf cmfb_buf 1meg
rshunt_cmint cmfb_point_int cmfb_int 1meg
rtran_intp outp sump 1meg
rtran_intn outn sumn 1meg
rtran_bufp bufp topp 1meg
rtran_bufn bufn topn 1meg
rtran_cmbuf cmfb_point_buf xbuf.cmg 1meg
rtran_cmint cmfb_point_int xint.cmg 1meg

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
* Each P-side booster loop is broken the same way, at xrgp between the booster output bop and the cascode gate gp.
ibsv_buf xbuf.bop xbuf.gp dc 0 ac 0
ibsi_buf 0 xbuf.gp dc 0 ac 0
ibsv_int xint.bop xint.gp dc 0 ac 0
ibsi_int 0 xint.gp dc 0 ac 0

* DEVICE COPIES
* A drawn amplifier keeps its net names but not its device names, so each device whose headroom is judged has a
* copy here, held by voltage-controlled sources at the terminal voltages of the original. The copies take no
* current from the circuit. Sizes are those of rt_ota.
.subckt copy_pfet d g s b w=1 l=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends copy_pfet
.subckt copy_nfet d g s b w=1 l=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends copy_nfet
xcopy_tail_buf xbuf.tail ib1 vdd_buf vdd_buf copy_pfet w=120 l=1.2
xcopy_tail_int xint.tail ib2 vdd_int vdd_int copy_pfet w=120 l=1.2
xcopy_sink_buf xbuf.fp xbuf.cmg 0 0 copy_nfet w=60 l=0.5
xcopy_sink_int xint.fp xint.cmg 0 0 copy_nfet w=60 l=0.5
xcopy_casc_buf bxp xbuf.gp xbuf.fp 0 copy_nfet w=40 l=0.5
xcopy_casc_int ixp xint.gp xint.fp 0 copy_nfet w=40 l=0.5
xcopy_source_buf xbuf.pn ib1 vdd_buf vdd_buf copy_pfet w=60 l=1.2
xcopy_source_int xint.pn ib2 vdd_int vdd_int copy_pfet w=60 l=1.2
xcopy_pcasc_buf bxn xbuf.vcp xbuf.pn vdd_buf copy_pfet w=30 l=1
xcopy_pcasc_int ixn xint.vcp xint.pn vdd_int copy_pfet w=30 l=1

* REFERENCE RESISTOR
* The current injections need the loop-break resistors' true values. xrcm and xrgp have this copy's size, and the
* kit reports a poly resistor's value without its temperature coefficient, so the copy's voltage on 1 mA gives them.
xrref rref 0 0 sky130_fd_pr__res_high_po w=10 l=1
iref 0 rref 1m

* CLOCKED COPY
* Third amplifier on its own bias and supply, inputs at vcm, running its SC CMFB for 24 clock periods.
vsup_clk vdd_clk 0 {vdd}
xbias_clk vdd_clk 0 lpin vcm_clk ib_clk ib_spare rt_bias
xclk vdd_clk 0 vcm_clk vcm_clk clkp clkn vcm_clk ph1_clk ph1b_clk ph2_clk ph2b_clk ib_clk rt_ota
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
+ v(topp) v(topn) v(sump) v(sumn) v(xbuf.cmc) v(xint.cmc) v(xbuf.cmg) v(xint.cmg) v(xbuf.bop) v(xint.bop)
+ v(xbuf.gp) v(xint.gp) i(vprobe_bufp) i(vprobe_bufn) i(vprobe_intp) i(vprobe_intn) i(vsup_buf) i(vsup_int) v(rref)
+ v(xbuf.fp) v(xint.fp) i(vbuf_offp) i(vbuf_offn) i(vint_offp) i(vint_offn)

* RESULTS
* Everything that outlives one analysis is kept in the const plot.
setplot const
let vd = vddc
let pm_b = 999
let cmpm_b = 999
let pm_i = 999
let cmpm_i = 999
let bpm = 999
let ok_b = 1
let okcm_b = 1
let ok_i = 1
let okcm_i = 1
let ok_bst = 1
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
let rloop = 0
let gain = 0
let gain_min = 1e9
let gain_peak_min = 1e9
let sign = 0
let shift = 0
let xa_buf = 0
let fa_buf = 0
let xa_int = 0
let fa_int = 0
let xp_buf_up = 0
let xp_buf_down = 0
let xp_buf_zero = 0
let xp_int_up = 0
let xp_int_down = 0
let xp_int_zero = 0
let steps = 0
let ok_gain = 1
let gain_error = 0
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

* CMFB POINT FROM THE CLOCKED COPY
* The transient ends just before phi1 falls, where the copy is settled.
tran 2n $&tstopc
let last = length(time) - 1
let const.cmfb_point = v(xclk.cmg)[last]
let const.clk_ocm = 1000*((v(clkp)[last] + v(clkn)[last])/2 - v(vcm_clk)[last])
echo "cmfb_point_v = $&cmfb_point"
echo "cmfb_clocked_ocm_mv = $&clk_ocm"
alter vcmfb_buf dc = const.cmfb_point
alter vcmfb_int dc = const.cmfb_point
alter vsup_buf dc = $&vd
alter vsup_int dc = $&vd
* The copy is switched off once its point is read. Its ideal CMFB through 1 TOhm made every later operating
* point take 600 to 800 Newton iterations of gmin stepping at tt, against 100 to 200 without it.
alter vsup_clk dc = 0
foreach res rtran_intp rtran_intn rtran_bufp rtran_bufn rtran_cmbuf rtran_cmint
+ rshunt_intp rshunt_intn rshunt_bufp rshunt_bufn rshunt_cmbuf rshunt_cmint
  alter $res = 1e15
end
foreach res rint_dcp rint_dcn rbuf_dcp rbuf_dcn rcmfb_buf rcmfb_int
  alter $res = 1
end
destroy all

* PHASE CONFIGURATIONS
* 0-4: slot s phi1, read of tap s (integrator holds); 5-9: slot s phi2, dump of tap s (buffer reset);
* 10: slot 5 phi1, sampling and output presentation; 11: slot 5 phi2, Cf reset.
set bo = bx
set io = ix
foreach amp buf int
  foreach point up down zero
    let const.xp_{$amp}_{$point} = cmfb_point
  end
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let const.kk = $k
  let const.sl = kk - 5*(kk ge 5)
  set s = "$&sl"

  foreach src vph1 vph1b vph2 vph2b vread_top0 vread_top1 vread_top2 vread_top3 vread_top4 vread_top5
  + vsamp_top0 vsamp_top1 vsamp_top2 vsamp_top3 vsamp_top4 vsamp_top5 vchg_top0 vchg_top1 vchg_top2 vchg_top3 vchg_top4
  + vdump_top0 vdump_top1 vdump_top2 vdump_top3 vdump_top4 vcfrst vcfrstb vbufrst vbufrstb vsamp vsampb vrdbk vrdbkb vnext
    alter $src dc = 0
  end
  set gain_tag = none
  set points = ( 0 )
  if kk lt 5
    set high = ( vph1 vph2b vread_top$s vchg_top$s vcfrstb vbufrstb vsampb vrdbk )
    set cfg_b = "read$s"
    set cfg_i = "hold"
    set dm_b = 1
    set run_i = 0
    if kk = 0
      set run_i = 1
    end
    set gain_tag = buf
    set gain_name = buffer_{$cfg_b}
    set gain_out = bx
    set gain_in = ( topn topp )
  end
  if kk ge 5 and kk lt 10
    set high = ( vph2 vph1b vdump_top$s vcfrstb vbufrst vsampb vrdbk )
    set cfg_b = "reset$s"
    set cfg_i = "dump$s"
    set dm_b = 0
    set run_i = 1
    set gain_tag = int
    set gain_name = integrator_{$cfg_i}
    set gain_out = ix
    set gain_in = ( sumn sump )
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
  strcmp no_gain "$gain_tag" "none"
  if $no_gain ne 0
    set points = ( 1 -1 0 )
  end
  foreach src $high
    alter $src dc = $&vd
  end

* Each point is the zero output or a 0.4 V differential peak, +1 with P at the negative peak. The output probes
* set the peaks inside the DC loop, and the zero output comes last, so the loop measurements below start from it.
  foreach peak $points
    let const.sign = $peak
    set search_amps = ( buf int )
    if sign ne 0
      set search_amps = ( $gain_tag )
    end
    if $no_gain ne 0
      let const.shift = 0.2*sign
      alter vprobe_{$gain_tag}p dc = $&shift
      let const.shift = -0.2*sign
      alter vprobe_{$gain_tag}n dc = $&shift
    end

* The peaks' control voltages lie a few microvolts from the zero output's, so each amplifier keeps a last point
* for the zero output and for each peak, and the search starts from the one of the same output.
    set point = zero
    if sign gt 0
      set point = up
    end
    if sign lt 0
      set point = down
    end
    foreach amp $search_amps
      let const.xa_{$amp} = xp_{$amp}_{$point}
    end

* CMFB SEARCH
* At 70 dB the imposed control voltage must be right to a few microvolts, which the clocked copy's transient
* cannot give. Each search starts from the amplifier's last point, the copy's value at first. The error is the
* output common mode's distance from vcm plus 10 MOhm times the common-mode current in the DC path, which carries
* the error where the path holds the outputs. A start within 0.5 mV is kept as it is. Otherwise the control
* steps out, doubling from 1 uV, until the error changes sign, then false position (Illinois) narrows it to
* 0.5 mV. The two amplifiers share no DC path, so they are searched one after the other. The 10 mV window below
* judges what they reach.
* The control voltage goes to alter as a vector. A $& substitution keeps six digits, 1 uV here, and a reset's
* search ran its 40 steps without reaching the stop on that grid.
    foreach amp $search_amps
      strcmp is_buf "$amp" "buf"
      if $is_buf = 0
        set on = $bo
      else
        set on = $io
      end
      let const.x0 = xa_{$amp}
      alter vcmfb_{$amp} dc = const.x0
      op
      let const.f0 = (v({$on}p) + v({$on}n))/2 - v(vcm) + 5e6*(i(v{$amp}_offp) + i(v{$amp}_offn))
      destroy all
      let const.xbest = x0
      let const.fbest = f0
      let const.lo = x0
      let const.flo = f0
      let const.hi = x0
      let const.fhi = f0
      let const.dir = (f0 gt 0) - (f0 lt 0)
      let const.stp = 1e-6
      let const.x = x0 + dir*stp
      let const.bracketed = 0
      let const.side = 0
      let const.steps = 0
      while abs(fbest) gt 5e-4 and steps lt 40
        alter vcmfb_{$amp} dc = const.x
        op
        let const.f = (v({$on}p) + v({$on}n))/2 - v(vcm) + 5e6*(i(v{$amp}_offp) + i(v{$amp}_offn))
        destroy all
        if abs(f) lt abs(fbest)
          let const.xbest = x
          let const.fbest = f
        end
        if bracketed = 0
          if f*f0 lt 0
            let const.bracketed = 1
            let const.hi = x
            let const.fhi = f
          else
            let const.lo = x
            let const.flo = f
            let const.stp = 2*stp
            let const.x = x0 + dir*stp
          end
        else
          if f*flo gt 0
            let const.lo = x
            let const.flo = f
            if side = 1
              let const.fhi = fhi/2
            end
            let const.side = 1
          else
            let const.hi = x
            let const.fhi = f
            if side = 2
              let const.flo = flo/2
            end
            let const.side = 2
          end
        end
        if bracketed = 1
          let const.x = lo - flo*(hi - lo)/(fhi - flo)
        end
        let const.steps = steps + 1
      end
      alter vcmfb_{$amp} dc = const.xbest
      let const.xa_{$amp} = xbest
      let const.fa_{$amp} = fbest
    end
* end of the CMFB search
    foreach amp $search_amps
      let const.xp_{$amp}_{$point} = xa_{$amp}
    end

* Zero output: search distance, output common mode and tail room
    if sign = 0
      let const.shift = 1e6*(xa_buf - cmfb_point)
      echo "buffer_{$cfg_b}_cmfb_shift_uv = $&shift"
      let const.shift = 1e6*(xa_int - cmfb_point)
      echo "integrator_{$cfg_i}_cmfb_shift_uv = $&shift"
      op
      let const.rloop = v(rref)/1e-3
      let const.ocm_b = 1000*((v(bxp) + v(bxn))/2 - v(vcm))
      let const.ocm_i = 1000*((v(ixp) + v(ixn))/2 - v(vcm))
      let const.room_b = 1000*(abs(@m.xcopy_tail_buf.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcopy_tail_buf.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let const.room_i = 1000*(abs(@m.xcopy_tail_int.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcopy_tail_int.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let const.room = min(room, min(room_b, room_i))
      if kk = 0
        let const.idd_b = -1e6*i(vsup_buf)
        echo "ota_idd_ua = $&idd_b"
      end
      echo "buffer_{$cfg_b}_ocm_mv = $&ocm_b"
      let const.cm_bad = abs(ocm_b) gt 10
      if $run_i = 1
        echo "integrator_{$cfg_i}_ocm_mv = $&ocm_i"
        let const.cm_bad = cm_bad or (abs(ocm_i) gt 10)
      end
      destroy all
* Margins, gains and room mean nothing at an operating point outside the 10 mV window, so the run stops here and
* prints no summary: every row on this bench is left without a value.
      if cm_bad ne 0
        echo "loop bench: an output common mode is more than 10 mV from vcm in configuration $k; the run stops"
        quit
      end
    end

* Output stacks at the first read's and the first dump's peak, where P is at the negative peak and N at the
* positive one. The NMOS sink and cascode of P and the PMOS source and cascode of N must stay out of triode there.
    if sign gt 0 and (kk = 0 or kk = 5)
      set tag = $gain_tag
      op
      let const.sink_{$tag} = 1000*(@m.xcopy_sink_{$tag}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xcopy_sink_{$tag}.xm.msky130_fd_pr__nfet_01v8[vdsat])
      let const.casc_{$tag} = 1000*(@m.xcopy_casc_{$tag}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xcopy_casc_{$tag}.xm.msky130_fd_pr__nfet_01v8[vdsat])
      let const.high_{$tag} = 1000*min(abs(@m.xcopy_source_{$tag}.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcopy_source_{$tag}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xcopy_pcasc_{$tag}.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcopy_pcasc_{$tag}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      let const.fold_{$tag} = 1000*v(x{$tag}.fp)
      destroy all
    end

* Open-loop gain at the pins
* The output probes drive the loop differentially at 1 kHz, far under the dominant pole. The gain is the ratio of
* the amplifier's own output and input pin voltages, so the feedback network drops out. The buffer is judged in
* the reads and the integrator in the dumps.
    if $no_gain ne 0
      alter @vprobe_{$gain_tag}p[acmag] = 1
      alter @vprobe_{$gain_tag}n[acmag] = 1
      alter @vprobe_{$gain_tag}n[acphase] = 180
      ac lin 1 1k 1k
      let const.gain = db(mag((v({$gain_out}p) - v({$gain_out}n))/(v($gain_in[1]) - v($gain_in[2]))))
      alter @vprobe_{$gain_tag}p[acmag] = 0
      alter @vprobe_{$gain_tag}n[acmag] = 0
      destroy all
      let const.gain_error = 1000*fa_{$gain_tag}
      echo "{$gain_name}_cmfb_error_mv = $&gain_error"
      if abs(gain_error) gt 1
        let const.ok_gain = 0
      end
      if sign = 0
        echo "{$gain_name}_gain_db = $&gain"
        let const.gain_min = min(gain_min, gain)
      else
        if sign gt 0
          echo "{$gain_name}_gain_peak_up_db = $&gain"
        else
          echo "{$gain_name}_gain_peak_down_db = $&gain"
        end
        let const.gain_peak_min = min(gain_peak_min, gain)
      end
    end
  end
  if $no_gain ne 0
    alter vprobe_{$gain_tag}p dc = 0
    alter vprobe_{$gain_tag}n dc = 0
  end
  if kk = 5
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
    else
      set y = buf
      set x = bx
      set tag = buf
      set cfg = $cfg_b
      set name = buffer
      set dm = $dm_b
      set run = 1
    end

    if $run = 1

* Common-mode injection
      alter @icmv_{$tag}[acmag] = 1/rloop
      ac dec 20 10k 3g
      set plot_cv = $curplot
      alter @icmv_{$tag}[acmag] = 0
      alter @icmi_{$tag}[acmag] = 1
      ac dec 20 10k 3g
      set plot_ci = $curplot
      alter @icmi_{$tag}[acmag] = 0
      set modes = ( cm bst )

* Booster injection, P side
      alter @ibsv_{$tag}[acmag] = 1/rloop
      ac dec 20 10k 3g
      set plot_bv = $curplot
      alter @ibsv_{$tag}[acmag] = 0
      alter @ibsi_{$tag}[acmag] = 1
      ac dec 20 10k 3g
      set plot_bi = $curplot
      alter @ibsi_{$tag}[acmag] = 0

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
        set modes = ( dm cm bst )
      end

      let tv = -({$plot_cv}.v(x{$tag}.cmg) - 1)/{$plot_cv}.v(x{$tag}.cmg)
      let ix = ({$plot_ci}.v(x{$tag}.cmg) - {$plot_ci}.v(x{$tag}.cmc))/rloop
      let ti = ix/(1 - ix)
      let loop_cm = (tv*ti - 1)/(tv + ti + 2)
      let tv = -({$plot_bv}.v(x{$tag}.gp) - 1)/{$plot_bv}.v(x{$tag}.gp)
      let ix = ({$plot_bi}.v(x{$tag}.gp) - {$plot_bi}.v(x{$tag}.bop))/rloop
      let ti = ix/(1 - ix)
      let loop_bst = (tv*ti - 1)/(tv + ti + 2)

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
        let bad = (fc lt 0) or (real(tt[0]) lt 0)
        let fcm = fc/1e6
        strcmp is_cm "$mode" "cm"
        strcmp is_bst "$mode" "bst"
        if $is_bst = 0
          if bad = 0
            echo "{$name}_{$cfg}_booster_pm_deg = $&pmv"
            echo "{$name}_{$cfg}_booster_fc_mhz = $&fcm"
            let const.bpm = min(bpm, pmv)
          else
            let const.ok_bst = 0
          end
        end
        if $is_cm = 0
          if bad = 0
            echo "{$name}_{$cfg}_cm_pm_deg = $&pmv"
            let const.cmpm_{$o} = min(cmpm_{$o}, pmv)
          else
            let const.okcm_{$o} = 0
          end
        end
        strcmp is_dm "$mode" "dm"
        if $is_dm = 0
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
if ok_bst = 1
  echo "booster_pm_deg = $&bpm"
end
if ok_gain = 1 and gain_min lt 1e9 and gain_peak_min lt 1e9
  echo "ota_gain_db = $&gain_min"
  echo "ota_gain_peak_db = $&gain_peak_min"
end
echo "tail_room_mv = $&room"
echo "sink_room_mv = $&sink_room"
echo "cascode_room_mv = $&cascode_room"
echo "source_room_mv = $&source_room"
if gbw gt 0
  echo "dc_gain_db = $&dc_gain"
  echo "gbw_mhz = $&gbw"
end

* RUN COST
rusage all
.endc
.end
