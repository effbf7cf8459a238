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
   The replica level of ``out`` lies about 55 mV above the settled level at tt, so ``in`` and ``out`` are still moving when ``hold_cpl`` opens, and the coupling capacitors freeze a wrong level that decays with tau_ac. A 2 fC charge 2.8 us after ``en`` was missed at tt. This is open: the function bench now places its charges from 6 us after ``en``, and the ``wake`` row stays on the open list until the replica tracks the settled level.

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
