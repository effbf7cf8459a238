Design review
=============

The plan of the channel was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults that they could show. The plan was then fixed, and every serious finding is covered by a bench or a test. The severity is the reviewers' own. Nothing in this table was simulated at review time. DR-12 to DR-16 come from a later review of the amended wake-up section, made the same way, and DR-17 to DR-21 from the review of the channel with the whole specification built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The reference gate of ``discri`` was AC coupled from a replica output that switches off in run. Its 0.85 V fall is about 35 fC at the gate, so ``hit`` fires as ``ready`` rises and the threshold needs 5.2 tau_ac (6 us at tt, 8 us at ss_cold) to come back.
     - serious
     - ``quiet`` comes from ``bias`` and is driven whenever ``bias_en`` is asserted. Replicas feed only the hold switches.
     - ``function`` at every corner counts any hit outside a charge window, the one at ``ready`` included. ``wake`` at every corner.
   * - DR-2
     - The wake bench read its own pulse train. Charges of 2 fC every 200 ns are a mean current of 10 nA, which the coupling removes, so the settled threshold moves by 0.46 fC (1.15 fC at ss_cold) and ``wake_us`` read 1.7 us at tt and 3.1 us at ss_cold whatever the circuit did, and only on the pulse grid.
     - serious
     - The threshold is taken from a channel woken with no charges. The gain is taken pulse by pulse against the same train on a channel that is awake from its operating point, and both crossings are interpolated.
     - ``wake`` rows, and the known-answer tests of the wake-time arithmetic in ``tests/test_measure.py`` (gain or threshold later, a record that never settles).
   * - DR-3
     - With the baseline one threshold below zero, the peak of ``dp - dn`` over the charge reads half the gain for 2 fC at a 1 fC threshold.
     - serious
     - Gain is the peak minus the baseline just before the pulse, over the charge.
     - ``gain`` rows. The same arithmetic is used in ``wake`` and its tests.
   * - DR-4
     - A charge at S2 when ``hold_cpl`` opens is frozen onto the signal capacitor. At ss_cold 2 fC leaves 1.43 fC of error and a wake-up of 3.3 to 3.7 us, and a 10 fC hit moves the threshold by about 10 fC until tau_ac removes it.
     - serious
     - No bench charge falls in the 150 ns before release 3. A recorded case with 10 fC at release 3 measures the recovery, and the datasheet states it.
     - ``recovery_10fc_us`` printed by the ``recovery`` run of the datasheet's configuration (``make plots``) at every corner, and stated in the datasheet. It gates nothing, so it runs outside CI.
   * - DR-5
     - A sequencer clocked at 40 MHz in sleep draws about 0.9 uA a flop, so two synchroniser flops and the analog share make 3.1 uA against 2 uA. ``d_cosim`` draws no supply current, so the sleep row would pass on a failing circuit.
     - serious
     - Sleep is clockless inside the IP. A kit clock gate passes the clock only while ``en`` is high or a sequence runs, ``en`` low resets the sequence, and the reset is released through two flops on the gated clock. The sleep bench must count the gate-level sequencer at transistor level.
     - ``sleep`` at 85 C at every corner, with the sequencer as its routed gate-level netlist in the kit's standard-cell transistors and the clock running at the pin. The logic bench checks that neither the gated clock nor any flop moves in sleep.
   * - DR-6
     - With the 10 ns test charge and tau = 12.5 ns the shaping walk alone is 10.6 to 12.4 ns at ss with passives high, and 15.6 to 17.4 ns with a 5 ns comparator term.
     - serious
     - The CR and both RC are near 9.5 ns (peaking about 25 ns), and the comparator's overdrive term is budgeted at 4 ns.
     - ``walk`` at both temperatures at every corner.
   * - DR-7
     - S1 was DC coupled from ``out`` through R1. ``out`` needs at least 0.95 V for the cascode while S1's gate sits at 0.55 V with a DC gain of 3, so S1 and S2 sit in the rails.
     - serious
     - An NMOS source follower between ``out`` and R1, and ``out`` held at 2 V_GS by the ``vfeed`` replica in ``bias``, so each stage's input sits at its own V_GS.
     - The DC level table printed by ``gain`` at every corner, at 0 and 100 nA.
   * - DR-8
     - Steps taken from pairs of firing-charge searches read about 0.8 resolutions high, so a circuit that meets 0.040 fC reads 0.047 fC.
     - serious
     - The trim is measured in DC, as the baseline of ``dp - dn`` at each code from an operating point with a tight reltol, converted to charge in the same deck.
     - ``trim`` rows, and the known-answer tests of the span and step arithmetic (one wide step at either end, either side short, a short table, a level outside the curve).
   * - DR-9
     - CI time was undercounted. The plan's own run times give about 95 core-minutes, and about 135 with the planted faults.
     - minor
     - A budget of 120 core-minutes with faults. The threshold search starts from the DC estimate and the wake starts from the sleep operating point.
     - CI wall time, core count and CPU time printed by ``.ci/run`` and written in the README with the run.
   * - DR-10
     - The parallel noise term was 280 e. Mf carries 400 nA and the sink adds its own shot noise, so it is about 400 e.
     - minor
     - Budget corrected. The sink is a long, low-gm device.
     - ``enc`` at both temperatures at every corner.
   * - DR-11
     - The drift at ``out`` that moves the threshold by 0.2 fC is 0.54 mV, not 0.7 mV.
     - minor
     - Text corrected.
     - None needed.
   * - DR-12
     - While ``hold_cpl`` holds both discri gates at ``vcm``, the quiet channel sits on the awake baseline, so a wake time read at the first entry into the 0.2 fC band would pass about 1.1 us after ``en``, before release 3 freezes its error.
     - serious
     - Each criterion's time is its last entry into its band, and the record runs at least 3 tau_ac past release 3.
     - A known-answer test of the wake arithmetic with a record that is inside the band during the hold, leaves it at release 3 and comes back.
   * - DR-13
     - Thirty unit gates switched onto a bias line at the settle edge would pull it to a few percent of its level and restart the runaway of the first cut. ``vcasn`` and ``rep_pre`` were missing from the lines that must be up.
     - serious
     - Boost gates sit on their lines from bias start, the boost branches are switched in series, and every preamplifier line is up within bias start.
     - ``wake`` at every corner, with every line printed at the start of settle.
   * - DR-14
     - Release 1 waits on ``vfeed``, whose time constant grows with absolute temperature, so a release 1 sized at ss_cold leaves about 3.5 mV at ``out`` at ff_hot, which freezes 1.3 fC.
     - serious
     - Each phase length is a parameter of ``wake_seq``, and its default is set at the corner where that phase is slowest.
     - Residues of ``out`` and S2 at release 3 printed by ``wake`` at every corner.
   * - DR-15
     - The model and the transistors run the same sequencer, so their wake-up times differ only in the residue frozen at release 3. Without that term the model reads 15 to 24% fast, and taking it from the wake bench itself would be circular.
     - serious
     - The agreement bench runs its own wake deck of the preamplifier, shaper and bias, and the model applies those residues as a step on the coupling capacitor.
     - ``model_agreement`` at every corner, and ``wake_model`` on the model alone. The agreement bench's deck is a woken ``channel_core`` beside an awake one, so a slip in any block reaches the residues.
   * - DR-16
     - The replica's enable was named after a phase that the sequencer does not produce, which would leave the shaper held to a dead replica through release 1.
     - minor
     - The replica is on while ``bias_en`` and ``hold_shp`` are both asserted.
     - The logic bench checks every cycle that the model's replica enable is asserted whenever ``hold_pre`` or ``hold_shp`` is.
   * - DR-17
     - The curve of peak against charge falls about 7% across the trim span, so with equal DAC units a largest step of 0.040 fC leaves the lower span at 0.5875 fC, and a DAC graded in two or three segments does not close it either.
     - serious
     - The curve is straightened. Mf works at a gm/Id near 11 (W/L 0.8 at 0.56 uA, sink 1.8 times wider) instead of 17, the discri pair at about 0.2 V of overdrive with loads 1.75 times higher and the threshold and trim references scaled with them, and S2 is rescaled (DR-21). A fixed 0.2 unit on ``dn`` centres the span on the untrimmed threshold. Equal units then pass.
     - ``trim_step`` and ``trim_span`` at every corner, from firing searches at every code, and in ``make crossings``. The trim record.
   * - DR-18
     - The trim rows cannot be carried by the drawn discri and trim DAC, because a capacitance-only extraction leaves DC figures unchanged and the range search renormalises the span.
     - serious
     - Not built yet. The locked limits of the four leaves to be drawn are copied; their configurations come with their layouts.
     - Not built yet.
   * - DR-19
     - A firing search at every code costs about 15 core-minutes a corner, against CI's budget.
     - serious
     - Each code's search starts from the previous code's firing charge and the local slope of the last two, with a bracket of 0.004 fC (0.03 and 0.01 fC for codes 0 and 1), so most codes take four transients and a corner about 157.
     - The CI time printed by ``.ci/run``, given in the README with its run.
   * - DR-20
     - A ``vddd`` net coupled unequally to the comparator's first-stage outputs or to ``dp`` and ``dn`` cancels its hysteresis and puts a second edge on ``hit``.
     - serious
     - Not built yet. It comes with the drawn comparator.
     - Not built yet.
   * - DR-21
     - S2's time constant rested on about 5 fF of C2 and 10 fF of parasitics, so each femtofarad of coupling from ``out`` to ``s2g`` moved the gain by 1.5%.
     - serious
     - C2 is a 3 um square (about 20 fF) with R4 at 160k and R2 at 50k, and C1 a 2.9 um square (about 21 fF), so no time constant of the shaper rests on less than about 20 fF. R1 is 25k. The limit on each stage's output-to-gate coupling in the layout is not built yet.
     - ``gain`` at every corner and in the crossings. The coupling limit comes with the drawn shaper.
   * - DR-23
     - In sleep the discri's trim cascodes cut the DAC off, so the long unit stacks sit at zero drain voltage while ``itrim`` still biases their gates. At wake-up their channel charge kicks the unit gate line (about 30 pF), which recovers with its capacitance over the reference's gm, 1 to 25 us.
     - serious
     - The gate line is driven by an lvt follower whose gate is the reference's drain, loaded by 2 um of the discri tail's mirror (about 5 uA, off in sleep), so the kick is taken at the follower's source and the reference only trims the level. A 500 um res_high_po in series with a 30 um square MIM capacitor at ``itrim`` keeps the loop's phase. The reference is eight unit stacks, so ``itrim`` is 0.44 uA for 55 nA a unit.
     - ``make trim-wake`` (``doc/trim_wake.txt``, outside CI): the threshold of a woken channel against an awake one 3 us after ``en`` at codes 0 and 31, at tt, ss_cold, ff_hot and ff_cold. The wake row stays at code 16. Missed: on the tree of commit a1bb51e the woken threshold was 0.31, 0.24, 0.37 and 0.24 fC from the awake channel's 3 us after ``en`` (tt, ss_cold, ff_hot, ff_cold), with the gate line still 19 to 38 mV low after a dip of 240 to 330 mV at release. The follower's load is off in sleep, the likely cause. This stays open.
   * - DR-25
     - In a thermometer DAC each step is one unit, so a linear gradient adds that unit's own position offset to its step whatever the selection order.
     - serious
     - The four series devices of unit k take slots k, 61 - k, 62 + k and 123 - k of one row of 124 (``MU[0:123]`` in the schematic), so the centroid of every unit is the centre of the row. The DAC's layout is not drawn yet.
     - ``trim_step`` at every corner and ``trim_step_mismatch`` at tt, once the trim bench runs on the new DAC; the drawn DAC later.

