.subckt buffer tank_p tank_n out_p out_n vbuf vdd vss

* INPUT COUPLING
* The shunt MIM halves the gate swing, so the stages do not switch hard at the fast corner and stay in the current budget.
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, bottom plate on the gate
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xshunt_p gate_p vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 70 fF
xshunt_n gate_n vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xbias_p vbuf gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kohm
xbias_n vbuf gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* COMMON-SOURCE STAGES
xamp_p out_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ 4 replicas
xamp_n out_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=2 l=8

.ends buffer
