.subckt rt_holdbank vdd vss vcm busp busn topp topn bufp bufn
+ samp_top0 samp_top1 samp_top2 samp_top3 samp_top4 samp_top5
+ read_top0 read_top1 read_top2 read_top3 read_top4 read_top5 bufrst bufrstb

* PAIR 0
xch0p hp0 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ Ch = 5 Cu, 0.75 pF: sets hold kT/C and droop, never a weight
xms0p hp0 samp_top0 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top to vcm, regular VT keeps droop low, 2 um for tau under 2 ns
xmr0p hp0 read_top0 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top to buffer input, at vcm while on
xch0n hn0 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms0n hn0 samp_top0 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0n hn0 read_top0 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR 1
xch1p hp1 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms1p hp1 samp_top1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1p hp1 read_top1 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch1n hn1 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms1n hn1 samp_top1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1n hn1 read_top1 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR 2
xch2p hp2 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms2p hp2 samp_top2 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2p hp2 read_top2 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2n hn2 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms2n hn2 samp_top2 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2n hn2 read_top2 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR 3
xch3p hp3 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms3p hp3 samp_top3 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3p hp3 read_top3 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch3n hn3 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms3n hn3 samp_top3 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3n hn3 read_top3 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR 4
xch4p hp4 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms4p hp4 samp_top4 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4p hp4 read_top4 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch4n hn4 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms4n hn4 samp_top4 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4n hn4 read_top4 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR 5
xch5p hp5 busp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms5p hp5 samp_top5 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5p hp5 read_top5 topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch5n hn5 busn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xms5n hn5 samp_top5 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5n hn5 read_top5 topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER RESET
xmrip topp bufrst vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buffer inputs to vcm
xmrin topn bufrst vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmron bufp bufrst bufn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output short, lvt for the top of the swing
xmrop bufp bufrstb bufn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
* Bus about 200 um along the bank, tops 15 um, buffer nodes 100 um.
cw_busp busp vss 30f
cw_hp0 hp0 vss 2.5f
cw_hp1 hp1 vss 2.5f
cw_hp2 hp2 vss 2.5f
cw_hp3 hp3 vss 2.5f
cw_hp4 hp4 vss 2.5f
cw_hp5 hp5 vss 2.5f
cw_topp topp vss 15f
cw_bufp bufp vss 15f
cw_busn busn vss 30f
cw_hn0 hn0 vss 2.5f
cw_hn1 hn1 vss 2.5f
cw_hn2 hn2 vss 2.5f
cw_hn3 hn3 vss 2.5f
cw_hn4 hn4 vss 2.5f
cw_hn5 hn5 vss 2.5f
cw_topn topn vss 15f
cw_bufn bufn vss 15f
.ends rt_holdbank
