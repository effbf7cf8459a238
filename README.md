# kawaki-front

A duty-cycled charge-sensitive readout channel in sky130A for an industrial radiation monitor. It reads a 5 pF silicon diode in bursts and sleeps between them. The channel holds a telescopic cascode preamplifier with an active PMOS feedback transistor, a CR-RC2 shaper of two common-source stages, an AC-coupled resistively loaded NMOS pair with a threshold current and a 5-bit trim DAC, a two-stage leading-edge comparator, and a SystemVerilog wake-up sequencer. It wakes by time-constant switching: during a settle window timed by the sequencer, switches force the preamplifier output, the shaper stages and the coupling nodes to replica levels and the feedback current is boosted, and the switches then release in order.

```
 detector        vdda domain                                                    vddd domain
 5 pF, leak  in  +--------+ out  +----+ s1  +----+ s2   C_ac  +--------+ dp/dn  +------------+
 -----------+--->| preamp |----->| S1 |---->| S2 |---||--+-->| discri |=======>| comparator |--> hit
            +<---| Mf, Cf | fb   +----+     +----+  C_ac |   | R_L    |        +------------+
                 +--------+        ^          ^    quiet-||-->|  ith   |<-- trimdac <- trim[4:0], itrim
                     ^  ^          |          |             +--------+
        hold, boost  |  +------ replica levels and hold switches ------+
 ibias -> [bias] ----+        [replica]                        [ctrl] <- [wake_seq] <- clk, rst_n, en
```

## Results

Every figure below comes from one whole run of `.ci/run` (`make test`) on a clean clone of commit d7297db, which took 1079 s on 8 cores and ended SIGNOFF OPEN for the channel and SIGNOFF PASS for the preamplifier. In every channel bench the preamplifier is simulated from its extracted layout (capacitance only) and the other seven cells from their schematics with estimated wire loads, so signoff labels each figure "schematic". The real-number model does not exist yet, so no figure comes from it.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function errors (`function`, `function_typ`) | 0 | 0 | 0 | 0 | met |
| function, vdda 1.9 V / vddd 1.7 V and 1.7 V / 1.9 V | 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| wake-up | 3 us | 1.394 us | 1.397 us | 1.391 us | met |
| wake-up, stretch | 1.5 us | 1.394 us | 1.397 us | 1.391 us | met |
| gain at the comparator input, -40 and 85 C, 0 and 100 nA | 70 to 130 mV/fC | 85.1 to 110.6 | 84.9 to 108.1 | 79.9 to 104.3 | met |
| ENC, 5 pF and 100 nA, -40 / 85 C (estimate from .noise) | 1200 e | 829 / 1010 e | 816 / 986 e | 849 / 1048 e | met |
| threshold sigma, 30 mismatch samples | 0.15 fC | 0.069 fC | | | met |
| time walk, 1.5 to 10 fC, -40 and 85 C, 0 and 100 nA | 15 ns | 8.0 to 10.4 ns | 10.1 to 12.1 ns | 7.3 to 9.4 ns | met |
| time walk, supplies apart (both splits) | 15 ns | 9.0 to 9.6 ns | 9.4 to 10.4 ns | 8.9 to 9.5 ns | met |
| active power | 0.75 mW | 0.718 mW | | | met |
| power-down current at 85 C | 2 uA | 0.008 uA | 0.002 uA | 0.048 uA | met |
| supply rejection from vddd at 1 MHz, stretch | 50 dB | 86.2 dB | 75.4 dB | 90.5 dB | met |
| trim span | 0.6 fC | 0.611 fC | 0.608 fC | 0.610 fC | met |
| largest trim step | 0.04 fC | 0.0416 fC | 0.0411 fC | 0.0422 fC | unmet, out of reach after three recorded attempts |
| phase margin, preamplifier | 60 deg | 76.1 deg | 79.0 deg | 72.4 deg | met |
| phase margin, S1 / S2 | 60 deg | 93.0 / 108.9 deg | 91.1 / 105.3 deg | 95.4 / 113.0 deg | met |

The preamplifier's own configuration gave zero DRC errors (KLayout and Magic), an LVS match and a phase margin of 76.1, 79.0 and 72.4 deg on the extracted cell, and its planted layout fault was caught. The channel's planted circuit fault was caught by the gain row.

Other figures of the same run, which gate nothing:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peaking time, -40 / 85 C | 27.1 / 30.8 ns | 30.5 / 34.9 ns | 23.7 / 27.7 ns |
| `out` residue at release 3 against the awake channel, 100 nA | +0.58 mV | +0.59 mV | -0.10 mV |
| S2 residue at release 3, 100 nA | +6.7 mV | +6.7 mV | +0.1 mV |
| recovery from 10 fC at release 3, to within 0.2 fC | 3.71 us | 4.21 us | 3.12 us |
| `itrim` set by the trim bench | 3.07 uA | 3.06 uA | 2.95 uA |
| firing charge at codes 0, 15, 16 and 31 against the DC table: common offset, worst departure | 0.015, 0.011 fC | 0.022, 0.016 fC | 0.016, 0.010 fC |
| span and largest step at the fixture's fixed `itrim` of 3.3 uA | 0.655, 0.0447 fC | 0.656, 0.0445 fC | 0.680, 0.0473 fC |

