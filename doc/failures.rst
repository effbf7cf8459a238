Design failures
===============

Each failure met while the channel was brought up, with its cause and its fix.

S1 and S2 out of headroom with standard-threshold devices
   With nfet_01v8 at 3 uA per um and L = 0.5 um, V_GS is 0.71 V, so ``out`` would have to sit at 2 V_GS, about 1.55 V at tt and 1.75 V at ss_cold, which the preamplifier's PMOS load cannot reach. The follower, S1, S2 and the discri pair use nfet_01v8_lvt at the same density, and the ``vfeed`` replica must use the same device.

Follower current in sleep
   With ``in`` high during sleep the follower drew 8.4 uA through R1 and the stage resistors. A PMOS on ``vbs`` in the follower's drain cuts it.

Comparator hysteresis in the second stage
   A hysteretic latch in the second stage regenerated slowly on a 5 mV overdrive (8 to 15 ns of delay). The hysteresis is a 0.5 uA sink switched onto the first stage instead.

Level shifter and comparator leakage at ff_hot
   With L = 0.15 um the level shifters leaked 0.5 to 0.8 uA and the comparator's output inverters 81 nA at 1.9 V and 85 C. Both were lengthened (0.3 um and 0.25 um).

Extra hit at release 2
   With 1 um hold switches on the discri gates (several kOhm), the step of S2 at the release of ``hold_shp`` reached the signal gate through C_ac and fired the comparator while ``hold_cpl`` was still asserted. The switches are 6 um wide (about 0.5 kOhm).

Threshold residue after wake-up
   The replica level of ``out`` lay about 55 mV above the settled level at tt, and the boost started before the sink lines conducted, so ``in`` and ``out`` were still moving when ``hold_cpl`` opened and the coupling capacitors froze a wrong level that decayed with tau_ac. A 2 fC charge 2.8 us after ``en`` was missed at tt. The sequencer gained a bias start phase, every preamplifier line got a start-up helper where its own current was too small, the boost and replica were rebuilt from unit fingers, and the residue of ``out`` at release 3 is now under 1 mV at every corner.

Model bin with a negative Pclm at ss
   An nfet_01v8 of W = 0.42 um and L = 20 um falls in a bin of the kit's models whose Pclm is negative at ss, so every operating point at ss stopped, at any temperature. The long filter devices are 0.5 um wide, which lies in another bin.

Threshold deck without a figure
   ngspice reads ``<`` and ``>`` on a ``let`` line as redirection, so the bisection's vector was never made. The deck uses ``lt`` and ``gt``.

Noise deck without data
   A ``save`` line before ``noise`` drops every noise vector. The enc deck saves nothing before the analysis and prints each generator's share after it.

Metal2 notches in the preamplifier layout
   Stacked via1 and via2 pads beside the straps left gaps of 0.015 to 0.02 um in metal2. The pads are flush with the straps, which are 0.32 um wide.

Gate pads under the minimum metal1 area
   A lone row of unused gate pads had 0.071 um2 of metal1 against 0.083 um2. Both pad rows of each device are joined.

Routing lanes beside the MIM capacitors
   Lanes near a MIM capacitor broke its spacing rules (capm.11, 1.34 um, and capm.2b, 1.2 um). Lanes keep 1.5 um from every capacitor.

Dummies that LVS did not drop
   Dummies whose drain and source sat on a signal net with the gate on a supply were compared as devices. Each dummy's gate is tied to the net of its drain and source.

Strap level by column parity
   On the dummied input device, choosing the strap level by column parity put ``cascode_source`` and ``vss`` on one strap. The strap level alternates per net instead.

Stale layout after a script error
   Magic exits 0 on a script error, so the old GDS stayed in place and was checked. The layout target deletes the GDS first and fails if no new one is written.

Bias start phase that never ran
   The sequencer of the first cut had no bias start phase, so ``start`` never rose. The first cut's power figure of 0.425 mW came from a channel whose preamplifier load and bleed never switched on. ``BIAS_START_CYCLES`` is a parameter of ``wake_seq``.

