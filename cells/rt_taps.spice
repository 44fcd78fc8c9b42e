.subckt rt_taps vdd vss vcm tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 sump sumn outp outn
+ chg_top0 chg_top1 chg_top2 chg_top3 chg_top4 dump_top0 dump_top1 dump_top2 dump_top3 dump_top4 cfrst cfrstb

* TAP 0
xmc0p tp0 chg_top0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd0p tp0 dump_top0 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc0n tn0 chg_top0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd0n tn0 dump_top0 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP 1
xmc1p tp1 chg_top1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1p tp1 dump_top1 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1n tn1 chg_top1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1n tn1 dump_top1 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP 2
xmc2p tp2 chg_top2 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top to vcm; width follows the tap size, 0.6 pF on tap 2 gives tau near 0.5 ns
xmd2p tp2 dump_top2 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top to the integrator virtual ground
xmc2n tn2 chg_top2 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n tn2 dump_top2 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP 3
xmc3p tp3 chg_top3 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3p tp3 dump_top3 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3n tn3 chg_top3 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3n tn3 dump_top3 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP 4
xmc4p tp4 chg_top4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4p tp4 dump_top4 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4n tn4 chg_top4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4n tn4 dump_top4 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CF RESET
* The output end swings vcm +- 0.2 V, so a gate rather than an NMOS alone. 8 um holds tau under 2 ns at ss with 1.8 pF.
xmfnp sump cfrst outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfpp sump cfrstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfnn sumn cfrst outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfpn sumn cfrstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT LOAD
* 2 pF a side on chip, with the 0.5 pF next stage, holds the integrator's own sampled noise at the output.
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* WIRE ESTIMATES
* Virtual grounds about 120 um along the tap tops, outputs 150 um to the pins.
cw_sump sump vss 18f
cw_sumn sumn vss 18f
cw_outp outp vss 22f
cw_outn outn vss 22f
.ends rt_taps
