Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic and reported only faults they could show. A second
reading of the plan against the specification added cases S1 and S2. The first cut was then read
and run again as a designer would, and a reviewer who had no part in the revised plan read it
against the specification, which gave L1 to L9. Each finding below keeps its failing case, the fix,
and the test or run that covers it. The model figures named here (R3, R5 and R7) come from the CI
run of 22 December 2026 on commit 9f4aaff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With MN DC-coupled, the two thresholds alone take about 1.6 V at ss, -40 C and 1.62 V, and the tail is crushed.
     - high
     - MN's gate is MIM-coupled from tank_p and held at vbn by a replica, so MN needs only its saturation voltage. MP stays DC cross-connected.
     - ``headroom`` at every corner (205.9 mV at slow, extracted, CI run of 22 December 2026), ``main_every_corner``
   * - R2
     - One varactor slice spreads its step over about 0.4 V, giving over 80 MHz/V at the centre and under 5 MHz/V at 0.4 V.
     - high
     - Three slices a side, with steps centred near 0.5, 0.9 and 1.3 V from ground-referenced levels that follow the nfet_01v8 threshold.
     - ``kvco_min`` and ``kvco_max`` at every corner, on the extracted varactor
   * - R3
     - At the cap-high corner a MIM unit grows about 15% while the MOS fine range does not, and overlap falls to 28 to 32%.
     - high
     - LSB cut to 33 fF, the step held to at most 0.63 of the fine range at slow. A 38 fF step was tried for coverage at fast and dropped, because half a step plus drift then came within 2 MHz of the trim limit at slow. After the first extraction the unit MIMs grew to 6.5 um (see L6), and the overlap is 39.33% at worst under 20 mismatch samples at tt (extracted, CI run of 22 December 2026).
     - ``overlap`` with 20 mismatch samples on the bands bench, ``coverage`` over -40 to 85 C at every corner (5.6 MHz at slow, model), and the project's ``overlap_over_temperature`` (34.16% at slow, nominal, model)
   * - R4
     - Rerunning a full model bench for every mismatch sample and every fault pushes CI past an hour.
     - high
     - Mismatch samples only on a light .ac bench (bands), faults aimed at short benches (main at tt).
     - CI prints its wall time, and the README keeps the time of each bench
   * - R5
     - Bias noise on vvar and the mirror gate, filtered only above 8 MHz, reaches the carrier as FM at -110 to -114 dBc/Hz.
     - high
     - vvar and the mirror gate are filtered below 100 kHz, and a one-shot fast-charges the filters after en rises.
     - ``phase_noise`` at every corner, whose estimate adds the bias FM of the varactor slices' x nodes (fed from vvar), the tail node and vbn (-116.2 dBc/Hz at fast, of which the bias FM is -117.1 dBc/Hz), and ``startup``
   * - R6
     - Off bank switches biased at vdd peak near 2.4 V at the fast corner.
     - medium
     - Off switch nodes sit at voff, about 0.55 vdd.
     - ``bank_switch_node`` at every corner (see L2 and L8)
   * - R7
     - One scalar large-signal correction passes agreement at 0.9 V while the fine range is 3 to 5% off.
     - medium
     - The correction is fitted per band and tuning point, at points disjoint from the agreement points.
     - ``model_agreement`` at every corner (0.056% at worst, at slow), at 0.4, 0.9 and 1.4 V. The fit uses 0.3, 1.0 and 1.5 V, and the bench fails if the two sets meet. A temperature term, fitted at the far end of the range, was added after the coverage miss in the design notes (Model).
   * - R8
     - A 20 ns bias time constant brings a moderate-inversion tail within 10% only after about 90 ns.
     - medium
     - The one-shot fast-charge of R5, with growth and bias settling budgeted separately.
     - ``startup`` at -40 and 85 C at every corner
   * - S1
     - The tuning bench picked a fresh code at each corner's temperature and supply, while a part is trimmed once on the tester. A drift of 10 MHz after trim was invisible.
     - high
     - The tester readings are taken at 27 C and 1.8 V on the corner's process, the code is kept, and the error is measured at the corner's own temperature and supply. The trim budget now carries drift.
     - ``trim`` at every corner
   * - S2
     - The lowest slice needs vvar1 below ground at ss and -40 C if its step is to sit at 0.6 V, so KVCO falls under 15 MHz/V at 0.4 V.
     - high
     - The slices use L = 1 um, whose large-signal step sits only 0.40 V above vvar at ss and -40 C, with the lowest step centred at 0.5 V. vvar1 stays above ground at every corner.
     - ``kvco_min`` at the slow corner
   * - L1
     - In an 800 ns main run at tt, vvar1 to vvar3 sat 0.16 to 0.45 V below their operating levels 770 ns after enable, and band 8 ran 22 MHz below a settled part.
     - high
     - Fixed at the cause (L5). The one-shot lasts about 120 ns at tt, the filter switches are 2 um wide, and voff has a stiff divider during the one-shot.
     - ``settle`` at every corner, bands 0 and 8
   * - L2
     - Every kit inverter sees 1.98 V at the fast corner, so a goal of 1.95 V on every pair of bank terminals could never hold there, and it hid the enable step.
     - medium
     - Two rows replace the goal. ``bank_stress`` holds every pair of bank terminals to the corner's vdd plus 50 mV after enable. ``bank_switch_node`` holds every pair with a switch node, less an on switch's gate against its own channel, to 1.95 V. The bits now turn on at the end of the one-shot, after the tank has dropped, and stronger drivers and a MIM on each onK hold the switch gates near the rails.
     - ``bank_stress`` and ``bank_switch_node`` at every corner
   * - L3
     - The pushing bench ran band 8, which is 2.23 to 2.50 GHz over the corners, while the row is at 2.44 GHz.
     - medium
     - The pushing bench is a command bench that trims from the two tester readings and measures in the picked band.
     - ``pushing_stretch`` (a stretch row, missed at slow after three recorded attempts)
   * - L4
     - Coverage over -40 to 85 C was unverified, with margins of 10 to 20 MHz at the corners' own temperatures.
     - high
     - The bands bench prints a coverage estimate, and ``make crossings`` runs it at each process at both temperature ends. The bank was re-centred on the extracted cells (L6).
     - ``make crossings``, recorded in the design notes, and ``coverage`` over -40 to 85 C at every corner (5.6 MHz at slow and 9.1 MHz at fast, model)
   * - L5
     - With en low the ladder was off and the filters held at 0 V, and the ladder's taps could not charge the follower gates before the one-shot closed.
     - high
     - The ladder, the followers, the filters and the pfet bias stay on while en is low, and series switches turn off the vbn and vbuf legs. The macro draws 76.7 uA with en low at tt, the reference's 50 uA included (main, extracted, CI run of 22 December 2026).
     - ``settle``
   * - L6
     - A dummy unit across the tank and the extracted bottom plates would use up the slow corner's top margin.
     - high
     - The dummy has every terminal on vss. After the first extraction moved every band down by about 7% (bands, signoff sim at slow, extracted), the unit MIMs went from 6.35 to 6.5 um and the fixed MIM from 20.2 to 18.1 um.
     - coverage estimate of the bands bench at each process and temperature end (``make crossings``), and ``coverage`` at every corner (model)
   * - L7
     - At enable each off node drops about 0.7 V and refills from voff, and band 0 has 30 off nodes, so a fix checked at band 8 alone could leave band 0 outside 2 MHz.
     - medium
     - ``settle`` runs bands 0 and 8. voff has a stiff divider during the one-shot, and the unit bias resistors are 50 kohm.
     - ``settle`` (band 0 is the worst band at every corner)
   * - L8
     - The tank-driven stress figure counted pairs held at vdd by the drivers, such as a driver pfet's gate against its source.
     - medium
     - ``bank_switch_node`` takes only pairs that include a unit's switch node, and leaves out an on switch's gate against its own channel while that gate is high.
     - ``bank_switch_node`` at every corner
   * - L9
     - The n-side unit MIMs were written with tank_n second, so half the bottom plates sat on tank_n against the layout plan.
     - medium
     - The n-side MIMs are written tank_n first, so both bottom plates of a unit sit on its switch nodes.
     - ``lvs`` on the bank
   * - V1
     - At slow the bank's bits turned on 155 to 166 ns after enable, when the one-shot ended, and the amplitude fell to 52 to 58% of its final value after 150 ns (startup, slow, CI run on commit 9f4aaff).
     - high
     - bank_en has its own delay, a diode-sized finger mirrored from iref discharging 2.5 pF of MIM, about 70 ns. The filter short and the stiff voff divider still run to the one-shot's end.
     - the project's ``startup_hold`` at every corner at -40 and 85 C, with ``settle``, ``bank_stress`` and ``bank_switch_node``
   * - V2
     - The straps joining the three drawn cells, the buffer, the detector and the inductor were in no netlist. A 175 um met5 bus carries about 25 fF a side, which moved band 8 at tt from 2.391 to 2.3785 GHz against 5.6 MHz of top margin at slow.
     - high
     - spice/loads/tank_bus.spice holds the estimate from a floorplan of the core (design notes, Tank bus) in every configuration, and the fixed MIM went from 18.1 to 17.87 um.
     - ``coverage`` and ``overlap`` at every corner with the estimate in
   * - A1
     - Segments switched at their gates drain the 1.8 Mohm filtered mirror gate, so every later trial of a calibration reads low and ends at code 31.
     - high
     - cal closes the mirror gate filter's bypass while amp_trim works. Switching at the gates still left 10% of a 16 to 15 step after one clock with cal high, so the segments are switched in their drains, with their gates on mirror_gate.
     - the tail_step deck at tt (design notes, Amplitude trim) and the calibration bench at every corner
   * - A2
     - No row is signed off at the code that a trimmed part runs, where the Leeson part and the tail's FM get worse.
     - high
     - Every row stays signed off at the reset code 20. Running every row at the calibrated codes (make trimmed) is the next piece of work, and the target may move with it.
     - none yet; listed in the README and the datasheet
   * - A3
     - With en falling during a calibration the remaining strobes compare nothing and any code can be stored with done raised.
     - medium
     - en enters amp_trim through a two-flop synchroniser, start is taken only after W = 7 clocks of en, and en falling while busy restores the previous code and raises error.
     - ``logic_bench`` (en falling at every clock of the search), ``logic_reset``, and the planted logic fault
   * - A4
     - An inductor Q of 9 lies beyond the code range at slow.
     - medium
     - 22 fixed fingers and segments of 1 to 16 fingers give 22 to 53 fingers, with code 20 the 42 of the first cut. Code 0 starts at slow at both temperatures.
     - the least_code deck at slow; the Q spread runs (make qspread) come with the next piece of work
   * - A5
     - A calibration from enable adds about half an hour of CPU to a CI that already ran long stretches on three simulations.
     - medium
     - settle, tuning, pushing and model run their independent simulations side by side, up to four at once, each on one thread. The calibration bench runs once a corner and stops 740 ns after enable.
     - .ci/run prints its wall time, and the README keeps each bench's time
   * - V4
     - The current-reuse tank is not symmetric (at slow tank_p rises 603 mV and tank_n 510 mV above their means, with 35 mV of second-harmonic common mode), and the rectifier's shared source followed the larger excursion. The loop landed 4.6% above, 4.5% below and 9.3% above the target while the threshold bench tripped 1.5% below to 3.3% above (CI run on commit d2cadda).
     - high
     - Each follower takes its gate from one tank node and its source from the other through equal 1 x 1 um MIMs, so its Vgs carries the differential voltage, and the two half-wave peaks are averaged. The threshold bench drives a sine and the tank's own shape at each corner, and the calibration bench prints every strobe.
     - ``threshold`` (sine and shape) and ``calibration_amplitude`` at 5% at every corner, and the loop's trip against the threshold bench's in the design notes
   * - V5
     - The detector was switched off with en and its threshold node had a 66 ns filter, so vthr was still rising at the first strobe (0.431 V against 0.447 V at the end, slow) and vdet - vthr drifted by 5 to 8 mV after done, about 6% of amplitude.
     - high
     - The detector has no enable and runs from the iref pin, which flows with en low, and its own time constants are 0.3 to 4 ns. It costs 14 uA with en low at tt.
     - the project's ``calibration_detector_settled`` (vthr within 1 mV from the first strobe to the end) at every corner
   * - V6
     - A full CI took 16,600 s of CPU on eight cores (commit d2cadda), past CI's 2-hour stop on a two-core machine.
     - high
     - A CPU budget of 10,000 s for a full CI, printed by .ci/run. The threshold bench steps its amplitude once a clock in a coarse and a fine pass at a 20 ps step, and the calibration bench runs at an 8 ps step with KLU, each checked against a 5 ps run. The other shortened benches are named in the README.
     - .ci/run prints its wall and CPU time, and the README keeps each bench's time
   * - E1
     - After a long on period, 275 ns of en low at slow left the one-shot unfired and the core off.
     - high
     - The documents give 300 ns as the least en-low time, and en low through power-up.
     - ``make enable``, outside CI
