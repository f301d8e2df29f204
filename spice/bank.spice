.subckt bank tank_p tank_n band0 band1 band2 band3 bank_en voff vdd vss

* FIXED CAPACITOR
* Sized on the extracted cells and the tank bus estimate, so that band 0 at slow and 85 C and band 15 at fast and -40 C have about equal margins
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=17.87 l=17.87 $ 645 fF, 17 fF less than before the bus estimate

* BIT 0 DRIVERS
* A bit stays off until bank_en rises at the end of the enable one-shot, so its switch nodes sit at voff
* when the tank drops at enable. Held at vss they were pulled 0.33 V below ground.
xnand0n band0_b band0 nand0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand0e nand0 bank_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand0p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand0q band0_b bank_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drivers and a MIM on each onK hold the switch gates near the rails against the coupling of the switch
* channels, which rippled them 30 mV above vdd. The drivers also load the NAND enough that its input edge
* does not kick its output 80 mV above vdd.
xdrv0n on0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrv0p on0 band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcon0 on0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the gate-channel capacitance of the bit's switches
* The bias inverter runs from voff so that an off switch sits near 1.0 V. Biased at vdd its nodes would peak near 2.4 V.
* Its devices scale with the bit's units, so that the off nodes refill inside the one-shot after the tank's drop at
* enable. A 1 um pull-up for all 16 nodes of bit 3 left band 0 4.4 MHz low 170 ns after enable at ss with low RC.
* The pull-up is an lvt device because voff is its only gate drive, about 0.9 V at the slow corner
xbias0n bias0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias0p bias0 on0 voff voff sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0 UNITS
* Both MIMs have their bottom plate on the switch node, so the bottom-plate capacitance is the same in every unit
xcp0_1 tank_p a0_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 88 fF, two in series less the off capacitance give about 35 fF
* 40 um gives about 17 ohm on, so the unit Q stays above 55 at every corner
xsw0_1 a0_1 on0 b0_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn0_1 tank_n b0_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* 50 kohm refills an off node inside the one-shot after the tank drop at enable, for a loss near 5% of the tank's
xra0_1 a0_1 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=50.03 $ 50 kohm
xrb0_1 b0_1 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=50.03

* BIT 1 DRIVERS
xnand1n band1_b band1 nand1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1e nand1 bank_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1q band1_b bank_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1n on1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrv1p on1 band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcon1 on1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xbias1n bias1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias1p bias1 on1 voff voff sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 1 UNITS
xcp1_1 tank_p a1_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw1_1 a1_1 on1 b1_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn1_1 tank_n b1_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra1_1 a1_1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb1_1 b1_1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp1_2 tank_p a1_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw1_2 a1_2 on1 b1_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn1_2 tank_n b1_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra1_2 a1_2 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb1_2 b1_2 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50.03

* BIT 2 DRIVERS
xnand2n band2_b band2 nand2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2e nand2 bank_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2q band2_b bank_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2n on2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrv2p on2 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcon2 on2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xbias2n bias2 on2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2p bias2 on2 voff voff sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* BIT 2 UNITS
xcp2_1 tank_p a2_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2_1 a2_1 on2 b2_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn2_1 tank_n b2_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra2_1 a2_1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb2_1 b2_1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp2_2 tank_p a2_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2_2 a2_2 on2 b2_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn2_2 tank_n b2_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra2_2 a2_2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb2_2 b2_2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp2_3 tank_p a2_3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2_3 a2_3 on2 b2_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn2_3 tank_n b2_3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra2_3 a2_3 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb2_3 b2_3 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp2_4 tank_p a2_4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2_4 a2_4 on2 b2_4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn2_4 tank_n b2_4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra2_4 a2_4 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb2_4 b2_4 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50.03

* BIT 3 DRIVERS
xnand3n band3_b band3 nand3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand3e nand3 bank_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand3p band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3q band3_b bank_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3n on3 band3_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrv3p on3 band3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcon3 on3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xbias3n bias3 on3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias3p bias3 on3 voff voff sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* BIT 3 UNITS
xcp3_1 tank_p a3_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_1 a3_1 on3 b3_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_1 tank_n b3_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_1 a3_1 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_1 b3_1 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_2 tank_p a3_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_2 a3_2 on3 b3_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_2 tank_n b3_2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_2 a3_2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_2 b3_2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_3 tank_p a3_3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_3 a3_3 on3 b3_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_3 tank_n b3_3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_3 a3_3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_3 b3_3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_4 tank_p a3_4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_4 a3_4 on3 b3_4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_4 tank_n b3_4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_4 a3_4 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_4 b3_4 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_5 tank_p a3_5 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_5 a3_5 on3 b3_5 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_5 tank_n b3_5 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_5 a3_5 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_5 b3_5 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_6 tank_p a3_6 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_6 a3_6 on3 b3_6 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_6 tank_n b3_6 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_6 a3_6 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_6 b3_6 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_7 tank_p a3_7 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_7 a3_7 on3 b3_7 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_7 tank_n b3_7 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_7 a3_7 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_7 b3_7 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xcp3_8 tank_p a3_8 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3_8 a3_8 on3 b3_8 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcn3_8 tank_n b3_8 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xra3_8 a3_8 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03
xrb3_8 b3_8 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50.03

* DUMMY UNIT
* Drawn like a unit with every terminal on vss, so the edge units see the same neighbours and the tank sees nothing
xcpd vss vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xswd vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcnd vss vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends bank
