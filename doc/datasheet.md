# Sultank datasheet

Sultank is a trimmed 2.4 GHz LC VCO macro for the PLL of a Bluetooth Low Energy radio on SKY130. A
current-reuse cross-connected pair drives a 3 nH tank, a 4-bit MIM bank selects one of 16 bands,
three inversion-mode varactor slices tune within a band, and the production trim picks the band from
two tester readings. An amplitude-trim loop sets the tail current with a 5-bit code.

Every figure here comes from the CI run of 23 December 2026 on commit b908d61 (.ci/run in a fresh
clone on eight cores), unless another run is named. In that run the gm cell, the varactor and the
bank are their extracted netlists (capacitance only), and the tail and bias block, the buffer, the
peak detector and the comparator are schematic with estimated wire loads. A row marked extracted ran
on that mix of netlists. A row marked model comes from the model bench, which builds the Python
model from .ac, .noise and transient runs of the same netlists at each corner. Every row is at the
reset code 20 unless it says otherwise. The amplitude-trim section gives the rows at the codes that
the loop picks.

## Corners

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

startup runs at -40 and 85 C at every corner, and coverage and the nominal overlap sweep -40 to 85 C
at each corner's process and supply.

## Specification rows

The margin is the distance from the worst figure to the limit, positive when met.

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| main_typical, differential peak at the divider input | at least 300 mV | 1332.2 mV | tt | 1032.2 mV | extracted | met |
| main_every_corner | at least 300 mV | 1247.2 mV | slow | 947.2 mV | extracted | met |
| supply_current | at most 3.4 mA | 3.014 mA | tt | 0.386 mA | extracted | met |
| headroom | at least 100 mV | 193.0 mV | slow | 93.0 mV | extracted | met |
| startup, amplitude at 90% after enable | at most 150 ns | 57.71 ns | slow, 85 C | 92.29 ns | extracted | met |
| kvco_min, band holding 2.44 GHz | at least 15 MHz/V | 24.78 MHz/V | fast | 9.78 MHz/V | extracted | met |
| kvco_max, band holding 2.44 GHz | at most 70 MHz/V | 58.53 MHz/V | slow | 11.47 MHz/V | extracted | met |
| trim, error after trim at 0.9 V | at most 25 MHz | 7.10 MHz | fast | 17.90 MHz | extracted | met |
| coverage of 2.36 to 2.52 GHz, -40 to 85 C | at least 0 MHz | 8.6 MHz | fast, at -40 C | 8.6 MHz | model | met |
| overlap, 20 mismatch samples | at least 30% | 39% | tt, sample 18 | 9 points | extracted, bands bench (.ac) | met |
| phase_noise at 1 MHz from 2.44 GHz | at most -110 dBc/Hz | -116.3 dBc/Hz | fast | 6.3 dB | model estimate | met |
| model_agreement | at most 0.5% | 0.057% | slow | 0.443 points | model against extracted | met |
| logic_bench, failed checks | at most 0 | 0 | | | logic in Icarus | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic in Icarus | met |
| five flow rows | | | | | stock OpenROAD flow | met, see Amplitude trim |
| phase_noise_stretch | at most -115 dBc/Hz | -116.3 dBc/Hz | fast | 1.3 dB | model estimate | stretch, met |
| pushing_stretch at 2.44 GHz | at most 15 MHz/V | 46.14 MHz/V | slow | -31.14 MHz/V | extracted | stretch, missed |

The project adds rows of its own for what the reviews of the plan found:

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| startup_hold, least amplitude from 150 ns after enable | at least 90% | 99.3% | slow | 9.3 points | extracted | met |
| settle, 170 to 200 ns after enable, against a run with the one-shot fired at its start | at most 2 MHz | 0.508 MHz | fast | 1.492 MHz | extracted | met |
| bank_stress, vdd plus 50 mV less the largest bank device voltage | at least 0 mV | 16.4 mV | slow | 16.4 mV | extracted | met |
| bank_switch_node | at most 1.95 V | 1.685 V | fast | 0.265 V | extracted | met |
| overlap_over_temperature, nominal, -40 to 85 C | at least 30% | 34.38% | slow | 4.38 points | model | met |
| calibration_amplitude, tank peak after a calibration | within 5% of 1.1 V | 2.02% | fast | 2.98 points | transistors, logic in Icarus | met |
| calibration_status, done high with low and error low | 0 faults | 0 | every corner | | transistors, logic in Icarus | met |
| calibration_clocks | at most 12 | 10 | every corner | 2 | transistors, logic in Icarus | met |
| calibration_detector_settled, vthr from the first strobe to the end | at most 1 mV | 0.06 mV | slow | 0.94 mV | transistors, logic in Icarus | met |
| calibration_code, distance from make trimmed's code | at most 1 | 0 | every corner | 1 | transistors, logic in Icarus | met |
| threshold, trip for a sine and for the tank's shape | within 10% of 1.1 V | 2.65% | slow, shape | 7.35 points | schematic detector and comparator | met |
| threshold_mismatch, 20 samples | within 10% of 1.1 V | 7.19% | tt, sample 19, shape | 2.81 points | schematic detector and comparator | met |

