.subckt rt_array tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bp bn fip fop fin fon vss
* Unit capacitors, 150 fF each (8.5 x 8.5 um). One instance a unit, so mismatch draws one value a unit.
* The top plate (c0) of a tap unit is on its switched top node, the bottom plate (c1) on the buffer output.
* No wire estimates: the drawn array (layout/rt_array.py) gives its wiring on extraction.

* TAPS, P SIDE
xc0p0 tp0 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1p0 tp1 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1p1 tp1 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1p2 tp1 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2p0 tp2 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2p1 tp2 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2p2 tp2 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2p3 tp2 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3p0 tp3 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3p1 tp3 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3p2 tp3 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc4p0 tp4 bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* CF, P SIDE
* Top plates on the virtual ground, so the integrator input sees the small top-plate parasitic.
xcfp0 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp1 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp2 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp3 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp4 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp5 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp6 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp7 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp8 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp9 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp10 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfp11 fip fop sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* TAPS, N SIDE
xc0n0 tn0 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1n0 tn1 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1n1 tn1 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc1n2 tn1 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2n0 tn2 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2n1 tn2 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2n2 tn2 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc2n3 tn2 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3n0 tn3 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3n1 tn3 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc3n2 tn3 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xc4n0 tn4 bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* CF, N SIDE
* Top plates on the virtual ground, so the integrator input sees the small top-plate parasitic.
xcfn0 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn1 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn2 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn3 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn4 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn5 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn6 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn7 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn8 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn9 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn10 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn11 fin fon sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.ends rt_array