Review of the first cut
-----------------------

The first cut, the whole channel at typical on the schematic, was reviewed as built: its netlists, benches, measurements, open items and one whole run on a clean clone. The findings below carry the reviewers' evidence in short. The severity is given here by the effect on a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The function bench placed its charges from 6 us after ``en``, because a 2 fC charge 2.8 us after ``en`` was missed at tt. A row met that way says nothing about the 3 us wake-up.
     - serious
     - The charges are back inside the 3 us after ``en`` (the first after ``ready``, the last 2.8 us after ``en``; 0.3, 2, 0.3, 4, 0.3 and 10 fC), and the wake-up is mended instead.
     - ``function`` and ``function_typ`` at every corner.
   * - R-2
     - Every ss run stopped in the operating point, because nfet_01v8 at W = 0.42 um and L = 20 um falls in a model bin whose Pclm is negative at ss.
     - serious
     - Every long filter device is 0.5 um wide, which lies in another bin.
     - Every bench at ss_cold, and the crossings at ss.
   * - R-3
     - The boost started before the sink lines conducted. The boosted Mf pulled ``in`` up by 1.9 V and ``out`` to ground, and ``out`` was still 8.9 mV high at release 3, which froze 5.3 fC onto the coupling capacitor.
     - serious
     - A bias start phase, start-up helpers on the slow lines, boost branches switched in series, and phase lengths from the settling at the slowest corner.
     - ``wake`` at every corner, with the lines at the start of settle and the residues at release 3 printed.
   * - R-4
     - The boost devices and the replica stack were not scaled copies of the devices they stand for, so during settle Mf ran at 1.67 times its current and ``out`` sat 26 mV high.
     - serious
     - The boost feedback pair, the boost sink and the replica stack are built from the unit fingers of Mf, its sink and the ``vfeed`` stack.
     - ``wake`` residues at release 3.
   * - R-5
     - In sleep the threshold mirror kept 4.5 uA flowing into ``dp`` at ff, 1.9 V and 85 C.
     - serious
     - A series switch at the mirror's drain, off in sleep.
     - ``sleep`` at 85 C.
   * - R-6
     - The preamplifier's open-loop gain was about 300 at tt and 143 at ss_cold, so its input capacitance of 5 pF took 15 to 25% of the charge gain.
     - minor
     - A longer load at the same V_dsat and a current bleed at the cascode's source, so the load carries less current and has a higher output resistance.
     - ``gain`` and ``loops`` at every corner.
   * - R-7
     - Gain read 59 to 68 mV/fC and peaking 25 to 35 ns, against 70 to 130 mV/fC and about 25 ns.
     - serious
     - Shaper capacitors and discri load resized, and the gain centred again after the preamplifier changed. Once the preamplifier was drawn, the peaking had risen to 27 to 31 ns at tt, so C1, C2 and R4 of the shaper were cut, which gives 25.1 ns at tt and 27 C with 2 fC.
     - ``gain`` at every corner, both temperatures and both leakages.
   * - R-8
     - ENC read 1495 e at tt once the deck saved its noise vectors, against 1200 e.
     - serious
     - The input stage of R-15, a filtered feedback gate and decoupled bias lines. The enc bench prints its largest contributors beside the total.
     - ``enc`` at both temperatures at every corner.
   * - R-9
     - The threshold deck never printed, because ngspice reads ``<`` and ``>`` on a ``let`` line as redirection.
     - serious
     - ``lt`` and ``gt``.
     - ``threshold`` over 30 mismatch samples.
   * - R-10
     - With 31 equal current steps the trim steps are unequal in charge, because the peak compresses 13% between 0.35 and 2.15 fC. The largest step read 0.0446 fC with a span of 0.629 fC.
     - serious
     - Each code's offset is converted to charge through the simulated curve. The discri pair runs at W/L 5 without degeneration, and every DAC bit and its reference are repeated single-finger units, so the current steps are equal within 0.8%. The compression left, about a third of it in the preamplifier, keeps the largest step near 0.041 fC, an unmet row after three recorded attempts.
     - ``trim`` rows at every corner, and the firing-charge searches at codes 0, 15, 16 and 31 printed beside the DC table.
   * - R-11
     - The measurement tests passed with three planted slips in the measurement (the falling edge of ``hit`` counted, ``wake_us`` in nanoseconds, ``errors`` doubled), and ``abs()`` hid a negative trim step.
     - minor
     - Tests of the command's own output for a function and a wake record, a hit outside its charge window, and a trim table with a negative step.
     - ``tests/test_measure.py``.
   * - R-12
     - The open items and the README gave figures that no single run had made.
     - minor
     - Both give the figures of one named whole run.
     - The README and ``signoff/pending``.
   * - R-13
     - The power bench judged a channel whether or not it had woken, and two ``_us`` figures printed seconds.
     - minor
     - No power figure unless ``ready`` rose before the averaging window, and every ``_us`` figure in microseconds.
     - ``power`` and its deck.
   * - R-14
     - The supply-rejection bench had an ideal ground, where a package shares ``vss`` between both supplies.
     - minor
     - ``vss`` returns to the board through one bond wire and pad, with the detector on the board side.
     - ``psrr`` (stretch).
   * - R-15
     - The budget of R-8 by cause: the input's thermal noise, the unfiltered ``vfeed`` line, the load-gate filter, the input's flicker noise and the shaper resistors.
     - serious
     - An lvt input at L = 0.35 um and about 210 uA, a longer load, 2 pF on ``vcasn``, an RC low-pass at Mf's gate switched out during hold, and decoupled ``vbf`` and ``vbs``.
     - ``enc`` at every corner, with its contributors printed.
   * - R-16
     - At ss_cold the discri's CMOS hold switches barely conducted near mid-rail, and ``vcm`` could not sink their current, so the signal gate sat 47 mV off ``vcm`` and about 1.5 fC froze at release 3.
     - serious
     - Both discri gates are held to a buffered copy of ``vcm`` that sinks and sources, through lvt switches that conduct near mid-rail at 1.7 V and -40 C. An equalising switch joins the two gates for about 25 ns after the hold switches open, and release 2 lasts 8 cycles.
     - ``wake`` at ss_cold, and the hold bench.

