.subckt rt_array tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bp bn fip fop fin fon vss
X0 tn1 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X1 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X2 tp4 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X3 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X4 tp1 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X5 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X6 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X7 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X8 tp3 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X9 tp2 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X10 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X11 tn1 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X12 tn0 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X13 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X14 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X15 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X16 tp3 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X17 tp1 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X18 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X19 tp2 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X20 tp1 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X21 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X22 tn2 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X23 tn4 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X24 tn2 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X25 tn2 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X26 tp2 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X27 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X28 tn1 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X29 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X30 tn3 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X31 tn3 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X32 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X33 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X34 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X35 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X36 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X37 tp0 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X38 tp2 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X39 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X40 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X41 tn2 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X42 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X43 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X44 tp3 bp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X45 tn3 bn sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X46 fin fon sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X47 fip fop sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X48 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X49 dummy_top vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
C0 fip vss 6.2f
C1 fip bp 0.8f
C2 fip tp2 0.4f
C3 fip fop 1.5f
C4 tp0 bp 0.3f
C5 bp vss 41f
C6 fin vss 5.9f
C7 fin tn1 0.7f
C8 fon tn4 0.2f
C9 dummy_top fip 0.5f
.ends
