# Design notes

Failures met while building the macro, each with its cause and the fix. Where a bench is named
beside a figure (main, op, startup, tuning, pushing, settle, bands, model), it comes from that bench
of this project, run with `signoff sim` at one corner unless a CI run or make crossings is named.
Figures of the first cut and of the sections on the core, the bank, the varactor and the buffer are
on schematic transistors, or come from block-level decks run outside the project while sizing them
(those decks are not part of CI). Later figures say whether they are on the schematic or on the
extracted cells.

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

## Enable settling

- **vvar and voff far from their operating point after enable.** In the first cut the ladder was off
  and the filters were held at 0 V while en was low. At enable the ladder had to charge the follower
  gates through up to 168 kohm, which takes 100 to 300 ns, and the one-shot closed after about 75 ns,
  so band 8 ran about 22 MHz low for microseconds. The ladder, followers and filters now stay biased
  while en is low. The settle bench then gave -3.5 MHz at band 0 at tt.
- **vbn late by 20 ns.** pgate was pulled to vdd while en was low, and its 10 uA needed 20 ns to pull
  the 24 um vbn leg down, so MN turned on and the tank dropped only 25 to 40 ns after enable, late in
  the one-shot. pgate now stays biased, and series pfet switches turn the vbn and vbuf legs off. The
  vbn switch is 16 um, because 8 um cost 30 mV of the stack's headroom at slow.
- **vvar not back inside the one-shot.** The boost followers' switch-on kicks the ladder by up to
  0.17 V, and the tank's drop pulls each vvar down by about 85 mV through the x nodes. Through a
  0.42 um filter switch vvar3 came back with about 40 ns, and was still 16 to 25 mV low when the
  one-shot ended. The filter switches are 2 um, and the one-shot lasts about 120 ns at tt (1.15 pF),
  and longer at slow.
- **Off nodes refilling from voff.** Each off node drops about 0.6 V at enable and refills through its
  bias resistor from voff, whose 89 kohm divider alone gives a time constant near 380 ns with 30 off
  nodes. During the one-shot a divider of 2.9 and 3.8 kohm with switches holds voff, and the unit bias
  resistors are 50 kohm instead of 150 kohm, at a cost of about 1% of the swing at tt.
- **Bias inverters too weak for the off nodes.** With extraction, the crossing of ss devices with low
  resistors and capacitors gave 2.6 MHz at band 0 (make crossings, first run). Its one-shot is the
  shortest, and each bit's off nodes refilled through one 1 um lvt pull-up, 16 nodes on it for bit 3.
  The bias inverters now scale with the bit's units (pull-ups of 2 to 16 um), which brought that case
  from 4.4 to 1.4 MHz on the schematic (settle, signoff sim --schematic).
- **Boost held on while disabled.** One attempt ran the varactor boost while en was low, so that enable
  would not kick the ladder. It made every corner worse on the extracted cells (2.2 MHz at tt and
  4.0 MHz at ss with low resistors and capacitors) and was taken out.
- The settle figures of the final circuit are in the README's results and in the crossings below.
- The main bench now runs for 200 ns and measures from 170 to 200 ns, because the bits turn on only
  when the one-shot ends, 120 ns or more after enable.
- With en low the macro now draws 76.7 uA at tt, the reference's 50 uA included (main, idd_disabled_ua,
  CI run of 22 December 2026), where the first cut drew about 5 uA besides the reference.

## Bank

- **Off units latched low after enable.** With voff gated by en, the off switch nodes started at 0 V
  and the tank's drop at enable pushed them lower. Once the swing built up, the nodes stayed near 0 V,
  swinging below ground with the off switches conducting on every half cycle, and the pfet_01v8
  pull-up, whose only gate drive was voff (about 0.8 V), could not lift them. voff itself sagged to
  0.5 to 0.8 V. The bank stayed in that state for the rest of the run (main, tt, 150 ns). voff is now
  a divider of 0.55 vdd that stays on when en is low (5 uA), with 1 pF of decoupling, and the
  pull-ups are pfet_01v8_lvt. Off nodes sit at 0.77 V 120 ns after enable and at voff from a settled
  start (main, tt).
- **On switch gate at vdd.** The first cut's bank stress goal of 1.95 V on every pair failed at
  2.31 V at the fast corner, because an on switch's gate sees vdd (1.98 V there) and the tank's drop
  at enable pulled the on-unit nodes to -0.33 V for about 30 ns. The goal is now two rows of our own
  (see the design review, L2 and L8). Gating the bits with en alone was not enough. The on-unit nodes
  discharged from voff through 50 kohm in about 10 ns and were then pulled to -0.1 V by the drop,
  1.91 V from their own gate (main, tt, schematic). The bits now turn on when the one-shot ends
  (bank_en from the tail block), after the tank has dropped. The switch gates also rippled 30 mV above
  vdd from the channels' coupling, and the NAND's output was kicked 80 mV above vdd by its input edge.
  Drivers of 8 and 4 um and a MIM on each onK of about the bit's gate-channel capacitance bring the
  margin to 16.9 mV or more at every corner on the extracted cells (main, CI run of 22 December 2026).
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
  corners, full run of 21 December). These were estimates at the corners' own temperatures. The
  model's coverage over -40 to 85 C is in the section Model.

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
- **Supply pushing at slow.** Measured in the trimmed band (band 2 at slow), the macro gave
  44.4 MHz/V against the stretch goal of 15 MHz/V (pushing, slow, schematic). The ladder's top tap
  sits near 1.35 to 1.44 V at ss and -40 C, so its pfet source has 0.2 to 0.27 V of headroom at
  1.62 V, and the tap followed vdd by 0.69 V/V. Three attempts, all at slow on the schematic:
  1. An L = 2 um source of the same W/L, with its own diode: 43.0 MHz/V. Its current rose to 10.5 uA,
     which raised the tap and left even less headroom.
  2. The same with the source scaled to 0.875 of the diode: 40.8 MHz/V. The tap still followed vdd by
     0.66 V/V.
  3. A 70 um by 2 um source and an 80 um by 2 um diode, so the source sits in weak inversion and needs
     about 0.1 V: 31.6 MHz/V, with the tap following vdd by 0.51 V/V. It was taken out again, because
     at the fast corner it left the top tap up to 45 mV low through the one-shot after enable, and the
     settle bench gave 2.15 MHz at fast against 0.23 MHz with the first cut's source (schematic).
  The row stays missed, at 42.49 MHz/V at slow on the extracted cells (CI run of 22 December 2026).
  The top step has to sit near 1.3 V of vtune, so the reference at the top of the ladder needs about
  1.4 V, and in the 0.2 V left at 1.62 V none of the three sources kept enough output resistance.
  Some of the pushing also comes from voff (0.555 vdd) and from the tank's common mode, which follows
  vdd through MP; how much was not measured apart.

## Layout and extraction

The three drawn cells come from layout/core.py (make layout), with the devices from Magic's own
generators and all placement and wiring in the script.

| cell | size | extracted wiring | layout-driven changes to the schematic |
|---|---|---|---|
| gm_cell | 53.33 x 59.42 um | 342 fF | the tail bypass is four MIMs of 24.4 x 20.46 um, because a MIM side may not exceed 30 um |
| varactor | 83.92 x 28.04 um | 190 fF | fingers of 4.47 and 3.99 um (71.52 and 63.84 um in all), because Magic draws fingers in 10 nm steps |
| bank | 158.33 x 58.11 um | 1174 fF | bias resistors of l = 50.03 um, which is what extraction returns for the drawn snake |

