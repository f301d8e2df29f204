.subckt tail iref en atrim4 atrim3 atrim2 atrim1 atrim0 cal tail vbn vbuf vvar1 vvar2 vvar3 voff bank_en vdd vss

* ENABLE LOGIC
xinv1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ONE-SHOT
* The delay inverter has long channels because its input ramps slowly and would otherwise draw crossbar current for tens of ns.
xrdelay en_buf delay vss sky130_fd_pr__res_high_po w=0.35 l=186 $ 186 kohm, with 1.15 pF gives about 120 ns, so vvar and the bank nodes recover inside it
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xinv3n delay_b delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p delay_b delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n delay_buf delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p delay_buf delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor1p nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2p fast delay_buf nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1n fast en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2n fast delay_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BANK ENABLE
* The bank's bits turn on after the tank has dropped at enable. On units turned on at enable were pulled
* 0.1 V below ground by the drop, 1.9 V from their own switch's gate. The delay is one finger of the diode
* discharging a MIM, which spreads far less than the one-shot's resistor and capacitor, and it ends well
* inside the one-shot, so the off nodes refill at band switching while voff is still held stiff.
xbankpre bank_ramp en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbanksw bank_ramp en_buf bank_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbanksink bank_sink iref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, a copy of the diode
* 2.5 pF from vdd to the sense inverter's threshold gives about 70 ns. A MIM side may not exceed 30 um.
xcbank1 bank_ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbank2 bank_ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbank3 bank_ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xinv6n bank_delay bank_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6p bank_delay bank_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbenn bank_en_b en_buf bank_en_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbenm bank_en_mid bank_delay vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbenp bank_en_b en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbenq bank_en_b bank_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbeninvn bank_en bank_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeninvp bank_en bank_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE AND TAIL MIRROR
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrgate iref mirror_gate vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ 1.8 Mohm with the mirror gate, corner 80 kHz
xsgate iref fast mirror_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate against Miller kick from the tail node
xgatedummy mirror_gate fast_b mirror_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy absorbs the switch charge
xgateoff mirror_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmirror tail mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=176 l=0.5 nf=22 ad=25.52 as=27.84 pd=182.38 ps=198.96 $ 22 fixed fingers of the diode's size, DIBL costs 10% at 0.25 V

* TAIL SEGMENTS
* Code 0 to 31 adds 0 to 31 fingers to the fixed 22, so code 20 gives the 42 fingers of the first cut.
* Each segment is switched in its drain, and its gate stays on mirror_gate. Switched at their gates, the
* 15 fingers that turn on at a step from 16 to 15 pulled the gate down by 115 mV and the core to 0.3 mA,
* and one clock later the tank amplitude was still about 10% of the step away (tail_step, tt). An off
* segment keeps its channel, so a step moves only about a third of its inversion charge.
xseg0 seg0 mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseg1 seg1 mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xseg2 seg2 mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xseg3 seg3 mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.60 pd=66.32 ps=82.90
xseg4 seg4 mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* SEGMENT SWITCHES
* 2.5 um of switch for each finger drops about 10 mV at slow, so an on segment keeps the fixed fingers' Vds
xat0n atrim0_b atrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat0p atrim0_b atrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat0bn atrim0_buf atrim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat0bp atrim0_buf atrim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0 tail atrim0_buf seg0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xat1n atrim1_b atrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat1p atrim1_b atrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat1bn atrim1_buf atrim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat1bp atrim1_buf atrim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 tail atrim1_buf seg1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xat2n atrim2_b atrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat2p atrim2_b atrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat2bn atrim2_buf atrim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat2bp atrim2_buf atrim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 tail atrim2_buf seg2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xat3n atrim3_b atrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat3p atrim3_b atrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat3bn atrim3_buf atrim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat3bp atrim3_buf atrim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 tail atrim3_buf seg3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xat4n atrim4_b atrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat4p atrim4_b atrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat4bn atrim4_buf atrim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xat4bp atrim4_buf atrim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 tail atrim4_buf seg4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22

* CALIBRATION BYPASS
* While cal is high with en, the diode drives mirror_gate directly as in the one-shot, so the charge that a
* segment step moves on the gate is restored within a few ns instead of the filter's 2 us.
xcaln cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalnor1p cal_mid cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcalnor2p bypass en_b cal_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcalnor1n bypass cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalnor2n bypass en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypassn bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypassp bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscal iref bypass mirror_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaldummy mirror_gate bypass_b mirror_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy absorbs the switch charge