Slow start-up helper on vbs
   A helper on ``vbs`` built as an exact copy of the line (6 or 10 times) carried too little current and loaded ``mirror_gate`` with its gate area, so ``vbs`` settled only 0.5 to 0.7 us after ``en``. A short helper diode (L = 1 um, W = 12 um), switched off through its own gate line at the end of bias start, brings it up within bias start.

Wider PMOS helper diode
   Widening the ``vbs`` helper diode to 60 um moved its level from +45 to +160 mV, the wrong way, because a wider diode needs a lower source-gate voltage. The helper is sized to the line's level instead.

Mirror gate disturbed by the helpers
   Switching the helper sinks off with ``start`` dipped ``mirror_gate`` by 25 mV and bumped ``vbs`` by 50 mV at the start of settle. The helpers sit on their own gate line, which is grounded when bias start ends, and the reference mirror is L = 2 um so that it settles at ss_cold.

Narrow bias mirrors
   Halving the width of the ``vbt``, ``vbc``, ``vbf`` and ``vbp`` mirrors to save power moved their levels through narrow-width effects (the follower went from 14 to 17 uA). They were restored.

Preamplifier current against ENC
   Meeting 0.75 mW at typical took the preamplifier from 188 to 147 uA. Cutting the bleed alone to 69 uA raised ENC at ff_hot and 85 C to 1165 e, so the load and bleed were cut together (39 and 109 uA).

Extra hits during the hold
   With ``vdda`` at 1.7 V and ``vddd`` at 1.9 V the comparator fired four times while ``hold_cpl`` was asserted. The comparator is enabled by ``compare``, which is ``bias_en`` and not ``hold_cpl``.

Discri pair with source resistors
   Source degeneration (gm R_s about 1, load doubled) linearised the pair, but the gain spread over the twelve gain conditions grew to 1.52 to 1.60 times, which the window of 77 to 117 mV/fC does not allow. The pair is lvt at W/L 5 with no source resistors and an 18 kOhm res_high_po load, whose corner partly cancels that of Cf.

Discri pair at W/L 1
   A 4/4 um pair spread the gain by 1.66 times and lost its tracking with the resistor and capacitor corners.

Trim DAC bits of unequal devices
   Bits drawn as single wide fingers fell in different model bins, which gave a step of 0.075 fC, and multi-finger sinks gave bit-weight errors of up to 18% of a step at the 15 to 16 transition. Sizing the steering switches by bit weight changed nothing. Every bit and the reference are repeated single-finger units of W = 2 um and L = 8 um.

Hold bench that measured the preamplifier
   The first hold bench ran without the boost and kept release 1 inside the record, so it read the preamplifier's slow settling (145 mV at S2) rather than the hold. It now starts after release 1 and compares with an awake channel.

Preamplifier floorplan as a strip
   One row of 31 sink fingers at L = 20 um made the cell 631.6 by 43.3 um. The sink and its boost fingers are folded into four rows of eight below the routing channel, which gives 169.4 by 59.6 um.

No lane for the cascode source
   Right-aligning the filter row put its four small devices over the bleed and cascode, and their lanes took every free position in the cascode's strap window. The filter row starts at the signal row's left end, over the input device.

Wake-up slowed by the drawn preamplifier
   With the preamplifier extracted, the threshold settled 3.17 us after ``en`` at tt and 3.79 us at ss_cold, against 1.39 us on the schematic. The Mf gate node ``feed_gate`` coupled 4.5 fF to ``hold_b`` and 2.1 fF to ``hold``, whose opposite edges at release 1 stepped it by a few millivolts. The step decayed through the gate filter over about a microsecond, so ``out`` was still 1.9 mV high at release 3 and S2 about 20 mV high. The channel tracks are now in a fixed order that puts ``feed_gate`` between ``vss`` and ``vdda``, which cuts the couplings to 1.2 and 0.3 fF, and the wake-up is 1.39 to 1.40 us at tt and ss_cold again.

Sequencer outputs unknown after a reset in sleep
   With ``wake_n`` made by a continuous assignment, a fall of ``rst_n`` while ``en`` was low from time 0 gave Icarus no event, so every output stayed unknown until a clock came, and the reset test counted 12 unknown outputs. ``wake_n`` is now made in an ``always_comb`` block.