Each drawn cell also holds main_every_corner on its own, with the other blocks schematic: the gm
cell 1266.8 mV, the varactor 1260.4 mV and the bank 1248.1 mV, each at slow.

pushing_stretch is missed at slow after three recorded attempts (design notes, Varactor). At tt it
is 16.71 MHz/V and at fast 6.19 MHz/V.

## Area

| cell | size | area | extracted wiring capacitance |
|---|---|---|---|
| gm_cell | 53.33 x 59.42 um | 3168.9 um2 | 342.1 fF |
| varactor | 83.92 x 28.04 um | 2353.1 um2 | 189.8 fF |
| bank | 158.10 x 58.11 um | 9187.2 um2 | 1173.5 fF |
| amp_trim, standard cells | 65 x 65 um die | 2030.7 um2 of cells | |

The three analog cells are drawn as separate cells and no top cell places them yet, so the core's
area is given as their sum, 14709.2 um2, before any wiring between them. The tail and bias block,
the buffer, the peak detector and the comparator are not drawn, and the 3 nH inductor sits outside
the core. amp_trim is placed and routed apart by the stock OpenROAD flow (238 cells).

| gm_cell | varactor |
|---|---|
| ![gm_cell](figures/layout_gm_cell.png) | ![varactor](figures/layout_varactor.png) |

![bank](figures/layout_bank.png)

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core, buffer and bias |
| en | input | 1.8 V CMOS | high runs the oscillator, low turns off the core, the buffer and their bias legs. Hold low until vdd is within 1.62 to 1.98 V and iref carries its 50 uA. After a high period, keep low for at least 300 ns before it rises again (Start-up and settling) |
| band3 to band0 | input | 1.8 V CMOS | band code, 0 is the highest band |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency falls as vtune rises |
| iref | input | 50 uA into the macro | reference current, the pin sits at 1.09 to 1.30 V, 0.32 V below vdd at slow |
| out_p, out_n | output | | buffered tank signal for the divider |
| atrim4 to atrim0 | input | 1.8 V CMOS | tail code from amp_trim, 22 plus the code in mirror fingers of 50 uA, 20 after reset |
| cal | input | 1.8 V CMOS | high while amp_trim changes the code, closes the mirror gate filter's bypass |
| det_clk | input | 1.8 V CMOS | comparator strobe from amp_trim |
| det_out | output | 1.8 V CMOS | high while the tank amplitude is below the target, valid one clock after det_clk rises |

amp_trim's own pins are in the Amplitude trim section.

## Supply current

Average current from vdd 170 to 200 ns after enable at band 8, 0.9 V and the reset code (main
bench). The core's current is the tail mirror's drain current, the buffer's is that of its two
common-source stages, and the bias takes the rest, the reference's 50 uA, the peak detector and the
comparator included. The en-low column is the current 30 to 40 ns after the start of a run with en
held low (re-enable bench, make enable on the tree committed as 1586cc9, with the drawn cells
extracted), the reference's 50 uA included.

| corner | core | buffer | bias | total | en low |
|---|---|---|---|---|---|
| tt | 1.958 mA | 0.802 mA | 0.254 mA | 3.014 mA | 90.8 uA |
| slow | 1.857 mA | 0.670 mA | 0.218 mA | 2.746 mA | 86.3 uA |
| fast | 2.005 mA | 0.924 mA | 0.281 mA | 3.210 mA | 97.2 uA |

