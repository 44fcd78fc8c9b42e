.subckt rt_sampler vdd vss inp inn busp busn bufp bufn samp sampb rdbk rdbkb

* INPUT GATES
* lvt on both devices: at ss, -40 C, 1.62 V plain devices leave a dead band near 0.75 V.
xmsnp inp samp busp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the low half of the range
xmspp inp sampb busp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the top of the range
xmsnn inn samp busn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn inn sampb busn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* READBACK GATES
* In the feedback path of the flip-around read, so their resistance sets a zero with Ch. Same size as the input gates.
xmrnp bufp rdbk busp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrpp bufp rdbkb busp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrnn bufn rdbk busn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrpn bufn rdbkb busn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends rt_sampler