Sequencer clock running in run
   With the clock gate open for as long as ``en`` was high, the sequencer's cells drew about 14.7 uA at 40 MHz (about 26 uW at tt, 27 C), against 32 uW of margin on the power row. The gate is now enabled by ``wake_n & !ready``, so the clock stops once ``ready`` is set and while ``rst_n`` is low.

Sequencer miscounting at a coarse time step
   The power bench at a 2 ns step read 1.19 mW, because the gate-level sequencer lost counts in ngspice, its count wrapped and the wake-up restarted every 1.6 us. The cells counted right at 1 ns and below and wrongly at 0.5 and 2 ns. The power bench holds its step at 0.1 ns.

Hold buffers leaking at ss
   The sleep current at ss_cold read 3.79 uA, of which the six ``dlygate4sd3_1`` hold buffers that the flow inserted drew 0.59 uA each. The kit's ss model of pfet_01v8_hvt at W = 0.42 um and L = 0.5 um leaks 0.60 uA at 85 C, where every neighbouring size in the cells leaks a few pA. The flow lists the cell in ``DONT_USE_CELLS`` and repairs hold with ``clkdlybuf4s50_1``.

Model fitted by areas
   Fitting the model's gains from pulse areas and centroids left its peak 9% low, because the preamplifier's output is not a first-order response. The fits are least squares with a rise pole, the rise held to the faster of the two poles, and the discri's gain and swing are matched to the peaks at 2 and 20 fC.

Layout slips that did not reach the model
   A boost sink of 14 fingers, a hold switch of 0.5 um and a Cfeed of 2 by 2 um each left the model's wake-up at 1.391 us, so none of them could serve as the planted fault that moves a figure of the model. The bypass NMOS at Mf's gate drawn at 6 um does: its channel charge lands on Cfeed at release 1 and the model's wake-up becomes 3.98 us at tt.

Label on a wire crossing
   While the schematics were redrawn, a net label placed where two wires crossed joined ``signal`` to ``vss`` in the discri. xschem exited with an error, and the netlist comparison with Netgen reported the short. Labels are placed only where a single net passes.

Peaking time above 25 ns after the layout
   Cutting the preamplifier's input current to 147 uA for the power row and extracting its layout raised the peaking time to 27 to 31 ns at tt. C1 and C2 of the shaper were cut to 3.2 and 1.4 um squares and R4 to 480k, which gives 25.1 ns at tt and 27 C with 2 fC (the ``pulse`` run of the datasheet's configuration). ENC rose by 4 to 6%.

Trim steps measured through a curve taken while the comparator fired
   The peak-versus-charge curve that converted every code's DC baseline to charge was taken at code 0, where the comparator fired on most of its pulses, and its first stage switching near the peak moved the peaks by up to 2%. The trim bench now measures each code's firing charge by bisection, as the specification defines the threshold, and prints every code's charge and step.

Trim range set from a secant gain
   The range search set ``itrim`` for a 0.039 fC mean step from the pulse height at 1 fC over 1 fC, which is steeper than the slope across the span, so the firing searches read a mean step of 0.0405 fC at tt. The range is now set from firing searches at codes 0 and 31 at the DC estimate, and the codes are then searched at that range.

Feedback copy in triode with an lvt Mf
   Mf as a pfet_01v8_lvt at a gm/Id of 7 put its copy in ``bias`` at 0.07 to 0.2 V across drain and source, because the copy's drain sits one follower V_GS above ``vfeed`` and the lvt copy's V_SG is only 0.6 to 0.8 V. The copy then needed more V_SG than Mf, ``out`` sat 35 to 100 mV below the stack at ff_hot, and S2 left its operating range. Mf stays a pfet_01v8, at W/L 0.8 and 0.56 uA (gm/Id near 11), which keeps the copy in saturation and ``vfeed`` above 60 mV at ff_hot.

Discri pair sizes outside the lvt model's range
   An nfet_01v8_lvt with fingers of 1.4, 2.85 or 3 um and L of 2 to 3 um stopped the operating point with a negative Pclm. The pair uses two fingers of 2.5 um at L = 3 um, which the model accepts.