- **Every band 7% low after extraction.** The first extraction moved band 0 at slow from 2.596 to
  2.419 GHz small-signal (bands, signoff sim, slow). Magic adds the coupling between the plates around
  each MIM on top of the kit's own model, about 4.5% of every MIM (36.5 fF across the fixed MIM alone),
  and each bank unit carries 8.3 fF from a to b across its switch, mostly from the switch's own
  interleaved source and drain stripes, which adds to every off unit. The gm cell's straps and MP's
  strips add 67 fF on tank_p and 35 fF on tank_n against the 13 and 8 fF estimated. By the bands
  bench's estimate at each process and temperature end, the top margin at slow and 85 C fell to
  -142 MHz. A smaller fixed MIM alone balanced the two ends at only 13 and 6 MHz, because the off
  capacitance had also shrunk the coarse range. The unit MIMs went from 6.35 to 6.5 um and the fixed
  MIM from 20.2 to 18.1 um, which gave at least 21 MHz at every end with a nominal overlap of 35.6%
  or more (bands, signoff sim at the seven ends, extracted, before the last changes to the tail and
  bias inverters; the crossings below have the final figures).
- **Switch node names lost in extraction.** The units of one bit are interchangeable, so netgen's
  match left their switch nodes unnamed and the bank stress probes found no vectors. Each switch node
  now carries a label of its schematic name on met2.
- **Planted layout fault.** Leaving out the via between b2_3 and its MIM's bottom plate floats that
  plate, and the bank's LVS fails on it.

## Crossings

`make crossings` runs main, op, settle and bands at the crossings of the specification's ranges, on
the extracted cells, outside CI. The table is from its run of 22 December 2026 on the final circuit.
The last four rows are each process's other temperature end, for the coverage estimate, and
coverage over -40 to 85 C also counts each corner's own run in the README. Every case holds every
row that main, op and settle print. The overlap is nominal (no mismatch samples here).

| crossing | swing (mV) | supply (mA) | headroom (mV) | settle (MHz) | bank_stress (mV) | bank_switch_node (V) | overlap (%) | coverage estimate (MHz) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 1604 | 3.208 | 440 | 0.373 | 24.9 | 1.743 | 40.46 | 146.8 |
| ff, 85 C, 1.62 V | 1136 | 2.906 | 281 | 0.015 | 32.3 | 1.434 | 39.92 | 143.8 |
| ff, 85 C, 1.98 V, R and C high | 1431 | 3.201 | 544 | 0.023 | 34.1 | 1.699 | 32.60 | 39.8 |
| ss, -40 C, 1.62 V, R and C low | 1247 | 2.866 | 171 | 0.437 | 17.3 | 1.498 | 37.95 | 20.4 |
| tt, -40 C, 1.8 V | 1480 | 3.077 | 351 | 0.18 | 23.7 | 1.63 | 42.70 | 152.0 |
| tt, 85 C, 1.8 V | 1234 | 3.007 | 371 | 0.03 | 29.9 | 1.564 | 37.65 | 137.1 |
| ss, 85 C, 1.62 V, R and C high | 1056 | 2.802 | 223 | 0.031 | 26.5 | 1.444 | 36.16 | 19.1 |
| ff, -40 C, 1.98 V, R and C low | 1630 | 3.376 | 464 | 0.566 | 31.1 | 1.724 | 43.71 | 25.3 |


- The smallest coverage estimate is 19.1 MHz, at ss, 1.62 V and 85 C with resistors and capacitors
  high, at the top of band 0. It is the bands bench's small-signal frequencies times one large-signal
  scale from a transient at band 8 and 0.9 V. The model, with its large-signal correction fitted
  by band, tuning voltage and temperature, puts the same case at 5.6 MHz (section Model), so this
  estimate read about 13 MHz high.
- The least nominal overlap is 32.6%, at ff, 1.98 V and 85 C with resistors and capacitors high,
  where the MIMs are large and the varactor's fine range is small. That case is not one of the
  overlap row's corners, and it leaves little room for mismatch.
- A first run of the crossings, before the bias inverters were resized, missed settle at ss with
  resistors and capacitors low (2.6 MHz), which led to the resizing in Enable settling.

## Buffer

- **Buffer switching hard.** The first buffer drew 1.75 mA with 1.65 V peaks. A 100 fF coupling MIM
  over a 70 fF shunt halves the gate swing, and the stage draws 0.62 mA at tt.

## Model

The figures in this section are on the extracted cells. The one-off runs named below were made on
22 December 2026 with the decks of the model bench, outside CI.

- **Bits add their own capacitance.** A one-off run at tt of all 16 bands at 13 tuning points, against
  code 0 plus each bit's own step taken alone, agreed within 50 ppm of frequency at every point. The
  model's grid therefore holds only code 0 and the four single bits, which cuts the .ac runs from 624
  to 195.
- **Form of the large-signal correction.** In a one-off run at tt, transients at bands 0, 7 and 15 put
  k between 0.975 (band 0) and 0.986 (band 15), and k rose by 0.27% from 0.3 to 1.5 V in band 0.
  Taking k as linear in code from bands 0 and 15 missed band 7 by 0.11%. Writing the large-signal
  capacitance as an affine function of the small-signal one (C_large = slope C + offset) missed it
  by 0.032%, so the model uses that form, fitted at bands 0 and 15.
- **Short transients.** The same transients read within 0.1 MHz in a 15 to 25 ns window and in a 30
  to 45 ns window, because each starts from its operating point with the biases settled. The model
  first ran 25 ns transients, and now runs 20 ns ones (Transient step and solver). The tester
  readings, tuning and pushing run 30 ns with a 20 to 30 ns window, to save CPU. Against 30 to 45
  ns this moved KVCO at slow by 0.8 MHz/V at most, where a 15 to 25 ns window moved it by 1.6 MHz/V
  (tuning at tt and slow, signoff sim).
- **Coverage missed at the slow corner.** With k fitted at the corner's own temperature and used
  unchanged over -40 to 85 C, the model bench printed a coverage margin of -6.1 MHz at the slow
  corner (ss, -40 C), at 85 C at the top of band 0. The model bench run at ss, 1.62 V and 85 C with
  resistors and capacitors high (the slow_hot case of make crossings) read that point 11.7 MHz
  (0.46%) above the model. The swing falls as the temperature rises, and with it the large-signal
  shift. We added a temperature term, fitted from two more transients (top of band 0, bottom of band
  15) at the grid temperature farthest from the corner's. With it the other four points of that run
  lie within 0.03% of the model, and those of the fast_cold case within 0.064%. The design was not
  changed. The margins became 5.6 MHz at slow and 9.1 MHz at fast, by the same runs.
- **Bias FM read from the operating point.** The first model bench took the tail and vbn gains from
  .ac at the non-oscillating operating point, as for the varactor slices. They read -344 and
  +295 MHz/V and put the bias FM at -105.8 dBc/Hz at tt. Transients with a DC current injected into
  the tail node or vbn show gains of tens of MHz/V, because the swing, and not the bias point, sets
  the devices' mean capacitance. The tail and vbn gains now come from those transients, by a central
  difference, because the swing saturates as the current rises. In one-off runs at tt, 250 uA taken
  out of the tail moved the frequency by +2.1 MHz, while 5% more reference current (about 125 uA more
  in the tail) moved it by -0.19 MHz.