With en low the varactor ladder, its followers and filters, the pfet bias, voff and the peak
detector stay on, so that the macro starts at its operating levels. At tt and slow, and at fast and
-40 C, the operating point with en low is no steady state: the comparator's output latch sits at its
metastable balance (q and qb both at 0.91 V at tt) and draws crossbar current until it falls to one
side, within 2 ns at tt and 10 to 20 ns at slow, so the en-low figure is read once the current has
settled. Over -40 to 85 C the settled figure lies between 86.3 and 97.2 uA at the three corners
(same run).
At the calibrated codes the core draws 1.44, 1.70 and 1.42 mA at tt, slow and fast (Amplitude trim).

## Start-up and settling

The amplitude reaches 90% of its final value 36.7 to 57.7 ns after en rises (startup bench, band 8,
0.9 V, six runs), and from 150 ns after enable it stays above 99.3% of its final value. A one-shot
of 85 to 165 ns (about 120 ns at tt) shorts the bias filters and holds voff stiff while the tank
drops from near vdd to its operating level. The bank's bits turn on when the one-shot ends. Until
then the macro runs in band 0, and when they turn on the frequency steps to the selected band and
the amplitude dips for a few ns.

The frequency 170 to 200 ns after enable lies within 0.508 MHz of a run started at its operating
point with the one-shot fired at the same time (settle row). The one-shot leaves the varactor biases
away from their DC levels, and they recover through their 1.4 Mohm and 1.6 pF filters (about 2.2
us), so against a part whose bias sits at its DC operating levels the settle row's 2 MHz is missed
at slow and tt: 5.03 MHz low in band 0 and 2.51 MHz in band 8 at slow, 2.03 MHz at tt and 0.07 MHz
at fast (settle bench with --reference kick, make enable on the tree committed as 1586cc9, with the
drawn cells extracted).

After a high period, en must stay low for at least 300 ns before it rises again. After a shorter low
period the one-shot's delay node has not fallen far enough, so the one-shot does not fire or fires
too short, while the mirror gate was pulled to 0 V when en fell. With 275 ns low at slow and -40 C
the oscillator was seen not to restart (0.44 mA 170 to 200 ns after en rose), and with 250 ns at tt
the one-shot fired for 30 ns and the supply current stood at 3.57 mA, above the supply_current row.
With 300 ns low or more every run reached 90% of the amplitude before en fell within 36.0 to 55.1 ns
and held it, with the supply current inside that row, at tt, slow and fast at -40, 85 C and the
corner's own temperature (re-enable bench, make enable on the tree committed as 1586cc9, with the
drawn cells extracted).

Hold en low until vdd is within 1.62 to 1.98 V and iref carries its 50 uA. The one-shot is timed
from en alone, so with en high while the supply ramps for longer than the one-shot, it can fire and
end before the supply and the reference current are up, and the start-up time is not held then. No
supply ramp was run; the condition follows from the one-shot's timing.

![start-up envelope](figures/startup.png)

## Bands

Centre (0.9 V) and fine range (0.3 to 1.5 V) of every band at each corner's own temperature, from the
model. The table was written by doc/figures/tables.py from the model bench's output of the named run.

| band | tt centre (GHz) | tt fine range (MHz) | slow centre (GHz) | slow fine range (MHz) | fast centre (GHz) | fast fine range (MHz) |
|---|---|---|---|---|---|---|
| 0 | 2.6223 | 52.7 | 2.5061 | 57.2 | 2.7378 | 49.1 |
| 1 | 2.5900 | 50.9 | 2.4727 | 55.0 | 2.7070 | 47.5 |
| 2 | 2.5589 | 49.1 | 2.4405 | 52.9 | 2.6771 | 46.0 |
| 3 | 2.5289 | 47.5 | 2.4096 | 51.0 | 2.6483 | 44.6 |
| 4 | 2.5000 | 46.0 | 2.3799 | 49.2 | 2.6204 | 43.2 |
| 5 | 2.4720 | 44.5 | 2.3512 | 47.5 | 2.5933 | 41.9 |
| 6 | 2.4449 | 43.1 | 2.3235 | 45.9 | 2.5671 | 40.7 |
| 7 | 2.4187 | 41.8 | 2.2968 | 44.4 | 2.5416 | 39.6 |
| 8 | 2.3932 | 40.6 | 2.2709 | 43.0 | 2.5168 | 38.5 |
| 9 | 2.3686 | 39.4 | 2.2460 | 41.6 | 2.4928 | 37.4 |
| 10 | 2.3448 | 38.3 | 2.2218 | 40.4 | 2.4694 | 36.4 |
| 11 | 2.3216 | 37.2 | 2.1984 | 39.1 | 2.4467 | 35.5 |
| 12 | 2.2992 | 36.2 | 2.1758 | 38.0 | 2.4247 | 34.6 |
| 13 | 2.2773 | 35.2 | 2.1538 | 36.9 | 2.4032 | 33.7 |
| 14 | 2.2561 | 34.3 | 2.1325 | 35.9 | 2.3822 | 32.8 |
| 15 | 2.2355 | 33.4 | 2.1118 | 34.9 | 2.3618 | 32.0 |