Review of the whole channel
---------------------------

The channel with the whole specification built was reviewed as landed, with one whole run on a clean clone and two runs of the trim bench on copies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-17
     - The curve that converted each code's DC baseline to charge was taken while the comparator fired on its pulses, and the first stage switching near the peak made the chords rise and fall by 4% between neighbours.
     - serious
     - Each code's threshold is its firing charge, found by bisection to 0.00025 fC or finer, and the untrimmed threshold likewise. The bench prints every code's charge and step.
     - ``trim`` at every corner. Tests of the conversion on known tables, on a table with a bump in either direction and on garbled tables in ``tests/test_measure.py``.
   * - R-18
     - Equal current steps could not meet both trim rows on a curve whose slope falls 6 to 8% across the span, and the record did not show the row out of reach.
     - serious
     - The curve is straightened as in DR-17, and the range is set from firing searches.
     - ``trim`` rows at every corner and in the crossings. The trim record gives each attempt and its figures.
   * - R-19
     - The wake-up figure and the model's agreement are set by the grid of test pulses, not by the model's analog parts.
     - serious
     - Not built yet.
     - Not built yet.
   * - R-20
     - The datasheet says nothing of the channel at rate.
     - serious
     - Not built yet.
     - Not built yet.
   * - R-21
     - The gate-level netlist of the sequencer was written by a converter of the project's own.
     - minor
     - ``make gates`` runs OpenROAD's ``write_cdl`` with the kit's standard-cell CDL on the routed database (``flow/gates.tcl``) and checks the masters and their counts against the flow's netlist. The converter and its tests are gone.
     - ``sleep`` at every corner and ``power`` at tt, with the same figures before and after.
   * - R-22
     - ``bench_feed``, the phase lengths and release 3 were each written in several places.
     - minor
     - ``bench_feed`` is in ``benches/fixture.spice``, the phase lengths in the package ``wake_phases`` of ``rtl/wake_seq.sv``, which the model and the logic bench's reference read, and the recovery run takes release 3 from a run of the sequencer alone (``benches/release3.sp``) through ``scripts/recovery.py``.
     - ``wake``, ``model``, ``agreement`` and the logic bench, and the recovery run of the datasheet, which fails unless its charge starts 25 ns before release 3 of its own record.
   * - R-23
     - The model's defaults and records predate the shaper change.
     - minor
     - Not built yet.
     - Not built yet.
   * - R-24
     - The noise list named Magic's extracted fingers one by one.
     - minor
     - Extracted devices are grouped by model and terminal nets, read from the run's netlist, so the input device reads as one line.
     - ``enc`` at every corner, and the grouping tests in ``tests/test_measure.py``.