- **A planted fault that the phase noise did not see.** A first attempt at the model's planted fault
  wrote vvar2's filter MIM at 2.8 um instead of 28 um. The phase-noise estimate moved only from
  -116.6 to -115.2 dBc/Hz at tt, because the x nodes' capacitance, through their 25 kohm resistors,
  still filters vvar2. In one-off noise runs at tt, leaving vvar2's filter switch on or cutting its
  resistor to 14 kohm gave a bias-FM term of -111.1 and -111.6 dBc/Hz, which with Leeson's part added
  stays just inside the limit. The planted fault moves the bands
  instead, through the buffer's coupling MIMs, and the coverage row catches it.


## Tank bus

The three drawn cells are extracted apart, so the straps that join their tank pins to each other, to
the buffer, to the detector and to the inductor were counted nowhere. Until a core cell draws them,
spice/loads/tank_bus.spice carries an estimate, and every configuration includes it.

We took the estimate from this floorplan of the core, with the inductor above it:

| item | place |
|---|---|
| inductor terminals | top edge of the core, on the axis |
| gm_cell, 53 x 59 um | below the terminals, on the axis |
| varactor, 84 x 28 um | below the gm cell, 10 um apart |
| bank, 158 x 58 um | below the varactor, 10 um apart, its tank straps 30 um into it |
| buffer and peak detector | either side of the gm cell, tapped from the bus |

- The bus is a pair of met5 lines, 6 um wide and 4 um apart, down the axis: 20 um from the terminals,
  59 um over the gm cell, 10 + 28 + 10 um over the gaps and the varactor and 30 um into the bank,
  about 157 um, plus two taps of about 10 um to the buffer and the detector, so 175 um a side.
- By the kit's Magic extraction rules, met5 to substrate is 6.32 aF/um2 of area and 38.85 aF/um of
  edge. Area gives 175 x 6 x 6.32 = 6.6 fF and edges 2 x 181 x 38.85 = 14.1 fF a side. The via
  stacks down to met3 at the four cells add about 1 fF each. We carry 25 fF a side to ground and
  3 fF between the lines, 15.5 fF of differential capacitance in all.
- On 1418 fF that is 1.1% of the tank and 0.55% of the frequency, 13 MHz at 2.44 GHz, against a top
  margin of 5.6 MHz at slow. The main bench at tt moved from 2.391 to 2.3785 GHz with the estimate in
  (main, tt, extracted cells, before the re-centring).
- The fixed MIM went from 18.1 to 17.87 um, 17 fF less, for the bus and the detector's load of about
  3 fF a side. The bank still passes DRC and LVS (signoff run of bank.toml, drc and lvs only).

## Enable timing

- **Bank bits on after 150 ns at slow.** The bank's bits turned on at the end of the one-shot, 155 to
  166 ns after enable at slow, and the amplitude then fell to 52 to 58% of its final value. We added
  the row startup_hold (from 150 ns after enable on, the amplitude stays at or above 90% of its final
  value). bank_en now has its own delay: one diode-sized finger mirrored from iref discharges 2.5 pF
  of MIM from vdd to a long-channel inverter's threshold, about 70 ns, which spreads far less over
  the corners than the one-shot's resistor and capacitor. The filter short and the stiff voff divider
  still run to the one-shot's end. startup_hold came out at 99.9% at slow and 100% at tt and fast,
  at -40 and 85 C, with t90 of 55 to 59 ns at slow. settle gave 0.248 MHz at tt and 0.62 MHz at fast,
  and main at slow and fast kept bank_stress (15.8 and 28 mV) and bank_switch_node (1.471 and
  1.707 V). These are signoff sim runs of startup, settle and main on the extracted cells, made
  while the tail was designed. settle at slow was not run then, and the CI run has it.

## Enable conditions

Runs of make enable on the tree committed as 1586cc9, with the drawn cells extracted. The re-enable
bench starts from the operating point with en high, so the one-shot's delay node sits at vdd as
after a long on period, lets the tank build up for 200 ns, holds en low for t_low and raises it
again. It holds the restart to the amplitude of the first on period 150 to 200 ns in, and to the
supply_current row 170 to 200 ns after the second rise. The settle bench with --reference kick
compares the frequency after enable with a run from the operating point with en high, where the bias
sits at its DC levels.

- **No restart after a short en-low time.** en low pulls mirror_gate to 0 V through xgateoff at
  once, but the delay node falls only through the 186 kohm into 1.15 pF (about 0.21 us at tt). With
  en low for 275 ns at slow and -40 C the node stood at 0.578 V at the rise, above the delay
  inverter's threshold, the one-shot did not fire, and the mirror gate recharged through its 1.8
  Mohm: 0.44 mA 170 to 200 ns after the rise, no oscillation. At tt 200 ns failed the same way
  (0.731 V); 225 ns fired for 17 ns and passed, and 250 ns fired for 30 ns and left mirror_gate at
  0.668 V against 0.652 V, so the supply current stood at 3.574 mA, above the row's 3.4 mA. At fast
  200 ns gave 3.774 mA. From 300 ns on every run passed at tt, slow and fast at the corner's own
  temperature (300 to 1000 ns, t90 40.0 to 50.6 ns) and at -40 and 85 C (300 to 400 ns, t90 36.0 to
  55.1 ns). The frequency 170 to 200 ns after such a restart lay 0.32 to 3.18 MHz below the first on
  period's, much as after a first enable (band 8 below). Fix: the documents give 300 ns as the least
  en-low time after a high period. A switch that discharges the delay node while en is low would
  remove the condition; it was not built.
- **Supply ramp with en high.** The one-shot is timed from en alone, through the same delay node, so
  with en tied to vdd or rising with it through a ramp longer than the one-shot, the one-shot can
  end before the supply and the reference current are up, and the bias filters then charge through
  their megaohm resistors. No supply ramp was run on the project's benches. Fix: the documents ask
  for en low until vdd is within 1.62 to 1.98 V and iref carries its 50 uA.
- **Settle row against a part at its operating point.** The settle row's reference run starts from
  an operating point found with the delay node held low, so it fires the same one-shot at its start
  and carries the same offset. Against a run whose bias sits at its DC levels, the frequency 170 to
  200 ns after enable is 5.032 MHz low at slow in band 0 (2.507 MHz in band 8), 2.025 MHz at tt
  (1.042 in band 8) and 0.066 MHz at fast (band 8). The varactor biases recover through their 1.4 Mohm and
  1.6 pF filters over microseconds. Fix: the row and its bench stay as they are, and its description
  and the documents now say what it compares.

## Amplitude trim

- **Gate-switched segments starve the mirror.** The first segmented tail switched each segment's
  gate between mirror_gate and vss. At a step from code 16 to 15 the 15 fingers that turned on pulled
  mirror_gate down by 115 mV and the core to 0.3 mA, and one clock later the tank amplitude was still
  about 10% of the step away, with cal closing the filter bypass (tail_step deck, tt). The segments
  are now switched in their drains, with every gate on mirror_gate, so an off segment keeps its
  channel and a step moves only about a third of its inversion charge. The drain switches give
  2.5 um of width a finger, about 10 mV at slow. This departs from the plan's gate switching.
- **Least code at slow.** Code 0 (22 fingers) starts at slow in 51 ns at -40 C and 49 ns at 85 C,
  with a tank amplitude of 691 and 681 mV (least_code deck, signoff sim at slow).
