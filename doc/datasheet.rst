kawaki-front readout channel
============================

The channel reads a 5 pF silicon diode in bursts and sleeps between them. It is built in sky130A with 1.8 V devices on two supplies, ``vdda`` for the analog blocks and ``vddd`` for the comparator's second stage and the sequencer. A charge drawn out of ``in`` is integrated by a telescopic cascode preamplifier whose PMOS feedback transistor Mf works in saturation and also carries the detector leakage. Mf sits in its own n-well with its body on its source (``out``), which keeps its gate line ``vfeed`` at least 150 mV above ground at every corner. Two common-source stages with resistive feedback shape the pulse to CR-RC2. The pulse is AC coupled into a resistively loaded NMOS pair, whose load resistors take the threshold current ``ith`` and the current of a 5-bit thermometer-coded trim DAC, and a two-stage leading-edge comparator drives ``hit``.

The channel wakes by time-constant switching. While ``en`` is low every bias mirror is off and the sequencer's clock is gated. When ``en`` rises, the sequencer ``wake_seq`` starts the bias lines, then holds the preamplifier output, both shaper outputs and both gates of the pair at replica levels through low-impedance switches while Mf's current is boosted about 30 times. The holds are then released in signal order, and ``ready`` is asserted about 1.48 us after ``en``.

.. code-block:: text

    detector        vdda domain                                                    vddd domain
    5 pF, leak  in  +--------+ out  +----+ s1  +----+ s2   C_ac  +--------+ dp/dn  +------------+
    -----------+--->| preamp |----->| S1 |---->| S2 |---||--+-->| discri |=======>| comparator |--> hit
               +<---| Mf, Cf | fb   +----+     +----+  C_ac |   | R_L    |        +------------+
                    +--------+        ^          ^    quiet-||-->|  ith   |<-- trimdac <- 31 unit selects, itrim
                        ^  ^          |          |             +--------+
           hold, boost  |  +------ replica levels and hold switches ------+
    ibias -> [bias] ----+        [replica]                        [ctrl] <- [wake_seq] <- clk, rst_n, en

.. image:: preamp_schematic.png

The preamplifier's schematic, exported from ``xschem/preamp.sch`` by ``make schematic-png``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - ``vdda``
     - supply
     - Analog supply, 1.7 to 1.9 V.
   * - ``vddd``
     - supply
     - Digital supply of the comparator's second stage, the switch drivers' input side and the sequencer, 1.7 to 1.9 V.
   * - ``vss``
     - ground
     - Common ground and substrate.
   * - ``in``
     - analog input
     - Detector node. Signal electrons and leakage are drawn out of it.
   * - ``hit``
     - output
     - Comparator output, full swing on ``vddd``. High while ``dp - dn`` lies above the trip point.
   * - ``ibias``
     - current input
     - 10 uA into an NMOS diode, from the bench.
   * - ``ith``
     - current input
     - Threshold current, steered into one load resistor. 5.0 uA sets the threshold near 1 fC at typical.
   * - ``itrim``
     - current input
     - Trim-range reference into eight unit stacks, so a unit carries ``itrim``/8 (55 nA at 0.44 uA). The DAC steers 31 units between the loads by the code, and a fixed 0.2 unit into ``dn``. It must be set at the temperature and supply at which the channel runs. Set at 27 C and 1.8 V and then held, it leaves the span under 0.6 fC at -40 C and the largest step over 0.04 fC at 85 C (see Trim range).
   * - ``trim[4:0]``
     - static input
     - Trim code on ``vddd``. The logic decodes it into 31 unit selects (unit k is on while the code exceeds k), so each step adds one unit. The zero of the trim lies between codes 15 and 16.
   * - ``clk``
     - input
     - Sequencer clock, 40 MHz.
   * - ``rst_n``
     - input
     - Asynchronous reset of the sequencer, active low.
   * - ``en``
     - input
     - Wakes the channel when high. Low returns it to sleep from any phase.
   * - ``ready``
     - output
     - Asserted when the last hold is released and the channel is settled.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - ``vdda`` and ``vddd``, each
     - 1.7 to 1.9 V, in either order
   * - Temperature
     - -40 to 85 C
   * - Detector
     - 5 pF, 0 to 100 nA of leakage
   * - ``ibias``
     - 10 uA
   * - ``clk``
     - 40 MHz
   * - Test charge in every bench
     - triangular current pulse, 10 ns base, 1 ns rise

Wake-up sequence
----------------

