.subckt divider_input in_p in_n vdd_div vss

* BENCH BIAS
* An ideal reference is acceptable here because this subcircuit only loads the buffer in the testbenches.
ibias vdd_div bias 50u
xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MASTER CLOCK PAIR
xclock1p master_p in_p master_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xclock1n master_n in_n master_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail1 master_tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 200 uA
xload1p vdd_div master_p vss sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm, 0.4 V swing
xload1n vdd_div master_n vss sky130_fd_pr__res_high_po w=1 l=5

* SLAVE CLOCK PAIR
xclock2p slave_p in_n slave_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xclock2n slave_n in_p slave_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtail2 slave_tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xload2p vdd_div slave_p vss sky130_fd_pr__res_high_po w=1 l=5
xload2n vdd_div slave_n vss sky130_fd_pr__res_high_po w=1 l=5

.ends divider_input