- **First drop resistor too small.** The detector's first threshold resistor tripped below 0.95 V,
  because the coupling into the rectifier gates in the large-signal transient (0.74) is higher than
  .ac shows (0.59). It was re-centred with step-amplitude runs.
- **Detector bias collapsed at slow.** vb was fed by the pfet mirror's current less the threshold
  current, which left vdet at 0.02 V at slow with its sinks in triode. Five feed pfets, a two-finger
  reference and a long-channel vb diode fixed it. vdet sits at 0.2, 0.38 and 0.54 V at zero
  amplitude at slow, tt and fast.
- **Threshold under mismatch (first detector).** In 20 samples at tt two runs missed 10%: one
  tripped at 941.9 mV and one did not trip inside the ramp. The spread was 4 to 5% one sigma, most of
  it from the bench's copy of the iref diode, whose 3.5 mV of spread moved every current mirrored
  from iref by 4.8% and so the threshold drop. Fixed by the differential detector below.
- **Detector settling (first detector).** After a one-LSB step of 27 mV differential, 12% of the step
  on vdet - vthr was left after 31 ns at tt, against 5%. Doubling both sinks gave 3.1 and 3.3% but
  moved the trip out of the threshold bench's ramp. Fixed by the differential detector below.
- **Calibration landing off the target (first detector).** The CI run on commit fcd0361 landed on
  codes 10, 14 and 10 at tt, slow and fast, at 1150, 1051 and 1202 mV (4.6, 4.5 and 9.3% from the
  target), while the threshold bench tripped 1.5% below to 3.3% above. The tank's asymmetry was the
  cause, as the next section shows.
- **Start lost in cosimulation.** amp_trim first took the start edge from a continuous assignment,
  which a start moving on the clock edge in d_cosim skipped. The edge is now found in the clocked
  block, and the logic bench checks that case. A start raised with en is held until the en window
  opens, so that the calibration bench can raise start with en.
- **Timestep too small in the calibration bench.** With 300 ps of d_cosim delay and 100 ps edges on
  the logic's outputs, ngspice stopped with a timestep too small 350 ps after the clock edge that
  began the calibration, at tt. Gear integration did not help. A 100 ps delay with 300 ps edges ran
  through, and the bench uses that.

## Differential detector

Unless a run is named, the figures here come from signoff sim runs of the threshold bench, scratch
copies of the tail_step deck and whole-macro runs from enable, made while the detector was designed
on the tree that became commit 2020de1 (schematic detector and comparator, extracted gm cell,
varactor and bank).

- **Detector followed the larger single-ended excursion.** The first detector's two followers shared
  one source node, so vdet followed the larger of the two single-ended peaks. The current-reuse tank
  is not symmetric (at slow, code 14, tank_p rises 603 mV and tank_n 510 mV above their means, with
  35 mV of second-harmonic common mode), and the loop tripped 6 to 8% away from the threshold bench's
  pure sine. Each follower now takes its gate from one tank node and its source from the other
  through equal 1 x 1 um MIMs, so its Vgs carries about 0.45 (tank_p - tank_n) and the common mode
  cancels. The two source nodes hold the two half-waves and are averaged through equal 47 kohm
  resistors into a small hold, which a native follower buffers for the comparator. The replica is
  the same path at DC. The threshold bench's trips for its sine and for the tank's own shape lie
  within 0.7% of each other at every corner.
- **Threshold drop moved with the iref diode's mismatch.** The drop was a mirrored current times a
  resistor. The whole reference current now passes a 26.4 um high-po resistor between the iref pin
  and the tail's diode, so the drop is 50 uA times R with no mirror in it. The rectifier gates are
  biased from the diode end and the replica gates from the pin end. The pin sits at 1.096, 1.189 and
  1.002 V at tt, slow and fast (operating point), at least 0.43 V below vdd.
- **Small sinks dominated the mismatch.** With 0.42 x 0.5 um sinks and buffers, 20 samples at tt
  still spread 4% one sigma, because a sink that small moves its weak-inversion current by 20 to 30%
  and so its follower's Vgs. The sinks are now long devices (2 x 7 and 4 x 4.8 um), the replica has
  eight copies of a rectifier device, the rectifiers are standard Vt (3.4 against 5.5 mV um for lvt)
  and the native buffers are 16 x 0.9 um. In 20 samples at tt the spread is 2.9% one sigma and the
  worst sample trips 5.1% below the target (threshold bench, sample 17, 1043.6 mV with the shape).
- **Detector still starting at the first strobe.** The first detector was switched off with en and
  its threshold node was filtered by 58 kohm into 200 fF. The new one has no enable. It runs from the
  iref pin, which flows with en low, and its own time constants are 0.3 to 4 ns. In whole-macro runs
  from enable at codes 10, 14 and 10, vdet - vthr at 290 ns lies within 0.03 mV of its value at 380
  to 400 ns at every corner. Staying on costs 14.2 uA with en low at tt (operating point of the whole
  macro with en low, 147.5 against 133.4 uA in the same deck with the first detector).
- **One-LSB step.** With cal high at tt, a step from code 15 to 16 leaves -0.53% of the step on
  vdet - vthr one clock later, and a step from 16 to 15 leaves -0.71% (scratch copies of tail_step,
  the small negative figures are overshoot).
- **Tank load over budget.** Each tank node now drives two coupled nodes, so the coupling MIMs are the
  kit's least (1 x 1 um) and the rectifiers 0.42 um wide. The load a side is 2.67 fF at a 1.1 V swing
  and 3.01 fF at rest at tt, and 3.06 and 3.54 fF at slow, where the small MIMs read 31% high. That is
  over the 3 fF of the budget at rest at tt and at slow, about 0.2 MHz at the top of band 0, and it
  stays listed in signoff/pending.
- **Threshold corners.** The trip moves from -4.2% at slow to +5.4% at fast (sine). The high-po
  corner (+10% at slow with its temperature coefficient) and the 1 x 1 um MIM corner (+31%, which
  raises the coupling) pull against each other, and the rectifier's conduction drop grows with
  temperature. Threshold over the corners below finds temperature the cause and mends it.
- **Current with en high.** Detector and comparator draw 26.6, 26.6 and 27.5 uA at tt, slow and fast
  with a strobe every clock (threshold bench), against 30 uA.
- **Threshold bench cost.** The bench steps the amplitude once a clock, 2.4% a step in a coarse pass
  and 0.4% in a fine pass, for a sine and for the tank's shape, and a run that finds no trip fails.
  At tt a 20 ps step limit gives 1097.8 and 1095.4 mV for the sine and the shape, against 1099.4 and
  1099.1 mV at 5 ps, for 33 s of CPU against 140 s. The old bench took about 290 s at tt on a busy
  machine.
- **The tank's shape.** The threshold bench types in the Fourier components of tank_p and tank_n over
  250 to 400 ns of whole-macro runs from enable at band 8 and 0.9 V, at code 10 at tt and fast and
  code 14 at slow, where the first detector's loop landed. tt and slow ran with the first detector
  and fast with the new one. The bench reproduces the differential harmonics within 1% and the common
  mode 7 to 19% low, because the common mode goes in through the tank's 5.15 kohm resistors. The
  loop now lands on other codes (below), so the shape should be taken again at those codes.

## Threshold over the corners

