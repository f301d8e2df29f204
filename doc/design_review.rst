Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic and reported only faults they could show. A second
reading of the plan against the specification added cases S1 and S2. Each finding below keeps its
failing case, the fix, and the test or run that covers it. Findings R3, R4 and R7 concern parts
that are not built yet, so their rows stay on the pending list until the model exists.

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
     - ``headroom`` at every corner (244 mV at slow, schematic, full sign-off run of 21 December 2026), ``main_every_corner``
   * - R2
     - One varactor slice spreads its step over about 0.4 V, giving over 80 MHz/V at the centre and under 5 MHz/V at 0.4 V.
     - high
     - Three slices a side, with steps centred near 0.5, 0.9 and 1.3 V from ground-referenced levels that follow the nfet_01v8 threshold.
     - ``kvco_min`` and ``kvco_max`` at every corner (schematic until the varactor is drawn)
   * - R3
     - At the cap-high corner a MIM unit grows about 15% while the MOS fine range does not, and overlap falls to 28 to 32%.
     - high
     - LSB cut to 33 fF, the step held to at most 0.63 of the fine range at slow. A 38 fF step was tried for coverage at fast and dropped, because half a step plus drift then came within 2 MHz of the trim limit at slow.
     - ``overlap`` with 20 mismatch samples and ``coverage``, pending until the model exists
   * - R4
     - Rerunning a full model bench for every mismatch sample and every fault pushes CI past an hour.
     - high
     - Mismatch samples only on a light .ac bench (bands), faults aimed at short benches (main at tt).
     - CI prints its wall time, and the README keeps the time of each bench; pending for the bands bench
   * - R5
     - Bias noise on vvar and the mirror gate, filtered only above 8 MHz, reaches the carrier as FM at -110 to -114 dBc/Hz.
     - high
     - vvar and the mirror gate are filtered below 100 kHz, and a one-shot fast-charges the filters after en rises.
     - ``phase_noise`` once the model adds the bias FM terms (pending), ``startup``
   * - R6
     - Off bank switches biased at vdd peak near 2.4 V at the fast corner.
     - medium
     - Off switch nodes sit at voff, about 0.55 vdd.
     - project goal ``main.bank_vmax_v`` at every corner (still open, see the pending list)
   * - R7
     - One scalar large-signal correction passes agreement at 0.9 V while the fine range is 3 to 5% off.
     - medium
     - The correction is fitted per band and tuning point, at points disjoint from the agreement points.
     - ``model_agreement``, pending until the model exists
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
