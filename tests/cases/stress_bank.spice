.subckt cellpair tank_p tank_n on voff vss
xc1 tank_p a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsw a on
+ b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 b tank_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* off bias device
xpb a off voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ off bias, inline comment
.ends cellpair
.subckt other x y
xq x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