The second detector's trip moved from -4.2% at slow to +5.4% at fast, and the loop, which lands up
to one code step above the trip, landed 4.51% above the target at fast and 5.43 and 6.79% above it
at fast with the inductor's Q at 9 and 15. The figures below come from signoff sim runs of the
threshold bench (sine and tank shape) in scratch copies of the tree at commit 54a7167, with added
corners that change one setting of a locked corner at a time; the 20 mismatch samples ran at tt.

| run | trip, sine | from tt |
|---|---|---|
| tt (tt, 1.8 V, 27 C) | 1097.8 mV | |
| res and cap low, else tt | 1128.6 mV | +2.8% |
| res and cap high, else tt | 1088.4 mV | -0.9% |
| 85 C, else tt | 1145.1 mV | +4.3% |
| -40 C, else tt | 1054.4 mV | -4.0% |
| 1.98 V, else tt | 1097.8 mV | 0.0% |
| 1.62 V, else tt | 1098.1 mV | 0.0% |
| ff, else tt | 1084.5 mV | -1.2% |
| ss, else tt | 1110.3 mV | +1.1% |
| slow | 1053.9 mV | -4.0% |
| fast | 1159.3 mV | +5.6% |

- **Temperature was the cause.** The kit models high-po with the generic poly body's coefficient
  (+0.514e-3/K), so the threshold resistor's drop rises about 3% from 27 to 85 C and falls 3.4% to
  -40 C, about three quarters of the trip's move. The rest is the rectifier's conduction drop, which
  grows with temperature. No resistor of the kit has a negative coefficient that ngspice keeps
  (res_xhigh_po loses its coefficient there), and a difference of two high-po drops keeps the same
  coefficient.
- **Fix: the replica at a higher current density.** A replica device at m times a rectifier's
  current sits about n Vt ln m higher in Vgs, a term that grows with temperature and lowers the trip
  as the resistor raises it. Tried in scratch copies, trips at tt, slow and fast (sine):
  - four copies at twice the current, each with the rectifier's 47 kohm: 1058.5, 1023.2 and 1107.4
    mV (-3.3 and +4.6% from tt); the replica's own resistor drop doubled too and the threshold
    resistor had to grow with it, which kept most of the coefficient;
  - two copies at four times the current, each with a quarter of the rectifier's resistor, so only
    the Vgs term differs: 998.0, 980.0 and 1020.9 mV (-1.8 and +2.3%);
  - one copy at eight times the current: the trip fell below the bench's steps at slow;
  - the two-copy replica with the threshold resistor at 32.4 um (10.6 kohm, 0.53 V): 1089.1, 1071.2
    and 1111.4 mV for the sine and 1081.2, 1070.9 and 1104.0 mV for the tank's shape, -1.0, -2.6
    and +1.0% from the target. That is the detector now. The trip sits half a code step below the
    target at tt, because the loop lands up to one step above it.
