# luano-pierce

luano-pierce is a 16 MHz Pierce crystal oscillator IP for a microcontroller on SKY130
(sky130A, 1.8 V devices), for 1.6 to 1.98 V and -40 to 85 C. An NMOS Pierce transistor with
a poly feedback resistor takes its drain current from a PMOS saturation-region low-voltage
cascode mirror with dynamic biasing (Cong and Geiger, "Cascode Current Mirrors with Low
Input, Output and Supply Voltage Requirements", Section II and Fig. 4(c)), fed by a 5-bit
NMOS current DAC of 20 uA plus code times 200/31 uA from a 10 uA reference. A peak detector
and a comparator raise OSC_OK above 150 mV of XI amplitude, and a replica-biased inverter
squares XI into CLK. EN powers the core down to a few nA, and CLK starts and stops on whole
pulses. Margin is shown by an AC bench at the crystal terminals and by a describing-function
bench, not by waiting out start-up, and the start-up time comes from the model's envelope.

```
 IREF ─►┌──────────┐ IIN ┌──────────┐ IOUT           XO ──┬── crystal ──┬── XI
        │   dac    ├────►│ lvmirror ├─────────────────────┤             │
 CODE ─►│ 5 bits   │ VBN │ dyn.bias │                 ┌───┴───┐  Rf     │
 [4:0]  └──────────┘────►└──────────┘                 │  amp  ├─/\/\/───┤
   ▲                                                  └───────┘         ├──► squarer ──► CLK
   │    ┌──────────┐                                                    └──► peakdet ─► comparator ─► OSC_OK
   └────┤   trim   │◄── OSC_OK, TCLK, tester pins                                    │
        └──────────┘                                                                 │
 EN ──► every cell, and trim (start-up boost)          OSC_OK ──► squarer (CLK gate) ◄┘
```

Every leaf cell (the mirror, the DAC, the amplifier, the peak detector, the comparator and the
squarer) is drawn from the kit's Magic device generators by a short Tcl script
(doc/layout.rst), and every row of the oscillator simulates the six extracted netlists. The
tester's drive-margin search and the functional mode's start-up boost (rtl/trim.sv,
doc/trim.rst) are synthesisable SystemVerilog, checked around a real-number model of the
oscillator (model/, doc/model.rst) and taken through the kit's stock OpenROAD flow (flow/,
doc/flow.rst). doc/datasheet.rst is the datasheet.

## Results

Every figure is from the clean-clone run of `bash .ci/run` at commit 15e1648 (`signoff run` on
each configuration at the locked corners: tt (1.8 V, 27 C), ss_hot (1.6 V, 85 C), ss_cold (1.6
V, -40 C) and ff_cold (1.98 V, -40 C)), which ended in SIGNOFF PASS for the six drawn cells'
configurations and in SIGNOFF OPEN for luano, whose one failing row, the supply goal, is on
signoff/pending. The source column says what was simulated: extracted means all six leaf cells
from their extracted layouts (with the parallel fingers merged, doc/layout.rst); model means
the real-number model; RTL and routed mean the trim logic before and after the OpenROAD flow.
The worst corner is given, and the bench that made each figure is named. Rows marked project
are the project's own rows of signoff/luano.toml beyond the specification.

