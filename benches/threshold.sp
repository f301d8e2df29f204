Sultank threshold bench, peak detector and comparator on a stepped tank amplitude, sine and tank shape
.include spice/peak_detector.spice
.include spice/comparator.spice
.include spice/inductor.spice

.param target = 1.1
.param f0 = 2.44g
.param rp = 532
.param t_clock = 31.25n

* CORNER
* Told from the supply: 0 at tt (1.8 V), 1 at slow (1.62 V), 2 at fast (1.98 V)
.param corner = {vdd < 1.7 ? 1 : (vdd > 1.9 ? 2 : 0)}

* TANK SHAPE
* Fourier components of tank_p and tank_n at the code the loop lands near (10 at tt and fast, 14 at
* slow), whole macro from enable, band 8 at 0.9 V, 250 to 400 ns. Amplitudes are relative to the
* fundamental of tank_p - tank_n, and the phase of harmonic h is taken against h times its phase.
* diff2 and diff3 are harmonics of tank_p - tank_n, common1 to common3 of (tank_p + tank_n) / 2.
.param vcm = {corner == 1 ? 0.744 : (corner == 2 ? 1.352 : 1.084)}
.param v_off = {corner == 1 ? 1.389 : (corner == 2 ? 1.977 : 1.768)}
.param diff2 = {corner == 1 ? 0.0162 : (corner == 2 ? 0.0154 : 0.0198)}
.param phase_diff2 = {corner == 1 ? 2.837 : (corner == 2 ? 2.482 : 2.911)}
.param diff3 = {corner == 1 ? 0.0066 : (corner == 2 ? 0.0085 : 0.0054)}
.param phase_diff3 = {corner == 1 ? -1.409 : (corner == 2 ? -1.140 : -1.413)}
.param common1 = {corner == 1 ? 0.0384 : (corner == 2 ? 0.0123 : 0.0084)}
.param phase_common1 = {corner == 1 ? -0.533 : (corner == 2 ? 2.486 : -0.509)}
.param common2 = {corner == 1 ? 0.0334 : (corner == 2 ? 0.0142 : 0.0066)}
.param phase_common2 = {corner == 1 ? -2.353 : (corner == 2 ? 0.972 : -2.740)}
.param common3 = {corner == 1 ? 0.0166 : (corner == 2 ? 0.0077 : 0.0032)}
.param phase_common3 = {corner == 1 ? 2.362 : (corner == 2 ? -0.780 : 1.949)}

* The bench's tank is 534 ohm at -0.076 rad at f0, and 30.6 and 17.2 ohm capacitive at 2 f0 and 3 f0,
* so the harmonic currents are scaled and turned to give the differential harmonics above
.param phase_tank = -0.076
.param gain2 = {rp / 30.6}
.param gain3 = {rp / 17.2}

* DRIVE AND STEPS
* drive 0 is a pure sine, drive 1 the tank shape. The control block sets the steps of each pass.
.param drive = 0
.param amp_first = 0.88
.param amp_step = 0.024
.param t_en = 2n
.param t_first = 66n

* SUPPLIES
vsup vdd 0 {vdd}

* ENABLE
* The tank's common mode falls from its level with en low to its running level at 2 ns, and the
* amplitude builds up over 20 ns, as the core does after enable.
bcm cm 0 v = {v_off} + ({vcm} - {v_off}) * min(1, max(0, (time - {t_en}) / 100p))
+ + {drive * target} * envelope(time) * ({common1} * sin(2 * pi * {f0} * time + {phase_common1 + phase_tank})
+ + {common2} * sin(4 * pi * {f0} * time + {phase_common2 + 2 * phase_tank})
+ + {common3} * sin(6 * pi * {f0} * time + {phase_common3 + 3 * phase_tank}))

* STROBE
* One 32 MHz clock a decision, high for half of it
vclk clk_drive 0 pulse(0 {vdd} {t_first} 100p 100p {t_clock / 2 - 100p} {t_clock})
rclk clk_drive det_clk 1k

