# Sultank datasheet

Sultank is a trimmed 2.4 GHz LC VCO macro for the PLL of a Bluetooth Low Energy radio on SKY130. A
current-reuse cross-connected pair drives a 3 nH tank, a 4-bit MIM bank selects one of 16 bands,
three inversion-mode varactor slices tune within a band, and the production trim picks the band from
two tester readings. An amplitude-trim loop sets the tail current with a 5-bit code.

Every figure here comes from the CI run of 22 December 2026 on commit 0e3ce9e (.ci/run in a fresh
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
| main_typical, differential peak at the divider input | at least 300 mV | 1332.5 mV | tt | 1032.5 mV | extracted | met |
| main_every_corner | at least 300 mV | 1247.3 mV | slow | 947.3 mV | extracted | met |
| supply_current | at most 3.4 mA | 3.016 mA | tt | 0.384 mA | extracted | met |
| headroom | at least 100 mV | 193.0 mV | slow | 93.0 mV | extracted | met |
| startup, amplitude at 90% after enable | at most 150 ns | 57.75 ns | slow, 85 C | 92.25 ns | extracted | met |
| kvco_min, band holding 2.44 GHz | at least 15 MHz/V | 24.78 MHz/V | fast | 9.78 MHz/V | extracted | met |
| kvco_max, band holding 2.44 GHz | at most 70 MHz/V | 58.53 MHz/V | slow | 11.47 MHz/V | extracted | met |
| trim, error after trim at 0.9 V | at most 25 MHz | 7.10 MHz | fast | 17.90 MHz | extracted | met |
| coverage of 2.36 to 2.52 GHz, -40 to 85 C | at least 0 MHz | 8.7 MHz | fast, at -40 C | 8.7 MHz | model | met |
| overlap, 20 mismatch samples | at least 30% | 39% | tt, sample 18 | 9 points | extracted, bands bench (.ac) | met |
| phase_noise at 1 MHz from 2.44 GHz | at most -110 dBc/Hz | -116.4 dBc/Hz | fast | 6.4 dB | model estimate | met |
| model_agreement | at most 0.5% | 0.058% | slow | 0.442 points | model against extracted | met |
| logic_bench, failed checks | at most 0 | 0 | | | logic in Icarus | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic in Icarus | met |
| five flow rows | | | | | stock OpenROAD flow | see Amplitude trim |
| phase_noise_stretch | at most -115 dBc/Hz | -116.4 dBc/Hz | fast | 1.4 dB | model estimate | stretch, met |
| pushing_stretch at 2.44 GHz | at most 15 MHz/V | 46.14 MHz/V | slow | -31.14 MHz/V | extracted | stretch, missed |

The project adds rows of its own for what the reviews of the plan found:

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| startup_hold, least amplitude from 150 ns after enable | at least 90% | 99.3% | slow | 9.3 points | extracted | met |
| settle, 170 to 200 ns after enable | at most 2 MHz | 0.517 MHz | fast | 1.483 MHz | extracted | met |
| bank_stress, vdd plus 50 mV less the largest bank device voltage | at least 0 mV | 16.4 mV | slow | 16.4 mV | extracted | met |
| bank_switch_node | at most 1.95 V | 1.683 V | fast | 0.267 V | extracted | met |
| overlap_over_temperature, nominal, -40 to 85 C | at least 30% | 34.32% | slow | 4.32 points | model | met |
| calibration_amplitude, tank peak after a calibration | within 5% of 1.1 V | 4.51% | fast | 0.49 points | transistors, logic in Icarus | met |
| calibration_status, done high with low and error low | 0 faults | 0 | every corner | | transistors, logic in Icarus | met |
| calibration_clocks | at most 12 | 10 | every corner | 2 | transistors, logic in Icarus | met |
| calibration_detector_settled, vthr from the first strobe to the end | at most 1 mV | 0.04 mV | slow | 0.96 mV | transistors, logic in Icarus | met |
| threshold, trip for a sine and for the tank's shape | within 10% of 1.1 V | 5.39% | fast, sine | 4.61 points | schematic detector and comparator | met |
| threshold_mismatch, 20 samples | within 10% of 1.1 V | 5.12% | tt, sample 17 | 4.88 points | schematic detector and comparator | met |

Each drawn cell also holds main_every_corner on its own, with the other blocks schematic: the gm
cell 1266.9 mV, the varactor 1260.5 mV and the bank 1248.8 mV, each at slow.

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
| en | input | 1.8 V CMOS | high runs the oscillator, low turns off the core, the buffer and their bias legs |
| band3 to band0 | input | 1.8 V CMOS | band code, 0 is the highest band |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency falls as vtune rises |
| iref | input | 50 uA into the macro | reference current, the pin sits at 1.0 to 1.2 V |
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
comparator included. The en-low column is the main bench's current before enable.

| corner | core | buffer | bias | total | en low |
|---|---|---|---|---|---|
| tt | 1.959 mA | 0.803 mA | 0.254 mA | 3.016 mA | 133.6 uA |
| slow | 1.858 mA | 0.671 mA | 0.219 mA | 2.747 mA | 86.3 uA |
| fast | 2.007 mA | 0.924 mA | 0.281 mA | 3.212 mA | 97.2 uA |

With en low the varactor ladder, its followers and filters, the pfet bias, voff and the peak
detector stay on, so that the macro starts at its operating levels. The design notes record an
en-low current at tt that is larger than the detector's share and whose cause has not been found.
At the calibrated codes the core draws 1.44, 1.66 and 1.47 mA at tt, slow and fast (Amplitude trim).

## Start-up and settling

The amplitude reaches 90% of its final value 36.7 to 57.8 ns after en rises (startup bench, band 8,
0.9 V, six runs), and from 150 ns after enable it stays above 99.3% of its final value. A one-shot
of 85 to 165 ns (about 120 ns at tt) shorts the bias filters and holds voff stiff while the tank
drops from near vdd to its operating level. The bank's bits turn on when the one-shot ends. Until
then the macro runs in band 0, and when they turn on the frequency steps to the selected band and
the amplitude dips for a few ns. The frequency 170 to 200 ns after enable lies within 0.517 MHz of a
settled part (settle row), so the PLL can start to lock 170 ns after enable.

![start-up envelope](figures/startup.png)

## Bands

Centre (0.9 V) and fine range (0.3 to 1.5 V) of every band at each corner's own temperature, from the
model. The table was written by doc/figures/tables.py from the model bench's output of the named run.

| band | tt centre (GHz) | tt fine range (MHz) | slow centre (GHz) | slow fine range (MHz) | fast centre (GHz) | fast fine range (MHz) |
|---|---|---|---|---|---|---|
| 0 | 2.6220 | 52.6 | 2.5060 | 57.1 | 2.7375 | 49.0 |
| 1 | 2.5898 | 50.8 | 2.4726 | 54.9 | 2.7067 | 47.4 |
| 2 | 2.5587 | 49.1 | 2.4405 | 52.9 | 2.6769 | 45.9 |
| 3 | 2.5287 | 47.4 | 2.4096 | 51.0 | 2.6481 | 44.5 |
| 4 | 2.4998 | 45.9 | 2.3799 | 49.2 | 2.6202 | 43.1 |
| 5 | 2.4718 | 44.4 | 2.3512 | 47.5 | 2.5931 | 41.9 |
| 6 | 2.4447 | 43.1 | 2.3235 | 45.9 | 2.5669 | 40.7 |
| 7 | 2.4185 | 41.8 | 2.2968 | 44.4 | 2.5414 | 39.5 |
| 8 | 2.3931 | 40.5 | 2.2710 | 42.9 | 2.5166 | 38.4 |
| 9 | 2.3685 | 39.3 | 2.2460 | 41.6 | 2.4926 | 37.4 |
| 10 | 2.3447 | 38.2 | 2.2218 | 40.3 | 2.4693 | 36.4 |
| 11 | 2.3215 | 37.2 | 2.1984 | 39.1 | 2.4466 | 35.4 |
| 12 | 2.2991 | 36.2 | 2.1758 | 38.0 | 2.4246 | 34.5 |
| 13 | 2.2773 | 35.2 | 2.1538 | 36.9 | 2.4031 | 33.7 |
| 14 | 2.2561 | 34.3 | 2.1325 | 35.8 | 2.3822 | 32.8 |
| 15 | 2.2354 | 33.4 | 2.1118 | 34.8 | 2.3618 | 32.0 |

At tt the main bench's transient gives 2.3928 GHz at band 8 and 0.9 V, against 2.3931 GHz from the
model. The model agrees with the transistors within 0.058% at every agreement point. Coverage is
tightest at the top of band 0 at slow and 85 C (9.3 MHz) and at the bottom of band 15 at fast and
-40 C (8.7 MHz).

![tuning curves](figures/tuning.png)

## Phase noise

The phase noise is a model estimate: Leeson's expression with F, Q and Rp from .noise and .ac and the
amplitude from a transient, plus the FM of the macro's own bias noise, in the band holding 2.44 GHz
at 0.9 V. The README's Model section gives the method and what it leaves out (flicker
upconversion, noise on vtune, the devices' triode loading at the swing peaks and the core's
cyclostationary noise).

