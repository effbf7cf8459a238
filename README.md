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

The figures below come from the benches of one `.ci/run` (`make test`) on a clean clone of commit a0941f7 beside the shared documents, with an empty HOME, unless the row says otherwise. That run was stopped after the spec stage had finished function, wake, gain, ENC, walk, supply rejection, threshold, power, the four trim corners and 18 of the 30 trim mismatch samples, because its sleep deck still probed the gated clock by the old top's net names and could not pass; the deck was mended in the next commit and run again at every corner. In every channel bench the preamplifier is simulated from its extracted layout (capacitance only) and the other seven cells from their schematics with estimated wire loads, so signoff labels each figure "schematic". The logic runs as its RTL through d_cosim, except in the sleep and power benches, which run its gate-level netlist as the kit's transistors.

| row | limit | tt | ss_cold | ff_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function errors (`function`, `function_typ`) | 0 | 0 | 0 | 0 | 0 | met |
| wake-up at trim code 16 (and its 1.5 us stretch) | 3 us | 1.392 us | 1.400 us | 1.438 us | 1.391 us | met at code 16, missed at codes 0 and 31 (next row) |
| threshold of a woken channel against an awake one 3 us after `en`, worse of trim codes 0 and 31 (`make trim-wake` on commit a1bb51e, `doc/trim_wake.txt`) | 0.2 fC | 0.31 fC | 0.24 fC | 0.37 fC | 0.24 fC | missed, so wake-up at codes 0 and 31 takes over 3 us (`signoff/pending`) |
| least margin of a preamplifier line at the start of settle (printed, no row) | 150 mV | 264 mV | 224 mV | 251 mV | 182 mV (`vfeed`) | met |
| gain at the comparator input, -40 and 85 C, 0 and 100 nA | 70 to 130 mV/fC | 82.8 to 115.4 | 84.8 to 115.8 | 75.1 to 106.8 | 88.9 to 124.0 | met |
| ENC, 5 pF and 100 nA, -40 / 85 C (estimate from .noise) | 1200 e | 813 / 1041 e | 810 / 1021 e | 859 / 1095 e | 815 / 1036 e | met |
| threshold sigma, 30 mismatch samples | 0.15 fC | 0.064 fC | | | | met |
| time walk, 1.5 to 10 fC, -40 and 85 C, 0 and 100 nA | 15 ns | 7.0 to 8.6 ns | 8.4 to 9.8 ns | 6.5 to 7.8 ns | 8.1 to 9.9 ns | met |
| active power, gate-level logic | 0.75 mW | 0.728 mW | | | | met |
| power-down current at 85 C, gate-level logic (sleep deck of commit 2f175a4, `signoff sim` at each corner), its cells simulated from the kit's schematic netlists without their layout capacitance, so the sequencer's share is understated | 2 uA | 0.343 uA | 0.257 uA | 0.618 uA | 0.618 uA | met |
| phase margin, preamplifier / S1 / S2 (`signoff sim` of the loops bench on commit 2f175a4) | 60 deg | 87.9 / 105.3 / 102.4 deg | 91.7 / 100.6 / 100.4 deg | 81.7 / 111.4 / 105.3 deg | 90.7 / 99.5 / 100.2 deg | met |
| supply rejection from vddd at 1 MHz, stretch | 50 dB | 85.2 dB | 75.4 dB | 90.5 dB | 83.5 dB | met |
| trim span, `itrim` set at each corner's own temperature and supply | 0.6 fC | 0.6019 fC | 0.6026 fC | 0.6023 fC | 0.6025 fC | met |
| largest trim step, `itrim` set at each corner's own temperature and supply | 0.04 fC | 0.03953 fC | 0.03938 fC | 0.03951 fC | 0.03944 fC | met |
| largest trim step in each of 30 mismatch samples | 0.04 fC | 0.03936 to 0.03981 fC | | | | met |

The largest step over mismatch comes from a run of the trim bench at tt with its 30 samples on the tree of commit b49bf5a (`doc/trim_mismatch.txt`); the 18 samples that the clean-clone run finished agree with it (0.03981 fC worst). Two of those 30 samples have a span of 0.5991 and 0.5998 fC, which no row holds in mismatch.

Rows not in the table above were run outside that clean clone, on the same design. The walk rows with the supplies apart and the flow were not run again on the final tree. The function rows with the supplies apart gave 0 errors at tt on commit b49bf5a. The model's wake-up read 1.442 us at tt and 1.390 us at `ff_cold`, its agreement with the transistors 0.074% at `ff_cold`, and the logic bench 0 failures and 0 unknown outputs, each from `signoff sim` on commit 2f175a4. The preamplifier's own configuration (DRC, LVS and its phase margin on the extracted cell) ended SIGNOFF PASS on the redrawn feedback row, with 87.9, 91.7 and 81.7 deg at tt, ss_cold and ff_hot.

Mf, its copy in the bias and the boost fingers now sit in their own n-wells with their bodies on their sources, at W/L 1.5, which keeps `vfeed` 182 mV above ground at ff, 1.9 V and -40 C with passives high, where it was 27 mV. The trim DAC is thermometer coded: 31 units of W 1, L 20 um, four in series, with a unit sigma of 0.44 to 0.50% (`doc/trim_unit.txt`), decoded in the logic. At codes 0 and 31 the DAC's unit gate line is still 19 to 38 mV low 3 us after `en`, which is why the threshold misses 0.2 fC there.

The crossings in `doc/crossings.rst` date from the design before this change and were not run again.

## Use

    make sim            # builds everything and runs the function bench at tt
    make layout         # draws the preamplifier with Magic into build/layout
    make flow           # places and routes the sequencer with the stock OpenROAD flow into build/flow
    make gates          # the sequencer's gate-level netlist, written by OpenROAD's write_cdl from the routed database
    make logic          # the sequencer's logic bench around the channel model and its reset test
    make test           # builds everything, runs the unit tests and signoff run whole on every configuration, then prints signoff/pending
    make crossings      # each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
    make trim-mismatch  # largest trim step and span over 30 mismatch samples at tt, outside CI; writes doc/trim_mismatch.txt
    make trim-firing    # every code's firing charge by bisection against the interpolated one, outside CI; writes doc/trim_firing.txt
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

`.ci/run` prints the wall time, the core count and the CPU time of every process that the test started on its last line. No whole run of this design has finished yet. In the stopped clean-clone run the spec stage ran from about 5 to 50 minutes into the run with all eight cores busy and had not yet reached the loops, model, agreement, logic and flow benches or the planted faults, so a whole run takes well over the specification's aim of 30 minutes (the limit is 120). The trim bench dominates it: a run took about 3 minutes of one core alone and 6 to 9 minutes among the others, and it runs at four corners and in 30 mismatch samples. The gate-level power deck at 0.1 ns with gear integration took about 11 minutes of one core, and every time-out of the channel's configuration is doubled.