Offset stack on the supply rail
   Five series units drawn for the trim DAC's offset sat on the schematic's ``vss`` rail. xschem returned status 10 without a message, and one gate was joined to ``vss``. The stack was moved clear of the rails.

High-resistance poly in the shaper
   R2 drawn in res_xhigh_po to use its flat temperature coefficient against R4 lost the operating point at tt and 85 C (S1 at -0.9 V). The kit models its body as a voltage-dependent resistor whose model tc1 of -1.47e-3/K ngspice does not apply, so the flat coefficient was a simulator artefact as well. R2 is res_high_po again.

Sequencer run once in an ngspice process
   The recovery deck could not read release 3 from a first transient, because the co-simulated sequencer runs once in an ngspice process and a second run after ``reset`` has no sequencer. A script runs the sequencer alone in its own deck first and passes release 3 to the recovery deck.

Control variable read before it was set
   The trim search saved the previous charge before any search had run. ngspice printed "equals what?" and went on, and signoff voided the run for the error in its log. Both variables are set before the loop.

Bus pins joined by commas
   xschem writes the bits of a bus pin in a subcircuit's port list as one word joined by commas, which ngspice does not split. The unit selects of ``ctrl`` and ``trimdac`` were left open, the operating point failed, and the gain bench read -0.02 mV/fC at tt and 85 C with ``in`` at 0.2 V. The Makefile replaces the commas in the port lists of every netlisted leaf.

Trim reference off its pin
   The first thermometer schematic named the reference's drain ``ref`` instead of ``itrim``, so the bench current reached nothing, the unit gate line sat at 0 V and every code gave zero trim current. A deck of the DAC alone at tt showed it (gate line 0.15 uV). The reference, the follower's gate and the loop's zero now sit on ``itrim``.

Gate line loop ringing
   The follower that drives the 31 pF unit gate line closes a loop through the reference stacks, whose drain integrates on the compensation capacitor. With a bare 1.8 pF there and the follower at 1.5 uA, the unit current still swung by -13 to +11% 1 to 2 us after the drains rose, and some sizes settled to a wrong level within 7 us. A 500 um res_high_po in series with the capacitor gives a zero that holds the loop gain flat near 2 past the follower's pole, and the follower load is 2 um of the discri tail's mirror (about 5 uA). The unit current is then within 3% 1 us after the drain step and within 2% 2 us after it at tt, ss_cold, ff_hot and ff_cold (the DAC alone with its drains stepped from 0 to 0.35 V).

Co-simulated logic stalled at time zero
   At tt the function bench and the trim wake deck (four channels, 3.2 us) both ran past signoff's 30 minute time-out at commit f8566fe, with no convergence message in their logs, while the power bench (gate-level logic) finished. The sequencer with the decoder alone, through d_cosim and Icarus in a deck of its own, never left time zero either, and the same logic with its outputs cut to 32 bits ran 2 us in 0.3 s. One d_cosim output vector wider than 32 bits stalls the simulation, so ``channel_logic_cosim`` gives its outputs as two vectors (6 phases and 31 unit selects), with which the same deck ran 2 us in 0.16 s with ``ready`` 1.478 us after ``en``. Two d_cosim instances were no way out: Icarus runs once in an ngspice process, and an Icarus instance beside a Verilator one crashed ngspice.

Feedback gate on ground at ff and -40 C
   With its body on ``vdda``, Mf at W/L 0.8 needed a V_SG of 1.20 V at tt and up to 1.30 V at ff and -40 C, so ``vfeed`` sat 27 mV above ground at ff_cold and had not left ground when settle began. The error frozen at release 3 left ``out`` 7.7 mV and S2 73 mV below the awake channel, the baseline crossed the trip point, the function bench made 4 errors at ff_cold and the wake bench read 5.53 us (both on commit 18e2de2). Mf, its copy in the bias and the boost fingers now have their bodies on their own sources, each in its own n-well, which removes about 0.1 V of body effect. They are also W/L 1.5 (W = 1.5 um, L = 1 um), which gives back the feedback transconductance that the body no longer adds (9.5 uS at tt, as before) and another 25 mV of headroom. ``vfeed`` is now 172 mV above ground at ff, 1.9 V and -40 C (``ff_cold`` and the crossing ``fast_cold_passives_low``) and 236 to 336 mV at the other corners and crossings (operating point on the schematic), and the copy stays at least 130 mV inside saturation. The wake bench prints every line's margin at the start of settle.

