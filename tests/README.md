# Bench tests

The measurements in the bench decks (Fourier fundamentals, loop gain, worst-case picking,
DNL, settling) are tested by running each deck on stand-in cells whose answer is known. A
case is a SPICE file in cases/ that defines the stand-in subcircuits, usually by including
one of cases/stand_in/ with its own parameters, and whose first comment lines give the
bench and the expected figures:

```
* bench: mirror
* expect: gain_error_pct 0.9 0.005     name, value, absolute tolerance
* absent: gain_error_pct               must not be printed (a voided figure)
```

A case may instead name a patch in cases/ with `* patch: NAME.patch`: the project's own cell
schematics are copied, the patch is applied to the copy, and the bench runs on them. The
patch amp_rf_open.patch, a deliberate test bug, leaves the amplifier's feedback resistor out.

`python3 tests/run_cases.py [CASE ...]` assembles each case with the tt models of the PDK
under `$PDK_ROOT`, states the case's own parameters again after the deck (so that they
override its defaults), runs ngspice and compares. A case that fails makes the run fail, unless
it is listed in cases/misses.txt, where it is reported as a miss. Set CASES_VERBOSE=1 to
print every figure.

| Case | What it checks |
|---|---|
| mirror_worst_early, mirror_worst_late | the worst gain error is kept whichever point comes first, and taken in size when negative |
| mirror_dead_input | a point with no input current voids the figure |
| mirror_drop_late, mirror_drop_early | the output current's change from 0.5 V to VDD - 0.35 V, worst of a fall and a rise in both orders, with an error common to both voltages cancelling |
| mirror_drains | the drain voltages printed at codes 0, 16 and 31 and the rule's weak-inversion value, against levels held by sources |
| dnl_step_up, dnl_step_down | DNL and INL against the end-point line, for a step too large and one too small, and each code's DNL and INL with their signs |
| dnl_dead_code | a code with no current voids the figure |
| dac_known | the DAC bench's step, code 0 and full scale against a stand-in whose current scales with the IIN level |
| dac_end_point | a step one LSB too large moves the full scale by one LSB and the step by 1/31 |
| dac_dead_code | a code with no current voids the step and the full scale |
| dnl_dac_output | the dac's own LSB, code 0 and code 31 currents are read ahead of a mirror with 5% gain error |
| negres_linear | -Re(Z) at 16 MHz against the two-node formula for an ideal 2 mS transconductance, and the reactance, the start-up load capacitance that the crystal sees and its pulled frequency against the network solved |
| df_tanh | amplitude, drive level and duty against the describing function of a tanh transconductance, the duty within 0.15% from interpolated clock edges; the load capacitance across the motional arm (8.986 pF) and the pulled frequency (+63.3 ppm) against the two-node network at that transconductance, and the supply and reference currents |
| df_sweep_tanh | the R(A) sweep that `make curves` runs: amplitude on target and R against the describing function near the crossing (R reads low away from it, because the drive at XI carries part of the power) |
| df_open_rf | an open feedback resistor leaves XI's DC away from XO's and voids every figure |
| jitter_known | the jitter estimate's first-stage gain, integrated noise, noise referred to XI and jitter against a resistor's thermal noise behind an ideal gain of 10 |
| osc_linear | envelope growth and supply current against the envelope equation for a linear transconductance |
| osc_dead_clock, osc_flag_low | a clock that never toggles or a flag that stays low voids the growth figure |
| osc_decaying | an envelope that decays (30 ohm against the 60 ohm ESR) voids the growth figure although the clock and the flag run |
| negres_cells_rf_open, osc_cells_rf_open, df_cells_rf_open, flag_cells_rf_open | the project's own cells with the feedback resistor left out: negres and osc find XI's DC away from XO's at the operating point and print no figure, df stops at its eighth segment with no amplitude, and flag runs no transient |
| loop_known | phase margin, unity-gain frequency and peak gains of two two-pole loops (gate and reference) and two flat ones |
| loop_reference_worst | the reference loop's lower margin is taken as the worst |
| loop_no_crossing | a gate loop that never crosses unity voids the margin |
| loop_reference_no_crossing | a reference loop that never crosses unity voids both margins |
| startup_slow_node | settling time of a node behind a 10 us time constant, counted from the reference's ramp or, when the reference ramps with the supply, from the supply's |
| startup_worst_first, startup_worst_last | the longest settling over codes 0, 16 and 31 and the reference ramping with the supply, whether the slowest case runs first or last |
| startup_second_state | a node that ends away from its operating point in one case voids the figure |
| flag_known | rising and falling thresholds of a Schmitt trigger on an ideal peak detector |
| flag_code0, flag_code31 | a code set as by `--at code=N` reaches the code pins and names the figures, and no other code runs |
| flag_stuck_high, flag_stuck_low | a flag that never falls or never rises voids both thresholds |
| flag_open_rf | an open feedback resistor voids every operating point, so no transient runs and no threshold is printed |
| amp_known | the amp bench's gm (less 1/Rf), drain and XI levels, gate-drain and input capacitance against an ideal 2 mS transconductance with 50 and 100 fF |
| amp_drain_low, amp_open_rf, amp_cells_rf_open | a drain below 0.2 V, or XI's DC away from XO's with the feedback resistor left open (on a stand-in and on the project's own amplifier), voids gm |
| peakdet_known | the peakdet bench's threshold on an ideal peak follower whose ref sits 150 mV over its gate's level (150.0 to 150.55 mV from the ramp's step, the droop and the 1 ns sampling of the crest), its ref and supply current |
| peakdet_never_crosses | a ref that the 230 mV ramp never reaches gives no threshold |
| comparator_known | the comparator bench's thresholds and hysteresis on an ideal Schmitt trigger of 4 mV (+2, -2 and 4 mV) and its supply current |
| comparator_stuck_low | a flag that never rises gives no thresholds |
| squarer_known | the squarer bench's duty, 40.00% from a comparator whose threshold sits 0.3 sin(pi/10) V above the sine's centre, read from interpolated crossings, and the supply current |
| squarer_lost_pulse, squarer_glitch | a lost pulse or a pulse split in two moves the 17th rising edge off 1 us and voids the duty |
| squarer_in_off_bias | in held 5 mV from bias at the operating point runs no transient |

`python3 tests/powerdown_test.py` checks benches/powerdown_edges.py, which reads the clock's and
the flag's edges after EN falls, on waveforms written by the test:

| Case | What it checks |
|---|---|
| powerdown_clean_stop_in_high | EN falling a quarter period into a clock high: the pulse ends on time (0.25 periods), 50% shortest pulse, the flag's fall 20 ns after EN's |
| powerdown_runt | a pulse cut at EN's fall reads 25% |
| powerdown_late_stop | three more periods after EN falls read 2.75 periods |
| powerdown_worst_in_either_order | the later stop is kept whether its event comes first or second, and each window ends where EN rises again |
| powerdown_flag_stays_high, powerdown_clock_stuck_high, powerdown_not_running_before | a flag that never falls, a clock left high, or a flag low before EN falls voids the figures |
| powerdown_restart | after EN rises the clock restarts with full pulses (50%), with a first pulse a fifth of a period long (20%), or not at all (no figure) |
| powerdown_bad_inputs | a missing or garbled waveform, or one where EN never falls, fails the script with no figure |

`python3 tests/margin_test.py` checks long/margin.py, which reads the df runs at codes 0 to 6 and
the flag runs over mismatch that `make margin` writes, on summary lines written by the test:

| Case | What it checks |
|---|---|
| margin_known_hot_first, margin_known_cold_first | a search stopping where the amplitude clears the lowest fall, and the codes that then clear the highest fall (with the boost) and the highest rise (without it): margins 2 and 3, in either order of corners |
| margin_mismatch_summary | the flag's thresholds read from a mismatch run's summary line (lowest..highest(sigma)) give the same margins |
| margin_dead_code | a df run whose oscillation died (amplitude_found=0) counts as 0 V |
| margin_amplitude_missing | a df run with neither an amplitude nor amplitude_found=0 is refused |
| margin_flag_without_fall, margin_garbled_amplitude | a flag run without its fall, or a garbled amplitude, is refused |
| margin_codes_too_few | codes that never reach the level give no margin figure |

`python3 tests/merge_fingers_test.py` checks layout/merge_fingers.py, which merges the parallel
fingers of an extracted netlist, on the netlists in cases/netlists/: three fingers of one
device, one of them drawn source first, merge into one instance with their widths and
junction areas summed on the right sides, a finger of another width and a wire capacitor are
kept, a dummy is left out, and a transistor without its width is refused.

`python3 tests/logic_test.py` checks the logic bench (benches/logic.py with benches/logic_tb.sv,
logic_check.sv and logic_reset.sv) in Icarus, each case on copies in a temporary folder:

| Case | What it checks |
|---|---|
| logic_check_known | the expected outcome of a search (reads, code with its margin and saturation, fail, cycles to done, and the flag's hysteresis) against hand-worked answers in cases/logic_check_known.sv, including a flag that is low at one code and high below it |
| logic_wrong_expectation | a bench whose expected code for load_functional is one too high (10 for a trim of 9) counts exactly one failure and names that case |
| logic_reset_left_out | a trim whose DONE is left out of the reset gives unknown_outputs = 1 |
| logic_missing_params, logic_garbled_params | a missing parameter file, or one with a value that is not a number, fails the run and prints no failures figure |
| logic_unfinished | a bench that stops before its figures fails the run |
| logic_wrong_boost_expectation | a bench expecting code 17 in the hold0_no_boost case counts exactly one failure |
| logic_boost_reset_left_out | BOOST left out of the reset gives unknown_outputs = 5 |

`python3 tests/flow_figures_test.py` checks flow/run_flow.py and flow/timing.tcl on the files
in cases/flow/. A case named in cases/misses.txt (as flow_NAME) is reported as a miss.

| Case | What it checks |
|---|---|
| known_path | timing.tcl on a two-buffer path with SDF delays of 1.0 and 0.5 ns, 10 ns period, 3 ns input and 2 ns output delay: setup slack 3.425 ns and hold slack 2.925 ns, so the 5% derate is applied late and early and the two are not swapped |
| known_path_no_output_delay | an output without an output delay is refused through check_setup |
| worst_setup_slow_hold_fast, worst_setup_fast_hold_slow | the worst setup and hold over the two corners, each corner read first in turn, with a negative slack kept negative |
| timing_refused | constraint warnings, no endpoints, a missing hold line, an infinite or garbled slack are refused |
| violations_counted, violations_clean | router DRC (3), antenna nets and pins (1 + 4) and the final slew, capacitance and fanout counts (2 + 0 + 1) add to 11, and a clean run to 0 |
| violations_refused | a router report that lists fewer violations than the router counted, a missing or non-numeric metric, a cut JSON file or a missing report is refused |
| libraries | each corner's Liberty file is taken from the final report's log by name, whatever the order, and a missing corner is refused |
| flow_missing, flow_fails, flow_writes_nothing | without FLOW_HOME, with a flow that stops, or with one that writes no database, the script exits non-zero and prints no figure |

`python3 tests/model_test.py` checks the real-number model (model/luano_model.sv, in Icarus), the
script that fits its parameters (model/make_params.py) and the model bench (benches/model.py and
its decks, on the stand-in cells of cases/stand_in/model_cells.spice and model_core.spice). Its
Icarus benches and parameter files are in cases/model/. A failing test stays in and is listed in
cases/misses.txt under its name.

| Test | What it checks |
|---|---|
| model_network_lossless | the two-node solver against gm C1 C2/((gm C0)^2 + w^2 (C0 C1 + C0 C2 + C1 C2)^2) with no loss, 2 mS, 12, 12 and 3 pF (567.46 ohm) |
| model_network_feedback_resistor | the solver with 20 kohm between the pins (over 10% below the lossless answer) against a nodal solution |
| model_network_every_element | every element at once, transcapacitance included, against a nodal solution |
| model_gm_exponential | small-signal gm = I/(n UT), large-signal gm(A) = gm 2 I1(u)/(u I0(u)) and the gate bias shift -n UT ln I0(u) of an exponential device, from the table and from the exact function |
| model_gm_square_law | gm = 2 sqrt(k I) and gm(A) = 2 k sqrt(I/k - A^2/2) of a square-law device |
| model_steady_amplitude | -R at the steady amplitude equals the ESR; a code that does not sustain has none |
| model_model_lowest_code, model_bench_lowest_code | lowest sustaining code between two codes, below code 0, above code 31 (32), and -R equal to the ESR not sustaining |
| model_bench_worst_over_esrs | the code error is the worst over the crystals whichever comes first, and the worst R error is kept with its sign |
| model_envelope_growth | 500 steps of growth from the floor against exp((R - ESR) t/(2 Lm)) |
| model_envelope_floor | 50 ms at code 0 with a 600 ohm crystal leaves the amplitude at the 1 uV floor |
| model_flag_hysteresis | OSC_OK rises on the step that crosses 170 mV upward and falls on the one that crosses 140 mV downward |
| model_params_must_be_whole | a parameter file that is missing, empty, garbled, short of a name, with an unknown or repeated name, or with the flag thresholds out of order stops the model |
| model_fit_known_device | the fit recovers a known charge-based EKV device, the DAC line and the network elements |
| model_block_runs_must_be_whole, model_code_sweep_must_be_whole | block runs and code sweeps that are short, garbled, from a false operating point or with the amplifier's current off the DAC run's are refused |
| model_deck_admittance, model_deck_code_sweep | the admittance and code-sweep decks on a linear stand-in core: every element, and -R at each code against a nodal solution |
| model_deck_dac | the DAC run's current at each code through a mirror with 0.2% gain error; a dead reference is refused |
| model_deck_amplifier | the amplifier run's gm + gds against the slope of its own current over gate voltage |
| model_bench_without_environment | the bench stops without its netlist and prints no figure |
| model_record_unseen_run | the unseen-crystal record of a good run, of a failed one and of one without its figure; numbers with ngspice scale suffixes |
| model_power_down | with en low the envelope decays as exp(-ESR t/(2 Lm)) within 0.1% over 500 steps, OSC_OK falls at once, the amplitude carries on when en rises, and it stops at the floor after 50 ms |
| model_rail_known | with the known device's xo swinging below 0.1 V, the model's steady amplitude, -R 3% either side of it and xo's lowest point against a direct solution of the same drain model |
| model_startup_time | start-up to 1 mV against 2 Lm ln(A/1 uV)/(R - ESR), start-up to 0.2 V at code 3 longer than that at small-signal -R, the estimate against the envelope's own 0.1 us steps, and no time for a threshold above the steady amplitude |
| model_fit_known_drain | the drain fit recovers a known device from its triode grid and its gm run |
| model_deck_triode | the triode deck on the stand-in: Rf's own current is left out (a 2 kohm Rf reads as 500 kohm), and the current at 1 V rises with the gate |
| model_bench_amplitude_figure | df's amplitude is read from its log, and a log with no, a garbled, a nan or an unfound amplitude is refused; the amplitude error against df in percent |
| model_bench_report_figures | the model's report per code: its start-up time, none for a code that never reaches the threshold, and a report of another code, a negative time, no amplitude or a model stop refused |
| model_bench_growth_figure | -R from a growth run (5 mV growing by exp(0.144) over 10 us is 535.2 ohm), and a dead operating point, a missing amplitude, swapped times or a zero amplitude refused |

