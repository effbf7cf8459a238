Channel model
=============

``model/channel_model.sv`` is a real-number model of the channel in SystemVerilog. It runs in Icarus under the same sequencer RTL as the transistors (``rtl/wake_seq.sv``, instance ``sequencer``), and takes its parameters from block simulations of the channel at the corner being judged. Every figure on this page that comes from it is labelled model. The signoff table prints such rows as "schematic", because the command bench's netlist is the channel's, with the preamplifier extracted.

Ports
-----

===============  =========  ======================================================================
port             direction  meaning
===============  =========  ======================================================================
``clk``          in         bench clock, passed to the sequencer
``rst_n``        in         reset of the sequencer
``en``           in         enable, low in sleep
``trim[4:0]``    in         trim code
``leakage_na``   in         detector leakage, 0 to 100 nA (real)
``hit``          out        comparator output
``ready``        out        the sequencer's ``ready``
``dp_dn``        out        dp - dn in volts, the discri output that the comparator sees (real)
===============  =========  ======================================================================

The phase lengths are parameters with the names and defaults of ``wake_seq``. Inside, ``bias_en``, ``boost``, ``hold_pre``, ``hold_shp`` and ``hold_cpl`` are the sequencer's outputs, ``replica_on`` is ``bias_en & hold_shp`` and ``compare`` is ``bias_en & !hold_cpl``, as ``ctrl`` builds them. The task ``inject(charge_fc)`` places a test charge (a triangular current of 10 ns base and 1 ns rise) at the time of the call, and ``threshold_fc`` is the settled threshold at the present trim code. ``offset_fc`` is a threshold offset that a bench may set on an instance to stand for mismatch.

Parameters are read at time 0 from the file named by ``+model_params=FILE``, one ``name value`` a line. An unknown name or a line that cannot be read stops the simulation. Without the plusarg the model keeps its defaults, which are the tt figures of the ``model`` run named beside them in the source.

Equations
---------

The state is kept in volts from the awake operating point, and every node is a first-order section updated exactly for a held input, ``x <- y + (x - y) exp(-dt / tau)``. The step is 0.1 ns while a charge is in flight (up to 300 ns after its end) and while the sequencer is waking the channel, and 5 ns otherwise. A new charge cuts a long step short.

=====================  ====================================================================================================
stage                  model
=====================  ====================================================================================================
preamplifier           ``out_fast' = (b G tau_f i - out_fast) / tau_f``, then ``out' = (out_fast - out) / tau_r``
S1, S2                 ``s1' = (A1 out - s1) / tau_1``, ``s2' = (A2 s1 - s2) / tau_2``
coupling               ``c' = (s2 - c) / tau_ac``, gate ``g = k (s2 - c)``
discri                 ``dp_dn = b (V_base + (2 code - 31) V_unit - offset + S tanh(A_d g / S))``
comparator             fires above ``V_trip + V_hyst / 2``, releases below ``V_trip - V_hyst / 2``, output delayed by ``t_d``
=====================  ====================================================================================================

``i`` is the current drawn out of ``in`` in fC/ns, and ``b`` is the level of the bias lines (0 asleep, 1 settled). G and ``1/tau_f`` are interpolated linearly in the leakage between their values at 0 and 100 nA, because the leakage adds to the current of Mf and so to its gm. The tanh is the only bend in the chain. It takes up the compression of S2 and of the discri pair together, so the model's peak is right at 2 and 20 fC and in between only as far as a tanh follows the circuit.

Wake-up and sleep
-----------------

``bias_en`` raises ``b`` with the time constant of the slowest preamplifier line (``vsink``). ``hold_pre`` forces ``out`` to its awake level, ``hold_shp`` forces S1 and S2, and ``hold_cpl`` makes the coupling follow S2 so that the gate stays at ``vcm``. No pulse passes a held stage, and ``hit`` stays low while ``compare`` is low.

The model and the transistors run the same sequencer, so their wake-up times differ only in what the circuit has not settled at release 3. That residue is taken from the block wake deck. At the fall of ``hold_cpl``, ``out`` is given its residue, which then decays with the time constant seen between release 2 and release 3, and S2 is given the rest of its own residue, which decays with ``tau_2``. The coupling capacitor is charged to S2 with both residues, so the gate moves by the residue as they decay and then returns with ``tau_ac``. The residues belong to a wake from a long sleep. A wake after a short sleep scales them by how far the channel had drifted, the larger of the share of the sleep depth that ``in`` had left and the share that the bias lines had lost.

