# Sultank

Sultank is a trimmed 2.4 GHz LC VCO hard macro for the PLL of a Bluetooth Low Energy radio on
SKY130. A current-reuse cross-connected pair (one pfet_01v8 and one nfet_01v8_lvt carrying the same
current) gives the negative conductance of an NMOS pair at about half the current. A 4-bit binary
bank of MIM capacitors selects one of 16 bands, three inversion-mode varactor slices tune within a
band, and the production trim reads two frequencies on the tester and picks the band. The gm cell,
the varactor and the bank are drawn, and every row below that names them runs on their extracted
netlists. The tail and bias block and the buffer stay schematic, with estimated wire loads.

```
 vdd ──┬─────────────────────────────────────────────── vdd
       │ MP pfet_01v8, gate on tank_n
tank_p ●──┬──────────┬──────────┬──────────┬────────┐
       │  │          │          │          │        │
       │  Cc      varactor     bank      buffer   inductor, 3 nH, Q 12
       │  │      3 slices    4 bits       │        (outside the core)
       │  gn ◄ vbn  │          │          └──► out_p, out_n ──► divider
tank_n ●──┼──────────┴──────────┴───────────────────┘
       │ MN nfet_01v8_lvt, gate gn          tank ──► peak_detector ──► comparator ──► det_out
  tail ●── 4 pF bypass                                                  ▲ det_clk
       │ nfet_01v8_lvt mirror, 22 + 31 fingers ◄── iref, en, atrim4..atrim0, cal
 vss ──┴─────────────────────────────────────────────── vss
```

An amplitude-trim loop sets the tail current. The tail mirror has 22 fixed fingers and segments of 1,
2, 4, 8 and 16 fingers chosen by atrim4 to atrim0, a peak detector and clocked comparator tell
whether the tank has reached its target, and amp_trim (rtl/amp_trim.sv) finds the least code that
reaches it by successive approximation. After reset the code is 20, the 42 fingers of the core
without the loop, and every row below is signed off at that code.

## Results

Figures from a CI run of 23 December 2026 on commit b908d61 (.ci/run in a fresh clone on eight
cores, with an empty HOME; the CI runs on a2d48f2 and d7d3541, which left every bench of CI running as before, gave
the same figures): `signoff run` on signoff/sultank.toml and on the three drawn cells'
configurations, which each end SIGNOFF PASS (the pushing stretch row is missed and gates nothing).
In sultank.toml the gm cell, the varactor and the bank are their extracted netlists (capacitance
only), the tail, buffer, peak detector and comparator are schematic with estimated wire
loads, and the tank bus is an estimate. signoff's own table prints such mixed runs as "on the
schematic". The model rows come from the model bench, built from the same netlists, and the phase
noise is a model estimate. Every row is at the reset code 20, except the calibration rows, which end
at the code that the loop picks.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| main_typical, differential peak at the divider | at least 300 mV | 1332.2 mV | tt | extracted | met |
| main_every_corner | at least 300 mV | 1247.2 mV | slow | extracted | met |
| supply_current | at most 3.4 mA | 3.014 mA | tt | extracted | met |
| headroom | at least 100 mV | 193 mV | slow | extracted | met |
| startup, t90 after enable | at most 150 ns | 57.71 ns | slow, 85 C | extracted | met |
| kvco_min | at least 15 MHz/V | 24.78 MHz/V | fast | extracted | met |
| kvco_max | at most 70 MHz/V | 58.53 MHz/V | slow | extracted | met |
| trim, error after trim | at most 25 MHz | 7.10 MHz | fast | extracted | met |
| coverage, over -40 to 85 C | at least 0 MHz | 8.6 MHz | fast | model | met |
| overlap, 20 mismatch samples | at least 30% | 39% | tt, sample 18 | extracted, bands bench (.ac) | met |
| phase_noise at 1 MHz | at most -110 dBc/Hz | -116.3 dBc/Hz | fast | model estimate | met |
| model_agreement | at most 0.5% | 0.057% | slow | model against extracted | met |
| logic_bench | 0 failures | 0 | | logic (Icarus) | met |
| logic_reset | 0 unknown outputs | 0 | | logic (Icarus) | met |
| flow_route_violations | at most 0 | 0 | | stock OpenROAD flow, sky130hd (flow bench) | met |
| flow_setup_slow, 5% derate | at least 0 ns | 14.314 ns | ss, 100 C, 1.60 V Liberty | OpenSTA on the routed logic (flow bench) | met |
| flow_setup_fast, 5% derate | at least 0 ns | 17.10 ns | ff, -40 C, 1.95 V Liberty | OpenSTA on the routed logic (flow bench) | met |
| flow_hold_slow, 5% derate | at least 0 ns | 0.5259 ns | ss, 100 C, 1.60 V Liberty | OpenSTA on the routed logic (flow bench) | met |
| flow_hold_fast, 5% derate | at least 0 ns | 0.1962 ns | ff, -40 C, 1.95 V Liberty | OpenSTA on the routed logic (flow bench) | met |
| phase_noise_stretch | at most -115 dBc/Hz | -116.3 dBc/Hz | fast | model estimate | stretch, met |
| pushing_stretch | at most 15 MHz/V | 46.14 MHz/V | slow | extracted | stretch, missed after three attempts |
| startup_hold (own row) | at least 90% | 99.3% | slow | extracted | met |
| calibration_amplitude (own row) | within 5% of 1.1 V | 2.02% | fast | transistors with logic in Icarus | met |
| calibration_status (own row) | done, low and error low | met | every corner | transistors with logic in Icarus | met |
| calibration_clocks (own row) | at most 12 | 10 | every corner | transistors with logic in Icarus | met |
| calibration_detector_settled (own row) | vthr within 1 mV | 0.06 mV | slow | transistors with logic in Icarus | met |
| threshold (own row), sine and tank shape | within 10% | 2.65% | slow, shape | schematic detector and comparator | met |
| threshold_mismatch (own row), 20 samples | within 10% | 7.19% | tt, sample 19, shape | schematic detector and comparator | met |
| settle (own row) | at most 2 MHz | 0.508 MHz | fast | extracted | met |
| bank_stress (own row) | at least 0 mV | 16.4 mV | slow | extracted | met |
| bank_switch_node (own row) | at most 1.95 V | 1.685 V | fast | extracted | met |
| overlap_over_temperature (own row), nominal | at least 30% | 34.38% | slow | model | met |
| calibration_code (own row) | within 1 code of make trimmed's | 0 | every corner | transistors with logic in Icarus | met |

