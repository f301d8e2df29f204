# Sultank datasheet

Sultank is a trimmed 2.4 GHz LC VCO macro for the PLL of a Bluetooth Low Energy radio on SKY130. A
current-reuse cross-connected pair drives a 3 nH tank, a 4-bit MIM bank selects one of 16 bands,
three inversion-mode varactor slices tune within a band, and the production trim picks the band from
two tester readings.

Every figure here comes from the CI run of 22 December 2026 on commit 9f4aaff (`make test` on eight
cores), unless another run is named. In that run the gm cell, the varactor and the bank are their
extracted netlists (capacitance only), and the tail and bias block and the buffer are schematic with
estimated wire loads. A row marked extracted ran on that mix of netlists. A row marked model comes
from the model bench, which builds the Python model from .ac, .noise and transient runs of the same
netlists at each corner.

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
| main_typical, differential peak at the divider input | at least 300 mV | 1346.9 mV | tt | 1046.9 mV | extracted | met |
| main_every_corner | at least 300 mV | 1269.4 mV | slow | 969.4 mV | extracted | met |
| supply_current | at most 3.4 mA | 3.031 mA | tt | 0.369 mA | extracted | met |
| headroom | at least 100 mV | 205.9 mV | slow | 105.9 mV | extracted | met |
| startup, amplitude at 90% after enable | at most 150 ns | 57.6 ns | slow, 85 C | 92.4 ns | extracted | met |
| kvco_min, band holding 2.44 GHz | at least 15 MHz/V | 24.67 MHz/V | fast | 9.67 MHz/V | extracted | met |
| kvco_max, band holding 2.44 GHz | at most 70 MHz/V | 57.23 MHz/V | slow | 12.77 MHz/V | extracted | met |
| trim, error after trim at 0.9 V | at most 25 MHz | 6.42 MHz | fast | 18.58 MHz | extracted | met |
| coverage of 2.36 to 2.52 GHz, -40 to 85 C | at least 0 MHz | 5.6 MHz | slow, at 85 C | 5.6 MHz | model | met |
| overlap, 20 mismatch samples | at least 30% | 39.33% | tt, sample 3 | 9.33 points | extracted, bands bench (.ac) | met |
| phase_noise at 1 MHz from 2.44 GHz | at most -110 dBc/Hz | -116.2 dBc/Hz | fast | 6.2 dB | model estimate | met |
| model_agreement | at most 0.5% | 0.056% | slow | 0.444 points | model against extracted | met |
| phase_noise_stretch | at most -115 dBc/Hz | -116.2 dBc/Hz | fast | 1.2 dB | model estimate | stretch, met |
| pushing_stretch at 2.44 GHz | at most 15 MHz/V | 42.49 MHz/V | slow | -27.49 MHz/V | extracted | stretch, missed |

The project adds rows of its own for what the review of the plan found:

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| settle, 170 to 200 ns after enable | at most 2 MHz | 0.197 MHz | fast | 1.803 MHz | extracted | met |
| bank_stress, vdd plus 50 mV less the largest bank device voltage | at least 0 mV | 16.9 mV | slow | 16.9 mV | extracted | met |
| bank_switch_node | at most 1.95 V | 1.721 V | fast | 0.229 V | extracted | met |
| overlap_over_temperature, nominal, -40 to 85 C | at least 30% | 34.16% | slow, at 85 C | 4.16 points | model | met |

Each drawn cell also holds main_every_corner on its own, with the other blocks schematic: the gm
cell 1287 mV, the varactor 1279.9 mV and the bank 1268.6 mV, each at slow.

pushing_stretch is missed at slow after three recorded attempts (design notes, Varactor). At tt it
is 15.35 MHz/V and at fast 6.04 MHz/V.

## Area

| cell | size | area | extracted wiring capacitance |
|---|---|---|---|
| gm_cell | 53.33 x 59.42 um | 3168.9 um2 | 342.1 fF |
| varactor | 83.92 x 28.04 um | 2353.1 um2 | 189.8 fF |
| bank | 158.33 x 58.11 um | 9200.6 um2 | 1174 fF |

The three cells are drawn as separate cells and no top cell places them, so the core's area is
given as their sum, 14723 um2, before any wiring between them. The tail and bias block and the
buffer are not drawn, and the 3 nH inductor sits outside the core.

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
| iref | input | 50 uA into the macro | reference current |
| out_p, out_n | output | | buffered tank signal for the divider |

## Supply current

Average current from vdd 170 to 200 ns after enable at band 8 and 0.9 V (main bench). The core's
current is the tail mirror's drain current, the buffer's is that of its two common-source stages,
and the bias takes the rest, the reference's 50 uA included.

| corner | core | buffer | bias | total | en low |
|---|---|---|---|---|---|
| tt | 1.994 mA | 0.810 mA | 0.227 mA | 3.031 mA | 76.7 uA |
| slow | 1.906 mA | 0.685 mA | 0.213 mA | 2.805 mA | 72.9 uA |
| fast | 2.028 mA | 0.932 mA | 0.266 mA | 3.226 mA | 82.4 uA |

With en low the varactor ladder, its followers and filters, the pfet bias and voff stay on, so that
the macro starts at its operating levels.

## Start-up and settling

The amplitude reaches 90% of its final value 35.7 to 57.6 ns after en rises (startup bench, band 8,
0.9 V, six runs). A one-shot of 85 to 165 ns (about 120 ns at tt) shorts the bias filters and holds
voff stiff while the tank drops from near vdd to its operating level. The bank's bits turn on when
the one-shot ends. Until then the macro runs in band 0, and when they turn on the frequency steps to
the selected band and the amplitude dips for a few ns (to 733 mV from 1264 mV at slow and -40 C).
The dip falls 87 to 166 ns after enable and stays below 90% for at most 3.5 ns. At slow it comes
after 150 ns. The frequency 170 to 200 ns after enable lies within 0.197 MHz of a settled part
(settle row), so the PLL can start to lock 170 ns after enable.