Feedback dummy on fb over a well on out
   The first cut of that fix, at W/L 2, kept the dummy finger beside Mf's drain with its gate, source and drain on ``fb``. Once the well moved to ``out``, the dummy's gate and junctions put several fF between ``fb`` and ``out``, in parallel with Cf, and with the larger transconductance the gain at ff_hot and 85 C fell from 77.8 to 69.7 mV/fC (extracted preamplifier). That dummy is gone, so Mf's drain column ends the diffusion, and W/L 1.5 brings the gain back to 75.2 mV/fC there.

Crossings that repeated sign-off corners
   The crossings ``slow_cold`` and ``fast_passives_high`` were the same points as ``ss_cold`` and the new ``ff_cold``, so the fast, cold point with short time constants, where ``vfeed`` has the least headroom, was never run. Both now have passives low, and a test checks that no crossing repeats a corner.

Gate-level counter skipping counts under the trapezoidal rule
   At ff, 1.7 V and 85 C the power bench ran the sequencer's standard cells with the trapezoidal rule at a 0.2 ns step. The counter went from 15 to 25 and from 31 to 61, so ``ready`` rose 0.526 us after the start instead of 1.576 us, and the deck still printed a power figure because ``ready`` had risen before its window. The clock at the flops was clean, and the same cells counted in order under gear integration at 0.2 ns and under the trapezoidal rule at 0.05 ns, so the skip was an artefact of the trapezoidal rule on the cells' stiff internal nodes (the kit's cell netlists carry no junction areas) and not a race in the logic. The power and sleep decks now run gear at 0.2 ns and 0.05 ns, and their figures come from ``scripts/wake_check.py``, which gives none unless ``ready`` rises on the sequence's own clock edge after ``en`` (or one later) in the power deck, and unless ``ready`` and the gated clock stay low in the sleep deck.

Untrimmed threshold off the trim curve
   The firing charge of every code is one smooth function of its DC offset of ``dp - dn`` only while ``itrim`` flows, because the DAC steers a fixed total between the loads. With ``itrim`` at zero that total is gone, the loads' operating point moves, and the untrimmed firing charge lay 0.0011 fC below the curve through the codes at tt. The untrimmed threshold is searched on its own and is not an anchor of the curve.

Binary DAC carries against the DC interpolation
   At the binary DAC's carries (codes 7 to 8, 15 to 16 and 23 to 24) the firing step is up to 0.7% smaller than its DC offset step predicts, so blocks of codes between carries sit off the smooth curve through the anchors, by up to 0.00017 fC at tt and 0.00032 fC at ss_cold (``doc/trim_firing.txt``), against the 0.0001 fC that the interpolation is held to. Tighter transient tolerances (reltol 1e-4) moved the bisected charges by 3e-6 fC only, so the difference is the circuit's and not the solver's. Its cause inside the DAC was not isolated; the bits' cells differ in size, and a pulse moves the discri outputs that they drive, which a DC offset cannot show. The span and the largest step still agree with a bisection at every code within 0.00017 fC at every corner. A thermometer DAC has no carries, and the check at every code is to be made again on it.

Unit gate line still low 3 us after enable
   With the thermometer DAC's gate line driven by an lvt follower whose load is a share of the discri tail, the woken threshold at codes 0 and 31 was 0.24 to 0.37 fC from the awake channel's 3 us after ``en`` at the four corners (``make trim-wake`` on the tree of commit a1bb51e, ``doc/trim_wake.txt``), against 0.2 fC. The line dips 240 to 330 mV when the stacks' drains rise and is still 19 to 38 mV low at 3 us. The likely cause is that the follower's load, and so its pull, is off until ``bias_en``, after which the reference's loop recovers slowly; no run has confirmed it yet. At code 16 the two sides cancel and the wake row holds. Not mended yet: the follower needs a load that stays on in sleep, or the units' drains held at their run level in sleep.