The calibration bench landed as follows in that run, with the loop's trip (between the highest
amplitude read below the target and the lowest read at or above it) beside the threshold bench's:

| corner | code | tank differential peak | core current | clocks | loop's trip between | threshold bench, sine and shape |
|---|---|---|---|---|---|---|
| tt | 8 | 1103.6 mV | 1.437 mA | 10 | 1078.3 and 1102.0 mV | 1089.1 and 1081.2 mV |
| slow | 16 | 1089.3 mV | 1.704 mA | 10 | 1068.8 and 1083.1 mV | 1071.2 and 1070.9 mV |
| fast | 7 | 1122.2 mV | 1.418 mA | 10 | 1090.9 and 1120.9 mV | 1111.4 and 1104.0 mV |

At every corner the threshold bench's trips lie inside the loop's bracket, so the two agree within 3%.

The paragraph below and the sections that follow it hold figures of the CI run on commit 9f4aaff,
before the loop, unless they name another run.

At tt the macro runs band 8 at 2.391 GHz 170 to 200 ns after enable. The trim picks band 6 at tt
(2.4433 GHz after trim), band 2 at slow (2.4392 GHz) and band 11 at fast (2.4464 GHz). Much of the
supply pushing at slow comes from the varactor ladder, whose top tap needs about 1.4 V and so has
only 0.2 V of headroom at 1.62 V. The three attempts at it, and what was not measured, are in the
design notes. As a stretch row it gates nothing, and it stays printed in signoff/pending with the
other misses and the parts not built yet. doc/datasheet.md gives every row with its margin, the band table and the curves.

## Amplitude trim

amp_trim runs on the radio's 32 MHz clock. en enters through a two-flop synchroniser, and a start
(which may be raised with en) is taken once en has been high for 7 clocks. From the MSB, each bit is
set, given one clock to settle, strobed with det_clk, and kept while det_out says the amplitude is
still below the 1.1 V target. The code then steps to the least code at or above the target and done
rises, 10 clocks after the start, or 12 when every bit was cleared and code 0 gets one more strobe.
low is raised when code 31 stays below the target, and en falling during a calibration restores the
previous code and raises error. cal is high while amp_trim works and closes the mirror gate filter's
bypass, so a code step settles in a few ns. A load copies code_in into the code.