At tt the main bench's transient gives 2.3928 GHz at band 8 and 0.9 V, against 2.3931 GHz from the
model. The model agrees with the transistors within 0.057% at every agreement point. Coverage is
tightest at the top of band 0 at slow and 85 C (9.4 MHz) and at the bottom of band 15 at fast and
-40 C (8.6 MHz).

![tuning curves](figures/tuning.png)

## Phase noise

The phase noise is a model estimate: Leeson's expression with F, Q and Rp from .noise and .ac and the
amplitude from a transient, plus the FM of the macro's own bias noise, in the band holding 2.44 GHz
at 0.9 V. The README's Model section gives the method and what it leaves out (flicker
upconversion, noise on vtune, the devices' triode loading at the swing peaks and the core's
cyclostationary noise).

| corner | band | estimate at 1 MHz | Leeson part | bias FM part | F | Q | Rp | tank amplitude (peak) |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | -117.0 dBc/Hz | -124.2 dBc/Hz | -118.0 dBc/Hz | 7.35 | 11.57 | 532 ohm | 1.373 V |
| slow | 2 | -118.6 dBc/Hz | -124.7 dBc/Hz | -119.8 dBc/Hz | 7.23 | 11.66 | 536 ohm | 1.265 V |
| fast | 11 | -116.3 dBc/Hz | -123.5 dBc/Hz | -117.3 dBc/Hz | 7.46 | 11.46 | 527 ohm | 1.397 V |

Below 1 MHz the estimate rises by 30 to 35 dB a decade as the offset falls, because the bias
filters' corners lie near 80 kHz and below them the bias devices' flicker noise reaches the tank as
FM. Inside a PLL the loop suppresses that part below its bandwidth.

![phase noise estimate](figures/phase_noise.png)

## Trim

The tester reads the frequency at bands 3 and 12 with vtune at 0.9 V, at 27 C and 1.8 V, on each
part. sultank.trim fits 1/f^2 as a straight line in code and picks the code nearest 2.44 GHz. The
tuning bench then runs the trimmed part at the corner's own supply and temperature.

| corner | reading band 3 | reading band 12 | code | predicted | at the corner | error |
|---|---|---|---|---|---|---|
| tt | 2.52926 GHz | 2.29940 GHz | 6 | 2.44516 GHz | 2.44555 GHz | 5.55 MHz |
| slow | 2.41623 GHz | 2.18157 GHz | 2 | 2.44725 GHz | 2.44233 GHz | 2.33 MHz |
| fast | 2.65210 GHz | 2.42763 GHz | 11 | 2.44979 GHz | 2.44710 GHz | 7.10 MHz |

For one part, `python3 -m sultank.trim 3:FREQ_HZ 12:FREQ_HZ` prints the code and the predicted
frequency. For a lot, `python3 -m sultank.trim --batch readings.csv --out codes.csv` reads the
header `part,code_a,freq_a_hz,code_b,freq_b_hz`, writes `part,code,predicted_hz` for every trimmed
part, names every refused part with its reason on standard error, and exits with 1 when any part was
refused. A refused reading is a missing or malformed one, equal codes, a code outside 0 to 15, a
frequency that is not finite and positive, a slope of the wrong sign or a target outside the bank.

## Amplitude trim

The tail mirror has 22 fixed fingers and segments of 1, 2, 4, 8 and 16 fingers of 50 uA each chosen
by atrim4 to atrim0. A differential peak detector and a clocked comparator tell whether the tank has
reached 1.1 V, and amp_trim (rtl/amp_trim.sv) finds the least code that reaches it by successive
approximation on the radio's 32 MHz clock. The macro can be used in three ways:

- **Reset code.** After reset the code is 20, the 42 fingers of the core without the loop. Every
  specification row is signed off there.
- **Code from the tester.** A code found by a calibration on the tester can be kept by the radio and
  given back with load and code_in, which copy it into the code at the next clock and clear done,
  low and error.
- **Calibration after enable.** start may be raised with en or at any later time. amp_trim takes it
  once en has been high for 7 clocks after its two-flop synchroniser, so the first strobe comes about
  290 ns after en rises, when the start-up has settled. done rises 10 clocks after the start (12 when
  every bit was cleared and code 0 gets one more strobe). low is raised when code 31 stays below the
  target, and en falling during a calibration restores the previous code and raises error. cal is
  high while amp_trim works and closes the mirror gate filter's bypass, so each code step settles
  within a clock.

| amp_trim pin | direction | function |
|---|---|---|
| clk | input | 32 MHz reference |
| rst_n | input | asynchronous reset, low active, sets the code to 20 |
| en | input | the macro's enable, synchronised inside |
| start | input | a rising edge starts a calibration |
| load, code_in[4:0] | input | load copies code_in into the code |
| det_out | input | from the macro's comparator |
| atrim[4:0], cal, det_clk | output | to the macro's pins of the same names |
| busy, done, low, error | output | status, see above |

The calibration bench runs the whole macro on transistors with amp_trim in Icarus, from enable at
band 8 and 0.9 V. At tt:

![calibration at tt](figures/calibration.png)

| corner | code | tank differential peak | from 1.1 V | core current | clocks | phase noise at 1 MHz at the code |
|---|---|---|---|---|---|---|
| tt | 8 | 1103.6 mV | 0.32% | 1.437 mA | 10 | -118.1 dBc/Hz |
| slow | 16 | 1089.3 mV | 0.98% | 1.704 mA | 10 | -118.7 dBc/Hz |
| fast | 7 | 1122.2 mV | 2.02% | 1.418 mA | 10 | -114.0 dBc/Hz |

The phase-noise column is the model bench at the calibrated code (make trimmed, named below). The
threshold bench trips at 1089.1, 1071.2 and 1111.4 mV for a sine at tt, slow and fast (1081.2,
1070.9 and 1104.0 mV for the tank's own shape), inside the loop's own bracket at each corner, and
at 1020.9 to 1144.9 mV over its 20 mismatch samples at tt. The loop lands up to one code step, about
2% of the target, above its trip.

### Rows at the calibrated codes

make trimmed ran every bench that reads the tail code (main, op, startup, tuning, bands, settle,
pushing and model) at each corner with the code that the calibration lands on there (8, 16 and 7 at
tt, slow and fast), on the tree committed as b53ebe4, with the overlap's 20 mismatch samples at each
calibrated corner. The calibration, threshold and logic benches do not read the code and were not
run again. Every binding row is met at the calibrated codes. The phase-noise estimate at fast,
-114.0 dBc/Hz, misses the -115 dBc/Hz of phase_noise_stretch.

| row | limit | worst at the reset code (CI) | worst at the calibrated codes | where |
|---|---|---|---|---|
| main_every_corner | at least 300 mV | 1247.2 mV | 1104.4 mV | fast |
| supply_current | at most 3.4 mA | 3.014 mA | 2.548 mA | slow |
| headroom | at least 100 mV | 193.0 mV | 205.5 mV | slow |
| startup | at most 150 ns | 57.71 ns | 56.35 ns | slow, 85 C |
| startup_hold | at least 90% | 99.3% | 99.4% | slow and fast |
| kvco_min | at least 15 MHz/V | 24.78 MHz/V | 24.56 MHz/V | fast |
| kvco_max | at most 70 MHz/V | 58.53 MHz/V | 59.46 MHz/V | slow |
| trim | at most 25 MHz | 7.10 MHz | 10.3 MHz | tt |
| coverage | at least 0 MHz | 8.6 MHz | 6.5 MHz | fast |
| overlap, 20 samples | at least 30% | 39% | 35.81% | fast, sample 18 |
| phase_noise | at most -110 dBc/Hz | -116.3 dBc/Hz | -114.0 dBc/Hz | fast |
| model_agreement | at most 0.5% | 0.057% | 0.06% | slow |
| settle | at most 2 MHz | 0.508 MHz | 0.644 MHz | fast |
| bank_stress | at least 0 mV | 16.4 mV | 20.4 mV | slow |
| bank_switch_node | at most 1.95 V | 1.685 V | 1.609 V | fast |
| overlap_over_temperature | at least 30% | 34.38% | 34.41% | slow |
| phase_noise_stretch | at most -115 dBc/Hz | -116.3 dBc/Hz | -114.0 dBc/Hz | fast, stretch, missed |
| pushing_stretch | at most 15 MHz/V | 46.14 MHz/V | 48.79 MHz/V | slow, stretch, missed |

The lower current costs phase noise at fast: at code 7 the model's tank amplitude is 1.101 V
against 1.397 V at the reset code, and the bias FM rises to -114.7 dBc/Hz. At code 8, where the
earlier detector landed, make trimmed gave -115.1 dBc/Hz, but that detector missed 5% at fast in
the Q spread. Two capacitors on the mirror gate (1.07 and 3.2 pF) each gave -114.5 dBc/Hz and did
not go in; the design notes have the three attempts, and the miss is listed in signoff/pending. At
tt and slow the estimate is -118.1 and -118.7 dBc/Hz. The calibration bench in CI holds its code
within one step of these codes at every corner (calibration_code).

### Inductor Q spread

make qspread ran the calibration bench at every corner with the inductor's Q at 9 and 15 (its series
resistance changed, its 3 nH kept), on the tree committed as b53ebe4. The Q of 12 is the calibration
table above. Every run ended with done high and low and error low.

