# kawaki-front

A duty-cycled charge-sensitive readout channel in sky130A for an industrial radiation monitor. It reads a 5 pF silicon diode in bursts and sleeps between them. The channel holds a telescopic cascode preamplifier with an active PMOS feedback transistor, a CR-RC2 shaper of two common-source stages, an AC-coupled resistively loaded NMOS pair with a threshold current and a 5-bit thermometer-coded trim DAC, a two-stage leading-edge comparator, and SystemVerilog logic that holds the wake-up sequencer and the trim decoder. It wakes by time-constant switching: during a settle window timed by the sequencer, switches force the preamplifier output, the shaper stages and the coupling nodes to replica levels and the feedback current is boosted, and the switches then release in order.

```
 detector        vdda domain                                                    vddd domain
 5 pF, leak  in  +--------+ out  +----+ s1  +----+ s2   C_ac  +--------+ dp/dn  +------------+
 -----------+--->| preamp |----->| S1 |---->| S2 |---||--+-->| discri |=======>| comparator |--> hit
            +<---| Mf, Cf | fb   +----+     +----+  C_ac |   | R_L    |        +------------+
                 +--------+        ^          ^    quiet-||-->|  ith   |<-- trimdac <- 31 unit selects, itrim
                     ^  ^          |          |             +--------+
        hold, boost  |  +------ replica levels and hold switches ------+
 ibias -> [bias] ----+        [replica]                        [ctrl] <- [channel_logic] <- clk, rst_n, en, trim[4:0]
```

## Results

Every figure below comes from one whole run of `.ci/run` (`make test`) on a clean clone of commit 36639be, which took 2209 s on 8 cores (236 core-minutes of CPU time) and ended SIGNOFF PASS for the channel and SIGNOFF PASS for the preamplifier. In every channel bench the preamplifier is simulated from its extracted layout (capacitance only) and the other seven cells from their schematics with estimated wire loads, so signoff labels each figure "schematic". The model rows come from the real-number model with parameters fitted to block simulations at the same corner. The datasheet (`doc/datasheet.rst`) gives the same run in more detail, with its curves.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function errors (`function`, `function_typ`) | 0 | 0 | 0 | 0 | met |
| function, vdda 1.9 V / vddd 1.7 V and 1.7 V / 1.9 V | 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| wake-up (and its 1.5 us stretch) | 3 us | 1.390 us | 1.398 us | 1.398 us | met |
| gain at the comparator input, -40 and 85 C, 0 and 100 nA | 70 to 130 mV/fC | 85.0 to 119.5 | 86.9 to 119.6 | 77.8 to 111.4 | met |
| ENC, 5 pF and 100 nA, -40 / 85 C (estimate from .noise) | 1200 e | 794 / 1024 e | 790 / 1004 e | 837 / 1077 e | met |
| threshold sigma, 30 mismatch samples | 0.15 fC | 0.077 fC | | | met |
| time walk, 1.5 to 10 fC, -40 and 85 C, 0 and 100 nA | 15 ns | 7.6 to 9.0 ns | 8.7 to 10.3 ns | 6.6 to 8.0 ns | met |
| time walk, supplies apart (both splits) | 15 ns | 8.0 to 8.5 ns | 8.2 to 8.9 ns | 7.6 to 8.1 ns | met |
| active power, gate-level sequencer | 0.75 mW | 0.725 mW | | | met |
| power-down current at 85 C, gate-level sequencer | 2 uA | 0.348 uA | 0.256 uA | 0.616 uA | met |
| supply rejection from vddd at 1 MHz, stretch | 50 dB | 85.6 dB | 75.5 dB | 91.3 dB | met |
| trim span | 0.6 fC | 0.604 fC | 0.602 fC | 0.603 fC | met |
| largest trim step | 0.04 fC | 0.0397 fC | 0.0393 fC | 0.0397 fC | met |
| phase margin, preamplifier | 60 deg | 78.6 deg | 82.2 deg | 76.5 deg | met |
| phase margin, S1 / S2 | 60 deg | 105.3 / 102.4 deg | 100.6 / 100.5 deg | 111.4 / 105.2 deg | met |
| wake-up of the channel model (`wake_model`, model) | 3 us | 1.390 us | 1.390 us | 1.390 us | met |
| model against transistors, wake-up (`model_agreement`) | 15% | 0.00% | 0.51% | 0.56% | met |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| sequencer flow: routing violations, setup and hold slack at slow and fast, 5% derate | 0, 0 ns, 0 ns | 0, 17.72 ns, 0.098 ns | | | met |