The peak detector reads the differential amplitude. Each of its two followers takes its gate from
one tank node and its source from the other through equal 1 x 1 um MIMs, so its Vgs carries the
difference of the two and the tank's common mode cancels, and the two half-wave peaks are averaged
into vdet. The whole reference current passes a high-po resistor between the iref pin and the tail's
diode, and that drop (50 uA times R, with no mirror in it) sets the threshold between the replica
and the rectifier. The replica's two devices run at four times a rectifier's current, so their
extra Vgs grows with temperature and offsets the resistor's temperature coefficient; the trip spreads
from 2.6% below the target at slow to 1.0% above it at fast (threshold bench, sine), against 4.2%
below and 5.4% above with the earlier eight-copy replica. The detector has no enable and stays
biased while en is low, so it is settled long before the first strobe.

The calibration bench runs the whole macro on transistors with rtl/amp_trim.sv compiled by iverilog
and run in Icarus through d_cosim, from enable, with start raised with en. It prints the code, the
tank amplitude over the 5 ns before each strobe and det_out as the logic samples it, the trip that
the loop saw (loop_below_mv and loop_above_mv), and the change of vthr from the first strobe to the
end. Its rows hold the amplitude within 5% of the target, done with low and error low, at most 12
clocks, and vthr within 1 mV. The threshold bench drives the detector and comparator alone, through
the tank's impedance, with a sine and with the tank's own shape at the corner (its unequal
excursions and harmonics, from whole-macro runs), stepping the amplitude once a clock. make
calmismatch runs the calibration bench at tt under 10 mismatch samples of the whole macro, outside
CI, and the design notes keep its results.

Every row is signed off at the reset code 20. make trimmed runs every bench that reads the tail code
at the codes that the calibration lands on (8, 16 and 7 at tt, slow and fast), and every binding row
held there on commit b53ebe4. The phase-noise estimate was -118.1 and -118.7 dBc/Hz at tt and slow
but -114.0 dBc/Hz at fast, which meets the binding -110 and misses the -115 of phase_noise_stretch,
after three recorded attempts (signoff/pending). make qspread runs the calibration with the
inductor's Q at 9 and 15: every case landed within 2.11% of the target with done high and low and
error low, at codes from 1 to 31. The datasheet's Amplitude trim section and the design notes hold
both runs.

## Model

The model bench (benches/model.py, with the arithmetic in sultank/model.py) runs once a corner and
gives the frequency of any band, tuning voltage and temperature:

```
f(band, vtune, T) = k / (2 pi sqrt(L C(band, vtune, T))),   k = sqrt(C / C_large)
C_large = slope(vtune) C + offset(vtune) + (T - T_corner) (slope_t C + offset_t)
```

- C is the differential tank capacitance from .ac of the whole macro at its operating point, with
  the drawn cells extracted and the inductor's own admittance taken out. The grid holds code 0 and
  each bit alone, because the bits' steps add (within 50 ppm, by the design notes), at vtune from
  0.3 to 1.5 V in 0.1 V steps and at -40, 27 and 85 C, quadratic in temperature between.
- slope and offset come from 20 ns transients at bands 0 and 15 and at 0.3, 1.0 and 1.5 V, at the
  corner's temperature, and are linear in vtune between. The temperature term comes from the top of
  band 0 and the bottom of band 15, run again at the grid temperature farthest from the corner's.
- Agreement compares the model with transients at bands 0 and 15 and the band whose 0.9 V frequency
  lies nearest 2.44 GHz, at 0.4, 0.9 and 1.4 V. These points share no tuning voltage with the fit
  points, and the bench fails if the two sets meet.
- Coverage and the nominal overlap are taken over -40 to 85 C in steps of 5 C.

The phase noise is an estimate in every place that it is printed. It is Leeson's expression plus the
FM of the macro's own bias noise, in the band holding 2.44 GHz at 0.9 V:

- Leeson's F is 1 plus the noise of the macro's devices across the tank over that of the inductor,
  varactor and bank, from .noise at 2.44 GHz. Q and Rp come from .ac of a copy of the inductor,
  varactor and bank on the macro's own bias nets. A is the tank's differential peak in the
  transient at the same point, T is the corner's temperature, and f0 is 2.44 GHz.
- The bias FM is S_f / (2 df^2). S_f comes from .noise at 1 MHz of a bench sensor that sums
  K (v - v0) over the mean x-node voltage of each varactor slice, the tail node and vbn. The slices'
  gains come from .ac with a DC current injected into each vvar, scaled to the model's tuning gain.
  The tail's and vbn's gains come from transients with a DC current injected, by a central
  difference. The testbench's own sources (the vtune source resistor, the divider) are left out.
