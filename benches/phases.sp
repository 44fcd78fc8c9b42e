* rotatingtap phases bench: rt_phases driving the gates of every switch it controls

.include ../cells/rt_phases.spice
.include ../cells/rt_sampler.spice
.include ../cells/rt_holdbank.spice
.include ../cells/rt_taps.spice
.include ../cells/rt_ota.spice

.options reltol=1e-4
.param vdd=1.8
.param tclk={1/6e6}
* Reset ends at 1.25 clock periods and slot 0 of the first frame opens at 3.5. Each sampling gate switches once
* in six frames, samp_top0 last, in slot 5 of the sixth frame, and the run stops in the middle of the phi2 after
* it. The gaps and leads repeat to 1 ps from frame to frame, so six frames are needed only to reach every gate.
.param tstop={39.25*tclk}

* SUPPLY, CLOCK AND RESET
vvdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+0.2n} {vdd})
vlp lpin 0 0

* SEQUENCER
* Bridges get the delay and edge of a real driver, not the 1 ns default.
.model seq_model d_cosim simulation="$ROOT/build/cosim/rt_sequencer_cosim.so" delay=0.5n
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
ain [clk rstin lpin] [dclk drst dlp] to_digital
aseq [dclk drst dlp] [dr0 dr1 dr2 dr3 dr4 dr5 ds0 ds1 ds2 ds3 ds4 ds5 dc0 dc1 dc2 dc3 dc4 dd0 dd1 dd2 dd3 dd4
+ drs dout dvalid dlpa] seq_model
aout [dr0 dr1 dr2 dr3 dr4 dr5 ds0 ds1 ds2 ds3 ds4 ds5 dc0 dc1 dc2 dc3 dc4 dd0 dd1 dd2 dd3 dd4 drs dout]
+ [r0 r1 r2 r3 r4 r5 s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 rs enout] to_analog

* PHASE GENERATOR
xdut vdd 0 clk r0 r1 r2 r3 r4 r5 s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 rs enout
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4
+ cfrst cfrstb bufrst bufrstb samp sampb rdbk rdbkb ph1 ph1b ph2 ph2b rt_phases

* SWITCH LOADS
* The switch cells themselves rather than a gate equivalent, so every control carries the gate, overlap and
* junction charge of exactly the devices it drives in rt_filter, and follows any change to those cells.
* Every signal node sits on vcm, the middle of its range, and the amplifiers get the fast-mode bias current
* that rt_bias sinks, so their CMFB switches see their own channel levels.
vlevel level 0 {vdd/3}
xsampler vdd 0 level level level level level level samp sampb rdbk rdbkb rt_sampler
xhold vdd 0 level level level level level level level
+ samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 bufrst bufrstb rt_holdbank
xtaps vdd 0 level level level level level level level level level level level level level level level
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb rt_taps
xbuffer vdd 0 level level level level level ph1 ph1b ph2 ph2b ib1 rt_ota
xintegrator vdd 0 level level level level level ph1 ph1b ph2 ph2b ib2 rt_ota
ibias1 ib1 0 10u
ibias2 ib2 0 10u

* Every edge sets its own steps, so TMAX only caps the quiet stretches between them. 5 ns there gives the
* gaps and leads of a 1 ns cap within 1 ps and takes 13% fewer timepoints at tt.
.tran 0.02n {tstop} 0 5n
.save v(clk) v(vdd) v(read_top0) v(read_top1) v(read_top2) v(read_top3) v(read_top4) v(read_top5)
+ v(samp_top0) v(samp_top1) v(samp_top2) v(samp_top3) v(samp_top4) v(samp_top5)
+ v(chg_top0) v(chg_top1) v(chg_top2) v(chg_top3) v(chg_top4) v(dump_top0) v(dump_top1) v(dump_top2) v(dump_top3) v(dump_top4)
+ v(cfrst) v(cfrstb) v(bufrst) v(bufrstb) v(samp) v(sampb) v(rdbk) v(rdbkb) v(ph1) v(ph1b) v(ph2) v(ph2b)

* phases_post.py reads each control at its gate and counts it on from 30% of its swing off the off rail.
.control
run
set wr_singlescale
set wr_vecnames
wrdata phases.dat clk vdd read_top0 read_top1 read_top2 read_top3 read_top4 read_top5
+ samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5 chg_top0 chg_top1 chg_top2 chg_top3 chg_top4
+ dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb bufrst bufrstb samp sampb rdbk rdbkb ph1 ph1b ph2 ph2b
rusage all
.endc
.end
