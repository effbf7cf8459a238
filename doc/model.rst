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
``en``           in         enable; low is sleep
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

=========================  ==========================================================================================
parameter                  fit
=========================  ==========================================================================================
``charge_gain_*_mv_fc``    G, least squares of the two-pole preamplifier on ``out`` for 2 fC, at 100 and 0 nA
``tau_feedback_*_ns``      ``tau_f``, the slower pole of that fit (the shape alone cannot tell the poles apart)
``preamp_rise_ns``         ``tau_r``, the faster pole, at 100 nA
``shaper1_*``, ``shaper2_*``  gain and time constant of each stage, least squares from its measured input to its output
``coupling_gain``          ``k``, and ``coupling_tau_ns`` (``tau_ac``), least squares of ``g = k (s2 - s2_0) - (1/tau_ac) integral g``
``discri_gain``            ``A_d`` and ``discri_swing_mv`` (S), so that the model's peaks at dp - dn match the deck's at 2 and 20 fC
``baseline_centre_mv``     mean of the baselines at codes 0 and 31, and ``trim_unit_mv``, their difference over 62
``trip_mv``                mean of the two trip points of the ramp, and ``hysteresis_mv``, their difference
``comparator_delay_ns``    from dp - dn crossing the upper trip point to ``hit`` crossing half of ``vddd``, for 2 fC
``bias_tau_ns``            time from ``bias_en`` until ``vsink`` has gone 63% of its way from sleep to its awake level
``in_sleep_depth_v``       ``in`` of the awake copy less ``in`` of the sleeping channel at time 0
``in_boost_tau_ns``        decay of that gap over the settle phase, 0 where it does not decay
``out_residue_mv``         ``out`` against the awake copy at release 3, and ``s2_residue_mv`` for S2
``out_residue_tau_ns``     decay of the ``out`` residue from release 2 to release 3
=========================  ==========================================================================================

Benches and rows
----------------

The ``model`` bench runs the block decks, writes ``model_params.txt`` in its run folder, and runs ``model/wake_bench.sv``. That bench holds a woken channel, a quiet woken channel and a reference awake for 20 us, all at 100 nA, with the pulse train of the ``wake`` bench (2 fC every 200 ns, none in the 150 ns before release 3), and records 6.5 us from the reference's 20 us mark. ``wake_time`` of ``scripts/measure.py`` reads it, as it reads the ``wake`` bench. The bench prints ``wake_us`` and every parameter. The row ``wake_model`` holds ``wake_us`` to the specification's 3 us.

The ``agreement`` bench runs the same decks and model, and then its own transistor wake-up (``wake_channel.sp``), the three 100 nA channels of the ``wake`` bench with a 3.5 us record. It prints ``wake_us``, ``wake_transistor_us`` and ``error_pct``, 100 |model - transistors| / transistors, which the row ``model_agreement`` holds to 15%. Both benches exit non-zero when a simulation fails or a figure cannot be read.

.. results begin

.. results end

Planted fault
-------------

``tests/faults/bypass_wide.patch`` draws the NMOS of the bypass pair across the Mf gate filter at the hold switch's width (6 um) instead of 0.42 um. Its channel charge lands on Cfeed when ``hold_pre`` falls, so ``out`` is still settling at release 3. The block wake deck hands the residue to the model, and ``wake_model`` fails.

Records
-------

.. records begin

.. records end