- The estimate leaves out flicker upconversion, noise on vtune, the devices' triode loading at the
  swing peaks (Q is the passive tank's) and the cyclostationary noise of the core. The kit's poly
  resistors make thermal noise in ngspice's .noise (the kit gives them no flicker noise), and the
  bench fails if no resistor body in the varactor or the tail shows noise in the FM run.

The estimate's parts in the CI run on commit 9f4aaff:

| corner | estimate | Leeson part | bias FM part | F | Q | Rp | A (tank, peak) |
|---|---|---|---|---|---|---|---|
| tt | -116.6 dBc/Hz | -124.2 dBc/Hz | -117.4 dBc/Hz | 7.37 | 11.57 | 532 ohm | 1.385 V |
| slow | -118.2 dBc/Hz | -124.7 dBc/Hz | -119.2 dBc/Hz | 7.26 | 11.66 | 536 ohm | 1.274 V |
| fast | -116.2 dBc/Hz | -123.5 dBc/Hz | -117.1 dBc/Hz | 7.48 | 11.46 | 527 ohm | 1.413 V |

The bias FM dominates. In the FM runs the tail mirror's 1.8 Mohm gate resistor gives 32 to 51% of
S_f, and the sink and diode of pgate another 16 to 45%, both through the tail node and vbn.

## Drawn cells

| cell | size | area | extracted wiring |
|---|---|---|---|
| gm_cell | 53.33 x 59.42 um | 3168.9 um2 | 342.1 fF |
| varactor | 83.92 x 28.04 um | 2353.1 um2 | 189.8 fF |
| bank | 158.33 x 58.11 um | 9200.6 um2 | 1174 fF |

The three cells take 14723 um2 together. Sizes, areas and wiring come from the same CI run (lvs and
pex of each cell's configuration).

The cells are drawn by layout/core.py with devices from Magic's own generators, and each has its
own configuration (signoff/gm_cell.toml, varactor.toml and bank.toml) that adds DRC, LVS and
extraction and holds the main swing with that cell extracted and the other blocks schematic.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core, buffer and bias |
| en | input | 1.8 V CMOS | high runs the oscillator, low turns off the core, the buffer and their bias legs. Hold low until vdd is within 1.62 to 1.98 V and iref carries its 50 uA. After a high period, keep low for at least 300 ns before it rises again |
| band3 to band0 | input | 1.8 V CMOS | band code, 0 is the highest band |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency falls as vtune rises |
| iref | input | 50 uA into the macro | reference current, the pin sits at 1.09 to 1.30 V, 0.32 V below vdd at slow |
| out_p, out_n | output | | buffered tank signal for the divider |
| atrim4 to atrim0 | input | 1.8 V CMOS | tail code from amp_trim, 22 plus the code in mirror fingers of 50 uA, 20 after reset |
| cal | input | 1.8 V CMOS | high while amp_trim changes the code, closes the mirror gate filter's bypass |
| det_clk | input | 1.8 V CMOS | comparator strobe from amp_trim |
| det_out | output | 1.8 V CMOS | high while the tank amplitude is below the target, valid one clock after det_clk rises |

The varactor ladder, its followers and filters, the pfet bias, voff and the amplitude detector stay
on with en low, so that the macro starts at its operating levels. With en low the macro draws 90.8,
86.3 and 97.2 uA at tt, slow and fast, the reference's 50 uA included (re-enable bench, make enable
on the tree committed as 1586cc9, with the drawn cells extracted, the current 30 to 40 ns after the
start of a run with en held low). The detector takes 14.2 uA of it at tt (design notes, Differential
detector). At tt and slow, and at fast and -40 C, the operating point with en low leaves the
comparator's output latch at its metastable balance (q and qb both at 0.91 V at tt), which draws
crossbar current until the latch falls to one side, within 2 ns at tt and 10 to 20 ns at slow. That
operating point is no steady state, so the en-low figure is read once the current has settled, and
the main bench's idd_disabled_ua (0.2 to 1.8 ns after its start, 135.4 uA at tt in the CI run on
commit b908d61) is not the en-low current. det_out has no defined level until the first strobe.

## Enable and settling