- **Mismatch.** With two replica copies the 20 samples at tt trip between 1023.9 and 1144.9 mV
  (sine), 3.6% one sigma against 2.9% with eight, and the worst sample lies 7.19% from the target
  (sample 19, 1020.9 mV with the tank's shape), inside the 10% of threshold_mismatch.
- **Reference pin.** The larger drop raises the iref pin to 1.193, 1.296 and 1.088 V at tt, slow and
  fast (operating point of the detection block alone), 0.32 V below vdd at slow against 0.43 V
  before. The comparator's reference, vthr, rests at 0.22 V at slow.
- **Tank load, second and third attempts.** Rectifier and replica at l = 0.15 um cut the load to
  2.59 fF a side at tt and 2.87 fF at slow (.ac of the detection block alone, differential drive),
  inside the 3 fF, but the 20 samples spread to 971.8 to 1183.8 mV with one sample tripping below the
  bench's steps, so threshold_mismatch failed and the change was dropped. Two 1 x 1 um MIMs in series
  for each coupling, their middle node held by 47 kohm, gave 2.93 fF at tt and 3.54 fF at slow,
  because the middle node's own load takes back most of the gain, and was dropped. After three
  recorded attempts the load stays listed with its best figure, 3.01 fF at tt and 3.54 fF at slow at
  rest.

## Calibration bench cost

The calibration bench ran at a 5 ps step limit for about 1760 s of CPU at tt on a busy machine. With
KLU, a 5 ps limit gave the same code and amplitude for 8% less. At 8 ps with KLU the codes stay the
same and the amplitude lies within 1.1 mV of the 5 ps run at every corner (1150.5, 1050.6 and 1201.0
mV at tt, slow and fast with the first detector) for 0.62 of the CPU. At 12 ps the amplitude read 5
to 6 mV low at every corner, and at 10 ps ngspice stopped with a timestep too small at the start of a
clock edge, with either solver. The bench runs at 8 ps with KLU. Later, with the detector of the
next section, a 16 ps limit ran and kept the codes (8, 15 and 8) but read the amplitude 6.8, 5.6 and
9.0 mV low at tt, slow and fast, so the bench stays at 8 ps.

## Transient step and solver

The CI run on commit 48d5288 printed 25,799 s of CPU, and one run of each bench at tt on a quiet
machine (signoff sim, three benches at once) added up to about 5600 s a corner. Every
transient of the whole macro spends most of its time loading the 440 or so transistors (three
quarters of it in a band-6 run with ngspice's rusage), so the cost follows the number of time
points, and each bench runs at its step limit throughout.

- **The trapezoidal rule's phase error.** ngspice's trapezoidal rule carries a resonance at w through
  one step h as a rotation of 2 atan(w h / 2), so a run oscillates low by about (w h)^2 / 12. One
  band-6 transient at tt and 0.9 V read 2444.87, 2443.97, 2440.42 and 2426.57 MHz at 2.5, 5, 10 and
  20 ps, and 2445.17, 2445.17, 2445.21 and 2445.54 MHz taken back through that expression. At the
  top of band 0 (0.3 V) the corrected figures were 2647.50, 2647.65 and 2648.38 MHz at 2.5, 10 and
  20 ps. Every frequency of the macro's transients is now corrected (measure.trapezoidal_frequency),
  so the 5 ps runs of before read 1.2 MHz low. The model and bands runs take 10 ps. Tuning, pushing
  and settling, whose figures are differences of two runs at one step or a trim held to 25 MHz, take
  20 ps, as do main and startup, which read amplitudes only.
- **KLU.** The same band-6 run took 51 s with KLU against 66 s with Sparse. ngspice runs no .noise
  under KLU, and the op bench's DC sweeps took 32 s with it against 14 s without, so KLU is set in
  the transients only (option klu before tran).
- **Model windows.** The model's transients run 20 ns with a 12 to 20 ns window. Against 25 ns and 15
  to 25 ns, coverage stayed at 125.1, 9.3 and 8.7 MHz at tt, slow and fast, agreement moved by 0.003
  points and the overlap over temperature by 0.23 points at most.
- **Bands.** The bands bench no longer runs a transient. Its large-signal coverage estimate fed no
  row, and the model bench holds coverage over temperature.
- **Startup.** Resampling the tank noise every 100 ps in place of 50 ps took 20,005 time points
  against 12,522, so it stays at 50 ps.

The runs behind these figures are signoff sim at tt, slow and fast on the tree that was committed
with this note, against the CI run on commit 48d5288:

| row | 48d5288 | now | change |
|---|---|---|---|
| coverage | 123.4, 7.9, 9.8 MHz | 125.1, 9.3, 8.7 MHz | corrected frequencies |
| model_agreement | 0.044, 0.057, 0.02% | 0.044, 0.058, 0.02% | |
| phase_noise | -116.9, -118.9, -116.4 dBc/Hz | -117.0, -118.7, -116.4 dBc/Hz | |
| kvco_min | 30.21, 34.25, 24.62 MHz/V | 29.82, 35.04, 24.78 MHz/V | |
| kvco_max | 43.29, 57.71, 34.29 MHz/V | 43.3, 58.53, 34.62 MHz/V | |
| trim | 3.97, 1.08, 5.65 MHz | 5.55, 2.32, 7.1 MHz | corrected frequencies |
| settle | 0.296, 0.117, 0.548 MHz | 0.252, 0.113, 0.517 MHz | |
| startup, worst | 58.52 ns | 57.75 ns | |
| startup_hold, least | 99.8% | 99.3% | |
| main swing | 1332.8, 1248.1, 1347.6 mV | 1332.5, 1247.3, 1348.3 mV | |
| bank_stress | 30.6, 15.9, 28.0 mV | 30.9, 16.4, 28 mV | |

Coverage and trim moved by more than a tenth of their margins, because the transistor frequencies
are now taken back through the step's phase error, and the 5 ps runs read low by 1.2 MHz. The
pushing stretch row read 46.14 MHz/V at slow against 44.51.

## CI time after the second round

The CI run on commit 0e3ce9e, with SULTANK_SIDE_BY_SIDE at 1, printed 2755 s of wall time and
11,877 s of CPU, still over the 10,000 s budget. Its run folders put the time (first to last file of
each run, one simulation at a time) at 3033 s for calibration, 1890 s for the model bench and 1584 s
for its planted fault, 1474 s for settle, 908 s for tuning, 851 s for threshold, 749 s for startup,
360 s for pushing, 316 s for bands, 1005 s for main with its fault and the cell configurations, and
29 s for op.

- **Kept.** The model's transients run at 15 ps. Against 10 ps (both with a 14 ns window, model at
  every corner, signoff sim) coverage moved by 0.4 MHz, the overlap over temperature by 0.08 points
  and the phase noise by 0.2 dB at most.
- **Dropped: settle at 30 ps.** The slow corner's error read 0.453 MHz against 0.113 MHz at 20 ps,
  more than a tenth of its margin, for 15% less CPU.
- **Dropped: model transients of 14 ns** (8 to 14 ns window). The overlap over temperature at slow
  read 34.91% against 34.32% and the phase noise moved by 0.3 dB, so the amplitude had not settled.
- **Dropped: calibration at 16 ps.** Even with each cycle's extremes taken from a parabola through
  three samples, the amplitude read 4.8, 3.8 and 6.7 mV below the 8 ps run at tt, slow and fast.
- **Dropped: stopping the threshold bench's passes at the trip.** The trips stayed the same and the
  CPU did not fall (28 s against 29 s at tt).
- **Dropped: reltol of 3e-3.** A band-6 transient took 3% fewer iterations.

That run took 2755 s of wall time, because with one simulation at a time the model's planted fault
ran its three corners for 17 minutes. CI now runs two simulations a bench (SULTANK_SIDE_BY_SIDE=2)
and the four configurations at once. The CI run on commit a60d5bc, with the model at 15 ps and the
flow bench (about 290 s on one core) added, printed 1801 s of wall time and 10,589 s of CPU. The
budget is missed by 6% after three recorded rounds (25,799, 11,877 and 10,589 s) and stays open.
With the two-copy replica and no change to any bench, the CI run on commit a2d48f2, alone on the
machine, printed 1778 s of wall time and 10,222 s of CPU, 2% over the budget; the run on b908d61
printed 2191 s and 11,343 s with make calmismatch's three simulations running beside it.
The CI run on commit d7d3541, with every bench of CI running as before, printed 819 s of wall time and 4652 s of
CPU on a faster machine (the calibration bench at tt took 6 minutes of wall time), so the figure
follows the machine and the budget stays open until CI has run on two cores.
The calibration bench at 8 ps over 740 ns and the model bench, which runs six times with its planted
fault, take more than half of it.

## Loop against the threshold bench

In the CI run on commit 48d5288 the loop landed on codes 8, 15 and 8 at tt, slow and fast, at 0.33,
2.92 and 4.51% from the target. The strobes put the loop's trip between 1078.4 and 1102.1 mV at tt,
1049.7 and 1068.9 mV at slow, and 1121.1 and 1147.6 mV at fast. The threshold bench tripped at
1097.8 and 1095.4 mV (sine and shape) at tt and 1053.9 and 1053.7 mV at slow, inside those brackets,
and at 1159.3 and 1151.7 mV at fast, 1.0 and 0.4% above the bracket. The two agree within 3% at
every corner. vthr moved by 0.01 to 0.04 mV from the first strobe to the end of the run.

- **Landing at fast.** 4.51% from the target leaves 0.5% of margin at fast. The threshold itself sits
  5.4% above the target there (sine), and one code step is about 2% of the target, so the landing
  adds up to one step above the trip. Re-centring the threshold over the corners is the next attempt
  if a calibrated-code run needs the margin.
- **With the two-copy replica** (Threshold over the corners), signoff sim runs of the calibration
  bench at each corner on the tree committed as b53ebe4 landed on codes 8, 16 and 7 at tt, slow and
  fast, at 1103.6, 1089.3 and 1122.2 mV (0.32, 0.98 and 2.02% from the target), with the core at
  1.437, 1.704 and 1.418 mA. The loop's trip lay between 1078.3 and 1102.0 mV at tt, 1068.8 and
  1083.1 mV at slow and 1090.9 and 1120.9 mV at fast, and the threshold bench's trips (1089.1 and
  1081.2, 1071.2 and 1070.9, 1111.4 and 1104.0 mV, sine and shape) lie inside each bracket. vthr
  moved by 0.06 mV at most. The codes that make trimmed and the calibration_code row use are now 8,
  16 and 7.
- **Current with en low: the comparator's latch.** The main bench's disabled current rose from 76.7
  uA at tt (CI run on commit 9f4aaff) to 131.8 uA (commit 48d5288). Cause: the operating point with
  en low leaves the comparator's output SR latch at its metastable balance (q and qb both at 0.912 V
  at tt, 0.787 V at slow and 0.952 V at fast and -40 C, with det_clk low), and its NOR gates and the
  det_out inverter draw crossbar current until the latch falls to one side, between 1 and 2 ns into
  the run at tt and between 10 and 20 ns at slow. The main bench's 0.2 to 1.8 ns window reads that
  state. Fix: the en-low figure is read 30 to 40 ns into a run with en held low, 90.83, 86.31 and
  97.20 uA at tt, slow and fast (re-enable bench, make enable on the tree committed as 1586cc9, with
  the drawn cells extracted), against 147.52, 88.22 and 97.20 uA at the operating point; at fast the
  operating point has the latch resolved already. 90.8 uA is the 76.7 uA of commit 9f4aaff and the
  detector's 14.2 uA. The circuit was not changed, and det_out has no defined level until the first
  strobe.

## Calibration under mismatch

**Second run, two-copy replica.** make calmismatch on the tree committed as b53ebe4 (the detector of
Threshold over the corners). Every run ended with done high and low and error low, and vthr moved by
0.02 mV.

