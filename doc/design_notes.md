# Design notes

Failures met while building the first cut, each with its cause and the fix. All figures are on
schematic transistors. Where a bench is named beside a figure (main, tuning, op), it comes from that
bench of this project. The other figures come from block-level decks of the varactor, bank, tail and
buffer that were run outside the project while sizing them; those decks are not part of CI.

## Core and tail

- **Core current 40% high after enable.** The main bench at tt drew 3.73 mA with the core at 2.69 mA
  instead of 1.9 mA. The tank falls from about 1.76 V to 0.9 V when the core turns on, and through the
  coupling MIM this pulled gn down by about 0.7 V. With 20 kohm from vbn, MN stayed nearly off for
  40 ns, so the tail node rose only after the one-shot had ended. That late step reached the 1.8 Mohm
  mirror gate through the mirror's Cgd and stayed there for microseconds. We cut the gn resistor to
  9 kohm, gave the vbn replica 120 uA with 0.5 pF of decoupling at the gm cell, and stretched the
  one-shot to about 75 ns. The core now settles at 1.90 mA inside the pulse and the macro draws
  3.03 mA (main, tt).
- **Mirror ratio.** A ratio of 38 gave 1.66 mA because of DIBL between the diode at 0.65 V and the
  mirror at 0.25 V. The mirror has 42 diode-sized fingers.
- **Bias distribution headroom.** A pfet_01v8 diode needed 1.32 V at ss and -40 C, which pushed its
  sink into triode. The distribution uses pfet_01v8_lvt.
- **Narrow devices.** Sinks of 0.8 um and a 0.75 um replica against 1.5 um fingers gave ratios far from
  their drawn ones. Replicas are built from whole fingers.
- **Filter switch kick.** The tail current was held 9% high after the pulse by the switch charge of a
  weak filter switch. A 2 um switch with a half-size dummy fixed it.
- **Long-channel sink bin.** An nfet_01v8_lvt of 0.42 um by 2 um lands in a model bin that fails the
  BSIM parameter check (negative Dsub and Vsat) in a plain ngspice run. The follower sinks use
  0.5 um by 4 um.

## Bank

- **Off units latched low after enable.** With voff gated by en, the off switch nodes started at 0 V
  and the tank's drop at enable pushed them lower. Once the swing built up, the nodes stayed near 0 V,
  swinging below ground with the off switches conducting on every half cycle, and the pfet_01v8
  pull-up, whose only gate drive was voff (about 0.8 V), could not lift them. voff itself sagged to
  0.5 to 0.8 V. The bank stayed in that state for the rest of the run (main, tt, 150 ns). voff is now
  a divider of 0.55 vdd that stays on when en is low (5 uA), with 1 pF of decoupling, and the
  pull-ups are pfet_01v8_lvt. Off nodes sit at 0.77 V 120 ns after enable and at voff from a settled
  start (main, tt).
- **On switch gate at vdd.** The largest voltage across a bank device is 2.31 V at the fast corner
  (main, fast), against the project's goal of 1.95 V. An on switch's gate sees vdd, which is 1.98 V
  there, and for about 30 ns after enable the tank's drop pulls the on-unit nodes to -0.33 V. The
  tank-driven part alone stays under 1.4 V. This stays open on the pending list.
- **Unit sizing.** A 40 um switch gives about 17 ohm on, so the unit Q stays above 55 at every corner,
  and the off capacitance of 9 fF per unit puts the bank at band 7 near 370 fF instead of the 250 fF
  planned.
- **Lowest band too high at the fast corner.** With the fixed MIM at 740 fF, the tester readings of
  the tuning bench at fast (bands 3 and 12 at 2.739 and 2.483 GHz) put band 15 near 2.41 GHz at
  0.9 V and about 2.39 GHz at 1.5 V, short of the 2.36 GHz that coverage needs, while the highest band
  at slow had about 90 MHz to spare. A 38 fF step fixed the fast end but raised the trim error at
  slow to 23.15 MHz (half a 39 MHz step plus 4.7 MHz of drift from the tester's 27 C and 1.8 V),
  too close to 25 MHz. We went back to 33 fF and moved the whole range down instead, with the fixed
  MIM at 815 fF. By the 1/f^2 fit of the tester readings and the measured tuning gain, band 15 at
  1.5 V then reaches about 2.34 GHz at fast and band 0 at 0.3 V about 2.53 GHz at slow (tuning, both
  corners, full run of 21 December). These are estimates at the corners' own temperatures; the
  coverage row over -40 to 85 C waits for the model.

## Varactor

- **Slices too strong.** L = 0.5 um with 227 fF MIMs gave 85 to 93 MHz/V at ss. The slices were made
  smaller.
- **Tuning gain at slow.** Once the fixed MIM moved the range down, the trim picked band 2 at slow,
  where the varactor is a larger share of the tank, and the greatest tuning gain reached 70.02 MHz/V
  against 70 (tuning, slow). Every slice was made 6% smaller (device width and MIM area).
- **Lowest slice below ground.** A short slice device would need vvar1 below 0 V at ss and -40 C. With
  L = 1 um the large-signal step sits 0.40 V above vvar there, so vvar1 stays at 0.085 V or more.
- **Resistor capacitance.** A 2 Mohm x-node resistor added about 35 fF at x through its substrate
  capacitance. The x resistors are 22 to 25 kohm.
- **Q against settling.** A large MIM-to-device ratio with 23 kohm gave a Q of 32 at 0.3 V. The MIM is
  now about 1.2 times the device's off capacitance, and Q stays at 49 or more.
- **vvar after enable.** The tank's drop at enable draws charge out of the vvar filters through the x
  nodes, and the filters recover with their 2.2 us time constant once the one-shot has ended. In the
  main bench at tt, vvar1 is still near 0 V 150 ns after enable, and band 8 runs at 2.361 GHz against
  about 2.386 GHz for a settled part (tuning, tt, by the fit), so the frequency keeps drifting for a
  few microseconds. The tuning bench starts from a settled part and does not see this. Still open.

- **Supply pushing at slow.** The pushing bench gives 27.3 MHz/V at slow against the stretch goal of
  15 MHz/V (2.97 at tt, 6.09 at fast). The ladder's top tap sits near 1.35 V, so its pfet current
  source has too little headroom at 1.62 V, and vvar1 to vvar3 moved by 22, 43 and 59 mV when the
  supply went from 1.62 to 1.72 V (operating point at slow). Still open.

## Buffer

- **Buffer switching hard.** The first buffer drew 1.75 mA with 1.65 V peaks. A 100 fF coupling MIM
  over a 70 fF shunt halves the gate swing, and the stage draws 0.62 mA at tt.
