.subckt rt_ota vdd vss inp inn outp outn vcm ph1 ph1b ph2 ph2b ib

* REFERENCE AND TAIL
* Unit is w=12 l=1.2 per 10 uA; rt_bias sinks 10 uA (2.5 uA in lp) from ib, so every branch below scales 4:1 with it.
* The long unit gives the PMOS sources their output resistance; every copy of it keeps the same length.
xmd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit; Vsg of 0.4 to 0.8 V over the corners leaves the rt_bias mirror its headroom
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 10 units, 100 uA; leaves the pair 0.4 V of tail room at ss cold

* INPUT PAIR
* Wells on the tail, so the pair has no body effect at ss cold.
xm1 fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ near weak inversion at 50 uA, gm/Id about 12
xm2 fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* FOLDING SINKS AND NMOS CASCODES
* Short channels keep the folding poles above 500 MHz; the boosters below give the NMOS side its output resistance.
xmsp fp cmg vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 uA at Vdsat 0.06 to 0.13 V for the 0.34 V output stack
xmsn fn cmg vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcnp outp gp fp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 50 uA at Vdsat under 0.1 V
xmcnn outn gn fn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS SOURCES AND CASCODES
xmtp pp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.2 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 5 units, 50 uA, also the slew current of each output
xmtn pn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcpp outp vcp pp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gm/gds about 75; the unboosted PMOS side sets the open-loop gain
xmcpn outn vcp pn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CASCODE BIAS
* Both cascode bias lines come from ib alone. Feeding the vcp diode from vbn, which itself depends on vcp, leaves a second
* operating point with no current.
xmb1 vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit into the vcn diode
xmncb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the folding level fr through xmcr, sharing the stack room at the negative peak
xmb3 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the vcn diode, 10 uA out of the vcp diode
xmpcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ puts the PMOS sources 0.4 to 0.6 V under vdd, clear of triode at the 0.4 V peaks

* NMOS CASCODE BOOSTERS
* Each booster holds its folding node at fr, the folding level of the reference branch. Regular-threshold PMOS inputs lift
* the booster tail above the cascode gate, which a low-threshold pair at 0.15 V could not.
* The 0.5 pF gate capacitor puts the booster's crossover near 10 MHz, well under the 100 MHz of the main loops, so
* the main loops see plain cascodes; the doublet it leaves settles within 2% of a half slot.
xmgtp bsp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ quarter unit, 2.5 uA
xmgap bdp fr bsp bsp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgbp bop fp bsp bsp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgdp bdp bdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgop bop bdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgcp vss gp vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.5 pF gate capacitor
xmgtn bsn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgan bdn fr bsn bsn sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgbn bon fn bsn bsn sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgdn bdn bdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgon bon bdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgcn vss gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The loop bench breaks each booster loop here, as it breaks the CMFB loop at xrcm.
xrgp bop gp vss sky130_fd_pr__res_high_po w=10 l=1  $ about 75 Ohm
xrgn bon gn vss sky130_fd_pr__res_high_po w=10 l=1

* CMFB REFERENCE
* A one-unit copy of a folding branch gives vbn, the sink gate voltage at the nominal current with the same Vds.
* The copy sink is 8% narrower than the current ratio, which centres the CMFB offset (tail mirror CLM and switch charge) over the corners.
xmb2 pr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit, at the Vsd of the PMOS sources
xmcpr vbn vcp pr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fifth of a PMOS cascode
xmcr vbn vcn fr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fifth of an NMOS cascode
xmsr fr vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ tenth of a sink, less 8%

* SWITCHED-CAPACITOR CMFB
* Cc senses the outputs continuously; Cs takes vcm - vbn in phi1 and is laid across Cc in phi2.
* The loop bench breaks the CMFB loop at xrcm, so the sink gates must be reached through it alone.
xrcm cmc cmg vss sky130_fd_pr__res_high_po w=10 l=1  $ about 75 Ohm, a pole near 4 GHz with the sink gates
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ Cc, 100 fF: CMFB gain against the sink gates without loading the outputs
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsp sap sbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ Cs, 50 fF: half of Cc, so each phi2 removes about a third of the CMFB error
xcsn san sbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* CMFB SWITCHES
* Minimum gates keep the charge on cmc small; every plate swings at most 0.86 V, where the pair still conducts.
xs1apn sap ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1app sap ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bpn sbp ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1bpp sbp ph1b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2apn sap ph2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2app sap ph2b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bpn sbp ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2bpp sbp ph2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1ann san ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1anp san ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bnn sbn ph1 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1bnp sbn ph1b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ann san ph2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2anp san ph2b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bnn sbn ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2bnp sbn ph2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rt_ota
