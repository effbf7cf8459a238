Preamplifier layout
===================

The preamplifier cell (``preamp``) is drawn by ``layout/preamp.tcl``, a Magic script that places the kit's generated devices and wires them. ``make layout`` runs it and writes ``build/layout/preamp.gds`` and the ``.mag`` views beside it. It holds every device of the preamplifier schematic: the input device, the cascode, the load and the bleed source, Cf, Mf with its boost fingers, the sink and the boost sink, their series switches, the filter at the gate of Mf with its capacitor and bypass pair, the hold switch and its inverter.

.. image:: preamp_layout.png

.. image:: preamp_layout_detail.png

Both images are made from the GDS by ``$PYTHON_EXE layout/preamp_png.py``. The second one shows the right half of the cell, with the signal path's end and the feedback devices.

Floorplan
---------

The cell is 184.6 um by 62.2 um. A routing channel runs across it, with the sink array below and two rows of devices above.

The signal row stands on the channel. It runs from the input device through the bleed source, the cascode, the load, the hold switch and Cf to the feedback row and the two boost switches. That end lies above the right end of the sink array. The ``fb`` track in the channel joins the feedback devices, Cf and the sink's own finger, which is at the centre of the array. The filter row lies above the input end of the signal row: the hold inverter, the filter bypass pair and the Mf gate filter. Cfeed stands on the channel at the left of both rows.

The sink array is four rows of nfet_01v8 fingers of W = 1.5 um and L = 20 um, with each guard ring on the side towards the channel. Three rows are one diffusion of eight fingers each, all of them the same generated cell. The second row from the channel holds the other seven fingers in two diffusions.

The channel's tracks lie in a fixed order, checked against the schematic's nets. ``feed_gate``, the gate of Mf, holds its level on Cfeed alone after release 1, so its track lies between ``vss`` and ``vdda``, away from ``hold`` and ``hold_b``. With the tracks in alphabetical order it coupled 4.5 fF to ``hold_b`` and 2.1 fF to ``hold``, and their opposite edges at release 1 left ``out`` 1.9 mV high at release 3, which slowed the wake-up to 3.2 us at tt. In this order the couplings are 1.2 and 0.3 fF.

Every device is strapped in its own first and second metal: sources low in the diffusion, drains high, gate pads joined in first metal on both rows of pads. Each terminal then drops a third-metal lane to its net's fourth-metal track in the channel, one track per net. Lanes from the filter row cross the signal row, and lanes from the lower sink rows cross the rows above them, in third metal over the straps. Lanes that run beside each other are kept 0.85 um apart, and none passes within 1.5 um of a MIM capacitor's bottom plate. Every port is labelled on its track, in the schematic's port order. The four filter devices share one diffusion, so their inner nodes (``feed1`` to ``feed3``) are diffusion only.

Matching
--------

The input device has one dummy finger at each end of its diffusion, with gate, source and drain on ``vss``. The feedback row is one diffusion of 32 pfet_01v8 fingers of W = 1.5 um and L = 1 um: a dummy, the 30 boost fingers and Mf. Its n-well and guard ring are on ``out``, the common source, and are kept apart from every well on ``vdda``. Mf shares its source column with the boost fingers, and its drain column (``fb``) is its own and ends the diffusion. It cannot sit at the centre of a shared diffusion, because a boost finger beside it would share the ``fb`` column. No dummy stands beside Mf's drain, because with the well on ``out`` a dummy there, its gate on ``fb``, would put several fF in parallel with Cf. The dummy at the other end has its gate, source and drain on ``out``, so LVS drops it. Magic's extraction warns that each of the three dummies misses a terminal and joins it to that net, which is expected.

The sink array holds the 30 boost sink fingers and the sink's finger, with no dummy. Three rows carry eight boost fingers each. In the second row from the channel, a left diffusion of three boost fingers and the sink's finger ends 2.5 um left of the array's centre line, and a right diffusion of three boost fingers starts 2.5 um right of it. The sink's finger therefore lies at the centre of the array, among the boost fingers, but at the edge of its diffusion. Its ``fb`` column must be that edge, because a boost finger beside it would share the column and a shorted dummy there would put about 0.14 pF of L = 20 um gate on ``fb``, which is the input node. The long gates make the fingers less sensitive to the edge of their diffusion.

