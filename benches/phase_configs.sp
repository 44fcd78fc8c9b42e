* rotatingtap phase configurations: both amplifiers in the filter's own cells, switches held by static sources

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
xbuf vdd_buf 0 bufinp bufinn bufp bufn vcm ph1 ph1b ph2 ph2b ib1 rt_ota
xarray tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bufp bufn sump outp sumn outn 0 rt_array
xtaps vdd 0 vcm tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 sump sumn outp outn
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb rt_taps
xint vdd_int 0 intinp intinn outp outn vcm ph1 ph1b ph2 ph2b ib2 rt_ota

* INPUT PROBES
* Zero sources in series with each amplifier input, for a gain measurement at the pins.
vprobe_bufp topn bufinp dc 0 ac 0
vprobe_bufn topp bufinn dc 0 ac 0
vprobe_intp sumn intinp dc 0 ac 0
vprobe_intn sump intinn dc 0 ac 0

* INPUT PAIR COPIES
* A drawn amplifier keeps its net names but not its device names, so a copy of each amplifier's xm1, held by
* voltage-controlled sources at the original's terminal voltages, gives the pair's gate capacitance. The copies
* take no current from the circuit. Sizes are those of rt_ota.
.subckt copy_pair d g s b
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends copy_pair
xcopy_pair_buf xbuf.fn bufinp xbuf.tail xbuf.tail copy_pair
xcopy_pair_int xint.fn intinp xint.tail xint.tail copy_pair

* NEXT STAGE
xmnextp outp next nextp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnextn outn next nextn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cnextp nextp 0 0.5p
cnextn nextn 0 0.5p

* DC LEVELS OF FLOATING NODES
* Hold and tap top plates keep their charge in the circuit; 1 GOhm to vcm gives them a level and is open above 1 kHz.
* Like every other bench-only resistor here, they make no noise.
rfl_hp0 xhold.hp0 vcm 1g noisy=0
rfl_hp1 xhold.hp1 vcm 1g noisy=0
rfl_hp2 xhold.hp2 vcm 1g noisy=0
rfl_hp3 xhold.hp3 vcm 1g noisy=0
rfl_hp4 xhold.hp4 vcm 1g noisy=0
rfl_hp5 xhold.hp5 vcm 1g noisy=0
rfl_hn0 xhold.hn0 vcm 1g noisy=0
rfl_hn1 xhold.hn1 vcm 1g noisy=0
rfl_hn2 xhold.hn2 vcm 1g noisy=0
rfl_hn3 xhold.hn3 vcm 1g noisy=0
rfl_hn4 xhold.hn4 vcm 1g noisy=0
rfl_hn5 xhold.hn5 vcm 1g noisy=0
rfl_tp0 tp0 vcm 1g noisy=0
rfl_tp1 tp1 vcm 1g noisy=0
rfl_tp2 tp2 vcm 1g noisy=0
rfl_tp3 tp3 vcm 1g noisy=0
rfl_tp4 tp4 vcm 1g noisy=0
rfl_tn0 tn0 vcm 1g noisy=0
rfl_tn1 tn1 vcm 1g noisy=0
rfl_tn2 tn2 vcm 1g noisy=0
rfl_tn3 tn3 vcm 1g noisy=0
rfl_tn4 tn4 vcm 1g noisy=0
rfl_busp busp vcm 1g noisy=0
rfl_busn busn vcm 1g noisy=0
rfl_nextp nextp vcm 1g noisy=0
rfl_nextn nextn vcm 1g noisy=0

* DC FEEDBACK
* A 1 GH inductor closes each loop at DC only: the integrator always, the buffer in the read, where its input holds a charge.
* The buffer's series resistor is raised to 1e15 Ohm outside the read.
lint_dcp outp int_dcp 1g
lint_dcn outn int_dcn 1g
rint_dcp int_dcp int_offp 1e15 noisy=0
rint_dcn int_dcn int_offn 1e15 noisy=0
vint_offp int_offp sump dc 0
vint_offn int_offn sumn dc 0
lbuf_dcp bufp buf_dcp 1g
lbuf_dcn bufn buf_dcn 1g
rbuf_dcp buf_dcp buf_offp 1e15 noisy=0
rbuf_dcn buf_dcn buf_offn 1e15 noisy=0
vbuf_offp buf_offp topp dc 0
vbuf_offn buf_offn topn dc 0

* CMFB POINT
* Each amplifier gets its own imposed control voltage through 1 GH, first the stored one of the clocked copy and
* then the one that the operating-point search finds. During the transient these sources stay fixed, because a
* static amplifier that followed the copy's clock kicks would stall the time step.
vcmfb_buf cmfb_point_buf 0 {vdd/3}
vcmfb_int cmfb_point_int 0 {vdd/3}
lcmfb_buf cmfb_point_buf cmfb_buf 1g
lcmfb_int cmfb_point_int cmfb_int 1g
rcmfb_buf cmfb_buf xbuf.cmg 1e15 noisy=0
rcmfb_int cmfb_int xint.cmg 1e15 noisy=0

* TRANSIENT DC PATHS
* The inductors above carry no current during the transient, which keeps their flux out of the step control.
* These resistors give the unpowered static amplifiers their DC paths meanwhile, short each inductor so that its
* inner node is never left floating, and are opened after it.
rshunt_intp outp int_dcp 1meg noisy=0
rshunt_intn outn int_dcn 1meg noisy=0
rshunt_bufp bufp buf_dcp 1meg noisy=0
rshunt_bufn bufn buf_dcn 1meg noisy=0
rshunt_cmbuf cmfb_point_buf cmfb_buf 1meg noisy=0
rshunt_cmint cmfb_point_int cmfb_int 1meg noisy=0
rtran_intp outp sump 1meg noisy=0
rtran_intn outn sumn 1meg noisy=0
rtran_bufp bufp topp 1meg noisy=0
rtran_bufn bufn topn 1meg noisy=0
rtran_cmbuf cmfb_point_buf xbuf.cmg 1meg noisy=0
rtran_cmint cmfb_point_int xint.cmg 1meg noisy=0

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
rclk_start clk_start xclk.cmg 1e12 noisy=0
