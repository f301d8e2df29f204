.subckt varactor tank_p tank_n vtune vvar1 vvar2 vvar3 vss

* TANK_P SLICES
* Slice 1 is 12% heavier than the others to lift the tuning gain near 0.4 V.
xc1p tank_p x1p sky130_fd_pr__cap_mim_m3_1 w=7.29 l=7.29 $ 111 fF, near the off capacitance of the device
* Length 1 um puts the C-V step low enough that vvar1 stays above ground at ss, -40 C.
xm1p x1p vtune x1p vss sky130_fd_pr__nfet_01v8 w=71.52 l=1 nf=16 ad=10.37 as=11.67 pd=76.16 ps=85.68 $ 16 fingers of 4.47 um, because drawn fingers are centred on the 5 nm grid and so come in 10 nm steps
xr1p x1p vvar1 vss sky130_fd_pr__res_high_po w=0.35 l=21.4 $ 22 kohm, low-end Q near 50 against a 23 ns time constant
xc2p tank_p x2p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 $ 99 fF
xm2p x2p vtune x2p vss sky130_fd_pr__nfet_01v8 w=63.84 l=1 nf=16 ad=9.26 as=10.41 pd=68.48 ps=77.04 $ 16 fingers of 3.99 um
xr2p x2p vvar2 vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kohm
xc3p tank_p x3p sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
xm3p x3p vtune x3p vss sky130_fd_pr__nfet_01v8 w=63.84 l=1 nf=16 ad=9.26 as=10.41 pd=68.48 ps=77.04
xr3p x3p vvar3 vss sky130_fd_pr__res_high_po w=0.35 l=24

* TANK_N SLICES
xc1n tank_n x1n sky130_fd_pr__cap_mim_m3_1 w=7.29 l=7.29
xm1n x1n vtune x1n vss sky130_fd_pr__nfet_01v8 w=71.52 l=1 nf=16 ad=10.37 as=11.67 pd=76.16 ps=85.68
xr1n x1n vvar1 vss sky130_fd_pr__res_high_po w=0.35 l=21.4
xc2n tank_n x2n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
xm2n x2n vtune x2n vss sky130_fd_pr__nfet_01v8 w=63.84 l=1 nf=16 ad=9.26 as=10.41 pd=68.48 ps=77.04
xr2n x2n vvar2 vss sky130_fd_pr__res_high_po w=0.35 l=24
xc3n tank_n x3n sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
xm3n x3n vtune x3n vss sky130_fd_pr__nfet_01v8 w=63.84 l=1 nf=16 ad=9.26 as=10.41 pd=68.48 ps=77.04
xr3n x3n vvar3 vss sky130_fd_pr__res_high_po w=0.35 l=24

.ends varactor
