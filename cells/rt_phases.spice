.subckt rt_phases vdd vss clk en_read0 en_read1 en_read2 en_read3 en_read4 en_read5 en_samp0
+ en_samp1 en_samp2 en_samp3 en_samp4 en_samp5 en_chg0 en_chg1 en_chg2 en_chg3 en_chg4 en_dump0
+ en_dump1 en_dump2 en_dump3 en_dump4 en_rst en_out read_top0 read_top1 read_top2 read_top3
+ read_top4 read_top5 samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5 chg_top0 chg_top1
+ chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb bufrst
+ bufrstb samp sampb rdbk rdbkb ph1 ph1b ph2 ph2b

* GATES
.subckt rt_phases_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw y vss 2f
.ends rt_phases_inv

.subckt rt_phases_slow a y vdd vss
* Delay stage of about 0.4 ns: long channels set the delay, so no capacitor is needed.
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw y vss 2f
.ends rt_phases_slow

.subckt rt_phases_nand a b y vdd vss
xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw y vss 2f
.ends rt_phases_nand

.subckt rt_phases_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw y vss 2f
.ends rt_phases_nor

* One gated driver per switch control: the enable is steady while its phase is low.
.subckt rt_phases_and a b y vdd vss
x1 a b yb vdd vss rt_phases_nand
x2 yb y vdd vss rt_phases_inv
.ends rt_phases_and

* CLOCK BUFFER
xck1 clk ckb0 vdd vss rt_phases_inv
xck2 ckb0 ck vdd vss rt_phases_inv
xck3 ck ckb vdd vss rt_phases_inv

* NON-OVERLAP
* Each phase rises only after the other main phase has fallen and passed a 6-stage slow chain (gap of about 4 ns).
* The main phase follows its early phase through two slow stages, so every early edge leads by about 1 ns.
xnor1 ckb g2 r1 vdd vss rt_phases_nor
xe1a r1 e1i vdd vss rt_phases_inv
xe1b e1i e1 vdd vss rt_phases_inv
xl1a r1 l1a vdd vss rt_phases_slow
xl1b l1a l1b vdd vss rt_phases_slow
xl1c l1b l1i vdd vss rt_phases_inv
xl1d l1i p1 vdd vss rt_phases_inv
xg1a p1 g1a vdd vss rt_phases_slow
xg1b g1a g1b vdd vss rt_phases_slow
xg1c g1b g1c vdd vss rt_phases_slow
xg1d g1c g1d vdd vss rt_phases_slow
xg1e g1d g1e vdd vss rt_phases_slow
xg1f g1e g1 vdd vss rt_phases_slow
xnor2 ck g1 r2 vdd vss rt_phases_nor
xe2a r2 e2i vdd vss rt_phases_inv
xe2b e2i e2 vdd vss rt_phases_inv
xl2a r2 l2a vdd vss rt_phases_slow
xl2b l2a l2b vdd vss rt_phases_slow
xl2c l2b l2i vdd vss rt_phases_inv
xl2d l2i p2 vdd vss rt_phases_inv
xg2a p2 g2a vdd vss rt_phases_slow
xg2b g2a g2b vdd vss rt_phases_slow
xg2c g2b g2c vdd vss rt_phases_slow
xg2d g2c g2d vdd vss rt_phases_slow
xg2e g2d g2e vdd vss rt_phases_slow
xg2f g2e g2 vdd vss rt_phases_slow

* CMFB PHASES
xc1a p1 ph1b vdd vss rt_phases_inv
xc1b ph1b ph1 vdd vss rt_phases_inv
xc2a p2 ph2b vdd vss rt_phases_inv
xc2b ph2b ph2 vdd vss rt_phases_inv

* HOLD BANK READ AND SAMPLE
xrd0 p1 en_read0 read_top0 vdd vss rt_phases_and
xrd1 p1 en_read1 read_top1 vdd vss rt_phases_and
xrd2 p1 en_read2 read_top2 vdd vss rt_phases_and
xrd3 p1 en_read3 read_top3 vdd vss rt_phases_and
xrd4 p1 en_read4 read_top4 vdd vss rt_phases_and
xrd5 p1 en_read5 read_top5 vdd vss rt_phases_and
xsm0 e1 en_samp0 samp_top0 vdd vss rt_phases_and
xsm1 e1 en_samp1 samp_top1 vdd vss rt_phases_and
xsm2 e1 en_samp2 samp_top2 vdd vss rt_phases_and
xsm3 e1 en_samp3 samp_top3 vdd vss rt_phases_and
xsm4 e1 en_samp4 samp_top4 vdd vss rt_phases_and
xsm5 e1 en_samp5 samp_top5 vdd vss rt_phases_and

* TAP CHARGE AND DUMP
xch0 e1 en_chg0 chg_top0 vdd vss rt_phases_and
xch1 e1 en_chg1 chg_top1 vdd vss rt_phases_and
xch2 e1 en_chg2 chg_top2 vdd vss rt_phases_and
xch3 e1 en_chg3 chg_top3 vdd vss rt_phases_and
xch4 e1 en_chg4 chg_top4 vdd vss rt_phases_and
xdm0 e2 en_dump0 dump_top0 vdd vss rt_phases_and
xdm1 e2 en_dump1 dump_top1 vdd vss rt_phases_and
xdm2 e2 en_dump2 dump_top2 vdd vss rt_phases_and
xdm3 e2 en_dump3 dump_top3 vdd vss rt_phases_and
xdm4 e2 en_dump4 dump_top4 vdd vss rt_phases_and

* CF RESET
xcfa p2 en_rst cfrst vdd vss rt_phases_and
xcfb cfrst cfrstb vdd vss rt_phases_inv

* BUS SELECT AND BUFFER RESET
* bufrst is ph2 or (ph1 and en_out): a NAND of ph2b and the input-gate NAND.
xsa p1 en_out sampn vdd vss rt_phases_nand
xsb sampn samp vdd vss rt_phases_inv
xsc samp sampb vdd vss rt_phases_inv
xbra ph2b sampn bufrst vdd vss rt_phases_nand
xbrb bufrst bufrstb vdd vss rt_phases_inv
xrba en_out rdbk vdd vss rt_phases_inv
xrbb rdbk rdbkb vdd vss rt_phases_inv

* WIRE ESTIMATES
* Phase lines run about 300 um along the driver row.
cw_p1 p1 vss 45f
cw_e1 e1 vss 45f
cw_p2 p2 vss 45f
cw_e2 e2 vss 45f
cw_ck ck vss 10f
cw_ckb ckb vss 10f
.ends rt_phases