Review of the trim redesign
---------------------------

The channel after the trim redesign was reviewed as landed, with one whole run on a clean clone, reruns of the power bench and of the gate-level sequencer at ff, 1.7 V and 85 C, a mismatch run of the DAC's unit alone, and the trim record read code by code. The locked corners gained ``ff_cold`` (ff, 1.9 V, -40 C, passives high) and the rows gained ``trim_step_mismatch``. DR-26 comes from the review of the plan's sections on the thermometer DAC, the gate-level sequencer and the trim search.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-25
     - The binary DAC's unit (W 2, L 8 um at 55 nA, weak inversion) has a current sigma of 2.0%, so the middle step compares 16 units with 15 and 29 of 30 mismatch samples missed 0.040 fC.
     - serious
     - The DAC is thermometer coded: 31 units of W 1, L 20 um, four in series, each on its own switch pair and its own level shifter in ``ctrl``. ``trim_decoder`` in ``channel_logic`` decodes ``trim[4:0]`` and goes through the flow with the sequencer, and the static benches take the code through the decoder's own map (``channel_coded`` in ``benches/fixture.spice``).
     - ``make trim-unit`` (``doc/trim_unit.txt``): 0.44 to 0.50% a unit in five samples of 155 units at tt, against 1.77 to 2.14% for the binary unit. The decoder test of the logic bench on the RTL and the routed netlist. ``trim_step_mismatch`` at tt: the largest step of each of 30 samples lies between 0.03936 and 0.03981 fC (``signoff sim`` of the trim bench at tt on the tree of commit b49bf5a, ``doc/trim_mismatch.txt``).
   * - R-26
     - At ff, 1.7 V and 85 C the gate-level sequencer counted 0 to 15, then 25 to 31, then 61, under the trapezoidal rule at 0.2 ns, so ``ready`` rose after 24 counted cycles instead of 56 and the power bench still printed a figure.
     - serious
     - The power and sleep decks run gear integration. Their figures come from ``scripts/wake_check.py``, which reads the phase lengths from the package ``wake_phases`` and gives the power only when ``ready`` rises on the sequence's own clock edge after ``en`` (59, or 60 for ``en``'s asynchrony), and the sleep current only while ``ready`` and every gated clock net stay low.
     - ``power`` and ``sleep`` at every corner and in the crossings; the known-answer tests of the count in ``tests/test_wake_check.py`` (a skipped count, a late ``ready``, an on-time one, garbled records).
   * - R-27
     - The trim bench ran 157 transients a corner, 12 to 15 minutes, and was the tail of CI; 30 mismatch samples would add as much again.
     - serious
     - Each run bisects four anchor codes (0, 10, 21, 31) and the untrimmed channel, and takes every code's firing charge from its DC offset of ``dp - dn`` through the cubic through the anchors (``scripts/trim_curve.py``). One method serves the corners and the mismatch samples. ``make trim-firing`` bisects every code and records the difference.
     - ``trim`` rows at every corner and ``trim_step_mismatch``; the tests of the interpolation in ``tests/test_trim_curve.py``. On the binary DAC ``doc/trim_firing.txt`` reads differences up to 0.00032 fC (ss_cold) against 0.0001 fC, in blocks bounded by its carries. ``make trim-firing`` has not been run on the thermometer DAC, so the 0.0001 fC check is open.
   * - R-28
     - The bisection ended at 0.00025 fC, which read as +/-0.6% of a step between neighbours.
     - serious
     - Every bisection ends at 0.00005 fC, and every code's firing charge and step is printed.
     - ``trim`` rows; ``doc/trim_firing.txt``.
   * - DR-26
     - CI could not come back to 30 minutes with a full trim run in each of 30 mismatch samples, and six firing searches at 0.0001 fC cost 3 to 5 minutes.
     - serious
     - The range is set in DC from two searches at the DC estimate, converted through those searches' own firing charges, and the anchors are then searched at the range, so one run is about 65 transients and 100 operating points.
     - The trim bench's run time in ``doc/trim_firing.txt``.
   * - R-29
     - The datasheet did not say what ``itrim`` must do over temperature: with the fixture's ``itrim`` held, the crossings read steps of 0.0358 to 0.0479 fC.
     - minor
     - Not built yet. The trim bench prints the ``itrim`` of its range search and, as ``span_fixed_fc`` and ``step_fixed_fc``, the span and largest step at the fixture's ``itrim``, from which the held-``itrim`` table is to be made.
     - Not built yet.
   * - R-30
     - The tree repeated itself: ``wake_sequence`` beside six decks' own stimulus, a hand-made SPICE reader for the noise list, ``run_deck`` inside the model's script, three code decodes in the trim deck and four copies of the tree for the crossings.
     - minor
     - The noise list is grouped by signoff's extracted cell and the finger's nets. ``run_deck`` is in ``scripts/deck_run.py``. The trim deck sets a code in one place, from the decoder's own map. The crossings run in one tree, each bench and crossing in its own output folder. The decks' shared stimulus is not done yet: ``wake_sequence`` still stands beside the clock, reset and ``en`` lines of the function, power, sleep and model wake decks.
     - ``tests/test_measure.py``, ``tests/test_deck_run.py``, ``tests/test_crossings.py``.
   * - R-31
     - With its body on ``vdda``, Mf at W/L 0.8 needed a V_SG of up to 1.30 V at ff and -40 C, so ``vfeed`` sat 27 mV above ground and was still on ground when settle began. At ``ff_cold`` the frozen error left S2 73 mV off at release 3, the function bench made 4 errors and the wake bench read 5.53 us. No corner was fast and cold, and the crossings ran neither function nor wake.
     - serious
     - Mf, its copy in the bias and the boost fingers have their bodies on their sources in their own n-wells, at W/L 1.5, and no dummy stands beside Mf's drain. The wake bench prints every preamplifier line's margin to the nearer rail at the start of settle, and ``make crossings`` runs every bench that has a row, with the fast, cold point at passives low among its crossings.
     - ``function``, ``wake``, ``gain``, ``enc``, ``walk`` and ``loops`` at ``ff_cold`` and tt, and ``gain`` and ``enc`` at ss_cold and ff_hot, with the preamplifier extracted (commit c074549). At ``ff_cold``: no errors, wake-up 1.39 us, ``vfeed`` 182 mV and ``vfeedb`` 154 mV above ground at the start of settle, and every other line at least 519 mV inside its rails. ``make crossings`` at its four crossings.

