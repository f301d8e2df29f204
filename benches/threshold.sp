Sultank threshold bench, peak detector and comparator on a ramped tank amplitude
.include spice/peak_detector.spice
.include spice/comparator.spice
.include spice/inductor.spice

.param target = 1.1
.param f0 = 2.44g
.param rp = 532
* Tank common mode from main at code 20: 0.73, 1.03 and 1.29 V at slow, tt and fast
.param vcm = {1.01 + 1.56*(vdd - 1.8)}
* Ramp of the differential peak, 6.7 mV (0.6% of the target) from one strobe to the next
.param amp_start = 0.98
.param amp_stop = 1.22
.param t_ramp = 130n
.param t_stop = 2.38u

* SUPPLIES
vsup vdd 0 {vdd}
vcm cm 0 {vcm}

* REFERENCE CURRENT
iref vdd iref 50u
xdiode iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ENABLE
ven en_drive 0 {vdd}
ren en_drive en 50

* STROBE
* High for one 32 MHz clock in every two
vclk clk_drive 0 pulse(0 {vdd} 100n 100p 100p 31.15n 62.5n)
rclk clk_drive det_clk 1k

* TANK
* 10.3 kohm with the inductor's own loss gives the loaded Rp of 532 ohm
xind tank_p tank_n inductor
ctank tank_p tank_n 1.418p
rtank_p tank_p cm 5.15k
rtank_n tank_n cm 5.15k
bdrive tank_n tank_p i = {1/rp} * (amp_start + (amp_stop - amp_start) * max(0, min(1, (time - t_ramp) / (t_stop - t_ramp)))) * sin(2 * pi * f0 * time)

* DETECTOR AND COMPARATOR
* Wrapped as xdut with the top level's net names, so that their wire-load files reach the inner nets
.subckt detection tank_p tank_n iref en det_clk det_out vdd vss
xdet tank_p tank_n vdet vthr iref en vdd vss peak_detector
xcmp vdet vthr det_clk det_out vdd vss comparator
.ends detection
xdut tank_p tank_n iref en det_clk det_out vdd 0 detection
cout det_out 0 10f

* ENVELOPE
* Peak of the differential tank voltage from its value and slope, exact for a sine at f0
benvelope envelope 0 v = sqrt(v(tank_p, tank_n)^2 + (ddt(v(tank_p, tank_n)) / (2 * pi * f0))^2)

.save v(envelope) v(det_out)
.tran 5p {t_stop} 0 5p

* The first strobe after the ramp starts that finds the amplitude at the target pulls det_out low
.meas tran trip_v find v(envelope) when v(det_out) = {vdd / 2} fall = 1 td = {t_ramp}
.meas tran trip_mv param = '1000 * trip_v'
.meas tran trip_error_pct param = '100 * abs(trip_v - target) / target'
.end
