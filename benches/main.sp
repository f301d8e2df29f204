Sultank main bench, band 8 at 0.9 V tuning
.include spice/gm_cell.spice
.include spice/varactor.spice
.include spice/bank.spice
.include spice/tail.spice
.include spice/buffer.spice
.include spice/peak_detector.spice
.include spice/comparator.spice
.include spice/inductor.spice
.include spice/sultank.spice
.include benches/divider_input.spice

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 1.8

* ENABLE
* Rises at 2 ns with a 100 ps edge through 50 ohm
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 50

* BAND 8 AND TUNING
vhigh band_high 0 {vdd}
rb3 band_high band3 1k
rb2 band2 0 1k
rb1 band1 0 1k
rb0 band0 0 1k
vtn tune_drive 0 0.9
rtn tune_drive vtune 1k
ctn vtune 0 10p

* TRIM PINS
* The reset code 20 unless the corner gives trim_code, with cal and det_clk low, each through 1 kohm,
* and det_out into a logic input
.include benches/trim_pins.spice
rcal cal 0 1k
rdetclk det_clk 0 1k
cdetout det_out 0 5f

* REFERENCE CURRENT
* Taken from vsup so that the supply current includes the reference branch
iref vdd iref 50u
riref vdd iref 10meg

* MACRO AND DIVIDER LOAD
xdut vdd 0 en band3 band2 band1 band0 vtune iref out_p out_n atrim4 atrim3 atrim2 atrim1 atrim0 cal det_clk det_out sultank
rwp out_p div_p 20
rwn out_n div_n 20
cwp div_p 0 10f
cwn div_n 0 10f
xdiv div_p div_n vdd_div 0 divider_input

.control
save v(div_p) v(div_n) i(vsup)
save @m.xdut.xtail.xmirror.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xamp_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xamp_n.msky130_fd_pr__nfet_01v8[id]
* bank nets, for the largest voltage across a bank device
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.voff) v(vdd) v(band0) v(band1) v(band2) v(band3)
save v(xdut.xbank.a0_1) v(xdut.xbank.a1_1) v(xdut.xbank.a1_2) v(xdut.xbank.a2_1) v(xdut.xbank.a2_2) v(xdut.xbank.a2_3) v(xdut.xbank.a2_4) v(xdut.xbank.a3_1) v(xdut.xbank.a3_2) v(xdut.xbank.a3_3) v(xdut.xbank.a3_4) v(xdut.xbank.a3_5) v(xdut.xbank.a3_6) v(xdut.xbank.a3_7) v(xdut.xbank.a3_8) v(xdut.xbank.b0_1) v(xdut.xbank.b1_1) v(xdut.xbank.b1_2) v(xdut.xbank.b2_1) v(xdut.xbank.b2_2) v(xdut.xbank.b2_3) v(xdut.xbank.b2_4) v(xdut.xbank.b3_1) v(xdut.xbank.b3_2) v(xdut.xbank.b3_3) v(xdut.xbank.b3_4) v(xdut.xbank.b3_5) v(xdut.xbank.b3_6) v(xdut.xbank.b3_7) v(xdut.xbank.b3_8) v(xdut.xbank.band0_b) v(xdut.xbank.band1_b) v(xdut.xbank.band2_b) v(xdut.xbank.band3_b) v(xdut.xbank.bias0) v(xdut.xbank.bias1) v(xdut.xbank.bias2) v(xdut.xbank.bias3) v(xdut.xbank.on0) v(xdut.xbank.on1) v(xdut.xbank.on2) v(xdut.xbank.on3) v(xdut.bank_en) v(xdut.xbank.nand0) v(xdut.xbank.nand1) v(xdut.xbank.nand2) v(xdut.xbank.nand3)
* No row here is a frequency, so a 20 ps step is enough. Against 10 ps it moved the swing by 0.8 mV,
* the supply current by 14 uA, the bank margin by 0.8 mV and the switch node by 13 mV at most, at
* every corner.
option klu
tran 20p 200n 0 20p
set wr_singlescale
set wr_vecnames
let idd = -i(vsup)
wrdata main.dat v(div_p) v(div_n) idd
let core = @m.xdut.xtail.xmirror.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg4.msky130_fd_pr__nfet_01v8_lvt[id]
let buffer = @m.xdut.xbuf.xamp_p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xamp_n.msky130_fd_pr__nfet_01v8[id]
wrdata blocks.dat core buffer
wrdata bank.dat v(xdut.tank_p) v(xdut.tank_n) v(xdut.voff) v(vdd) v(band0) v(band1) v(band2) v(band3) v(xdut.xbank.a0_1) v(xdut.xbank.a1_1) v(xdut.xbank.a1_2) v(xdut.xbank.a2_1) v(xdut.xbank.a2_2) v(xdut.xbank.a2_3) v(xdut.xbank.a2_4) v(xdut.xbank.a3_1) v(xdut.xbank.a3_2) v(xdut.xbank.a3_3) v(xdut.xbank.a3_4) v(xdut.xbank.a3_5) v(xdut.xbank.a3_6) v(xdut.xbank.a3_7) v(xdut.xbank.a3_8) v(xdut.xbank.b0_1) v(xdut.xbank.b1_1) v(xdut.xbank.b1_2) v(xdut.xbank.b2_1) v(xdut.xbank.b2_2) v(xdut.xbank.b2_3) v(xdut.xbank.b2_4) v(xdut.xbank.b3_1) v(xdut.xbank.b3_2) v(xdut.xbank.b3_3) v(xdut.xbank.b3_4) v(xdut.xbank.b3_5) v(xdut.xbank.b3_6) v(xdut.xbank.b3_7) v(xdut.xbank.b3_8) v(xdut.xbank.band0_b) v(xdut.xbank.band1_b) v(xdut.xbank.band2_b) v(xdut.xbank.band3_b) v(xdut.xbank.bias0) v(xdut.xbank.bias1) v(xdut.xbank.bias2) v(xdut.xbank.bias3) v(xdut.xbank.on0) v(xdut.xbank.on1) v(xdut.xbank.on2) v(xdut.xbank.on3) v(xdut.bank_en) v(xdut.xbank.nand0) v(xdut.xbank.nand1) v(xdut.xbank.nand2) v(xdut.xbank.nand3)
.endc
.end