``wake_seq`` passes the bench clock through the kit's clock gate only while ``en`` and ``rst_n`` are high and ``ready`` is not yet set, so no flop is clocked in sleep or in run. ``en`` low clears the sequence at once, without a clock, and the sequence's reset is released through two flops on the gated clock. The phase lengths are parameters of ``wake_seq``, counted in clock cycles. Each default is set at the corner where its own phase is slowest.

.. list-table::
   :header-rows: 1

   * - Phase
     - Default length
     - State
   * - bias start
     - 16 cycles (400 ns)
     - ``bias_en`` and every hold asserted, ``boost`` not yet
   * - settle
     - 15 cycles (375 ns)
     - ``boost`` added
   * - release 1
     - 13 cycles (325 ns)
     - ``boost`` and ``hold_pre`` released
   * - release 2
     - 8 cycles (200 ns)
     - ``hold_shp`` released, replica off
   * - release 3
     - 4 cycles (100 ns)
     - ``hold_cpl`` released, comparator enabled
   * - run
     - until ``en`` falls
     - ``ready`` asserted

``en`` is not synchronous to ``clk``, so the sequence starts on the first or the second clock edge after ``en``, and the reset release adds two cycles. ``hold_cpl`` is then released 1.35 to 1.38 us after ``en`` and ``ready`` is asserted 1.45 to 1.48 us after it (1.378 and 1.478 us in the benches, whose ``en`` rises with a clock edge). Settle is one cycle shorter than the plan's 16, so that either start keeps release 3 more than 150 ns after the wake bench's charge at 1.3 us and before its charge at 1.5 us.

Results
-------

The tables of this section and of the trim range below predate the thermometer trim DAC, the channel logic's decoder and Mf's own well, and were not made again for this design; the README gives the figures of the present design with their runs. Every figure in this section comes from one whole run of ``.ci/run`` on a clean clone of commit 36639be, which ended SIGNOFF PASS for the channel and for the preamplifier. In the channel's benches the preamplifier is simulated from its extracted layout (capacitance only) and the other seven cells from their schematics with estimated wire loads. The source column marks these figures as "extracted preamplifier". Model figures come from ``model/channel_model.sv`` with parameters fitted to block simulations at the same corner. ENC is an estimate from ``.noise``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Wrong hit decisions, whole channel with its sequencer
     - 0
     - 0
     - 0
     - 0
     - extracted preamplifier
   * - The same with ``vdda`` and ``vddd`` 1.9/1.7 V and 1.7/1.9 V
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted preamplifier
   * - Wake-up from ``en`` at trim code 16
     - 3 us (1.5 us stretch)
     - 1.390 us
     - 1.398 us
     - 1.398 us
     - extracted preamplifier
   * - Threshold of a woken channel against an awake one 3 us after ``en``, worse of trim codes 0 and 31 (``make trim-wake`` on commit a1bb51e, present design, 0.24 fC at ff_cold). Missed, so wake-up at codes 0 and 31 takes over 3 us.
     - 0.2 fC
     - 0.31 fC
     - 0.24 fC
     - 0.37 fC
     - extracted preamplifier
   * - Gain at the comparator input, -40 and 85 C, 0 and 100 nA
     - 70 to 130 mV/fC
     - 85.0 to 119.5
     - 86.9 to 119.6
     - 77.8 to 111.4
     - extracted preamplifier
   * - ENC, 5 pF and 100 nA, -40 / 85 C
     - 1200 e
     - 794 / 1024 e
     - 790 / 1004 e
     - 837 / 1077 e
     - extracted preamplifier, estimate from .noise
   * - Threshold sigma before trim, 30 mismatch samples
     - 0.15 fC
     - 0.077 fC
     -
     -
     - extracted preamplifier
   * - Time walk, 1.5 to 10 fC, -40 and 85 C, 0 and 100 nA
     - 15 ns
     - 7.6 to 9.0 ns
     - 8.7 to 10.3 ns
     - 6.6 to 8.0 ns
     - extracted preamplifier
   * - Time walk with the supplies apart (both splits)
     - 15 ns
     - 8.0 to 8.5 ns
     - 8.2 to 8.9 ns
     - 7.6 to 8.1 ns
     - extracted preamplifier
   * - Active power from both supplies
     - 0.75 mW
     - 0.725 mW
     -
     -
     - extracted preamplifier, gate-level sequencer
   * - Power-down current at 85 C
     - 2 uA
     - 0.348 uA
     - 0.256 uA
     - 0.616 uA
     - extracted preamplifier, gate-level sequencer
   * - Rejection from ``vddd`` at 1 MHz (stretch)
     - 50 dB
     - 85.6 dB
     - 75.5 dB
     - 91.3 dB
     - extracted preamplifier
   * - Trim span each side
     - 0.6 fC
     - 0.604 fC
     - 0.602 fC
     - 0.603 fC
     - extracted preamplifier, firing searches
   * - Largest trim step
     - 0.04 fC
     - 0.0397 fC
     - 0.0393 fC
     - 0.0397 fC
     - extracted preamplifier, firing searches
   * - Phase margin of the preamplifier, S1, S2
     - 60 deg
     - 78.6, 105.3, 102.4 deg
     - 82.2, 100.6, 100.5 deg
     - 76.5, 111.4, 105.2 deg
     - extracted preamplifier
   * - Wake-up of the channel model
     - 3 us
     - 1.390 us
     - 1.390 us
     - 1.390 us
     - model
   * - Model against transistors, wake-up
     - 15%
     - 0.00%
     - 0.51%
     - 0.56%
     - model and extracted preamplifier
   * - Failures of the sequencer's self-checking bench
     - 0
     - 0
     -
     -
     - RTL with the model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL and gate-level netlist
   * - Routing violations, worst setup and hold slack (slow and fast, 5% derate)
     - 0, 0 ns, 0 ns
     - 0, 17.72 ns, 0.098 ns
     -
     -
     - OpenROAD flow

