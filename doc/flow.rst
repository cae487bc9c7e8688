Trim block through the OpenROAD flow
====================================

The trim block (rtl/trim.sv, top ``trim``) is taken from RTL to a routed GDS by the kit's stock
OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) with no change to the flow itself.
flow/run_flow.py runs it from flow/config.mk and flow/constraint.sdc in build/flow, then times
the final database one Liberty corner at a time with flow/timing.tcl and prints the figures
that the rows logic_setup_slack, logic_hold_slack and logic_routed judge. It is the command of
the ``flow`` bench in signoff/luano.toml::

    signoff sim signoff/luano.toml flow --corner tt

The bench has no transistor corner. Every run starts from an empty build/flow, so a figure
never comes from an earlier build.

Flow settings
-------------

=========================== ======================================================================
Setting                     Value
=========================== ======================================================================
platform                    sky130hd, RTL read by Yosys's slang frontend
corners (CORNERS)           slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95
die and core                110 x 110 um die, 90 x 90 um core
placement density           0.65
HOLD_SLACK_MARGIN           0 ns
SETUP_SLACK_MARGIN          0 ns
OR_SEED                     1 (the detailed router's seed, the flow's only one)
NUM_CORES                   the machine's core count, at most 4
=========================== ======================================================================

The block works from 1.6 to 1.98 V over -40 to 85 C. At 1.6 V the cold slow library is slower
than the hot one on this block. Timed by flow/timing.tcl on the database of the run under
Results with the earlier settle counter (SETTLE + 1 loaded through an adder), ss at 100 C gave
1.192 ns of setup slack and ss at -40 C gave 0.528 ns, so the slow
corner is ss at -40 C and 1.6 V. The fast corner is ff at -40 C and 1.95 V, the highest
supply that the kit characterises, and it sets hold. The flow repairs both corners at once,
and the derate is written in the SDC so that its repairs see it.

Clock and constraints
---------------------

TCLK is constrained at 20 ns (50 MHz), a usual rate for a production tester's digital pins. The
search itself needs far less, because each step waits a settle count of thousands of cycles, so
a slower tester clock only adds margin.

The tester's timing error enters in two places. TCLK carries 0.25 ns of uncertainty for setup
and hold. The tester's edge placement also moves the pins against the clock edge, so it is a
minimum delay of -0.25 ns on every tester input and output. The flow's hold repair works to
zero slack (HOLD_SLACK_MARGIN = 0), because with a margin of 0.1 ns on top of the uncertainty
it ran out of buffers (see the design notes).

==================================== ==========================================================
Ports                                Constraint and reason
==================================== ==========================================================
TCLK                                 clock of 20 ns with 0.25 ns of uncertainty, propagated
                                     after the clock tree
TEST, START, SETTLE, MARGIN, HOLD,   input delay of 8 ns (40% of the period) at most and
TRIM, LOAD, RST_N                    -0.25 ns at least, because the tester drives them from
                                     the TCLK edge it sends, placed within 0.25 ns. The
                                     minimum is what costs the hold buffers. RST_N is timed
                                     for recovery and removal.
OSC_OK, EN                           input delay of 0 ns, and a false path to each pin's first
                                     synchroniser stage (flag_meta, enable_catch) only
CODE, DONE, FAIL, BOOST              output delay of 8 ns at most and -0.25 ns at least for the
                                     tester's strobe, and 50 fF of load for the wire to the DAC
                                     and the output pad
every input                          driven by sky130_fd_sc_hd__buf_2
every path                           derate of 1.05 late and 0.95 early (set_timing_derate)
==================================== ==========================================================

OSC_OK comes from the analog comparator and EN from the microcontroller, and neither has a
timing relation to TCLK. The path from each to its first synchroniser stage is cut, and the
second stage is given a full period for the first to resolve. EN reaches only the reset pin of
its first stage (enable_catch), which EN low clears at once, so the cut also covers that
flop's recovery and removal checks. Its clear-to-output arc is not timed, and the path from it
to the next stage is timed as an ordinary register path. Each exception names that stage
alone, so any other load of the pin would still be timed as a tester input. The SDC stops with
an error unless exactly one register (``flag_meta*``, ``enable_catch*``) is found for each.
Only registers are searched, because the tie cell that drives enable_catch's input is named
after it.

Timing and violation figures
----------------------------

After the flow, flow/timing.tcl opens the final database (6_final.odb) in OpenROAD with one
Liberty file, the one that the flow's final report read for that corner, then reads the SDC
and the flow's extracted parasitics (6_final.spef), propagates the clocks and applies the
derate. The slow corner is timed first, then the fast one. The worst setup slack covers
register, output, recovery and removal checks, and the worst hold slack covers hold and
removal checks. Each is the worse of the two corners.

The figure ``violations`` is the sum of:

- the detailed router's DRC violations (5_route_drc.rpt, which must list exactly as many as
  the router counts),
- the antenna nets and pins that check_antennas finds after routing,
- the maximum slew, capacitance and fanout violations in the flow's final report.

The script exits non-zero and prints no figure when the flow fails, a database, report or
metric is missing, a slack cannot be read or is infinite, or check_setup reports an
unconstrained endpoint, a missing port delay or any other constraint warning. The figures and
these refusals are tested by tests/flow_figures_test.py.

Results
-------

The figures below are from the flow bench of a whole ``signoff run signoff/luano.toml`` at
commit 168a59f (the RTL with the start-up boost, the EN pulse catcher, the re-arm count's
clearing and the refused START), on the machine's 8 cores with NUM_CORES = 4 and the other
benches of the run beside it.

================================= ==================================
Figure                            Value
================================= ==================================
setup slack, slow                 3.988 ns
hold slack, slow                  0.678 ns
setup slack, fast                 9.328 ns
hold slack, fast                  0.028 ns
router DRC violations             0
antenna violations                0
slew, capacitance, fanout         0
cells (taps included, fill not)   649, of which 83 hold buffers and 63 registers
cell area                         5602 um2, 71.7% of the core
wall time                         118 s
CPU time                          181 s
================================= ==================================

The worst setup path runs from HOLD through the comparison with the hold count into that
count's register, after 8 ns of input delay. The hold buffers are there because the tester
inputs may change up to 0.25 ns before the clock edge, while the clock reaches the registers
through the tree about 0.3 ns later at the fast corner and 0.9 ns later at the slow one, and
because a register-to-register path at the fast corner is shorter than the 0.25 ns clock
uncertainty. The repair found 117 endpoints short of hold. The worst hold path at the fast
corner is such a register path, from test_seen to flag_last. The boost's registers take TEST
and the test of HOLD against zero through registers of their own, the boost learns of a LOAD
through one register, and HOLD is compared with the hold count rather than loaded into it, so
few of them see a tester pin.

Layout picture
--------------

.. image:: layout_trim.png

doc/layout_trim.png shows the local interconnect, the five metals and their vias of the routed
block. It is drawn from build/flow's 6_final.gds by ``make flow_png`` (flow/png.py), which runs
the flow first when no GDS has been built.