| corner | band | estimate at 1 MHz | Leeson part | bias FM part | F | Q | Rp | tank amplitude (peak) |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | -117.0 dBc/Hz | -124.2 dBc/Hz | -117.9 dBc/Hz | 7.35 | 11.57 | 532 ohm | 1.375 V |
| slow | 2 | -118.7 dBc/Hz | -124.7 dBc/Hz | -120.0 dBc/Hz | 7.23 | 11.66 | 536 ohm | 1.267 V |
| fast | 11 | -116.4 dBc/Hz | -123.5 dBc/Hz | -117.3 dBc/Hz | 7.46 | 11.46 | 527 ohm | 1.399 V |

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
| tt | 2.52905 GHz | 2.29933 GHz | 6 | 2.44500 GHz | 2.44555 GHz | 5.55 MHz |
| slow | 2.41610 GHz | 2.18154 GHz | 2 | 2.44710 GHz | 2.44232 GHz | 2.32 MHz |
| fast | 2.65177 GHz | 2.42751 GHz | 11 | 2.44965 GHz | 2.44710 GHz | 7.10 MHz |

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
| tt | 8 | 1103.7 mV | 0.33% | 1.437 mA | 10 | -118.1 dBc/Hz |
| slow | 15 | 1067.9 mV | 2.92% | 1.660 mA | 10 | -118.7 dBc/Hz |
| fast | 8 | 1149.6 mV | 4.51% | 1.465 mA | 10 | -115.1 dBc/Hz |