* PMOS DISTRIBUTION
* pgate stays biased while en is low, and series switches turn the vbn and vbuf legs off. Gating pgate
* itself left its 10 uA to pull down the 24 um vbn leg, which held MN off for 20 ns after enable.
xpsink pgate iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.05 l=0.5 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 $ 10 uA
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at ss and 1.52 V
xpvbn vbn_source pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 120 uA, so vbn stays stiff against the gm cell's gate coupling
xsvbn vbn en_b vbn_source vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 15 mV at 120 uA
xpvbuf vbuf_source pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA, charges the buffer gates in time
xsvbuf vbuf en_b vbuf_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The ladder's source shares pgate. A 70 um by 2 um source in weak inversion cut the pushing at slow, but at the
* fast corner it left the top tap 45 mV low through the one-shot after enable, and band 0 2 MHz off at 170 ns
xpladder ladder3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, stays on while en is low

* VBN REPLICA
xreplica vbn vbn replica_source vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MN over 16, one of its fingers at half width
xrsource replica_source vss vss sky130_fd_pr__res_high_po w=1 l=5.4 $ 2.1 kohm, tail node near 0.25 V
xvbnoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBUF REPLICA
xbufrep vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ two buffer fingers
xvbufoff vbuf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VOFF
* A divider that stays on when en is low, so the bank's off switch nodes are already biased when the tank
* level drops at enable. Gated, it let those nodes start at 0 V and latch low (see the design notes).
xrofftop vdd voff vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 160 kohm over 200 kohm puts voff at 0.55 vdd, 5 uA
xroff voff vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xcoff voff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds voff while the off nodes recharge

* VOFF FAST CHARGE
* The tank's drop at enable pulls up to 30 off switch nodes down by about 0.6 V, and the 89 kohm divider
* alone refills them with a time constant near 380 ns. During the one-shot a divider 25 times stiffer
* holds voff while they refill. Switch resistance is counted in each arm so that both dividers give 0.555 vdd.
xofffastp voff_top fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 250 ohm on
xrofffasttop voff_top voff vss sky130_fd_pr__res_high_po w=0.35 l=2.9 $ 2.9 kohm
xrofffast voff voff_bottom vss sky130_fd_pr__res_high_po w=0.35 l=3.8 $ 3.8 kohm
xofffastn voff_bottom fast vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 170 ohm on

* VARACTOR LADDER
* The ladder, followers and filters stay biased while en is low, so vvar1 to vvar3 start at their
* operating levels. Charging the follower gates from 0 V took 100 to 300 ns, longer than the one-shot.
xrladder3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=41.4 $ taps at 0.714, 1.123 and 1.50 V for the 8.9 uA the pfet gives
xrladder2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=45.0
xrladder1 ladder1 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.4

* VARACTOR FOLLOWERS
* Followers match the varactor slices (nfet_01v8, L = 1) at their current density, so vvar tracks the
* slice threshold. About 0.55 uA each, which needs the long sinks below.
xfollow1 vdd ladder1 follow1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfollow2 vdd ladder2 follow2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfollow3 vdd ladder3 follow3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsink1 follow1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.55 uA
xsink2 follow2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3 follow3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLLOWER BOOST
* Each boost follower runs at the same current density as its main follower, but only while fast is high.
* The main follower alone settles the filter MIM with a time constant near 90 ns.
xboostsw1 boost1 fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostsw2 boost2 fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboostsw3 boost3 fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost1 boost1 ladder1 follow1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 8 main followers
xboost2 boost2 ladder2 follow2 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xboost3 boost3 ladder3 follow3 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xboostpass iref fast boost_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostoff boost_bias fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostsink1 follow1 boost_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 main sinks
xboostsink2 follow2 boost_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboostsink3 follow3 boost_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VARACTOR FILTERS
xrvar1 follow1 vvar1 vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ 1.4 Mohm and 1.6 pF, corner about 70 kHz
xrvar2 follow2 vvar2 vss sky130_fd_pr__res_high_po w=0.35 l=1400
xrvar3 follow3 vvar3 vss sky130_fd_pr__res_high_po w=0.35 l=1400
xcvar1 vvar1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcvar2 vvar2 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcvar3 vvar3 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 2 um switches bring vvar back within the one-shot after the tank drop at enable. With 0.42 um ones vvar3
* was still 16 to 25 mV low when the one-shot ended
xsvar1 follow1 fast vvar1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvar2 follow2 fast vvar2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvar3 follow3 fast vvar3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tail