| corner | Q 9: code, peak, current | Q 12: code, peak, current | Q 15: code, peak, current |
|---|---|---|---|
| tt | 19, 1099.2 mV (0.07%), 1.928 mA | 8, 1103.6 mV (0.32%), 1.437 mA | 2, 1108.4 mV (0.76%), 1.160 mA |
| slow | 31, 1076.8 mV (2.11%), 2.285 mA | 16, 1089.3 mV (0.98%), 1.704 mA | 8, 1094.7 mV (0.48%), 1.368 mA |
| fast | 17, 1119.1 mV (1.74%), 1.878 mA | 7, 1122.2 mV (2.02%), 1.418 mA | 1, 1106.7 mV (0.61%), 1.133 mA |

Every case lands within 5% of the target. The range is used to its top at slow with a Q of 9 (code
30 read below the target) and to one code from its bottom at fast with a Q of 15 (code 0 read
below it), so a part whose Q lies well outside 9 to 15 at those corners would end with low high or
above the target at code 0.

### Logic

amp_trim goes through the stock OpenROAD flow for sky130hd (flow/), and OpenSTA then times the routed
result with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty, each with a 5%
derate early and late and the flow's nominal parasitics. The figures come from the flow bench in the
CI run on commit b908d61.

| figure | value | limit |
|---|---|---|
| route violations | 0 | at most 0 |
| setup slack, slow | 14.31 ns | at least 0 |
| setup slack, fast | 17.10 ns | at least 0 |
| hold slack, slow | 0.526 ns | at least 0 |
| hold slack, fast | 0.196 ns | at least 0 |
| cells (fill left out) | 238 | |
| cell area | 2030.7 um2 | |

![amp_trim routed](figures/amp_trim_layout.png)

## What was not run

- CI on a machine with two cores. The CI run on commit a2d48f2, which gave the same figures as the
  one on b908d61, printed 10,222 s of CPU, over the 10,000 s budget, and the one on d7d3541, with the
  same benches and figures on a faster machine, 4652 s (README, Bench times).
- Antenna and density rules, which signoff leaves out, and any DRC or LVS of amp_trim's routed
  layout beyond the flow's own checks.
- Mismatch anywhere but the bands bench (20 samples at tt), the threshold bench (20 samples at tt)
  and make calmismatch (the calibration bench, 10 samples at tt).
- The rows other than the calibration rows at the inductor's Q spread.
- The model bench at the crossings of make crossings, except the slow_hot and fast_cold cases in the
  design notes (Model), which were run once to check the temperature term.
- Any periodic noise analysis, which ngspice does not have. The phase noise is the estimate above.
- A supply ramp from 0 V with en high, and the re-enable bench under mismatch or at the crossings of
  the specification's ranges.
- A layout of the tail and bias block, of the buffer, of the detector and comparator and of a top
  cell that joins the drawn cells, and any extraction of resistance or inductance.
