.subckt rt_bias vdd vss lp vcm ib1 ib2

* BETA MULTIPLIER CORE
* Core, sense and mirror NMOS are one 20/4 unit, in weak inversion at 2.5 uA, so the mirrors match the diode.
xmp1_0 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide for headroom under the K side at ss
xmp1_1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1_0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode, four units
xmn1_1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn1_2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn1_3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_00 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ K = 4
xmn2_01 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_02 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_03 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_04 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_05 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_06 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_07 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_08 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_09 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_10 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_11 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_12 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_13 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_14 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2_15 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrcore0 src core_mid vss sky130_fd_pr__res_high_po w=1 l=6.9  $ 5.2 kOhm in two units sets 10 uA at tt
xrcore1 core_mid vss vss sky130_fd_pr__res_high_po w=1 l=6.9

* START-UP
* The pull-up gates are on nb, so the sense chain conducts fully only while the core is off.
* Once running, the chain carries 1 to 50 nA, which keeps start near vss and the kick off.
xmsp0 sense1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, five in series
xmsp1 sense2 nb sense1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 sense3 nb sense2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 sense4 nb sense3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp4 start nb sense4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn start nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ core unit, sinks 2.5 uA once running
xmkick pb start startup_return vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pb down while the core is off
* The sense sinks straight to vss. On a shared return a strong kick lifted its source until it turned off,
* and start latched at vdd with the kick on (-40 C, 1.9 V and up).
* The kick returns through a copy of the core resistor, so v(startup_return)/v(src) is its share of the reference current.
xrstart0 startup_return startup_mid vss sky130_fd_pr__res_high_po w=1 l=6.9
xrstart1 startup_mid vss vss sky130_fd_pr__res_high_po w=1 l=6.9

* MODE INVERTER
xinvp fast lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn fast lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OTA MIRRORS
* Four 2.5 uA units an output, three of them switched off in low-power mode. The series switch
* saturates at high ib and cascodes its unit, so the always-on unit keeps one with its gate on vdd.
xmo1_0 drain1_0 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ core unit
xmsw1_0 ib1 vdd drain1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ron negligible, low leakage off
xmo1_1 drain1_1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw1_1 ib1 fast drain1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1_2 drain1_2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw1_2 ib1 fast drain1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1_3 drain1_3 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw1_3 ib1 fast drain1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2_0 drain2_0 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw2_0 ib2 vdd drain2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2_1 drain2_1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw2_1 ib2 fast drain2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2_2 drain2_2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw2_2 ib2 fast drain2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2_3 drain2_3 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw2_3 ib2 fast drain2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON MODE
* Six equal units, four above vcm and two below: 20 uA, 20 kOhm source.
xrdiv0 vdd divider1 vss sky130_fd_pr__res_high_po w=1 l=46  $ 15.3 kOhm
xrdiv1 divider1 divider2 vss sky130_fd_pr__res_high_po w=1 l=46
xrdiv2 divider2 divider3 vss sky130_fd_pr__res_high_po w=1 l=46
xrdiv3 divider3 vcm vss sky130_fd_pr__res_high_po w=1 l=46
xrdiv4 vcm divider4 vss sky130_fd_pr__res_high_po w=1 l=46
xrdiv5 divider4 vss vss sky130_fd_pr__res_high_po w=1 l=46
xcvcm0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.27 pF each, 12.7 pF in all
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* WIRE ESTIMATES
* nb runs through the core and both mirror rows (150 um); ib1, ib2 and vcm run about 200 um to the amplifiers.
cw_nb nb vss 22f
cw_pb pb vss 6f
cw_src src vss 3f
cw_core_mid core_mid vss 2f
cw_sense1 sense1 vss 2f
cw_sense2 sense2 vss 2f
cw_sense3 sense3 vss 2f
cw_sense4 sense4 vss 2f
cw_start start vss 3f
cw_startup_return startup_return vss 3f
cw_startup_mid startup_mid vss 2f
cw_lp lp vss 8f
cw_fast fast vss 6f
cw_drain1_0 drain1_0 vss 2f
cw_drain1_1 drain1_1 vss 2f
cw_drain1_2 drain1_2 vss 2f
cw_drain1_3 drain1_3 vss 2f
cw_drain2_0 drain2_0 vss 2f
cw_drain2_1 drain2_1 vss 2f
cw_drain2_2 drain2_2 vss 2f
cw_drain2_3 drain2_3 vss 2f
cw_ib1 ib1 vss 30f
cw_ib2 ib2 vss 30f
cw_vcm vcm vss 30f
cw_divider1 divider1 vss 3f
cw_divider2 divider2 vss 3f
cw_divider3 divider3 vss 3f
cw_divider4 divider4 vss 3f
.ends rt_bias