In sleep, ``b`` decays with the same time constant as it rises, and ``in`` drifts from its awake level toward its sleep level at the rate that the leakage charges 6.5 pF. With no leakage ``in`` does not drift in the model, which holds it awake for longer than the circuit would.

Parameters
----------

The ``model`` bench runs three block decks at the corner, through the corner's header and netlist, with the preamplifier extracted.

======================  ==========================================================================================
deck                    contents
======================  ==========================================================================================
``awake.sp``            one channel in run state, trim at codes 0, 31 and 16 from ``.op``, then 2 fC and 20 fC at 100 nA, and 2 fC again at 0 nA
``comparator.sp``       ``ctrl``, ``bias`` and ``comparator`` in run state, dp - dn ramped from -15 to +15 mV and back around the run level
``wake.sp``             a channel woken by the sequencer from its sleep operating point beside an awake copy, 100 nA
======================  ==========================================================================================

``scripts/agreement.py`` fits the parameters below. Each figure is a fit of the model's own section to the deck's waveform, so it is the section's equivalent rather than a device value.

============================  ===========================================================================================================
parameter                     fit
============================  ===========================================================================================================
``charge_gain_*_mv_fc``       G, least squares of the two-pole preamplifier on ``out`` for 2 fC, at 100 and 0 nA
``tau_feedback_*_ns``         ``tau_f``, the slower pole of that fit (the shape alone cannot tell the poles apart)
``preamp_rise_ns``            ``tau_r``, the faster pole, at 100 nA
``shaper1_*``, ``shaper2_*``  gain and time constant of each stage, least squares from its measured input to its output
``coupling_gain``             ``k``, and ``coupling_tau_ns`` (``tau_ac``), least squares of ``g = k (s2 - s2_0) - (1/tau_ac) integral g``
``discri_gain``               ``A_d`` and ``discri_swing_mv`` (S), so that the model's peaks at dp - dn match the deck's at 2 and 20 fC
``baseline_centre_mv``        mean of the baselines at codes 0 and 31, and ``trim_unit_mv``, their difference over 62
``trip_mv``                   mean of the two trip points of the ramp, and ``hysteresis_mv``, their difference
``comparator_delay_ns``       from dp - dn crossing the upper trip point to ``hit`` crossing half of ``vddd``, for 2 fC
``bias_tau_ns``               time from ``bias_en`` until ``vsink`` has gone 63% of its way from sleep to its awake level
``in_sleep_depth_v``          ``in`` of the awake copy less ``in`` of the sleeping channel at time 0
``in_boost_tau_ns``           decay of that gap over the settle phase, 0 where it does not decay
``out_residue_mv``            ``out`` against the awake copy at release 3, and ``s2_residue_mv`` for S2
``out_residue_tau_ns``        decay of the ``out`` residue from release 2 to release 3
============================  ===========================================================================================================

Benches and rows
----------------

The ``model`` bench runs the block decks, writes ``model_params.txt`` in its run folder, and runs ``model/wake_bench.sv``. That bench holds a woken channel, a quiet woken channel and a reference awake for 20 us, all at 100 nA, with the pulse train of the ``wake`` bench (2 fC every 200 ns, none in the 150 ns before release 3), and records 6.5 us from the reference's 20 us mark. ``wake_time`` of ``scripts/measure.py`` reads it, as it reads the ``wake`` bench. The bench prints ``wake_us`` and every parameter. The row ``wake_model`` holds ``wake_us`` to the specification's 3 us.

The ``agreement`` bench runs the same decks and model, and then its own transistor wake-up (``wake_channel.sp``), the three 100 nA channels of the ``wake`` bench with a 3.5 us record. It prints ``wake_us``, ``wake_transistor_us`` and ``error_pct`` (``100 |model - transistors| / transistors``), which the row ``model_agreement`` holds to 15%. Both benches exit non-zero when a simulation fails or a figure cannot be read.

.. results begin

Results
-------

The model bench ran once a corner with ``signoff sim signoff/channel.toml model --corner CORNER``, and the agreement bench likewise, on the sources of commit 0a31641. The model's figures are model, the transistors' are schematic with the preamplifier extracted. The run times are wall times on one core.

