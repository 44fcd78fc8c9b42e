.subckt rt_filter vdd vss inp inn outp outn vcm clk lp
+ en_read0 en_read1 en_read2 en_read3 en_read4 en_read5 en_samp0 en_samp1 en_samp2 en_samp3 en_samp4 en_samp5
+ en_chg0 en_chg1 en_chg2 en_chg3 en_chg4 en_dump0 en_dump1 en_dump2 en_dump3 en_dump4 en_rst en_out

* BIAS
xbias vdd vss lp vcm ib1 ib2 rt_bias

* PHASES
xphases vdd vss clk en_read0 en_read1 en_read2 en_read3 en_read4 en_read5
+ en_samp0 en_samp1 en_samp2 en_samp3 en_samp4 en_samp5 en_chg0 en_chg1 en_chg2 en_chg3 en_chg4
+ en_dump0 en_dump1 en_dump2 en_dump3 en_dump4 en_rst en_out
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4
+ cfrst cfrstb bufrst bufrstb samp sampb rdbk rdbkb ph1 ph1b ph2 ph2b rt_phases

* SAMPLER AND HOLD BANK
xsampler vdd vss inp inn busp busn bufp bufn samp sampb rdbk rdbkb rt_sampler
xhold vdd vss vcm busp busn topp topn bufp bufn
+ samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 bufrst bufrstb rt_holdbank

* READOUT BUFFER
* P-side hold tops read into the inverting input, so bufp follows the P-side sample.
xbuf vdd vss topn topp bufp bufn vcm ph1 ph1b ph2 ph2b ib1 rt_ota

* TAPS AND SUMMING INTEGRATOR
xarray tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bufp bufn sump outp sumn outn vss rt_array
xtaps vdd vss vcm tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 sump sumn outp outn
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb rt_taps
xint vdd vss sumn sump outp outn vcm ph1 ph1b ph2 ph2b ib2 rt_ota
.ends rt_filter