A one-shot in the tail block shorts the bias filters for about 120 ns after en rises (1.15 pF and
186 kohm, longer at the slow corner), while the varactor biases are boosted and voff is held by a
stiff divider. The bank's bits turn on when the one-shot ends, after the tank has dropped from near
vdd to its operating level, so the on units' switch nodes never go below ground. Until then the
macro runs in band 0. When the bits turn on, 87 to 166 ns after enable by the startup runs, the
frequency steps to the selected band and the amplitude dips below 90% of its final value for at most
3.5 ns (to 733 mV from 1264 mV at slow and -40 C). At slow the dip comes after 150 ns.

The frequency 170 to 200 ns after enable lies within 2 MHz of a run started at its operating point
with the one-shot fired at the same time, at bands 0 and 8 (the settle row). The one-shot leaves the
varactor biases away from their DC levels, and they recover through their 1.4 Mohm and 1.6 pF
filters (about 2.2 us). Against a part whose bias sits at its DC operating levels the frequency at
that time is 5.03 MHz low at slow in band 0, 2.03 MHz at tt and 0.07 MHz at fast (settle bench with
--reference kick, make enable on the tree committed as 1586cc9, with the drawn cells extracted), so
against such a part the settle row's 2 MHz is missed at slow and tt.

After a high period, en must stay low for at least 300 ns before it rises again. en low pulls the
mirror gate to 0 V at once, but the one-shot's delay node falls only through its 186 kohm. After a
shorter low period the one-shot does not fire, or fires too short. With en low for 275 ns after an
on period at slow and -40 C it did not fire, and 170 to 200 ns after en rose the macro drew 0.44 mA
against 2.75 mA and did not oscillate. With 250 ns at tt it fired for 30 ns, and the supply current
stood at 3.57 mA, above the supply_current row's 3.4 mA. Every run with 300 ns low or more reached
90% of the amplitude before en fell within 36.0 to 55.1 ns and held it, with the supply current
inside that row: tt, slow and fast at 300 to 1000 ns at the corner's own temperature and at 300 to
400 ns at -40 and 85 C (re-enable bench, make enable on the tree committed as 1586cc9, with the
drawn cells extracted).

Hold en low until vdd is within 1.62 to 1.98 V and iref carries its 50 uA. The one-shot is timed
from en alone, so with en high while the supply ramps for longer than the one-shot, it can fire and
end before the supply and the reference current are up, and the start-up time is not held then. A
supply ramp was not run on the project's benches; the condition follows from the one-shot's timing.

## Trim

The tester reads the frequency at bands 3 and 12 with vtune at 0.9 V, at 27 C and 1.8 V. The
procedure fits 1/f^2 as a straight line in code and picks the code nearest to 2.44 GHz:

```
python3 -m sultank.trim 3:2.52628e9 12:2.28850e9     # prints code = 6 and predicted_ghz = 2.438982
```

It refuses, with a message naming the reading, a missing or malformed reading, equal codes, codes
outside 0 to 15, a frequency that is not finite and positive, a slope of the wrong sign and a target
outside the bank.

On the tester the procedure takes a CSV file of parts, with the header
`part,code_a,freq_a_hz,code_b,freq_b_hz` and the two readings of each part in either order:

```
python3 -m sultank.trim --batch readings.csv --out codes.csv
```

codes.csv has the header `part,code,predicted_hz` and one row for every part that was trimmed, in
input order. Every refused part is named on standard error with its line and reason, and the other
parts are still written. A part identifier found on more than one row is refused on every row,
because the file does not say which readings are current. The exit status is 0 when every part was
trimmed, 1 when any part was refused, and 2 when the file is missing, holds no parts or has the
wrong header.

The trim budget of 25 MHz holds half a band step (about 13 MHz near 2.44 GHz, by the tester
readings of the CI run), the fit error and the drift of a part trimmed at 27 C and 1.8 V and then
run at -40 to 85 C and 1.62 to 1.98 V. The tuning and pushing benches measure exactly that case.

## Use

```
make            # typical main bench: frequency, swing and supply current
make layout     # draws gm_cell, varactor and bank into build/layout
make test       # what CI runs: the unit tests, the layouts, then signoff run on every configuration
make -j4 crossings   # the crossings of the specification's ranges, outside CI
make calmismatch     # the calibration bench at tt under 10 mismatch samples, outside CI
make trimmed         # every bench that reads the tail code, at the codes the loop picks, outside CI
make qspread         # the calibration bench with the inductor's Q at 9 and 15, outside CI
make enable          # the least en-low time, the en-low current and the settle bench against a part at its operating point, outside CI
flow/run.sh build/flow   # amp_trim through the stock OpenROAD flow and OpenSTA at slow and fast
make figures RUN="..."   # the datasheet's plots from build/signoff/sultank, outside CI
```