| Row | Limit | Figure | Worst at | Source | Bench |
|---|---|---|---|---|---|
| negative resistance, code 16 | at least 300 ohm | 482.5 ohm (535.0 at tt) | ss_hot | extracted | negres |
| mirror gain error, codes 0 to 31, output 0.5 V to VDD - 0.35 V | at most 1% | 0.331% | ss_cold | extracted | mirror |
| the same at ff, 85 C, 1.6 V and 1.98 V | at most 1% | 0.241% | 1.98 V | extracted | mirror |
| DAC DNL, 30 mismatch samples | under 0.5 LSB | 0.043 LSB | tt, sample 18 | extracted | dnl |
| DAC step at its own output | 6.387 to 6.516 uA | 6.421 to 6.450 uA | ff_cold | extracted | dnl |
| DAC full scale at its own output | 217.8 to 222.2 uA | 219.03 to 220.01 uA | ff_cold | extracted | dnl |
| steady amplitude at XI, code 16 | 0.3 to 1.1 V | 0.623 to 0.653 V | ss_hot | extracted | df |
| crystal drive level | at most 100 uW | 43.3 uW | ss_cold | extracted | df |
| duty cycle of CLK | 45 to 55% | 50.00 to 51.65% | ss_cold | extracted | df |
| VDD current, code 16, steady amplitude (project, open) | at most 330 uA | 334.0 uA, not met | tt | extracted | df |
| supply current, code 16, oscillating | at most 600 uA | 334.5 uA | tt | extracted | osc |
| whole oscillator, typical | growth at least 1% | 10.7% | tt | extracted | osc |
| whole oscillator, every corner | growth at least 1% | 10.4% | ss_hot | extracted | osc |
| phase margin of the mirror's and the DAC reference's loops, codes 0, 16, 31 | at least 45 deg | 74.1 deg | ss_hot | extracted | loop |
| settling of the bias, codes 0, 16, 31, IREF with or after the supply, EN after both | at most 100 us | 19.7 us | ss_cold | extracted | startup |
| mirror output change, 0.5 V to VDD - 0.35 V, 30 mismatch samples | at most 1% | 0.349% (0.232% at tt) | ss_cold, sample 12 | extracted | mirror |
| XI amplitude where OSC_OK rises, codes 0, 16, 31 | at most 200 mV | 187.7 mV (142.1 to 187.7) | ss_hot | extracted | flag |
| XI amplitude where OSC_OK falls, codes 0, 16, 31 | at least 100 mV | 114.8 mV (114.8 to 147.5) | ff_cold | extracted | flag |
| OSC_OK or CLK high with XI quiet, at power-up and after EN low (project) | 0 ns | 0 ns | every corner | extracted | startup |
| VDD current with EN low, IREF flowing or stopped (project) | at most 1 uA | 0.0043 uA | tt | extracted | powerdown |
| the same at ff, 85 C, 1.98 V (project) | at most 5 uA | 0.543 uA | 85 C, 1.98 V | extracted | powerdown |
| EN falling to CLK's last edge (project) | at most 2 cycles | 0.92 cycles | ss_cold | extracted | powerdown |
| shortest CLK pulse as EN falls, and as CLK restarts (project) | at least 40% | 46.8% and 45.8% | ss_cold | extracted | powerdown |
| EN falling to OSC_OK falling (project) | at most 1000 ns | 68.6 ns | ss_hot | extracted | powerdown |
| model against transistors, lowest sustaining code at 150, 300 and 600 ohm | within 1 code | 1 code | ss_cold | model, extracted | model |
| model against df, steady amplitude at code 16 (project) | within 5% | 0.73% | tt | model, extracted | model |
| failed cases of the search's self-checking bench | 0 | 0 of 39 | no corner | RTL, model | logic |
| outputs unknown after reset (Icarus) | 0 | 0 | no corner | RTL | logic |
| setup slack, slow and fast Liberty corners, 5% derate, 20 ns TCLK | at least 0 | 3.99 ns | slow | routed | flow |
| hold slack, the same | at least 0 | 0.028 ns | fast | routed | flow |
| routing, antenna and electrical violations | 0 | 0 | no corner | routed | flow |
| negative resistance, slow and cold (stretch) | 600 ohm | 600.3 ohm, met | ss_cold | extracted | negres |

The four planted faults of this configuration are caught: the amplifier's width typed 6 um
for 60 um, in its schematic and its layout script alike, takes negres_mid below 300 ohm, the
margin added without saturation and a re-arm count that never locks each fail a case of the
logic bench, and the squarer's replica footer tied on, in both views, fails the power-down row.
The layout faults of the DAC (a missing via) and of the amplifier (its feedback resistor drawn
0.5 um a segment for 50 um) are caught by their LVS.

The supply current at code 16 went from 408 uA (commit e8f5ee5) to 327.7 uA with the cells as
schematics (commit fb40eed), by running the mirror's dynamic-bias generator at 1/16 scale and
the squarer's first stage at half its crowbar current. With the squarer drawn it is 334.0 uA:
the squarer's extracted wiring switches about 130 fF more at 16 MHz, and the goal of 330 uA
stays on signoff/pending. The datasheet splits the current by block and gives the start-up
time with and without the boost, the load capacitance and frequency in steady oscillation, and
the smallest MARGIN.

Drawing the amplifier, the detector, the comparator and the squarer cost 1.1 ohm of negative
resistance at ss_hot (483.6 to 482.5 ohm) and 1.2 ohm at ss_cold, where the stretch row is now
met by 0.3 ohm (600.3 ohm). The drawn detector first raised the flag's rise by 12 mV at ss_hot
(189.0 mV); its input capacitor and offset resistor were resized (doc/design_notes.rst). Over
30 mismatch samples at code 0 on the drawn detector, the flag falls at 106.7 to 122.1 mV at
ff_cold (sigma 4.0 mV) and at 102.2 to 115.3 mV at the ss_passives_low crossing (sigma
3.8 mV), and rises at 133.6 to 151.1 and 131.5 to 149.8 mV there (`signoff sim` with
`--samples 30`, outside CI). The flag's thresholds over mismatch when slow, on the cells as
schematics, are in the datasheet's MARGIN section.