The phase-noise column is the model bench at the calibrated code (make trimmed, named below).

### Rows at the calibrated codes

make trimmed ran every bench that reads the tail code (main, op, startup, tuning, bands, settle,
pushing and model) at each corner with the code that the calibration lands on there (8, 15 and 8 at
tt, slow and fast), on the tree committed as 5f5ea77, with the overlap's 20 mismatch
samples at each calibrated corner. The calibration, threshold and logic benches do not read the code
and were not run again. Every row is met at the calibrated codes, and the phase-noise estimate stays
at or below -115 dBc/Hz.

| row | limit | worst at the reset code (CI) | worst at the calibrated codes | where |
|---|---|---|---|---|
| main_every_corner | at least 300 mV | 1247.3 mV | 1121.9 mV | tt |
| supply_current | at most 3.4 mA | 3.016 mA | 2.523 mA | fast |
| headroom | at least 100 mV | 193.0 mV | 208.9 mV | slow |
| startup | at most 150 ns | 57.75 ns | 56.11 ns | slow, 85 C |
| startup_hold | at least 90% | 99.3% | 99.4% | several |
| kvco_min | at least 15 MHz/V | 24.78 MHz/V | 24.54 MHz/V | fast |
| kvco_max | at most 70 MHz/V | 58.53 MHz/V | 59.28 MHz/V | slow |
| trim | at most 25 MHz | 7.10 MHz | 10.43 MHz | fast |
| coverage | at least 0 MHz | 8.7 MHz | 6.5 MHz | fast |
| overlap, 20 samples | at least 30% | 39% | 35.83% | fast, sample 18 |
| phase_noise | at most -110 dBc/Hz | -116.4 dBc/Hz | -115.1 dBc/Hz | fast |
| model_agreement | at most 0.5% | 0.058% | 0.059% | slow |
| settle | at most 2 MHz | 0.517 MHz | 0.645 MHz | fast |
| bank_stress | at least 0 mV | 16.4 mV | 21.5 mV | slow |
| bank_switch_node | at most 1.95 V | 1.683 V | 1.621 V | fast |
| overlap_over_temperature | at least 30% | 34.32% | 34.4% | slow |
| pushing_stretch | at most 15 MHz/V | 46.14 MHz/V | 50.15 MHz/V | slow, stretch, missed |

