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

`python3 tests/run_cases.py [CASE ...]` assembles each case with the tt models of the PDK
under `$PDK_ROOT`, runs ngspice and compares. A case that fails makes the run fail, unless
it is listed in cases/misses.txt, where it is reported as a miss. Set CASES_VERBOSE=1 to
print every figure.

| Case | What it checks |
|---|---|
| mirror_worst_early, mirror_worst_late | the worst gain error is kept whichever point comes first, and taken in size when negative |
| mirror_dead_input | a point with no input current voids the figure |
| mirror_drop_late, mirror_drop_early | the output current's change from 0.5 V to VDD - 0.35 V, worst of a fall and a rise in both orders, with an error common to both voltages cancelling |
| mirror_drains | the drain voltages printed at codes 0, 16 and 31 and the rule's weak-inversion value, against levels held by sources |
| dnl_step_up, dnl_step_down | DNL and INL against the end-point line, for a step too large and one too small |
| dnl_dead_code | a code with no current voids the figure |
| dac_known | the DAC bench's step, code 0 and full scale against a stand-in whose current scales with the IIN level |
| dac_end_point | a step one LSB too large moves the full scale by one LSB and the step by 1/31 |
| dac_dead_code | a code with no current voids the step and the full scale |
| dnl_dac_output | the dac's own LSB, code 0 and code 31 currents are read ahead of a mirror with 5% gain error |
| negres_linear | -Re(Z) at 16 MHz against the two-node formula for an ideal 2 mS transconductance |
| df_tanh | amplitude, drive level and duty against the describing function of a tanh transconductance |
| df_open_rf | an open feedback resistor leaves XI's DC away from XO's and voids every figure |
| osc_linear | envelope growth and supply current against the envelope equation for a linear transconductance |
| osc_dead_clock, osc_flag_low | a clock that never toggles or a flag that stays low voids the growth figure |
| loop_known | phase margin, unity-gain frequency and peak gains of two two-pole loops (gate and reference) and two flat ones |
| loop_reference_worst | the reference loop's lower margin is taken as the worst |
| loop_no_crossing | a gate loop that never crosses unity voids the margin |
| loop_reference_no_crossing | a reference loop that never crosses unity voids both margins |
| startup_slow_node | settling time of a node behind a 10 us time constant, counted from the reference's ramp or, when the reference ramps with the supply, from the supply's |
| startup_worst_first, startup_worst_last | the longest settling over codes 0, 16 and 31 and the reference ramping with the supply, whether the slowest case runs first or last |
| startup_second_state | a node that ends away from its operating point in one case voids the figure |
| flag_known | rising and falling thresholds of a Schmitt trigger on an ideal peak detector |
| flag_worst_middle, flag_worst_first | the highest rise and the lowest fall over codes 0, 16 and 31, wherever they come |
| flag_stuck_high, flag_stuck_low | a flag that never falls or never rises voids both thresholds |
| flag_open_rf | an open feedback resistor voids both thresholds although the detector switches |

`python3 tests/merge_fingers_test.py` checks layout/merge_fingers.py, which merges the parallel
fingers of an extracted netlist, on the netlists in cases/netlists/: three fingers of one
device, one of them drawn source first, merge into one instance with their widths and
junction areas summed on the right sides, a finger of another width and a wire capacitor are
kept, a dummy is left out, and a transistor without its width is refused.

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

