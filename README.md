# luano-pierce

luano-pierce is a 16 MHz Pierce crystal oscillator IP for a microcontroller on SKY130
(sky130A, 1.8 V devices), for 1.6 to 1.98 V and -40 to 85 C. An NMOS Pierce transistor with
a poly feedback resistor takes its drain current from a PMOS saturation-region low-voltage
cascode mirror with dynamic biasing (Cong and Geiger, "Cascode Current Mirrors with Low
Input, Output and Supply Voltage Requirements", Section II and Fig. 4(c)), fed by a 5-bit
NMOS current DAC of 20 uA plus code times 200/31 uA from a 10 uA reference. A peak detector
and a comparator raise OSC_OK above 150 mV of XI amplitude, and a replica-biased inverter
squares XI into CLK. Margin is shown by an AC bench at the crystal terminals and by a
describing-function bench, not by waiting out start-up.

```
 IREF ─►┌──────────┐ IIN ┌──────────┐ IOUT           XO ──┬── crystal ──┬── XI
        │   dac    ├────►│ lvmirror ├─────────────────────┤             │
 CODE ─►│ 5 bits   │ VBN │ dyn.bias │                 ┌───┴───┐  Rf     │
 [4:0]  └──────────┘────►└──────────┘                 │  amp  ├─/\/\/───┤
                                                      └───────┘         ├──► squarer ──► CLK
                                                                        └──► peakdet ─► comparator ─► OSC_OK
```

The mirror and the DAC are drawn from the kit's Magic device generators (doc/layout.rst),
and every row of the oscillator simulates their extracted netlists. The tester's drive-margin
search (rtl/trim.sv, doc/trim.rst) is synthesisable SystemVerilog, checked around a
real-number model of the oscillator (model/, doc/model.rst) and taken through the kit's stock
OpenROAD flow (flow/, doc/flow.rst). doc/datasheet.rst is the datasheet.

## Results

Every figure is from the clean-clone run of `bash .ci/run` (`signoff run` on each configuration
at the locked corners: tt (1.8 V, 27 C), ss_hot (1.6 V, 85 C), ss_cold (1.6 V, -40 C) and
ff_cold (1.98 V, -40 C)). The mirror and the DAC are simulated from their extracted layouts
(with the parallel fingers merged, doc/layout.rst), the amplifier, detector and squarer from
their schematics. The worst corner is given, and the bench that made each figure is named.

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| negative resistance, code 16 | at least 300 ohm | 484 ohm (537 at tt) | ss_hot | negres |
| mirror gain error, codes 0 to 31, output 0.5 V to VDD - 0.35 V | at most 1% | 0.35% | ss_cold | mirror |
| the same at ff, 85 C, 1.6 V and 1.98 V | at most 1% | 0.23% | 1.98 V | mirror |
| DAC DNL, 30 mismatch samples | under 0.5 LSB | 0.042 LSB | tt, sample 18 | dnl |
| DAC step at its own output | 6.387 to 6.516 uA | 6.421 to 6.450 uA | ff_cold | dnl |
| DAC full scale at its own output | 217.8 to 222.2 uA | 219.03 to 220.01 uA | ff_cold | dnl |
| steady amplitude at XI, code 16 | 0.3 to 1.1 V | 0.628 to 0.657 V | ss_hot | df |
| crystal drive level | at most 100 uW | 43.5 uW | ss_cold | df |
| duty cycle of CLK | 45 to 55% | 49.95 to 51.25% | ss_cold | df |
| supply current, code 16, oscillating | at most 600 uA | 409 uA | tt | osc |
| whole oscillator, typical | growth at least 1% | 10.8% | tt | osc |
| whole oscillator, every corner | growth at least 1% | 6.8% | ff_cold | osc |
| phase margin of the mirror's and the DAC reference's loops, codes 0, 16, 31 | at least 45 deg | 66.8 deg | ss_hot | loop |
| start-up, codes 0, 16, 31 and the reference with the supply | at most 100 us | 9.3 us | ss_hot | startup |
| mirror output change, 0.5 V to VDD - 0.35 V, 30 mismatch samples | at most 1% | 0.34% (0.22% at tt) | ss_cold, sample 29 | mirror |
| XI amplitude where OSC_OK rises, codes 0, 16, 31 | at most 200 mV | 183.7 mV (153.4 to 183.7) | ss_hot | flag |
| XI amplitude where OSC_OK falls, codes 0, 16, 31 | at least 100 mV | 129.4 mV (129.4 to 148.2) | ff_cold | flag |
| negative resistance, slow and cold (stretch) | 600 ohm | 602 ohm, met | ss_cold | negres |
| model agreement, trim logic, logic flow | | not built | | |

The mirror's gain error over 30 mismatch samples, which the specification does not bound and
which the tester's trim absorbs, spreads from 0.06 to 2.19% at tt (sigma 0.53%) and from 0.15
to 2.74% at ss_cold (sigma 0.66%), almost all of it from the pair M1, M2.

The drawn cells pass their own configurations (`signoff run signoff/lvmirror.toml` and
`signoff/dac.toml`: no DRC error, LVS matched, each with its row on the extracted netlist):

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| mirror alone, gain error, IIN 20 to 220 uA | at most 1% | 0.35% | ss_cold | lvmirror |
| DAC alone, step, IIN held at VDD - 0.15 V | 6.387 to 6.516 uA | 6.4345 to 6.4380 uA | ss_cold | dac |
| DAC alone, full scale | 217.8 to 222.2 uA | 219.49 to 219.61 uA | ss_cold | dac |

The clean-clone run took 5 minutes 40 seconds on 8 cores and 24 CPU-minutes in all. The
mirror bench (66 runs with its mismatch samples) and the flag bench (165 s at ff_cold, its
longest leg) take most of it. The rows of the model, the trim logic and its flow have no bench
yet and stand on signoff/pending. The crossings of the specification's ranges that no locked
corner covers are in doc/crossings.rst.

## Set-up

The project needs `signoff`, the project's sign-off command, ngspice and Magic with the
sky130A PDK under `$PDK_ROOT`, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts
under `$FLOW_HOME`, and KLayout's Python module for the layout pictures. `make curves` also
needs matplotlib. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending.

```
make            # the layout, then the benches at tt and their results table
make layout     # build/layout/*.gds from layout/*.tcl, and their extracted netlists with the fingers merged
make png        # doc/layout_*.png from the built layout ($PYTHON_EXE needs the klayout module)
make test       # the bench tests, the layout, then signoff run on every configuration, then signoff/pending
make crossings  # each block's shortest bench at the crossings of doc/crossings.rst (outside CI)
make long       # the df amplitude against a long run of the whole oscillator, at tt (outside CI)
make curves     # the datasheet's curves, doc/curve_*.png, from the last whole run and two runs at tt
make model-params  # model/params_tt.txt, the model's typical parameters that the logic bench reads
make model-unseen  # a crystal that the model was never run on, through the model and the transistors
make flow_png   # doc/layout_trim.png from the last flow run
```

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each leaf cell: lvmirror, dac, amp, peakdet, comparator, squarer |
| top/ | luano_core.spice, the level that joins the cells and holds the wire loads between them |
| layout/ | lvmirror.tcl and dac.tcl, the Magic scripts that draw the mirror and the DAC; merge_fingers.py, which merges the parallel fingers of their extracted netlists; png.py, which draws their pictures |
| benches/ | ngspice decks, one for each row group, and the command benches of the model and the logic |
| rtl/ | trim.sv, the drive-margin search |
| model/ | the real-number model, its parameter fit and its typical parameter file |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for trim |
| long/ | the configuration of the runs kept out of CI (the long oscillator run, the mirror's output curve) |
| signoff/ | the locked limits, the configurations of the whole oscillator, the mirror and the DAC, and the open list |
| crossings/ | the configuration that adds the crossings of the specification's ranges to the locked corners |
| tests/ | known-answer cases for the benches' measurements, run on stand-in cells, and the planted faults |
| doc/ | the datasheet and its curves, the design review table, the design notes, the references of the layout, the model, the trim logic and its flow, the crossings, and the layout pictures |