The sequencer's gate-level netlist is simulated as the transistors of the kit's standard-cell schematic netlists, with no wire parasitics and without the cells' layout capacitance, so the power-down figures understate the sequencer's clocked share. Of the power-down current, ``vddd`` carries 0.340, 0.254 and 0.568 uA at tt, ss_cold and ff_hot, nearly all of it drawn by the sequencer with the clock running at its pin. The setup slack is the slow corner's (ss, -40 C, 1.60 V) and the hold slack the fast corner's (ff, 100 C, 1.95 V).

Other figures of the same run, which gate nothing:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Peaking time with 2 fC and 100 nA, -40 / 85 C
     - 24.3 / 27.1 ns
     - 27.4 / 30.1 ns
     - 21.2 / 23.8 ns
   * - ``out`` residue at release 3 against an awake channel
     - -0.10 mV
     - -0.62 mV
     - -0.96 mV
   * - S2 residue at release 3
     - +0.53 mV
     - -4.6 mV
     - -6.2 mV
   * - Release 3 and ``ready`` after ``en``
     - 1.378, 1.478 us
     - 1.378, 1.478 us
     - 1.378, 1.478 us
   * - Model's wake-up against the transistors' own run in the agreement bench
     - 1.390 against 1.390 us
     - 1.390 against 1.398 us
     - 1.390 against 1.398 us
   * - Largest contributors to ENC at ff_hot and 85 C (input device, PMOS load, bleed PMOS, Mf's sink, Mf, R1)
     -
     -
     - 815, 289, 277, 266, 246, 219 e

Trim range
----------

``itrim`` is a trim-range reference, and it must be set at the temperature and supply at which the channel runs. Each step is a unit current across a load resistor, while the gain falls by a quarter to a third from -40 to 85 C, so an ``itrim`` set at 27 C and 1.8 V and then held leaves the span under 0.6 fC at -40 C and the largest step over 0.04 fC at 85 C. The trim bench sets it at each corner's own temperature and supply for a mean step of 0.039 fC, from firing searches at codes 0 and 31. In the stopped clean-clone run of commit a0941f7 (present design, preamplifier extracted) it set 0.434, 0.478, 0.383 and 0.497 uA at tt, ss_cold, ff_hot and ff_cold. The bench then finds the firing charge of codes 0, 10, 21 and 31 and of the untrimmed channel by bisection to 0.00005 fC, and that of every other code from its DC offset of ``dp - dn`` through the cubic through those four.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``itrim`` set by the trim bench
     - 3.11 uA
     - 3.49 uA
     - 2.73 uA
   * - Untrimmed threshold (firing charge)
     - 0.984 fC
     - 0.877 fC
     - 1.126 fC
   * - Span below and above the untrimmed threshold
     - 0.6053, 0.6038 fC
     - 0.6064, 0.6023 fC
     - 0.6060, 0.6032 fC
   * - Step from code 0 to 1 and from 30 to 31
     - 0.0390, 0.0395 fC
     - 0.0390, 0.0392 fC
     - 0.0392, 0.0395 fC
   * - Smallest and largest step
     - 0.0387, 0.0397 fC
     - 0.0386, 0.0393 fC
     - 0.0384, 0.0397 fC
   * - Span and largest step at the benches' fixed ``itrim`` of 3.3 uA, in DC through the 1 fC gain
     - 0.623, 0.0406 fC
     - 0.562, 0.0366 fC
     - 0.707, 0.0461 fC

The steps scatter by about 1% between neighbours with no trend across the span, from the DAC's bit weights and the searches' resolution. Over 30 mismatch samples at tt (``make trim-mismatch``, ``doc/trim_mismatch.txt``, outside CI, schematic with the preamplifier extracted) the span holds in every sample, 0.6033 fC mean, 0.6010 fC worst and 0.0010 fC sigma, but the largest step is 0.0428 fC mean, 0.0502 fC worst and 0.0025 fC sigma, so 29 of the 30 samples miss the 0.04 fC step. The largest steps fall at the major carries (codes 15 to 16, 7 to 8 and 23 to 24) and at the low bits, from the mismatch of the DAC's unit devices (L = 8 um, W = 2 um). The step rows are judged at the corners, and a part trimmed on silicon needs larger or segmented units.

The other benches hold ``itrim`` at 0.44 uA and ``ith`` at 5.0 uA.

Charge at release 3
-------------------

A charge whose pulse is at S2 when ``hold_cpl`` opens is frozen onto the signal's coupling capacitor and moves the threshold by up to its own size, which then decays with tau_ac (about 1.2 us at tt and 1.4 us at ss_cold, from the model fits). With 10 fC timed to peak at S2 as ``hold_cpl`` opens, the threshold came back within 0.2 fC of a quiet channel's 3.70 us after release 3 at tt, 4.18 us at ss_cold and 3.10 us at ff_hot (``recovery_10fc_us`` of ``signoff sim benches/datasheet.toml recovery`` at each corner on commit 36639be, which reads release 3 from a run of the sequencer alone). Charges in the 150 ns before release 3 should be avoided, or the first microseconds after ``ready`` discarded.

Crossings
---------

Each block's shortest bench was also run at the crossings of process, supply, temperature and passives that the corners leave out: ss at 1.7 V and -40 C with passives high, ff at 1.7 V and 85 C with passives low, ss at 1.7 V and 85 C with passives low, and ff at 1.9 V and -40 C with passives high. Every row with a limit was met there. The trim span is 0.602 to 0.604 fC and the largest step 0.0393 to 0.0396 fC, and the gain spans 71.9 mV/fC (ss, 85 C, passives low) to 128.4 mV/fC (ff, -40 C, passives high), inside 70 to 130 mV/fC with 3% and 1% to spare. At ff, 1.7 V and 85 C the power bench saw ``ready`` of the gate-level sequencer rise 0.526 us after the start of its record instead of 1.576 us, so that crossing's power figure (0.632 mW) is averaged over the wrong window and is not the channel's. The cause is not found yet. The figures are on the crossings page.

Curves
------

The curves are drawn by ``scripts/plots.py`` from the runs of ``make plots`` (``benches/datasheet.toml``), with the preamplifier extracted, and are not part of CI. The pulse, wake-up and ENC curves come from commit 05341f2, before the trim redesign changed Mf, the discri pair and S2, and were not run again. The trim curve and the layout come from the present design.

.. image:: pulse.png

``dp - dn`` of awake channels at tt with 100 nA, for 1, 2, 4 and 10 fC. The baseline sits one threshold below the comparator's trip point, near zero. The discri pair limits the largest pulses.

.. image:: wake.png

``dp - dn`` of a channel woken at ``en`` and of a channel awake from its operating point, both at tt with 100 nA and the same pulse train of 2 fC every 200 ns. The woken channel passes no pulse until ``hold_cpl`` is released.

.. image:: trim.png

Firing charge against trim code at each corner, with ``itrim`` set by the trim bench's range search (the trim bench at each corner on commit 07d8f05 with the range search from firing charges, drawn by ``scripts/plots.py``).

.. image:: enc.png

ENC against detector capacitance at 27, -40 and 85 C for tt, ss_cold and ff_hot, with 100 nA (estimate from ``.noise``).

.. image:: preamp_layout.png

The preamplifier's layout, 194.2 by 62.2 um, drawn by ``layout/preamp.tcl`` (see the layout page).
