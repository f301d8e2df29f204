Sultank start-up bench, enable edge with seeded tank noise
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

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 1.8

* ENABLE
* The DC value holds en high for the .noise run, and the transient starts from the PWL's low level
ven en_drive 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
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
* Devices are silent in a transient, so the tank's own noise is injected as a seeded white current
* across the tank nodes, a new sample every 50 ps (10 GHz bandwidth, 0.2 dB down at 2.44 GHz).
* Every sample is a breakpoint that restarts the integration with a short first-order step, so
* samples every 10 ps took 2.5 times the steps that the step limit alone asks for.
inoise xdut.tank_p xdut.tank_n dc 0 ac 1 trrandom(2 50p 0 {noise_rms})

.control
noise v(xdut.tank_p, xdut.tank_n) inoise lin 1 2.44g 2.44g
setplot noise1
let density = mean(inoise_spectrum)
let rms = density*sqrt(0.5/50p)
echo "tank noise density $&density A/rtHz, injected rms $&rms A"
alterparam noise_rms = $&rms
reset
save v(div_p) v(div_n)
* t90 and hold read only the envelope, a ratio of amplitudes that a longer step lowers alike
* KLU takes the transient only, because ngspice runs no .noise under it
option klu
tran 20p 250n 0 20p
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(div_p) v(div_n)
.endc
.end