The mirror's gain error over 30 mismatch samples, which the specification does not bound and
which the tester's trim absorbs, is in the mirror bench's samples of the same run.

The drawn cells pass their own configurations (`signoff run signoff/CELL.toml`: no DRC error,
LVS matched, each with its row on its extracted netlist alone):

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| mirror alone, gain error, IIN 20 to 220 uA | at most 1% | 0.325% | ss_cold | lvmirror |
| DAC alone, step, IIN held at VDD - 0.15 V | 6.387 to 6.516 uA | 6.4345 to 6.4380 uA | ss_cold | dac |
| DAC alone, full scale | 217.8 to 222.2 uA | 219.49 to 219.61 uA | ss_cold | dac |
| amplifier alone, gm at 16 MHz and 123 uA | at least 1.3 mS | 1.798 mS (2.025 at tt) | ss_hot | amp |
| detector alone, XI amplitude where PEAK crosses REF | 100 to 200 mV | 123.5 to 168.5 mV | ss_hot | peakdet |
| comparator alone, static hysteresis | at least 1 mV | 1.56 mV (1.72 at tt) | ff_cold | comparator |
| squarer alone, duty at 0.3 V, 50 fF | 45 to 55% | 50.06 to 52.21% | ss_cold | squarer |

The clean-clone run took 23 minutes 8 seconds on 8 cores, with nothing else running, and
110.2 CPU-minutes in all (user and system time of `bash .ci/run`). Both are over the aim of
15 minutes and 60 CPU-minutes, and the item stays on signoff/pending. Summed run times of the
benches, from the run folders' file times (each run is one single-threaded process, except the
flow's up to four): flag 25.7 min over 12 runs, powerdown 15.9 over 5, mirror 12.6 over 66,
model 11.7 over 4, startup 9.8 over 4, df 9.3 over 4, osc 4.4 over 4, flow 1.9, squarer 1.6,
dnl 1.4 over 34, logic 1.3, peakdet 0.8, and lvmirror, dac, negres, loop, comparator and amp
0.3 minutes or less each; the faults took 198 s of the luano run's wall time. Earlier
clean-clone runs with the same figures took 21 minutes 44 seconds and 105.7 CPU-minutes alone
(b4e8f29), and 24 minutes 52 seconds and 107.8 CPU-minutes beside other simulations (3000aba).

The crossings of the specification's ranges that no locked corner covers are in
doc/crossings.rst, and `make long` compares the df amplitude with a long run of the whole
oscillator (0.6340 against 0.6378 V at tt, doc/design_review.rst, F7).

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
make model-growth  # the model's small-amplitude -R against a transistor run's growth rate from 5 mV, at tt
make margin     # steady amplitude at codes 0 to 6 and the flag's thresholds over mismatch, the smallest MARGIN
make supply-split  # VDD's current by block at tt, each cell on its own supply
make flow_png   # doc/layout_trim.png from the last flow run
```

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each leaf cell: lvmirror, dac, amp, peakdet, comparator, squarer |
| top/ | luano_core.spice, the level that joins the cells and holds the wire loads between them |
| layout/ | lvmirror.tcl, dac.tcl, amp.tcl, peakdet.tcl, comparator.tcl and squarer.tcl, the Magic scripts that draw the six leaf cells; merge_fingers.py, which merges the parallel fingers of their extracted netlists; png.py, which draws their pictures |
| benches/ | ngspice decks, one for each row group, and the command benches of the model and the logic |
| rtl/ | trim.sv, the drive-margin search |
| model/ | the real-number model, its parameter fit and its typical parameter file |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for trim |
| long/ | the configuration of the runs kept out of CI (the long oscillator run, the mirror's output curve) |
| signoff/ | the locked limits, the configuration of the whole oscillator, one configuration for each drawn cell, and the open list |
| crossings/ | the configuration that adds the crossings of the specification's ranges to the locked corners |
| tests/ | known-answer cases for the benches' measurements, run on stand-in cells, and the planted faults |
| doc/ | the datasheet and its curves, the design review table, the design notes, the references of the layout, the model, the trim logic and its flow, the crossings, and the layout pictures |