| run | code | tank differential peak | from 1.1 V | loop's trip between |
|---|---|---|---|---|
| nominal | 8 | 1103.6 mV | 0.32% | 1078.3 and 1102.0 mV |
| sample 1 | 7 | 1091.3 mV | 0.79% | 1063.3 and 1090.6 mV |
| sample 2 | 10 | 1159.5 mV | 5.40% | 1134.1 and 1157.8 mV |
| sample 3 | 8 | 1097.9 mV | 0.19% | 1075.7 and 1097.5 mV |
| sample 4 | 7 | 1114.9 mV | 1.36% | 1087.7 and 1114.3 mV |
| sample 5 | 8 | 1081.5 mV | 1.68% | 1059.3 and 1080.2 mV |
| sample 6 | 8 | 1146.6 mV | 4.24% | 1121.5 and 1146.2 mV |
| sample 7 | 10 | 1125.7 mV | 2.34% | 1101.9 and 1124.0 mV |
| sample 8 | 7 | 1089.9 mV | 0.92% | 1063.3 and 1090.1 mV |
| sample 9 | 8 | 1103.8 mV | 0.35% | 1078.4 and 1102.9 mV |
| sample 10 | 10 | 1123.4 mV | 2.13% | 1099.4 and 1122.0 mV |

- **Sample 2 misses 5%.** It lands 5.40% above the target, the only one of ten outside, as in the
  first run (sample 1 at 5.13% there, 0.79% here). The threshold now spreads 3.6% one sigma over 20
  samples (Threshold over the corners), against 2.9% with eight replica copies, and the loop still
  adds up to one code step above the trip, so a part whose threshold sits high lands past 5%. The
  landings lie between 1081.5 and 1159.5 mV, against 1090.0 to 1156.4 mV in the first run. The miss
  stays listed in signoff/pending after this second attempt.

**First run, eight-copy replica.**

make calmismatch ran the calibration bench at tt under 10 mismatch samples of the whole macro on
commit 48d5288 (its tree before the as_printed line, which changes no figure). Every run ended with
done high and low and error low after 10 clocks, and vthr moved by 0.01 mV at most.

| run | code | tank differential peak | from 1.1 V | loop's trip between |
|---|---|---|---|---|
| nominal | 8 | 1103.7 mV | 0.33% | 1078.4 and 1102.1 mV |
| sample 1 | 10 | 1156.4 mV | 5.13% | 1136.2 and 1155.2 mV |
| sample 2 | 9 | 1134.9 mV | 3.17% | 1111.7 and 1134.3 mV |
| sample 3 | 9 | 1122.3 mV | 2.02% | 1097.6 and 1122.9 mV |
| sample 4 | 7 | 1115.0 mV | 1.37% | 1087.9 and 1114.4 mV |
| sample 5 | 11 | 1151.6 mV | 4.69% | 1127.8 and 1150.7 mV |
| sample 6 | 6 | 1097.6 mV | 0.22% | 1069.5 and 1097.0 mV |
| sample 7 | 10 | 1125.9 mV | 2.35% | 1102.0 and 1124.1 mV |
| sample 8 | 7 | 1090.0 mV | 0.91% | 1063.4 and 1090.3 mV |
| sample 9 | 9 | 1126.6 mV | 2.41% | 1102.9 and 1125.9 mV |
| sample 10 | 10 | 1123.5 mV | 2.14% | 1099.5 and 1122.1 mV |

- **Sample 1 misses 5%.** It lands 5.13% above the target. The threshold's own spread is 2.9% one
  sigma (threshold bench, 20 samples), and the loop adds up to one code step (about 2%) above the
  trip, so a part whose threshold sits high lands past 5%. The configuration's rows on the samples
  report it as a miss, and make calmismatch exits non-zero. The miss stays listed in signoff/pending
  as a first attempt.
- The same make run reported the vthr rows as not measured, because every sample printed 0.01 mV
  and signoff took that for a figure in the wrong unit. The calibration bench now declares
  vthr_drift_mv as printed.

## Inductor Q spread

make qspread runs the calibration bench at every corner with the inductor's series resistance set
for a Q of 9 (5.03 ohm) and of 15 (3.02 ohm) at 2.4 GHz, the 3 nH kept (inductor_r in the corner).

**Second run, two-copy replica.** make qspread on the tree committed as b53ebe4 (the detector of
Threshold over the corners). The Q of 12 rows are the signoff sim runs of the calibration bench on
the same tree (Loop against the threshold bench). Every run ended with done high and low and error
low, and vthr moved by 0.07 mV at most.

| corner | Q | code | tank differential peak | from 1.1 V | core current | loop's trip between |
|---|---|---|---|---|---|---|
| tt | 9 | 19 | 1099.2 mV | 0.07% | 1.928 mA | 1080.3 and 1098.9 mV |
| tt | 12 | 8 | 1103.6 mV | 0.32% | 1.437 mA | 1078.3 and 1102.0 mV |
| tt | 15 | 2 | 1108.4 mV | 0.76% | 1.160 mA | 1077.9 and 1107.4 mV |
| slow | 9 | 31 | 1076.8 mV | 2.11% | 2.285 mA | 1064.0 and 1076.6 mV |
| slow | 12 | 16 | 1089.3 mV | 0.98% | 1.704 mA | 1068.8 and 1083.1 mV |
| slow | 15 | 8 | 1094.7 mV | 0.48% | 1.368 mA | 1069.8 and 1082.3 mV |
| fast | 9 | 17 | 1119.1 mV | 1.74% | 1.878 mA | 1096.9 and 1118.2 mV |
| fast | 12 | 7 | 1122.2 mV | 2.02% | 1.418 mA | 1090.9 and 1120.9 mV |
| fast | 15 | 1 | 1106.7 mV | 0.61% | 1.133 mA | 1070.5 and 1107.8 mV |

- Every case lands within 5% of the target, so the fast misses of the first run (5.43% at a Q of 9
  and 6.79% at 15) are mended by the second attempt.
- **The range is used to both ends.** At slow with a Q of 9 the loop lands on code 31, the top, with
  code 30 still below the target: a part with a Q much under 9 at the slow corner would end with low
  high. At fast with a Q of 15 it lands on code 1 after 12 clocks, code 0 having read 1070.5 mV,
  below the target, so one code is left below it; a part with a Q much over 15 at the fast corner
  would end at code 0 above the target. The segment range covers the Q spread of 9 to 15 at every
  corner with no code to spare at the top and one at the bottom.
- make qspread exited non-zero in this run only because the calibration_code row, which compares a
  landing with make trimmed's code, found no code for the Q corners and so no figure. Each Q corner
  now carries the code it landed on here as calibrated_code, and the calibration bench holds a later
  run to it, so the row judges make qspread as it judges CI. That was not run again this time.

**First run, eight-copy replica.** make qspread on the tree committed as 5f5ea77; the Q of 12 rows
are those of the CI run on commit 0e3ce9e. Every run ended with done high and low and error low
after 10 clocks, and vthr moved by 0.04 mV at most.