* TANK
* 10.3 kohm with the inductor's own loss gives the loaded Rp of 532 ohm
xind tank_p tank_n inductor
ctank tank_p tank_n 1.418p
rtank_p tank_p cm 5.15k
rtank_n tank_n cm 5.15k
bdrive tank_n tank_p i = {target / rp} * envelope(time) * (sin(2 * pi * {f0} * time)
+ + {drive * gain2 * diff2} * sin(4 * pi * {f0} * time + {phase_diff2 + 2 * phase_tank + pi / 2})
+ + {drive * gain3 * diff3} * sin(6 * pi * {f0} * time + {phase_diff3 + 3 * phase_tank + pi / 2}))

* AMPLITUDE STEPS
* Relative to the target. Each step follows a strobe by 1 ns and takes 1 ns, so the detector has the
* rest of the clock to settle, as after a code step in the loop.
.func level(t) {floor(max((t - t_first - 1n) / t_clock, -0.5)) + min(1, (max((t - t_first - 1n) / t_clock, -0.5) - floor(max((t - t_first - 1n) / t_clock, -0.5))) * t_clock / 1n)}
.func envelope(t) {min(1, max(0, (t - t_en) / 20n)) * (amp_first + amp_step * level(t))}

* DETECTOR AND COMPARATOR
* Wrapped as xdut with the top level's net names, so that their wire-load files reach the inner nets.
* iref passes the threshold resistor into a copy of the tail's diode.
.subckt detection tank_p tank_n iref det_clk det_out vdd vss
xdet tank_p tank_n vdet vthr iref iref_diode vdd vss peak_detector
xcmp vdet vthr det_clk det_out vdd vss comparator
xdiode iref_diode iref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends detection
iref vdd iref 50u
xdut tank_p tank_n iref det_clk det_out vdd 0 detection
cout det_out 0 10f

.control
* PASSES
* For each drive, a coarse pass of 2.4% steps from 12% below the target finds the step that trips,
* and a fine pass of 0.4% steps from just below the coarse step before it gives the figure. The
* first strobe of a pass is left out, so a trip below the steps finds no fall and fails.
foreach drive 0 1
  alterparam drive = $drive
  set trip_amp = 0
  alterparam amp_first = 0.88
  alterparam amp_step = 0.024
  reset
  save v(det_out) v(vdd)
  tran 20p 380.5n 0 20p
  meas tran supply find v(vdd) at = 1n
  let half = supply / 2
  let t_fall = 0
  meas tran t_fall when v(det_out) = $&half fall = 1 td = 68n
  if t_fall > 0
    let step_index = floor((t_fall - 66e-9) / 31.25e-9 + 0.5)
    let fine_first = 0.88 + 0.024 * (step_index - 1) - 0.004
    alterparam amp_first = $&fine_first
    alterparam amp_step = 0.004
    reset
    save v(det_out) v(vdd) v(tank_p) v(tank_n)
    tran 20p 318n 0 20p
    meas tran supply find v(vdd) at = 1n
    let half = supply / 2
    let t_fall = 0
    meas tran t_fall when v(det_out) = $&half fall = 1 td = 68n
    if t_fall > 0
      let window_from = t_fall - 5.5e-9
      let window_to = t_fall - 1e-9
      let tank = v(tank_p) - v(tank_n)
      meas tran tank_pp pp tank from = $&window_from to = $&window_to
      let amp = tank_pp / 2
      set trip_amp = "$&amp"
    end
  end

  * FIGURES
  if $trip_amp > 0
    let trip_mv = 1000 * $trip_amp
    let error = 100 * abs($trip_amp - 1.1) / 1.1
    if $drive = 0
      echo "trip_sine_mv = $&trip_mv"
    else
      echo "trip_shape_mv = $&trip_mv"
    end
    echo "trip_error_pct = $&error"
  else
    echo "no trip inside the steps for drive $drive"
  end
end
.endc
.end
