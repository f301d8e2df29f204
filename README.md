# Sultank

Sultank is a trimmed 2.4 GHz LC VCO hard macro for the PLL of a Bluetooth Low Energy radio on
SKY130. A current-reuse cross-connected pair (one pfet_01v8 and one nfet_01v8_lvt carrying the same
current) gives the negative conductance of an NMOS pair at about half the current. A 4-bit binary
bank of MIM capacitors selects one of 16 bands, three inversion-mode varactor slices tune within a
band, and the production trim reads two frequencies on the tester and picks the band.

```
 vdd ──┬─────────────────────────────────────────────── vdd
       │ MP pfet_01v8, gate on tank_n
tank_p ●──┬──────────┬──────────┬──────────┬────────┐
       │  │          │          │          │        │
       │  Cc      varactor     bank      buffer   inductor, 3 nH, Q 12
       │  │      3 slices    4 bits       │        (outside the core)
       │  gn ◄ vbn  │          │          └──► out_p, out_n ──► divider
tank_n ●──┼──────────┴──────────┴───────────────────┘
       │ MN nfet_01v8_lvt, gate gn
  tail ●── 4 pF bypass
       │ nfet_01v8_lvt mirror ◄── iref, en  (tail and bias block)
 vss ──┴─────────────────────────────────────────────── vss
```

## Results

Figures from `signoff run signoff/sultank.toml` on schematic transistors with estimated wire loads
(full run of 21 December 2026 on eight cores, 5 minutes). Nothing is drawn or extracted yet, and the
model does not exist yet, so the model rows have no figure.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| main_typical, differential peak at the divider | at least 300 mV | 1347 mV | tt | schematic | met |
| main_every_corner | at least 300 mV | 1258 mV | slow | schematic | met |
| supply_current | at most 3.4 mA | 3.04 mA | tt | schematic | met |
| headroom | at least 100 mV | 244 mV | slow | schematic | met |
| startup, t90 after enable | at most 150 ns | 69.2 ns | slow, 85 C | schematic | met |
| kvco_min | at least 15 MHz/V | 28.9 MHz/V | fast | schematic, to be extracted | met |
| kvco_max | at most 70 MHz/V | 64.6 MHz/V | slow | schematic, to be extracted | met |
| trim, error after trim | at most 25 MHz | 13.3 MHz | slow | schematic, to be extracted | met |
| coverage | at least 0 MHz | none | | model | pending, no model yet |
| overlap | at least 30% | none | | model | pending, no model yet |
| phase_noise | at most -110 dBc/Hz | none | | model estimate | pending, no model yet |
| model_agreement | at most 0.5% | none | | model against extracted | pending, no model yet |
| phase_noise_stretch | at most -115 dBc/Hz | none | | model estimate | stretch, no model yet |
| pushing_stretch | at most 15 MHz/V | 27.3 MHz/V | slow | schematic | stretch, missed |
| bank device voltage (own goal) | at most 1.95 V | 2.31 V | fast | schematic | pending |

At tt the macro runs band 8 at 2.361 GHz, 150 ns after enable, with the core at 1.90 mA. The trim
picks band 6 at tt (2.4393 GHz), band 2 at slow and band 11 at fast. The core current of 1.90 mA
comes from a copy of the main deck at tt with ammeters in the gm cell, run before the varactor and
fixed MIM took their final sizes. The supply pushing at slow comes from the varactor ladder. Its
current source runs out of headroom at 1.62 V, and an operating point at slow moved vvar3 by 59 mV
when the supply went from 1.62 to 1.72 V. The bank device voltage is set by vdd itself on the on-
switch gates (see the pending list).

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core, buffer and bias |
| en | input | 1.8 V CMOS | high runs the oscillator, low turns off tail, buffer and bias |
| band3 to band0 | input | 1.8 V CMOS | band code, 0 is the highest band |
| vtune | input | 0.3 to 1.5 V | fine tuning, frequency falls as vtune rises |
| iref | input | 50 uA into the macro | reference current |
| out_p, out_n | output | | buffered tank signal for the divider |

With en low the macro still draws about 5 uA from vdd, because the bank's off-state bias (voff)
stays on so that the bank starts in its off state at enable (see the design notes).

## Trim

The tester reads the frequency at bands 3 and 12 with vtune at 0.9 V, at 27 C and 1.8 V. The
procedure fits 1/f^2 as a straight line in code and picks the code nearest to 2.44 GHz:

```
python3 -m sultank.trim 3:2.52628e9 12:2.28850e9     # prints code = 6 and predicted_ghz = 2.438982
```

It refuses, with a message naming the reading, a missing or malformed reading, equal codes, codes
outside 0 to 15, a frequency that is not finite and positive, a slope of the wrong sign and a target
outside the bank. The trim budget of 25 MHz holds half a band step (14 to 17 MHz), the fit error and
the drift of a part trimmed at 27 C and 1.8 V and then run at -40 to 85 C and 1.62 to 1.98 V. The
tuning bench measures exactly that case.

## Use

```
make        # typical main bench: frequency, swing and supply current
make test   # what CI runs: the unit tests, then signoff run, whole
```

The project needs `signoff`, the sign-off command installed on these machines, along with ngspice,
the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest. `signoff run` ends with one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`, which CI prints.

## Layout of the tree

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level with the estimated wire loads |
| benches/ | ngspice testbenches, the tuning command bench and the post-processing |
| sultank/ | trim procedure, waveform measurements and the bank stress check |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Bench times

CPU time of one run of each bench at tt, measured with `signoff sim ... --corner tt` on this tree
(startup makes two runs, at -40 and 85 C, for each corner).

| bench | runs in a full sign-off | CPU time of one tt corner |
|---|---|---|
| main | 3 | 29 s |
| op | 3 | 3 s |
| startup | 6 | 202 s for both temperatures |
| tuning | 3 | 107 s |
| pushing | 3 | 36 s |
| planted fault, main at every corner | 3 | about 90 s in all |

A full `signoff run` took about 5 minutes of wall time on eight cores.