The lower current costs phase noise at fast (-115.1 against -116.4 dBc/Hz), where the tank's
peak falls from 1.399 to 1.130 V and both Leeson's part and the bias FM rise by 1.3 dB, and
coverage at fast (6.5 against 8.7 MHz). At tt the estimate improves to -118.1 dBc/Hz. The calibration bench
holds its code within one step of these codes at every corner (calibration_code).

### Inductor Q spread

make qspread ran the calibration bench at every corner with the inductor's Q at 9 and 15 (its series
resistance changed, its 3 nH kept), on the tree committed as 5f5ea77. The Q of 12 is the CI run on
commit 0e3ce9e. Every run ended with done high and low and
error low after 10 clocks.

| corner | Q 9: code, peak, current | Q 12: code, peak, current | Q 15: code, peak, current |
|---|---|---|---|
| tt | 19, 1099.5 mV (0.05%), 1.929 mA | 8, 1103.7 mV (0.33%), 1.437 mA | 2, 1108.5 mV (0.77%), 1.160 mA |
| slow | 30, 1064.5 mV (3.23%), 2.251 mA | 15, 1067.9 mV (2.92%), 1.660 mA | 7, 1068.3 mV (2.88%), 1.324 mA |
| fast | 19, 1159.7 mV (5.43%), 1.970 mA | 8, 1149.6 mV (4.51%), 1.465 mA | 3, 1174.7 mV (6.79%), 1.229 mA |

At fast the loop lands 5.43% and 6.79% above the target at a Q of 9 and 15, outside the 5% of
calibration_amplitude. Both are listed as open. At slow with a Q of 9 the loop lands one code below
the top of the range.

### Logic

amp_trim goes through the stock OpenROAD flow for sky130hd (flow/), and OpenSTA then times the routed
result with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty, each with a 5%
derate early and late and the flow's nominal parasitics. The figures come from the flow bench in the
CI run on commit a60d5bc.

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

- CI on a machine with two cores. The CI run on commit a60d5bc printed 10,589 s of CPU, over the
  10,000 s budget (README, Bench times).
- Antenna and density rules, which signoff leaves out, and any DRC or LVS of amp_trim's routed
  layout beyond the flow's own checks.
- Mismatch anywhere but the bands bench (20 samples at tt), the threshold bench (20 samples at tt)
  and make calmismatch (the calibration bench, 10 samples at tt).
- The rows other than the calibration rows at the inductor's Q spread.
- The model bench at the crossings of make crossings, except the slow_hot and fast_cold cases in the
  design notes (Model), which were run once to check the temperature term.
- Any periodic noise analysis, which ngspice does not have. The phase noise is the estimate above.
- A layout of the tail and bias block, of the buffer, of the detector and comparator and of a top
  cell that joins the drawn cells, and any extraction of resistance or inductance.