=========  ====================  ============================  ===========  ===============  ====================
corner     ``wake_us`` (model)   ``wake_transistor_us``        error_pct    model bench      agreement bench
=========  ====================  ============================  ===========  ===============  ====================
tt         1.3912 us             1.3942 us                     0.216%       86 s             277 s
ss_cold    1.3911 us             1.3969 us                     0.416%       94 s             226 s
ff_hot     1.3912 us             1.3912 us                     0.007%       84 s             262 s
=========  ====================  ============================  ===========  ===============  ====================

Repeated runs took 76 s for the model bench (ss_cold and ff_hot) and 225 s for the agreement bench (tt), with the same figures, so the times move with the load of the machine.

The model's wake-up is set by the gain criterion at every corner: the pulse at 1.3 us falls inside the hold and the pulse at 1.5 us is the first after release 3, and the wake time is interpolated between them. Its threshold is within 0.2 fC from 52 ns after ``en``, because the discri output sits on its baseline while ``hold_cpl`` is asserted and the residue frozen at release 3 is small. The transistors' threshold was last outside 0.2 fC at 0.064, 1.188 and 0.063 us after ``en`` (tt, ss_cold, ff_hot). At ss_cold it leaves the band during the hold, which the model does not show, and is back before release 3.

The parameters that the model bench fitted were:

===========================  ======  =======  =======
parameter                    tt      ss_cold  ff_hot
===========================  ======  =======  =======
``charge_gain_0na_mv_fc``    12.15   10.86    14.06
``charge_gain_100na_mv_fc``  11.28   10.84    12.96
``tau_feedback_0na_ns``      10.77   10.03    10.66
``tau_feedback_100na_ns``    9.544   8.235    9.542
``preamp_rise_ns``           7.678   8.186    8.772
``shaper1_gain``             -2.848  -2.967   -2.722
``shaper1_tau_ns``           4.737   5.801    3.759
``shaper2_gain``             -3.425  -3.455   -3.363
``shaper2_tau_ns``           7.257   8.813    5.874
``coupling_gain``            0.9045  0.9077   0.9003
``coupling_tau_ns``          1166    1391     941.8
``discri_gain``              3.32    4.207    2.623
``discri_swing_mv``          550.3   648.3    461.2
``baseline_centre_mv``       -94.96  -99.97   -86.54
``trim_unit_mv``             -1.971  -2.084   -1.796
``trip_mv``                  -2.065  -1.5     -2.477
``hysteresis_mv``            1.981   1.955    2.837
``comparator_delay_ns``      3.016   3.254    3.096
``bias_tau_ns``              1.083   1.17     1.024
``in_sleep_depth_v``         0.5092  0.5767   0.4474
``in_boost_tau_ns``          0       1390     0
``out_residue_mv``           0.5809  0.5889   -0.1001
``s2_residue_mv``            6.71    6.716    0.1731
``out_residue_tau_ns``       79882   2942     116.6
===========================  ======  =======  =======

The residues at release 3 agree with those of the full ``wake`` bench against its awake channel (``out`` +0.58, +0.59 and -0.10 mV, S2 +6.7, +6.7 and +0.1 mV). At tt and ss_cold the ``out`` residue decays over microseconds, with the gate filter of Mf, so the coupling removes most of it as it goes and the threshold error that it leaves stays inside 0.2 fC.

.. results end

Planted fault
-------------

``tests/faults/bypass_wide.patch`` draws the NMOS of the bypass pair across the Mf gate filter at the hold switch's width (6 um) instead of 0.42 um. Its channel charge lands on Cfeed when ``hold_pre`` falls, so ``out`` is still settling at release 3. The block wake deck hands the residue to the model, and ``wake_model`` fails.

On a copy of commit 0a31641 with the patch applied, the model bench at tt fitted an ``out`` residue of -2.97 mV decaying with 722 ns and an S2 residue of -28.3 mV, and the model woke in 3.98 us (model) against 1.39 us without the patch. A clean clone of commit 7aa5b62 with the patch applied and ``make all`` gave 3.78 us at ff_hot (model, ``out`` residue -4.47 mV, S2 -40.1 mV). The agreement bench on the same copy stopped with the transistors' threshold still 0.268 fC away at the end of its 3.5 us record, so the transistors miss 3 us as well (schematic, preamplifier extracted).

Three other slips in ``layout/preamp.tcl`` were tried at tt and left the model's wake-up at 1.391 to 1.392 us, because the circuit settles long before release 3:

=====================================================  =====================  =====================
slip                                                   ``out`` residue        S2 residue
=====================================================  =====================  =====================
boost sink with 14 fingers in two rows instead of 30   +0.68 mV               +7.7 mV
hold switch at W = 0.5 um instead of 6 um              +0.57 mV               +6.6 mV
Cfeed drawn 2 um by 2 um instead of 20 um by 20 um     +0.13 mV               +2.3 mV
=====================================================  =====================  =====================

The boost sink was tried with an earlier wake deck, in which S2 drove a copy of the coupling capacitor instead of the discri. The sink array cannot be drawn with 15 fingers in four rows, because the script leaves a drain column alone in the row of the sink's own finger.

Records
-------

.. records begin

Every record below comes from the model in Icarus, with the parameters that the ``model`` bench fitted in ``build/signoff/channel.sim.model/spec/model/tt/model_params.txt``, and was made by ``make model-records``.

Threshold scan
~~~~~~~~~~~~~~

The input noise is added to each charge as a Gaussian draw with the ENC of the ``enc`` run at tt (an estimate from ``.noise``), 40 trials a charge, 5 us apart. The width is the sigma of an error function fitted to the fraction fired, and with 40 trials a charge it is known to about 5%. Both scans use the same draws (seed 1).

===========  =======  ========  ====================  ===================  ==================
ENC run      ENC (e)  ENC (fC)  model threshold (fC)  S-curve centre (fC)  S-curve width (fC)
===========  =======  ========  ====================  ===================  ==================
tt temp=-40  829      0.1329    1.0241                1.0348               0.1235
tt temp=85   1010     0.1619    1.0241                1.0371               0.1506
===========  =======  ========  ====================  ===================  ==================

Linearity
~~~~~~~~~

The peak of dp - dn above its baseline for single charges 5 us apart, against the line through the origin fitted up to 2 fC (91.1 mV/fC). The model stays within 5% of the line up to 2 fC.

===========  =========  =========
charge (fC)  peak (mV)  departure
===========  =========  =========
0.25         23.4       +2.7%
0.5          46.7       +2.5%
1            92.7       +1.8%
1.5          137.5      +0.6%
2            180.4      -1.0%
3            258.8      -5.3%
4            325.8      -10.6%
5            380.6      -16.4%
6            424.0      -22.4%
8            482.7      -33.8%
10           515.2      -43.4%
12           532.5      -51.3%
14           541.5      -57.5%
16           546.2      -62.5%
18           548.6      -66.5%
20           549.8      -69.8%
===========  =========  =========

Wake-up against sleep length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The woken and quiet channels are awake for 20 us, sleep for the given time and are woken again, with the pulse train of the ``wake`` bench. The last row wakes from power-up.

==========  =======  =================  ======================
sleep (us)  wake_us  gain settled (us)  threshold settled (us)
==========  =======  =================  ======================
0.1         1.3912   1.3912             0.0519
0.3         1.3912   1.3912             0.0519
1           1.3912   1.3912             0.0519
3           1.3912   1.3912             0.0519
10          1.3912   1.3912             0.0519
30          1.3912   1.3912             0.0519
100         1.3912   1.3912             0.0519
power-up    1.3912   1.3912             0.0519
==========  =======  =================  ======================

Trim search at start-up
~~~~~~~~~~~~~~~~~~~~~~~

Each of 64 channels draws a threshold offset with a sigma of 0.069 fC (seed 1) and searches its code bit by bit from the top, firing a 1 fC charge at each trial code. The search keeps the last code that fires, so a channel ends up to one step below the target.

===========================================  =========
figure                                       value
===========================================  =========
threshold sigma before the search            0.0747 fC
threshold sigma after the search             0.0136 fC
largest error against 1 fC after the search  0.0540 fC
channels at code 0 or 31                     0
===========================================  =========

.. records end

The records were made on the sources of commit 0a31641 with the parameters of the tt model run. The scan's width lies 7% below the ENC at both temperatures, alike because the draws are the same, and its centre 1% above the model's ``threshold_fc``, which leaves out the droop of the coupling during the pulse. The linearity record between 2 and 20 fC is the tanh that the model fits through those two charges, so its middle points are the model's and not a check of it. The wake-up time does not move with the sleep length, because the residue frozen at release 3 is small even after a long sleep and the wake-up is set by the gain criterion. The trim search brings the spread from 0.075 to 0.014 fC, and the worst channel ends 0.054 fC below its target, one step (0.043 fC) and the droop of the coupling.