The peaking time lies above the 25 ns named in the specification's description at tt and ss_cold. It is listed as an open item, and the walk row is met with it. `itrim` is a trim-range reference, as a range DAC would be set at test: the trim bench finds it at each corner and then measures every code, while the other benches use the fixture's fixed 3.3 uA. The figures at that fixed value gate nothing.

The crossings of process, supply, temperature and passives that the sign-off corners leave out are recorded in `doc/crossings.rst` (`make crossings`, outside CI). Every row with a limit was met there except the largest trim step, as at the corners.

Open items are listed in `signoff/pending` and printed at the end of every run. Only SIGNOFF PASS is signed off, and the channel is not signed off yet.

## Use

    make sim            # builds everything and runs the function bench at tt
    make layout         # draws the preamplifier with Magic into build/layout
    make test           # builds everything, runs the unit tests and signoff run whole on every configuration, then prints signoff/pending
    make crossings      # each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
    make plots          # the datasheet's curves, outside CI; writes doc/*.png from benches/datasheet.toml
    make model-records  # the model's records (threshold scan, linearity, wake against sleep length, trim search), written into doc/model.rst
    make compare-schematics REF=dir   # the schematics' netlists against a saved set, with Netgen and a line diff
    make schematic-png  # the preamplifier's schematic image (needs rsvg-convert from librsvg2-bin)

`make test` is the test command that CI (`.ci/run`) calls.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench; the sequencer runs in Icarus through d_cosim, except in the sleep and power benches |
| xschem | netlists of the leaf cells, with the kit's xschemrc, and the schematic image |
| Icarus Verilog | the sequencer with the kit's functional model of the clock gate, the channel model, the logic bench and the reset test |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and its built-in `read_slang` | the sequencer placed and routed for sky130hd, and its gate-level netlist |
| sky130A under `$PDK_ROOT` | device models, symbols, standard cells and their transistor netlists |
| Magic, Netgen and KLayout | the preamplifier's layout, its extraction, DRC and LVS (run by signoff), the layout images, and the comparison of schematic netlists |
| Python 3 with pytest | the benches' own measurements, the model's fits and their tests |
| matplotlib, rsvg-convert | the datasheet's curves and the schematic image, outside CI |

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | the eight leaf cells |
| `netlist/` | `channel.spice` (the levels above the leaves, with the three loops closed across their port pairs), `sequencer.spice` (the sequencer through d_cosim) and `channel_gates.spice` (the channel with the sequencer's gate-level netlist) |
| `rtl/` | `wake_seq.sv` and its co-simulation wrapper |
| `model/` | the real-number channel model and its Icarus benches |
| `flow/` | the OpenROAD flow's configuration, constraints and script for `wake_seq` |
| `layout/` | `preamp.tcl`, the Magic script that draws the preamplifier, and the script of its image |
| `benches/` | one ngspice deck for each bench, the model's block decks, the shared detector and sources, and the configurations of the crossings and the datasheet's curves |
| `scripts/` | hit counting, wake-up time and trim arithmetic, the model's fits, the logic bench's runner, the flow's figures, the gate-level converter, the schematic comparison and the curves |
| `signoff/` | the channel's configuration, the preamplifier's configuration, the locked limits and the open items |
| `tests/` | the measurements' tests, their cases, the logic bench and reset test (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, channel model, design review, design failures, crossings, the preamplifier layout, attempts |

## Configurations and planted faults

`signoff/channel.toml` (kind models) holds every row of the specification, the project's rows with the supplies apart and the model's own wake-up row, run on the whole channel with the preamplifier extracted. Its `model` and `agreement` benches are commands that simulate the blocks at the corner and run the channel model; `logic` and `flow` are commands that no corner bears on. `signoff/preamp.toml` (kind analog) draws, checks and extracts the preamplifier and holds its phase-margin row. Each planted fault is a patch applied by signoff to a copy of the project.

| fault | patch | caught by |
|---|---|---|
| the shaper's source follower drawn with a standard-threshold device | `tests/faults/follower_standard_vt.patch` | the gain row |
| the bypass NMOS at the gate of Mf drawn at the hold switch's width, whose charge reaches the model through the block wake deck | `tests/faults/bypass_wide.patch` | the `wake_model` row |
| the hold switch's drain left off `rep_pre` in the layout | `tests/faults/hold_drain_open.patch` | LVS of the preamplifier |
| `hold_cpl` released in the same cycle as `hold_shp` | `tests/faults/hold_cpl_with_hold_shp.patch` | the logic bench |

Benches that measure a static figure (gain, ENC, threshold, walk, trim, loops, supply rejection) run the channel in its run state, with the sequencer's outputs held at their run levels, from its operating point. The function and wake benches run the sequencer's RTL through d_cosim, and the power and sleep benches its gate-level netlist as transistors, with the clock running at the pin.

## CI

CI wall time and core count are printed on the last line of `.ci/run`. The run named under Results took 1079 s on 8 cores, of which the channel's spec check took 1025 s.
