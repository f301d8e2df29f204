Sultank tail step bench, one-LSB steps of the tail code with cal raised one clock before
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

* STEP CASE
* The digits of code_step are cal, the code before and the code after (11920 is 19 to 20 with cal high),
* so that one alterparam in the control loop sets a whole case
.param code_step=11920
.param cal_level={floor(code_step/10000)}
.param code_before={floor(code_step/100) - 100*cal_level}
.param code_after={code_step - 100*floor(code_step/100)}
.param t_cal=200n t_step=231.25n

* CODE BITS
.param before0={code_before - 2*floor(code_before/2)}
.param before1={floor(code_before/2) - 2*floor(code_before/4)}
.param before2={floor(code_before/4) - 2*floor(code_before/8)}
.param before3={floor(code_before/8) - 2*floor(code_before/16)}
.param before4={floor(code_before/16) - 2*floor(code_before/32)}
.param after0={code_after - 2*floor(code_after/2)}
.param after1={floor(code_after/2) - 2*floor(code_after/4)}
.param after2={floor(code_after/4) - 2*floor(code_after/8)}
.param after3={floor(code_after/8) - 2*floor(code_after/16)}
.param after4={floor(code_after/16) - 2*floor(code_after/32)}

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 1.8

* ENABLE
* en is held high and the run starts from an operating point with the one-shot's delay node at 0 V,
* so the one-shot runs as it does after enable. A short current pulse starts the tank.
ren vdd en 50
.ic v(xdut.xtail.delay)=0
ikick xdut.tank_p xdut.tank_n pulse(0 1m 0.1n 50p 50p 100p)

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
* Each pin through 1 kohm with 100 ps edges, cal one 32 MHz clock ahead of the code edge
vt4 trim_drive4 0 pwl(0 {before4*vdd} {t_step} {before4*vdd} {t_step+100p} {after4*vdd})
vt3 trim_drive3 0 pwl(0 {before3*vdd} {t_step} {before3*vdd} {t_step+100p} {after3*vdd})
vt2 trim_drive2 0 pwl(0 {before2*vdd} {t_step} {before2*vdd} {t_step+100p} {after2*vdd})
vt1 trim_drive1 0 pwl(0 {before1*vdd} {t_step} {before1*vdd} {t_step+100p} {after1*vdd})
vt0 trim_drive0 0 pwl(0 {before0*vdd} {t_step} {before0*vdd} {t_step+100p} {after0*vdd})
rt4 trim_drive4 atrim4 1k
rt3 trim_drive3 atrim3 1k
rt2 trim_drive2 atrim2 1k
rt1 trim_drive1 atrim1 1k
rt0 trim_drive0 atrim0 1k
vcal cal_drive 0 pwl(0 0 {t_cal} 0 {t_cal+100p} {cal_level*vdd})
rcal cal_drive cal 1k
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

.control
set num_threads=1

* CASES
* Final values are taken 60 ns after the edge with cal high. The run without cal follows the same step
* with cal and is judged against its final values, because its own recovery takes microseconds.
foreach step 11920 11516 1516 11615
  alterparam code_step = $step
  reset
  save v(xdut.tank_p) v(xdut.tank_n) @m.xdut.xtail.xmirror.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xseg4.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 5p 301.25n 0 5p
  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let core = @m.xdut.xtail.xmirror.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtail.xseg4.msky130_fd_pr__nfet_01v8_lvt[id]

  * WHOLE-CYCLE WINDOWS
  * Two cycles end a nanosecond before the code edge, two are centred one clock after it, and eight start
  * 60 ns after it.
  * The later windows take their length from the period before the edge, because without cal the tank can stop.
  let t_step = 231.25e-9
  let t_clock = 31.25e-9
  let start_before = t_step - 2.0e-9
  meas tran before_from when tank=0 rise=1 td=$&start_before
  meas tran before_to when tank=0 rise=3 td=$&start_before
  let period = (before_to - before_from)/2
  let clock_from = t_step + t_clock - period
  let clock_to = t_step + t_clock + period
  let final_from = t_step + 60e-9
  let final_to = final_from + 8*period

  meas tran tank_rms_before rms tank from=$&before_from to=$&before_to
  meas tran tank_rms_clock rms tank from=$&clock_from to=$&clock_to
  meas tran tank_rms_final rms tank from=$&final_from to=$&final_to
  meas tran core_before avg core from=$&before_from to=$&before_to
  meas tran core_clock avg core from=$&clock_from to=$&clock_to
  meas tran core_final avg core from=$&final_from to=$&final_to

  * FIGURES
  let cal_level = floor($step/10000)
  let code_before = floor($step/100) - 100*cal_level
  let code_after = $step - 100*floor($step/100)
  set before = "$&code_before"
  set after = "$&code_after"
  if cal_level > 0
    set case = "{$before}_{$after}"
    set tank_last_final = "$&tank_rms_final"
    set core_last_final = "$&core_final"
  else
    set case = "{$before}_{$after}_nocal"
  end
  let tank_reference = $tank_last_final
  let core_reference = $core_last_final
  let tank_before_mv = 1e3*sqrt(2)*tank_rms_before
  let tank_clock_mv = 1e3*sqrt(2)*tank_rms_clock
  let tank_final_mv = 1e3*sqrt(2)*tank_reference
  let core_before_ma = 1e3*core_before
  let core_clock_ma = 1e3*core_clock
  let core_final_ma = 1e3*core_reference
  let tank_left = 100*(tank_reference - tank_rms_clock)/(tank_reference - tank_rms_before)
  let core_left = 100*(core_reference - core_clock)/(core_reference - core_before)
  echo step_{$case}_tank_before_mv = $&tank_before_mv
  echo step_{$case}_tank_clock_mv = $&tank_clock_mv
  echo step_{$case}_tank_final_mv = $&tank_final_mv
  echo step_{$case}_tank_left_pct = $&tank_left
  echo step_{$case}_core_before_ma = $&core_before_ma
  echo step_{$case}_core_clock_ma = $&core_clock_ma
  echo step_{$case}_core_final_ma = $&core_final_ma
  echo step_{$case}_core_left_pct = $&core_left
  destroy all
end
.endc
.end
