* rotatingtap filter bench: whole filter on transistors with the sequencer in d_cosim

.include ../cells/rt_filter.spice
.include ../cells/rt_bias.spice
.include ../cells/rt_phases.spice
.include ../cells/rt_sampler.spice
.include ../cells/rt_holdbank.spice
.include ../cells/rt_ota.spice
.include ../cells/rt_taps.spice
.include ../cells/rt_array.spice

* With the d_cosim bridges present ngspice lowers trtol to xtrtol, 1 by default, for the whole circuit. Both are
* set to 10, which halves the run and agrees with a reltol 1e-5 run of the same netlist. KLU factors the
* extracted netlist faster than Sparse 1.3, with the same figures.
.options reltol=1e-4 trtol=10 xtrtol=10 klu
.param vdd=1.8
.param lp=0
.param vicm_offset=0
.param record=0
.param tclk={lp > 0.5 ? 1/1.5e6 : 1/6e6}
.param f20={1/(120*tclk)}
.param f3={1/(18*tclk)}
* Frame k ends slot 5 phi1 at (9 + 6k) clock periods. Record 0 runs 38 frames and changes tone between x[26]
* and x[27]. Record 1 runs 22 frames and changes between x[10] and x[11].
.param tswitch={record > 0.5 ? 72.5*tclk : 168.5*tclk}
.param tstop={record > 0.5 ? 137*tclk : 236*tclk}
.param tmax={lp > 0.5 ? 20n : 10n}

* SUPPLY, CLOCK AND RESET
vvdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+0.2n} {vdd})
vlp lpin 0 {lp*vdd}
vrecord record 0 {record}

* SEQUENCER
* Bridges get the delay and edge of a real driver, not the 1 ns default.
.model seq_model d_cosim simulation="$ROOT/build/cosim/rt_sequencer_cosim.so" delay=0.5n
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
ain [clk rstin lpin] [dclk drst dlp] to_digital
aseq [dclk drst dlp] [dr0 dr1 dr2 dr3 dr4 dr5 ds0 ds1 ds2 ds3 ds4 ds5 dc0 dc1 dc2 dc3 dc4 dd0 dd1 dd2 dd3 dd4
+ drs dout dvalid dlpa] seq_model
aout [dr0 dr1 dr2 dr3 dr4 dr5 ds0 ds1 ds2 ds3 ds4 ds5 dc0 dc1 dc2 dc3 dc4 dd0 dd1 dd2 dd3 dd4 drs dout dvalid dlpa]
+ [r0 r1 r2 r3 r4 r5 s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 rs enout valid lpa] to_analog

* INPUT
* 0.8 Vppd at fs/20 from t = 0, then at fs/3; 1 kOhm a side, on the filter's own vcm.
bsrcp srcp 0 v = v(vcm) + {vicm_offset} + 0.2*(time < tswitch ? sin(2*pi*f20*time) : sin(2*pi*f3*(time - tswitch)))
bsrcn srcn 0 v = v(vcm) + {vicm_offset} - 0.2*(time < tswitch ? sin(2*pi*f20*time) : sin(2*pi*f3*(time - tswitch)))
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* FILTER
xdut vdd 0 inp inn outp outn vcm clk lpa r0 r1 r2 r3 r4 r5 s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 rs enout
+ rt_filter

* NEXT STAGE
* 0.5 pF a side sampled in slot 5 phi1, through its own NMOS switch. The switch waits 3 ns after the
* clock rises, so it never glitches on at the start of slot 0, where en_out falls late and Cf is still reset.
aclkd dclk dclkd next_delay
.model next_delay d_buffer rise_delay=3n fall_delay=3n
aload [dclk dclkd dout] dsload next_and
.model next_and d_and rise_delay=0.3n fall_delay=0.3n
aloadb [dsload] [sload] to_analog
xmlp outp sload cnp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln outn sload cnn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cnp cnp 0 0.5p
cnn cnn 0 0.5p
cvalid valid 0 10f

.tran 1n {tstop} 0 {tmax}
.save v(record) v(clk) v(enout) v(valid) v(outp) v(outn) v(srcp) v(srcn) v(xdut.bufp) v(xdut.bufn) v(vdd) i(vvdd)

.control
* The short record runs at reltol 1e-3, a third of the CPU, and gives its gain, attenuation and power within
* 0.4 dB and 0.1% of a reltol 1e-5 run. The full record keeps 1e-4, since its THD moves by 5 dB at 1e-3.
let short_record = @vrecord[dc]
if short_record > 0.5
  option reltol=1e-3
end
run

let clk = v(clk)
let enout = v(enout)
let valid = v(valid)
let outp = v(outp)
let outn = v(outn)
let srcp = v(srcp)
let srcn = v(srcn)
let bufp = v(xdut.bufp)
let bufn = v(xdut.bufn)
let vdd = v(vdd)
let idd = -i(vvdd)
let record = v(record)
set wr_singlescale
set wr_vecnames
wrdata filter.dat clk enout valid outp outn srcp srcn bufp bufn vdd idd record
rusage all
.endc
.end