The preamplifier's own configuration gave zero DRC errors (KLayout and Magic), an LVS match and a phase margin of 78.6, 82.2 and 76.5 deg on the extracted cell. All four planted faults were caught.

The trim rows are met with little margin: about 0.4% on the span (0.602 fC at ss_cold) and 0.8% on the step (0.0397 fC at tt). The gain spreads 1.54 times over the corners, temperatures and leakages, against 1.43 before the trim redesign, because the feedback transistor Mf now works near moderate inversion and no longer offsets the discri's loss of gain when hot. Over 30 mismatch samples at tt (`make trim-mismatch`, `doc/trim_mismatch.txt`, outside CI) the span holds in every sample (0.601 fC worst), but the largest step reads 0.0428 fC mean and 0.0502 fC worst, so 29 of 30 samples miss 0.04 fC, from the mismatch of the DAC's unit devices at its carries.

The crossings of process, supply, temperature and passives that the sign-off corners leave out are recorded in `doc/crossings.rst` (`make crossings`, outside CI). Every row with a limit was met there: the trim span is 0.602 to 0.604 fC and the largest step 0.0393 to 0.0396 fC, and the gain spans 71.9 to 128.4 mV/fC against 70 to 130. At ff, 1.7 V and 85 C the power bench saw the gate-level sequencer's `ready` rise at 0.526 us instead of 1.576 us, so that crossing's power figure is not valid; the cause is not found yet. The model's records (threshold scan, linearity, wake-up against sleep length and a trim search at start-up) are in `doc/model.rst` and predate the trim redesign.

`signoff/pending` holds no open row.

## Use

    make sim            # builds everything and runs the function bench at tt
    make layout         # draws the preamplifier with Magic into build/layout
    make flow           # places and routes the sequencer with the stock OpenROAD flow into build/flow
    make gates          # the sequencer's gate-level netlist, written by OpenROAD's write_cdl from the routed database
    make logic          # the sequencer's logic bench around the channel model and its reset test
    make test           # builds everything, runs the unit tests and signoff run whole on every configuration, then prints signoff/pending
    make crossings      # each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
    make trim-mismatch  # largest trim step and span over 30 mismatch samples at tt, outside CI; writes doc/trim_mismatch.txt
    make trim-unit      # unit current mismatch of the trim DAC's units at tt, outside CI; writes doc/trim_unit.txt
    make trim-wake      # threshold 3 us after en at codes 0 and 31 at every corner, outside CI; writes doc/trim_wake.txt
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
| `netlist/` | `channel.spice` (the levels above the leaves, with the three loops closed across their port pairs), `sequencer.spice` (the channel logic through d_cosim) and `channel_gates.spice` (the channel with the logic's gate-level netlist) |
| `rtl/` | `channel_logic.sv`, the logic's top, which holds `wake_seq.sv` (with the package of its phase lengths) and `trim_decoder.sv`, and the co-simulation wrapper |
| `model/` | the real-number channel model and its Icarus benches |
| `flow/` | the OpenROAD flow's configuration, constraints and scripts for `channel_logic`, and the script that writes its gate-level netlist |
| `layout/` | `preamp.tcl`, the Magic script that draws the preamplifier, and the script of its image |
| `benches/` | one ngspice deck for each bench, the model's block decks, the shared detector and sources, and the configurations of the crossings and the datasheet's curves |
| `scripts/` | hit counting, wake-up time, trim and noise arithmetic, the model's fits, the recovery run, the trim mismatch record, the logic bench's runner, the flow's figures, the schematic comparison and the curves |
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

Benches that measure a static figure (gain, ENC, threshold, walk, trim, loops, supply rejection) run the channel in its run state, with the sequencer's outputs held at their run levels, from its operating point. They set the trim code through `channel_coded` (or `channel_loops_coded`) in `benches/fixture.spice`, whose unit selects follow the ranks that `make rtl` reads from an Icarus run of the decoder (`build/rtl/trim_map.spice`), so a static bench never decodes the code itself. The function and wake benches run the sequencer's RTL through d_cosim, and the power and sleep benches its gate-level netlist as transistors, with the clock running at the pin.

## CI

`.ci/run` prints the wall time, the core count and the CPU time of every process that the test started on its last line. The run named under Results took 2209 s on 8 cores and 236 core-minutes of CPU time, above the specification's aim of 30 minutes. In that run the trim bench, whose firing searches take 12 to 15 minutes a corner, started about 10 minutes into the spec stage and ended it, and the planted faults ran for about 6 minutes after it.