![start-up envelope](figures/startup.png)

## Bands

Centre (0.9 V) and fine range (0.3 to 1.5 V) of every band at each corner's own temperature, from the
model. The table was written by doc/figures/tables.py from the model bench's output of the named run.

| band | tt centre (GHz) | tt fine range (MHz) | slow centre (GHz) | slow fine range (MHz) | fast centre (GHz) | fast fine range (MHz) |
|---|---|---|---|---|---|---|
| 0 | 2.6194 | 52.4 | 2.5030 | 56.8 | 2.7365 | 48.8 |
| 1 | 2.5873 | 50.5 | 2.4697 | 54.6 | 2.7057 | 47.3 |
| 2 | 2.5564 | 48.8 | 2.4377 | 52.6 | 2.6760 | 45.8 |
| 3 | 2.5265 | 47.2 | 2.4070 | 50.7 | 2.6472 | 44.4 |
| 4 | 2.4977 | 45.7 | 2.3774 | 48.9 | 2.6194 | 43.0 |
| 5 | 2.4698 | 44.2 | 2.3488 | 47.2 | 2.5924 | 41.8 |
| 6 | 2.4428 | 42.9 | 2.3212 | 45.6 | 2.5662 | 40.6 |
| 7 | 2.4167 | 41.6 | 2.2946 | 44.1 | 2.5408 | 39.4 |
| 8 | 2.3913 | 40.3 | 2.2688 | 42.7 | 2.5160 | 38.3 |
| 9 | 2.3668 | 39.2 | 2.2439 | 41.4 | 2.4921 | 37.3 |
| 10 | 2.3431 | 38.1 | 2.2199 | 40.1 | 2.4688 | 36.3 |
| 11 | 2.3200 | 37.0 | 2.1966 | 38.9 | 2.4462 | 35.4 |
| 12 | 2.2976 | 36.0 | 2.1740 | 37.8 | 2.4242 | 34.5 |
| 13 | 2.2759 | 35.1 | 2.1521 | 36.7 | 2.4027 | 33.6 |
| 14 | 2.2547 | 34.1 | 2.1308 | 35.7 | 2.3818 | 32.8 |
| 15 | 2.2341 | 33.3 | 2.1102 | 34.7 | 2.3615 | 32.0 |

At tt the main bench's transient gives 2.3909 GHz at band 8 and 0.9 V, against 2.3913 GHz from the
model. The model agrees with the transistors within 0.056% at every agreement point. Coverage is
tightest at the top of band 0 at slow and 85 C (5.6 MHz) and at the bottom of band 15 at fast and
-40 C (9.1 MHz).

![tuning curves](figures/tuning.png)

## Phase noise

The phase noise is a model estimate: Leeson's expression with F, Q and Rp from .noise and .ac and the
amplitude from a transient, plus the FM of the macro's own bias noise, in the band holding 2.44 GHz
at 0.9 V. The README's Model section gives the method and what it leaves out (flicker
upconversion, noise on vtune, the devices' triode loading at the swing peaks and the core's
cyclostationary noise).

| corner | band | estimate at 1 MHz | Leeson part | bias FM part | F | Q | Rp | tank amplitude (peak) |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | -116.6 dBc/Hz | -124.2 dBc/Hz | -117.4 dBc/Hz | 7.37 | 11.57 | 532 ohm | 1.385 V |
| slow | 2 | -118.2 dBc/Hz | -124.7 dBc/Hz | -119.2 dBc/Hz | 7.26 | 11.66 | 536 ohm | 1.274 V |
| fast | 11 | -116.2 dBc/Hz | -123.5 dBc/Hz | -117.1 dBc/Hz | 7.48 | 11.46 | 527 ohm | 1.413 V |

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
| tt | 2.52683 GHz | 2.29789 GHz | 6 | 2.44309 GHz | 2.44328 GHz | 3.28 MHz |
| slow | 2.41280 GHz | 2.17932 GHz | 2 | 2.44365 GHz | 2.43924 GHz | 0.76 MHz |
| fast | 2.65095 GHz | 2.42712 GHz | 11 | 2.44922 GHz | 2.44642 GHz | 6.42 MHz |

For one part, `python3 -m sultank.trim 3:FREQ_HZ 12:FREQ_HZ` prints the code and the predicted
frequency. For a lot, `python3 -m sultank.trim --batch readings.csv --out codes.csv` reads the
header `part,code_a,freq_a_hz,code_b,freq_b_hz`, writes `part,code,predicted_hz` for every trimmed
part, names every refused part with its reason on standard error, and exits with 1 when any part was
refused. A refused reading is a missing or malformed one, equal codes, a code outside 0 to 15, a
frequency that is not finite and positive, a slope of the wrong sign or a target outside the bank.

## What was not run

- CI on a machine with two cores (roughly 75 minutes by the CPU total in the README).
- Antenna and density rules, which signoff leaves out.
- Mismatch anywhere but the bands bench, which carries the overlap row's 20 samples at tt.
- The model bench at the crossings of make crossings, except the slow_hot and fast_cold cases in the
  design notes (Model), which were run once to check the temperature term.
- Any periodic noise analysis, which ngspice does not have. The phase noise is the estimate above.
- A layout of the tail and bias block, of the buffer and of a top cell that joins the three drawn
  cells, and any extraction of resistance or inductance.
