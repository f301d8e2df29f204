.subckt peak_detector tank_p tank_n vdet vthr iref en vdd vss

* ENABLE
xinv1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS FEED
xpref1 pgate_sw iref pref_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
xpref2 pref_mid iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsref pgate en_buf pgate_sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff pgate en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfeed1 vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfeed2 vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfeed3 vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfeed4 vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfeed5 vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA GATE LEVEL
xdiode vb vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* THRESHOLD DROP
xrthr vb vb_low vss sky130_fd_pr__res_high_po w=0.35 l=58.4
xcvblow vb_low vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsthr vb_low en_buf thr_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthr1 thr_drain iref thr_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr2 thr_1 iref thr_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr3 thr_2 iref thr_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr4 thr_3 iref thr_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr5 thr_4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE COUPLING
xccp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xccn tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xrgp1 gate_p bias_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrgp2 bias_p vb_low vss sky130_fd_pr__res_high_po w=0.35 l=80
xrgn1 gate_n bias_n vss sky130_fd_pr__res_high_po w=0.35 l=20
xrgn2 bias_n vb_low vss sky130_fd_pr__res_high_po w=0.35 l=80

* RECTIFIER
xrectp vdd gate_p vdet vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrectn vdd gate_n vdet vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchold vdet vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsdet vdet en_buf det_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet1 det_drain iref det_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdet2 det_1 iref det_2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdet3 det_2 iref det_3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdet4 det_3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* REPLICA
xrepa vdd vb vthr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepb vdd vb vthr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcthr vthr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsrep vthr en_buf rep_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep1 rep_drain iref rep_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep2 rep_1 iref rep_2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep3 rep_2 iref rep_3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep4 rep_3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends peak_detector
