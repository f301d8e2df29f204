.subckt gm_cell vdd tank_p tank_n tail vbn vss

* CROSS-CONNECTED PAIR
* MP: wide so VSG stays near 1.08 V at ss, -40 C, which sets the stack headroom
xmp tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* MN: lvt and 48 um give 17 mS at 1.9 mA with VGS under 0.85 V at every corner
xmn tank_n gn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* MN GATE COUPLING
* 240 fF against about 60 fF of MN gate gives a coupling ratio near 0.8
* Bottom plate on tank_p, so its substrate capacitance loads the tank and not gn
xcc gn tank_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 9 kohm is 30 times the coupling reactance. Larger values let the tank's drop at enable hold MN off for tens of ns
xrb vbn gn vss sky130_fd_pr__res_high_po w=0.35 l=8.2

* VBN DECOUPLING
* 0.5 pF keeps vbn still while gn swings through xrb
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* TAIL BYPASS
* 4 pF is about 16 ohm at 2.44 GHz, well under 1/gm of MN
* Four equal MIMs keep the 1997 um2 of the design, because a MIM side may not exceed 30 um
xcb1 tail vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=20.46
xcb2 tail vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=20.46
xcb3 tail vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=20.46
xcb4 tail vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=20.46

.ends gm_cell
