Sultank re-enable bench, en low for t_low after an on period, and the settled current with en low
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
.param noise_rms=1u
* en low time between the two on periods (make reenable sweeps it)
.param t_low=100n
* 1 for the re-enable run, 0 for the run that holds en low throughout
.param enabled=1
* The re-enable run ends 260 ns after the second rise
.csparam t_stop={460n + t_low}

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 1.8

* ENABLE
* The re-enable run starts from the operating point with en high, where the one-shot's delay node sits
* at vdd as after a long on period. en falls at 200 ns with a 100 ps edge through 50 ohm, stays low for
* t_low and rises again. The DC value holds en high for the .noise run.
ven en_drive 0 dc {vdd} pwl(0 {enabled*vdd} 200n {enabled*vdd} 200.1n 0 {200n + t_low} 0 {200.1n + t_low} {enabled*vdd})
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

* TANK NOISE
* Seeded white current across the tank nodes, as in the start-up bench, so that the oscillation can
* start from the operating point and again after the low period
inoise xdut.tank_p xdut.tank_n dc 0 ac 1 trrandom(2 50p 0 {noise_rms})

.control
noise v(xdut.tank_p, xdut.tank_n) inoise lin 1 2.44g 2.44g
setplot noise1
let density = mean(inoise_spectrum)
let rms = density*sqrt(0.5/50p)
echo "tank noise density $&density A/rtHz, injected rms $&rms A"
alterparam noise_rms = $&rms
option klu
set wr_singlescale
set wr_vecnames
* Steps after the edges are shorter than wrdata's default digits can tell apart at a microsecond
option numdgt=16

* EN HELD LOW
* From the operating point with en low, for 40 ns, so that the current read at its end has settled
alterparam enabled = 0
reset
save i(vsup) v(en)
tran 20p 40n 0 20p
let idd = -i(vsup)
wrdata standby.dat idd v(en)

* RE-ENABLE
* 200 ns on, t_low low, and 260 ns after the second rise, at the start-up bench's step
alterparam enabled = 1
reset
save v(div_p) v(div_n) v(en) i(vsup) v(xdut.xtail.delay) v(xdut.xtail.fast) v(xdut.xtail.mirror_gate)
echo "re-enable run to $&t_stop s"
tran 20p $&t_stop 0 20p
let idd = -i(vsup)
wrdata reenable.dat v(div_p) v(div_n) v(en) idd v(xdut.xtail.delay) v(xdut.xtail.fast) v(xdut.xtail.mirror_gate)
.endc
.end