Cases from a second reading of the plan
---------------------------------------

Three cases were sent in after the plan's review, each worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - The peak compresses with charge, so equal current steps of the trim DAC are unequal in charge, and a trim row read from one gain at one charge hides a step above 0.04 fC or a span below 0.6 fC.
     - serious
     - Each code's offset is converted to charge through a simulated peak-versus-charge curve around the threshold, and the DAC is mended as in R-10.
     - ``trim`` rows at every corner.
   * - C-2
     - Gain and walk were judged at 100 nA of leakage only, where the gain is lower than with no leakage.
     - serious
     - Gain and walk run a channel at 0 nA beside the one at 100 nA, and the wake bench runs both. Every printed value is judged.
     - ``gain``, ``walk`` and ``wake`` at every corner.
   * - C-3
     - The comparator spans ``vdda`` and ``vddd``, which may sit 0.2 V apart, while every corner sets them equal, so its second stage could leave saturation unseen.
     - minor
     - The function and walk benches also run with ``vdda`` and ``vddd`` at 1.9/1.7 V and 1.7/1.9 V, as rows of the project's own configuration.
     - ``function_vdda_high``, ``function_vddd_high``, ``walk_vdda_high`` and ``walk_vddd_high``.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Case
     - Severity
     - Decision
     - Covered by
   * - P-1
     - The plan's default phase lengths (8, 16, 12, 4 and 4 cycles) put release 3 about 1.05 us after ``en``, within 150 ns after the wake bench's charge at 1.1 us, and left release 2 too short for the discri gates at ss_cold (R-16).
     - minor
     - ``wake_seq`` defaults to 16, 15, 13, 8 and 4 cycles, each set at the corner where its phase is slowest. Because ``en`` is not synchronous to ``clk``, the sequence starts on the first or the second clock edge after ``en``, so release 3 falls 1.351 or 1.376 us after ``en`` and ``ready`` 1.451 or 1.476 us after it, inside the 1.5 us stretch either way. Settle is one cycle shorter than the plan's so that the later start still keeps release 3 more than 150 ns after the wake bench's charge at 1.3 us and before the one at 1.5 us. The lengths stay parameters.
     - ``wake`` and ``function`` at every corner, and the logic bench, which checks ``ready`` against the parameters.
   * - P-2
     - The plan's clock gate passes the clock while ``en`` is high or a sequence runs, so the sequencer's flops stay clocked in run. Its cells then draw about 14.7 uA at 40 MHz, about 26 uW against the 32 uW left on the power row.
     - minor
     - The gate is enabled by ``en`` and ``rst_n`` while ``ready`` is not yet set, so the clock stops in run as well as in sleep. ``en`` low still clears the sequence without a clock.
     - ``power`` at tt with the gate-level sequencer, and the logic bench.