Device sizes
------------

The sizes are set once, in the ``sizes`` table at the top of ``layout/preamp.tcl``, where w is the width of one finger. A size change in the schematic is a one-line edit there. The sink's fingers are shared out over ``sink_rows`` rows of equal length, and the row that holds the sink's own finger takes the fingers left over.

=============  =====================  ===============================  ===========  ========  =======
cell           schematic              model                            w (um)       L (um)    fingers
=============  =====================  ===============================  ===========  ========  =======
input          Min                    nfet_01v8_lvt                    10           0.35      30 + 2 dummies
cascode        Mcas                   nfet_01v8_lvt                    10           0.5       6
load           Mload                  pfet_01v8                        10           1.5       8
bleed          Mbleed                 pfet_01v8_lvt                    10           2         4
feedback       Mfboost, Mf            pfet_01v8                        1.5          1         30 + 1 + 1 dummy
sink           Msinkboost, Msink      nfet_01v8                        1.5          20        30 + 1
feed_filter    Mfeed1 to Mfeed4       nfet_01v8                        0.5          20        4
boost_switch   Mfboostsw              nfet_01v8                        1            0.15      1
sink_switch    Msinkboostsw           nfet_01v8                        1            0.15      1
bypass_n       Mfeedbypassn           nfet_01v8                        0.42         0.15      1
bypass_p       Mfeedbypassp           pfet_01v8                        0.42         0.15      1
hold           Mhold                  pfet_01v8                        6            0.15      1
hold_inv_p     Mholdinvp              pfet_01v8                        0.84         0.15      1
hold_inv_n     Mholdinvn              nfet_01v8                        0.42         0.15      1
cf             Cf                     cap_mim_m3_1                     7            7         1
cfeed          Cfeed                  cap_mim_m3_1                     20           20        1
=============  =====================  ===============================  ===========  ========  =======

The schematic has no estimated wire loads, since the extracted netlist carries the wiring.

Verification
------------

``signoff/preamp.toml`` checks the drawn cell: DRC in the kit's KLayout deck and in Magic's full rules, LVS against ``build/xschem/preamp.spice``, extraction, and the ``pm_preamp`` row of the specification on the extracted preamplifier. The ``loops`` bench includes the whole channel. The other seven leaf cells are simulated from their schematics, which ``make layout`` writes as plain subcircuits into ``build/layout/leaves.spice``, so the bench holds no drawn cell but the preamplifier. The run's logs show the preamplifier as Magic's flat netlist (devices ``X0`` onwards, one for each finger).

Results of ``signoff run signoff/preamp.toml`` on the tree of commit c074549, which ended SIGNOFF PASS:

==============================  =============  ============
item                            value          source
==============================  =============  ============
DRC errors, KLayout and Magic   0              layout
LVS                             match          layout
wiring capacitance              902 fF         extracted
area                            11492 um2      layout
planted fault                   caught by LVS  layout
==============================  =============  ============

Phase margin of the preamplifier loop (``loops.pm_preamp_deg``, whose limit in the specification is 60 deg at least) on the extracted preamplifier, from the same run and from the same run on the tree of commit 18e2de2, before Mf's body moved to ``out``:

=========  ==============  ==============
corner     c074549         18e2de2
=========  ==============  ==============
tt         87.9 deg        78.6 deg
ss_cold    91.7 deg        82.2 deg
ff_hot     81.7 deg        76.5 deg
=========  ==============  ==============

In the run of commit d7297db the extracted cell lost 4 to 5 deg against the schematic. The largest wiring loads there on the loop are 83 fF on ``cascode_source`` (most of it the input device's drain strap over its source columns) and 64 fF on ``out``. The supply and bias nets carry more (694 fF on ``vss``, 379 fF on ``vsinkb``), most of it the sink array's straps and gate lines.

Planted fault
-------------

``tests/faults/hold_drain_open.patch`` marks the hold switch's drain column as an inner node, as the filter's middle columns are, so it is never strapped and ``rep_pre`` reaches no terminal. The ``[[fault]]`` entry rebuilds the layout with ``make layout``, and LVS fails because the port ``rep_pre`` has no label on a drawn shape of the top cell.
