.subckt peak_detector tank_p tank_n vdet vthr iref iref_diode vdd vss

* THRESHOLD DROP
* The whole reference current passes here on its way to the tail's diode, so the drop between the
* replica's gates and the rectifier's gates is 50 uA times this resistor, with no mirror in it.
xrthr iref iref_diode vss sky130_fd_pr__res_high_po w=1 l=32.4 $ 10.6 kohm, 0.53 V, sets the trip near 1.09 V at tt, below the target by half a code step

* GATE COUPLING
xcgp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the kit's least MIM, each tank node drives two
xcgn tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xrgp gate_p iref_diode vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 47 kohm, as the source's resistor, so gate and source couple alike
xrgn gate_n iref_diode vss sky130_fd_pr__res_high_po w=0.35 l=50

* SOURCE COUPLING
* Each follower's source takes the opposite tank node through a MIM of its gate's size, so Vgs carries
* the differential voltage and the tank's common mode cancels
xcsp tank_n source_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the gate's size, for equal coupling
xcsn tank_p source_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* RECTIFIER
xrectp vdd gate_p source_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width for the tank load, standard Vt for its lower mismatch
xrectn vdd gate_n source_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xravp source_p peak vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 47 kohm, above the source node's reactance
xravn source_n peak vss sky130_fd_pr__res_high_po w=0.35 l=50
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ takes the common mode left at f0 and 2 f0, 1.5 ns with the resistors
xsink peak iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA, long against current mismatch

* REPLICA
* Two copies of a rectifier device with their gates at the reference pin. The four sinks give each
* four times a rectifier's current, so its Vgs lies above a rectifier's by about n Vt ln 4. That part
* grows with temperature and offsets the threshold resistor's rise (+0.05%/K), which moved the trip by
* -4.2% at slow and +5.4% at fast with eight copies at a rectifier's current. Each copy has a quarter
* of the rectifier's resistor, so the resistors' drops stay equal.
xrepa vdd iref replica_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a rectifier's size, for its Vt and corners
xrepb vdd iref replica_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrava replica_a level vss sky130_fd_pr__res_high_po w=0.35 l=11.8 $ a quarter of the rectifier's resistor at four times its current
xravb replica_b level vss sky130_fd_pr__res_high_po w=0.35 l=11.8
xclevel level vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about four times the peak node's, for four times its current
xrepsinka level iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four copies of the rectifier's sink
xrepsinkb level iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepsinkc level iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepsinkd level iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFERS
* Native followers keep the comparator's inputs at 0.22 to 0.4 V with no Vt drop, and the strobe's kick
* lands on these holds and not on the rectifier
xbufd vdd peak vdet vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ 14 um2, the native has a large Vt mismatch and no longer channel
xbufdsink vdet iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 uA, large against current mismatch
xchold vdet vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 fF against the comparator's kick, 4 ns with the follower
xbuft vdd level vthr vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xbuftsink vthr iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcthr vthr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends peak_detector