The project needs `signoff`, the sign-off command installed on these machines, along with ngspice,
Magic, netgen, KLayout's Python module (in `$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and OpenSTA (sta), and Python 3 with
numpy and pytest. The plots also need matplotlib. `signoff run` ends with one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`, which CI prints.

## Layout of the tree

| path | contents |
|---|---|
| spice/ | one subcircuit a block, the top level, and each block's estimated wire loads in spice/loads |
| layout/ | core.py, the klayout.db script that draws the gm cell, the varactor and the bank |
| benches/ | ngspice testbenches, the command benches (tuning, pushing, settle, bands, model) and post-processing |
| sultank/ | trim procedure, macro decks, the model, band and coverage arithmetic, waveform measurements and the bank stress check |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings that make crossings runs |
| calmismatch/ | the configuration that make calmismatch runs |
| trimmed/, qspread/ | the configurations that make trimmed and make qspread run |
| enable/ | the configuration that make enable runs |
| flow/ | amp_trim's configuration and constraints for the stock OpenROAD flow, and its run script |
| doc/ | datasheet, design review and design notes, and in doc/figures the datasheet's plots with the scripts that made them |

## Bench times

A full CI must stay within 10,000 s of CPU, about 85 minutes on a machine with two cores, and
.ci/run prints its wall and CPU time. The CI run on commit 48d5288 printed 25,799 s of CPU, the one
on commit 0e3ce9e, after the cuts below, 2755 s of wall time and 11,877 s of CPU, and the one on
commit a60d5bc, with the model's transients at 15 ps and the flow bench added, 1801 s of wall time
and 10,589 s of CPU. The CI run on commit a2d48f2, alone on the machine, printed 1778 s of wall time
and 10,222 s of CPU (the one on b908d61, with make calmismatch running beside it, 2191 s and 11,343
s). The CI run on commit d7d3541, with every bench of CI running as before and the same figures, printed 819 s
of wall time and 4652 s of CPU on the machine of 23 December 2026 (Intel Xeon at 2.6 GHz, eight
cores), where the calibration bench at tt took 6 minutes of wall time. The CPU figure follows the
machine: the same benches took 10,222 s on the machine of the run on a2d48f2, so the budget stays in
signoff/pending until CI has run on a machine with two cores. The design notes (CI time after the
second round) give the time bench by bench and the cuts that were tried and dropped. The table gives the CPU of one run at tt before and after the
second round of cuts, measured with `signoff sim signoff/sultank.toml BENCH --corner tt --samples 0
-j 1` on 22 December 2026, the first column on commit d1fe7ab with three benches at once, the second
on the tree committed as 0e3ce9e with up to seven at once.

| bench | runs in a full CI | CPU before | CPU after | what changed |
|---|---|---|---|---|
| main | 3, 1 for a planted fault, 9 in the cell configurations | 226 s | 83 s | 20 ps step limit, KLU |
| op | 3 | 14 s | 14 s | |
| startup | 6 | 626 s for both temperatures | 237 s | 20 ps step limit, KLU in the transient |
| settle | 3 | 1119 s | 461 s | 20 ps step limit, KLU |
| tuning | 3 | 1027 s | 277 s | 20 ps step limit in the corner sweep, 10 ps in the tester readings, KLU |
| pushing | 3 | 216 s | 98 s | 20 ps step limit, KLU |
| bands | 20 mismatch samples at tt | 77 s | 18 s | no transient |
| model | 3, and 3 for a planted fault | 1255 s | 569 s | 10 ps step limit (15 ps since), KLU, 20 ns transients |
| calibration | 3 | 916 s | 916 s | unchanged, 8 ps with KLU |
| threshold | 3, and 20 mismatch samples at tt | 29 s | 29 s | |
| logic, reset | 1 each, and 1 more logic run for a planted fault | a few seconds | a few seconds | |

Every frequency from a transient is now taken back through the trapezoidal rule's phase error at its
step, which is what lets the longer steps keep the frequencies. The design notes (Transient step and
solver) give the comparison runs and every row's figure before and after. Coverage and the trim
error moved by more than a tenth of their margins, because the 5 ps runs of before read every
frequency 1.2 MHz low. Every other row moved by less than a tenth of its margin. The calibration
bench stays at 8 ps, because at 16 ps it kept its codes but read the amplitude 5.6 to 9.0 mV low.
CI sets SULTANK_SIDE_BY_SIDE to 2, because signoff already runs the benches side by side on every
core, and make test runs the four configurations at once.