| corner | Q | code | tank differential peak | from 1.1 V | core current | loop's trip between |
|---|---|---|---|---|---|---|
| tt | 9 | 19 | 1099.5 mV | 0.05% | 1.929 mA | 1080.5 and 1099.0 mV |
| tt | 12 | 8 | 1103.7 mV | 0.33% | 1.437 mA | 1078.4 and 1102.1 mV |
| tt | 15 | 2 | 1108.5 mV | 0.77% | 1.160 mA | 1078.0 and 1107.5 mV |
| slow | 9 | 30 | 1064.5 mV | 3.23% | 2.251 mA | 1048.6 and 1064.1 mV |
| slow | 12 | 15 | 1067.9 mV | 2.92% | 1.660 mA | 1049.7 and 1068.9 mV |
| slow | 15 | 7 | 1068.3 mV | 2.88% | 1.324 mA | 1044.9 and 1069.9 mV |
| fast | 9 | 19 | 1159.7 mV | 5.43% | 1.970 mA | 1138.1 and 1159.2 mV |
| fast | 12 | 8 | 1149.6 mV | 4.51% | 1.465 mA | 1121.1 and 1147.6 mV |
| fast | 15 | 3 | 1174.7 mV | 6.79% | 1.229 mA | 1141.2 and 1174.8 mV |

- The loop stays inside its range in every case. At slow with a Q of 9 it lands at code 30, one step
  below the top, so a part with a lower Q at the slow corner would raise low.
- **The fast corner misses 5% at both ends of the spread** (5.43% at a Q of 9 and 6.79% at 15). The
  detector trips 2 to 4% high at fast (the loop's brackets above), and at a Q of 15 one code step
  near code 3 is a larger share of the current, so the landing lies further above the trip. Both
  cases are listed in signoff/pending as a first attempt. The other rows were not run at these Q
  values.

## Logic through the flow

amp_trim runs through the stock OpenROAD flow for sky130hd with flow/config.mk and
flow/constraint.sdc, and flow/run.sh then runs OpenSTA on the routed netlist and the flow's SPEF, once
with the slow Liberty (ss, 100 C, 1.60 V) and once with the fast (ff, -40 C, 1.95 V), each with a 5%
derate early and late. The flow bench runs that script and reads the router's log, the two slack
reports and the final cell report.

- The flow repairs both corners (CORNERS = slow fast), with a hold margin of 0.15 ns, and repairs
  timing after the clock tree with the SDC read again, because the port budgets count from the
  built tree.
- Inputs and outputs each take 40% of the 31.25 ns period, for a controller on the same reference.
  en and rst_n get the same budget, although amp_trim synchronises en. The slack reports therefore
  judge en as a synchronous input, which is the harder case.
- **The flow failed under make test.** In the first CI run with the flow bench (commit 5f5ea77) the
  flow stopped after the floorplan with "Target 'finish' not remade because of errors" and no error
  of its own. make test now runs the four configurations under make -k -j 4, and its flags and job
  server reached the flow's make through the environment. flow/run.sh clears MAKEFLAGS, MFLAGS and
  MAKELEVEL before it calls the flow, and the flow bench then passed under the same make call and in
  the CI run on commit a60d5bc.
- Both corners are timed with the flow's one nominal SPEF, not with maximum RC at slow and minimum
  RC at fast.
- One run of the flow bench took 4 min 47 s of wall time and 288 s of CPU on one core (signoff sim on
  the tree committed as 5f5ea77, outside make). Global and detailed routing took 72 and 84 s of it.

That run and the flow bench in the CI run on commit a60d5bc gave no route violations, setup slack of 14.31 and 17.10 ns and hold slack of 0.526 and
0.196 ns at slow and fast, with 238 cells and 2030.7 um2 of cells in a 65 by 65 um die. The worst
hold paths are a register's own loop at fast and the reset removal check, which the flow repaired
with four hold buffers after the clock tree. Neither the flow's GDS nor its netlist was checked by
DRC or LVS outside the flow.

## Rows at the calibrated codes

The decks and command benches take the tail code from a corner's trim_code, and keep the reset code
20 where a corner gives none (signoff writes a corner's parameters again at the end of a deck, after
its own default, and macro.deck does the same for the command benches). make trimmed runs
trimmed/sultank_trimmed.toml, whose corners tt_trimmed, slow_trimmed and fast_trimmed carry the codes
8, 16 and 7 that the calibration bench landed on with the two-copy replica (Loop against the
threshold bench; 8, 15 and 8 in the CI run on commit 0e3ce9e before it). The calibration
bench is told the same codes on its command line and prints its distance from them, which the
calibration_code row holds to one step. A unit test checks that the two lists agree.

**Second run, two-copy replica (codes 8, 16 and 7).** make trimmed on the tree committed as
b53ebe4 met every binding row at all three calibrated corners: main swing 1121.7, 1185.7 and 1104.4
mV at tt, slow and fast, supply current 2.361, 2.548 and 2.460 mA, headroom 205.5 mV at slow,
startup 56.35 ns at slow and 85 C, coverage 6.5 MHz at fast, trim 10.3 MHz at tt, overlap 35.81%
(fast, sample 18), settle 0.644 MHz and bank_switch_node 1.609 V at fast, bank_stress 20.4 mV at
slow, model_agreement 0.06% and overlap over temperature 34.41% at slow. The phase-noise estimate is
-118.1 and -118.7 dBc/Hz at tt and slow but -114.0 dBc/Hz at fast, where the code fell from 8 to 7:
the model's tank amplitude is 1.101 V and the bias FM -114.7 dBc/Hz (Leeson's part -122.1). That
misses the -115 dBc/Hz of phase_noise_stretch and of this work's goal, and meets the binding
phase_noise row (-110). pushing_stretch read 48.79 MHz/V at slow.

- **Phase noise at fast at the calibrated code, three attempts.** At code 7 the bias FM leads, and
  its largest parts at 1 MHz are the mirror gate filter's 1.8 Mohm (53% of the FM noise) and the gm
  cell's gn bias resistor (34%), from the model bench's .noise run.
  1. A 1.07 pF MIM from mirror_gate to vss beside the gates' 1.1 pF (the filter's corner from 80 to
     40 kHz): -114.5 dBc/Hz (model bench at fast_trimmed in a scratch copy of b53ebe4). The filter
     resistor's part fell to 30%, and the gn resistor's led.
  2. A 3.2 pF MIM there: -114.5 dBc/Hz again. The model's tank amplitude fell from 1.101 to 1.082
     and 1.069 V over the two trials and its tail sensitivity rose from 154 to 176 and 193 MHz/V:
     the larger capacitance holds the gate against the oscillation's Miller kick through the model's
     20 ns window, so the model reads a less settled and lower current. Neither MIM went in.
  3. Landing one code higher at fast, by a threshold about 1% higher: code 8 gave -115.1 dBc/Hz in
     the first run below, but that placement is the one that missed 5% at fast in the Q spread
     (5.43 and 6.79%), which the two-copy replica mended. Not run again.
  The gn resistor lies in the drawn gm cell. The miss stays listed in signoff/pending with -114.0
  dBc/Hz.

**First run, eight-copy replica (codes 8, 15 and 8).** make trimmed on the tree committed as 5f5ea77 met every binding row at all three calibrated
corners. The datasheet's Amplitude trim section has the table. Against the reset code the macro
draws 0.26 to 0.69 mA less, the swing at the divider falls to 1121.9 mV at tt, and the margins that
move most are coverage at fast (6.5 against 8.7 MHz) and the phase-noise estimate at fast (-115.1
against -116.4 dBc/Hz, the tank's peak falling from 1.399 to 1.130 V). The estimate stays at or
below -115 dBc/Hz at every corner, with 0.1 dB to spare at fast. The pushing stretch row reads 50.15
MHz/V at slow. Nothing was changed in the design for these runs.
