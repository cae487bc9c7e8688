Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only
the specification, the locked limits and the plan. Their findings and the state of each in
the first transistor-level cut are listed below. Figures are from the schematic, with the
bench and corner that made them; a finding marked open has no test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The negative-resistance bench removed the whole crystal, C0 with it, and read
       687 ohm against 300 ohm with C0 at gm = 1.0 mS.
     - high
     - The negres bench removes only the motional arm and keeps 3 pF between XO and XI.
     - Covered: negres prints ``ohm`` at every corner, and ``ohm_formula`` (the two-node
       formula at the amplifier's measured gm with 12, 12 and 3 pF) beside it; at tt they
       read 537 and 565 ohm (5% apart, from the device capacitance). The model's sweep is open.
   * - R2
     - With pfet_01v8 mirror devices the gate line sits near 0.28 V at ss_cold, 1.6 V,
       code 31, and the sinks fall into triode.
     - high
     - The mirror is built on pfet_01v8_lvt, and every sink keeps at least 0.1 V of
       VDS - VDSAT.
     - Covered: mirror prints each sink's VDS - VDSAT at code 31 with the output at 0.5 V
       and at VDD - 0.35 V, and M3's gate voltage, at every corner. The slow-and-cold
       crossing run is open.
   * - R3
     - A describing-function branch without a blocking capacitor carried DC between XO and
       the driven XI, and the amplitude read 26% high.
     - high
     - The df bench's branch has a 4.7 pF blocking capacitor with the inductance raised to
       keep the reactance.
     - Covered: df prints ``branch_mean_ua`` (at most 0.03 uA in size over the corners) and
       the drift of XI's DC over the last 48 cycles (0.05 to 0.16 mV), df bench at each corner
       after the F4 change. The run lasts 530 to 720 cycles, and its figures are void unless
       XI's DC ends within 2 mV of XO's (F4), so the feedback resistor carries no DC either and
       the amplifier's mean current equals the mirror's. The mirror's own mean is no longer
       printed, because the drawn mirror's devices are not reachable by name once extracted.
   * - R4
     - A squarer biased by a resistor from its own output gives 41 to 44% duty at ss and
       1.6 V.
     - high
     - The first inverter is biased from a matched replica inverter through a poly
       resistor.
     - Covered: df prints ``duty_pct`` at the steady amplitude at every corner. The DC check
       of the first stage's input against the replica's VM was run on the cell alone at
       every corner (under 1 mV) and has no bench in the configuration yet.
   * - R5
     - The lossless three-capacitor formula in the model is off by up to four codes near
       600 ohm.
     - high
     - The model solves the two-node network with C1, C2, C0, the conductance at XO, Rf and
       the transconductance's quadrature part, taken from the core's admittance at 16 MHz at
       codes 0 and 31 and interpolated in the drive current, and gm(I) from a charge-based
       EKV fit of the amplifier alone (within 0.16% from 140 to 220 uA).
     - Covered: the model bench prints the R error at every code beside code_error (row
       model_agreement). Every corner reads code_error = 0, with the worst R error 0.48 to
       1.18 ohm (model bench, one ``signoff sim`` at each corner; see the model reference).
   * - R6
     - The small-signal branch reactance makes the describing-function amplitude read about
       12% high.
     - medium
     - The df bench closes the reactance with Newton steps on the branch inductance between the
       3 us segments of one transient, until the XI drive current's fundamental has no
       quadrature part.
     - Covered: df prints the quadrature power left at each amplitude point against the
       power in the 60 ohm ESR (at most 0.8% at the final point and 1.8% at the first, over
       the corners, df bench after the F4 change). ``make long`` compares the tt amplitude
       with the whole oscillator's: 0.6340 against 0.6378 V (-0.61%, see F7).
   * - R7
     - With W5 = W/4 the rule sets VDS1 to UT ln 4 in weak inversion, where DIBL alone uses
       the 1% gain budget.
     - medium
     - The rule is applied with W5/W = 0.4 (W' = 0.4625 W) at L = 2 um. W5/W = 0.8, as
       planned, failed in simulation (see the design notes). The simulated VDS1 is 0.12 to
       0.22 V, at least 6 UT at code 0. In this mirror Ms1 takes its gate from Ms2, so VDS1
       follows VDS2 directly.
     - Covered: mirror prints VDS1 - VDS2 at code 0 (under 1 mV in size at every corner)
       beside the gain error, and the gain error is 0.18% at worst.
   * - R8
     - CODE was internal, and a later reset or LOAD overwrote a search result.
     - medium
     - CODE is an output, LOAD is ignored while TEST is high, and CODE holds when TEST falls.
     - Covered: the logic bench's cases reset_mid_search, load_while_testing,
       test_falls_mid_search and test_falls_after_done, and its searches that compare CODE
       after DONE with the model's answer (see the trim logic reference).
   * - R9
     - The model's envelope has no floor and underflows at code 0 with a 600 ohm crystal.
     - medium
     - The envelope is floored at 1 uV, the crystal's thermal noise.
     - Covered: the model test model_envelope_floor (50 ms at code 0 with 600 ohm leaves the
       amplitude at the floor), and the logic bench's esr300_after_code0_hold, which holds
       code 0 for 50 ms of model time with the 600 ohm crystal and then finds the expected
       code with 300 ohm. With the typical parameters no code raises the flag with 600 ohm
       (0.122 V steady at code 31), so the 600 ohm search after the hold ends in FAIL as it
       does from rest (esr600_after_code0_hold).
   * - R10
     - The supply table counted the quarter-scale replicas as 80 uA instead of 133 uA.
     - low
     - The table is corrected to 499 uA against the 600 uA limit.
     - Covered: osc prints ``idd_ua`` at tt (supply_current row). The currents of M1 to M6
       were printed until the mirror was drawn, whose devices are not reachable by name once
       extracted; the rebuilt mirror draws 367 uA at tt, code 16 (design review of the mirror).
   * - R11
     - The amplitude's low end was placed at ff_cold, where VGS is highest.
     - low
     - The low end is watched at ss_hot and in the fast, hot, 1.6 V crossing run.
     - Partly covered: df prints the amplitude at every corner. The crossing run is open.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised the cases below; nothing had been
simulated for them. Each was checked with the shortest run that shows it, and each that held
for the plan is kept as a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - Case
     - Failing case
     - State in the design
     - Test or run that covers it
   * - S1
     - With W5/W near 0.8, W5/W' is within 1.1% of one, so a replica mismatch of a fraction of
       a millivolt at -40 C leaves VDS1 set only by channel-length modulation, and the output
       current falls at VDD - 0.35 V. No mirror row ran with mismatch.
     - Held for the plan; the design already uses W5/W = 0.4 (W5/W' = 0.865), and Ms1 takes
       its gate from Ms2, so VDS1 follows VDS2.
     - Covered: the row mirror_output_mismatch runs the mirror bench over 30 mismatch samples
       at tt and at ss_cold and judges ``output_drop_pct`` (the change of the output current
       from 0.5 V to VDD - 0.35 V, against the input, worst over codes 0 to 31) at 1% at
       most. First cut, whole run on a clean clone: 0.69% worst (ss_cold, sample 1), 0.51% at
       tt. Rebuilt mirror, extracted, clean-clone run: 0.34% (ss_cold, sample 29), 0.22% at tt.
   * - S2
     - A follower peak detector rises by less than the amplitude, so a 150 mV offset puts the
       flag near 270 mV, and no bench checked the threshold; a flag stuck high passed every
       row.
     - Held for the plan in part. The design's offset comes from a replica follower, not a
       fixed 150 mV, but the comparator's hysteresis and the detector's settling put the
       rising threshold at 200 mV at ss_hot (see the design notes). The hysteresis was
       halved.
     - Covered: the flag bench holds XI at 100 mV and at 200 mV and ramps between them at
       codes 0, 16 and 31; the rows flag_threshold_rise (at most 200 mV) and
       flag_threshold_fall (at least 100 mV) are void unless the flag is low at 100 mV and
       high at 200 mV. Clean-clone run with the drawn mirror and DAC: rise 153.4 to 183.7 mV,
       fall 129.4 to 148.2 mV over the four corners. Over 30 mismatch samples at tt (first cut,
       flag bench, while working) the rise spans 148 to 191 mV. At ss_hot two of 30 samples
       did not rise below 200 mV; after the detector and comparator were resized (see the
       design notes) the 30 samples at ss_hot read the rise at 161.8 to 184.6 mV and the fall
       at 128.2 to 155.6 mV (flag bench, signoff sim).

Review of the first transistor-level cut
----------------------------------------

The landed cells, benches and figures of the first transistor-level cut were read against the
specification and the plan, and the suspect cases were run one bench at one corner. The
findings and their state are listed below. Figures are from the schematic, from ``signoff sim``
of the bench named, at the four corners and at the crossings ff, 85 C at 1.6 V and 1.98 V,
ss, -40 C, 1.98 V and tt, 85 C, 1.6 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - The mirror's gain error failed fast and hot: 1.97% at code 0 at ff, 85 C, 1.6 V and
       2.05% at 1.98 V. VSG1 there is 0.29 V at 30 uA, and VSD1 was 0.16 V, which left the
       40/2 um level shifter Ms1 0.13 V of VSD against a VDSAT of 0.19 V, so its VSG rose
       17 mV above Ms2's.
     - high
     - Mended at both ends of VSG1 - VSD1. The rule now sets VSD1 (F2), which takes 30 to 40 mV
       off it at code 0, and the level shifters are 320/2 um, deep enough in weak inversion for a
       VDSAT near 0.08 V. Their Ib·R drop is 0.09 V, near their own VEB, so that Ms2's VSD
       (VSG - Ib·R) follows Ms1's (VSG1 - VSD1) over corners. The start-up sinks no longer
       run the replicas denser than M4 and M3 (see the mirror review below).
     - Covered: the row mirror_gain_error_fast_hot runs the mirror bench at ff, 85 C, 1.6 V and
       1.98 V (at most 1%). It reads 0.178% and 0.230%, with Ms1's VSD at code 0 168 to 176 mV
       (``signoff sim`` of the mirror bench, schematic). Code 31 at ss_cold reads 0.34% at worst
       over the output range, and every sink keeps 0.42 V or more above VDSAT there.
   * - F2
     - At W5/W = 0.4 the rule predicts VSD6 = 2 UT, but the simulation read 4.6 to 6 UT. M5,
       a diode at VSD = VSG, had enough DIBL at L = 2 um to raise its current a fifth over the
       triode M6's, and the level shifters' gates sat on a fixed Ib·R drop.
     - high
     - M5 and M6 are drawn at L = 8 um with their widths scaled to keep W/L, so the rule's
       ratio is unchanged and the diode's DIBL no longer sets the drain voltage (forcing M5's
       VSD down to 0.15 V moves VSD6 by 7 to 10 mV at L = 8 um against 25 to 42 mV at L = 2 um,
       single-device runs while working). At codes 16 and 31 VSD6 lies within 5% of VEB1, the
       value that the rule sets. At code 0 M1 is in moderate inversion (IC near 1), where the
       rule gives 3 to 4 UT rather than its weak-inversion limit of 2 UT. The level shifters
       keep their self-biased gate (Ms2 through Ib·R, Ms1 from Ms2), because a gate bias from
       the generator leaves VSD1 open to the output cascode's DIBL over the output range.
     - Covered: the mirror bench prints ``vsd6_mv`` beside ``veb1_mv`` and the weak-inversion
       value ``vsd6_rule_weak_mv``, and ``vsd2_mv`` beside ``vdsat2_mv`` (M2's VDSAT, from a copy
       of M2 at its bias in the bench), at codes 0, 16 and 31 at every corner. At tt they read
       92, 145 and 175 mV against VEB1 of 82, 142 and 177 mV.
   * - F3
     - Over 30 mismatch samples at ss_cold the gain error spread from 0.15 to 2.63% (17 above
       1%, every worst at code 0). Ib1 - Ib2 reached the output one for one from two 3.1/4 um
       sinks.
     - medium
     - The Ib sinks are four fingers of 1.55/8 um each (50 um2, four times the first cut's
       area) and are drawn as a common-centroid pair. Of the gain error's sigma at code 0 over
       30 samples, M1 and M2 now give 1.0 to 1.2% and the Ib pair 0.19 to 0.23% (scratch runs
       at tt and ss_cold that read each branch current). The specification's row stays
       systematic, and the random spread is what the tester's trim absorbs.
     - Covered: the row mirror_output_mismatch runs the mirror bench over 30 samples at tt and
       ss_cold, and signoff prints the spread of ``gain_error_pct`` beside it. In the
       clean-clone run, on the extracted mirror: 0.06 to 2.19% (sigma 0.53%) at tt and 0.15 to
       2.74% (sigma 0.66%) at ss_cold, with the output drop at 0.22% and 0.34% at worst.
   * - F4
     - The df and flag benches set XI's DC with an ideal unity-gain buffer of XO, which
       overrides the core's own feedback resistor, so an open or misplaced Rf still passed
       amplitude, drive level, duty cycle and the flag thresholds.
     - medium
     - XI is driven through a real source impedance and a DC block, and its DC comes from Rf
       alone: in df from 50 ohm through 4.7 pF resonated by 21 uH, in flag from 10 ohm through
       100 pF. A large capacitor alone would hold XI's DC for some 270 us, because at the
       steady amplitude the amplifier's DC gain is about 0.8 (see the design notes). The df
       figures are void unless XI's DC ends within 2 mV of XO's, and the flag thresholds unless
       it is within 3 mV at the end of a 17 us first hold, at every code.
     - Covered: df_open_rf and flag_open_rf (stand-in cores with Rf open) must print no
       figure. df prints ``xi_xo_dc_mv``, 0.19 to 1.95 mV over the corners, with amplitude
       0.626 to 0.655 V, drive 39.7 to 43.2 uW and duty 49.95 to 50.6%; at tt 0.637 V,
       41.0 uW and 50.1% against 0.640 V, 41.5 uW and 50.9% before (the old amplitude was
       interpolated linearly between steps 0.15 V apart, which reads about 0.5% high, and the
       old duty came from a window 3 us after the ramp-in). flag prints ``xi_xo_dc_mv`` per code, at most 1.5 mV in size (code 0,
       ss_hot), with rise 151.2 to 183.7 mV and fall 127.9 to 149.2 mV.
   * - F5 (loop)
     - The DAC's reference (the cascoded diode with its cascode-bias generator) is a feedback
       loop that rang once while designing, and no bench broke it.
     - medium
     - The DAC has a loop-break pair: IREF (the reference cascode's drain, where the bench's
       current enters) and RGATE (the sinks' gate bus, also the cascode-bias input). The core
       joins them.
     - Covered: the loop bench opens the pair at codes 0, 16 and 31 and takes the reference
       loop into ``phase_margin_deg`` (row mirror_loop_stability), which is void unless the
       gate and reference loops both cross unity at every code. ``reference_loop_margin_deg``
       reads 88.5 to 89.0 degrees and ``reference_loop_unity_max_mhz`` 0.80 to 1.25 MHz over
       the corners and crossings (ff_cold has the lowest margin and the highest frequency).
       Start-up at codes 0 and 31 and with IREF arriving with the supply belongs to the
       start-up bench and is not covered by this entry.
   * - F5 (start-up)
     - Start-up ran at code 16 only, with the reference current 5 us after the supply.
     - medium
     - The start-up bench runs codes 0, 16 and 31 with the reference after the supply, and
       code 16 with the reference ramping with the supply from a source that gives way near
       the ramped rail. ``settle_us`` is the worst case, and is void if any case ends off its
       operating point or stops short. The loop break in the DAC's reference is with the DAC.
     - Covered: startup_worst_first and startup_worst_last pick the slowest case whichever
       runs first, and startup_second_state voids the figure when one case of four ends off
       its operating point. Start-up settles in 5.9 us (ff_cold) to 8.3 us (ss_hot), code 0
       the slowest case at every corner and the reference ramping with the supply the fastest
       (3.8 to 7.6 us).
   * - F6
     - The LSB is 1.6 to 5.9% low (6.07 to 6.35 uA against 200/31 uA, full scale 208 to
       217 uA) from the narrow-width effect between the 3.1 um reference and the 2 um unit.
     - medium
     - Every current source is a copy of one finger of W = 0.5 um, L = 9 um (14 in the
       reference, 9 a unit, 28 in the base leg), so the LSB is 0.36% low by construction.
       VBN comes from a W = 3.1, L = 4 um diode fed by a copy of the reference current, and
       the W = 3.1 and W = 2 um sinks of the other cells stay within 2.1% of their current.
     - Covered: the rows dac_lsb (6.387 to 6.516 uA) and dac_full_scale (217.8 to 222.2 uA)
       judge the dnl bench's ``dac_lsb_ua`` and ``dac_full_ua``, read ahead of the mirror, at
       every corner. They read 6.435 to 6.438 uA and 219.49 to 219.60 uA, with code 0 at
       20.02 to 20.03 uA, at the corners and crossings. DNL at the mirror's output is
       0.038 LSB at worst over 30 mismatch samples at tt (row dac_dnl).
   * - F7
     - The df bench's duty counted samples of a 1 ns grid at exactly 16 MHz, which resolves
       about 0.8% (50.9% where a 1600-cycle oscillator run read 50.2%), and its amplitude was
       interpolated linearly between steps on a convex R(A), about 0.5% high.
     - low
     - The duty is the share of the last 32 cycles that CLK spends above VDD/2, with each
       crossing interpolated between the simulator's own time points, which crowd at the
       edges. The amplitude comes from Newton steps on R(A) that stop within 0.2 ohm of the
       60 ohm ESR, so the last correction is about 1 mV along a slope taken from the last two
       steps near the crossing.
     - Covered: df_tanh expects 44.60% within 0.15% (a clock threshold 0.1 V above XI's DC at
       0.592 V), where the sampled duty was allowed 0.8%, and the duty is void unless its
       window is 2000 ns. At tt the df bench now reads 50.37% and 0.6339 V (``signoff sim``
       of the df bench, extracted mirror and DAC). ``make long`` (outside CI) compares the df
       amplitude at tt with the amplitude where the whole oscillator's envelope neither grows
       nor decays: two 60 us runs with the bench crystal, started at 0.576 and 0.677 V, give
       R(A) of 71.9 and 52.5 ohm from their growth rates, which cross 60 ohm at 0.6378 V,
       against 0.6340 V from df (-0.61%, inside the 5% that review finding R6 asks for).
   * - F8
     - The osc bench printed a clock of 15.990 MHz from 1 ns trapezoidal steps, which pull the
       frequency by about -(w h)^2/12 (-840 ppm).
     - low
     - The osc bench keeps its clock rate only as a check that CLK runs (within 0.6% of
       16 MHz) and prints no frequency. The negres bench gives the load capacitance that the
       motional arm sees, -1/(w X) from the reactance X at 16 MHz with the core at code 16,
       and the frequency that it pulls the bench crystal (16.5 mH, 6 fF) to.
     - Covered: negres_linear expects -1262.2 ohm, 7.881 pF and +110.1 ppm for an ideal 2 mS
       transconductance (the two-node network solved). At tt the core reads -1235.5 ohm,
       8.05 pF and 16.0016 MHz (+102 ppm), against 16.000 MHz from a 0.25 ns transient in the review of the first cut.

Review of the rebuilt mirror
----------------------------

The mirror rebuilt for F1 to F3 was reviewed by one reviewer who read only the specification,
the plan and the cell, and who tried to break it with decks of its own at the four corners
and eight crossings (VBN from 10 uA into a 3.1/4 um diode, IIN from a source with 10 Mohm and
0.5 pF, IOUT into an NMOS amplifier with 12 pF, Middlebrook probes at each loop-break pair).
No row of the specification failed. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - M1
     - The rule did not set VSD6 at code 0: 1.12 to 1.24 times VEB1, and VSD1 1.34 to 1.59
       times. The 1 to 1.4 uA start-up sinks ran M5, M6 and Ms62 16 to 38% denser than M4
       and M3 at code 0, and the IIN/4 copies at 0.63 V against 1.24 V of VDS added up to
       9.5%.
     - medium
     - The start-up sinks are gated by a detector on the IIN/4 path and carry nothing once it
       conducts. VSD1 at code 0 fell by 10 to 16 mV. The copies' own VDS error was left, as a
       longer copy moved VSD1 by under 2 mV. From every forced state that the reviewer tried
       (gate line, cascode gate and level-shifter gate at VDD, or every node low) the cell
       recovers within 30 us at tt, ss_cold and ff, 85 C (its decks rerun on the new cell).
     - Covered: the mirror bench prints VSD6 beside VEB1 at codes 0, 16 and 31; the start-up
       bench runs a supply ramp at codes 0, 16 and 31 at every corner.
   * - M2
     - The headroom budget was checked at ss_cold only. At ff, 85 C, code 31, with the output
       at VDD - 0.35 V, M3 (400/1 um) was 28 to 31 mV into triode.
     - low
     - M3 is 800/1 um, and its replicas Ms42 and Ms62 200/1 um. It keeps 12 to 16 mV above
       VDSAT there (ff, 85 C, 1.6 V and 1.98 V) and 0.13 V at ss_cold.
     - Covered: the mirror bench prints ``m3_margin_v_level4`` (M3's VSD - VDSAT at code 31
       and VDD - 0.35 V, from a copy of M3 at its bias) at every corner and in the fast-hot row.
   * - M3
     - The input loop's margin depends on the capacitance at IIN, which the plan does not
       budget: 45 degrees needs under about 2.5 pF there, and the worst case is hot, not
       ff_cold.
     - medium
     - The DAC puts about 0.2 pF of drain capacitance on IIN. The loop bench runs the whole
       DAC at IIN.
     - Covered: the loop bench at every corner (66.6 to 70.3 degrees) and at ff, 85 C, 1.6 V
       and 1.98 V (66.7 and 66.6 degrees, ``signoff sim`` with ``--at``, schematic).
   * - M4
     - Ib is not 10 uA: the L = 8 um sinks carry 8.4 to 9.3 uA from VBN.
     - low
     - Stated in the cell. Ib sets only the level shifters' current and none of the rule's ratios.
     - None needed.
   * - M5
     - The cell departs from the plan's device list: no M7, added Msx devices and IIN/4 copies,
       three replica branches rather than four, 367 uA at tt, code 16.
     - low
     - The cell is the reference. M7 is left out because Ms1 takes its gate from the
       self-biased Ms2 (see the design notes).
     - Covered: the osc bench prints the supply current at tt.

Review of the signed-off design
-------------------------------

The design with the mirror and the DAC drawn was read as a whole, and the suspect cases were
run in private copies, one bench at one corner. Figures in the last column are from ``signoff
sim`` of the bench named, at the corner named, on the extracted mirror and DAC, unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F9
     - The load capacitance (7.73 to 8.26 pF) and the frequency (16.0015 to 16.0019 MHz) in
       the datasheet came from negres's reactance at full small-signal gm, that is at
       start-up. In steady oscillation the df bench closes its branch near 1067 ohm, about
       9.3 pF and 40 to 66 ppm lower.
     - high
     - df prints ``load_cap_pf``, ``clock_mhz`` and ``clock_error_ppm`` from its closed
       branch at the steady amplitude, with the branch's reactance corrected for the
       trapezoidal rule (k^2 w L - 1/(w C), k = tan(w h/2)/(w h/2) at 1 ns). negres prints
       its values as ``startup_load_cap_pf``, ``startup_clock_mhz`` and
       ``startup_clock_error_ppm``.
     - Covered: df_tanh expects 8.986 pF and +63.30 ppm, the two-node network at the stand-in's
       describing function, and reads 8.980 pF. At tt df reads 9.27 pF and +53.2 ppm where
       negres reads 8.06 pF at start-up (clean-clone run at fb40eed).
   * - F10
     - The search stops at the detector's falling threshold, so at ss_hot it can write a code
       (code 0 settles at 0.143 V) that restarts under every sample's rising threshold, and
       OSC_OK never rises after the next power-up.
     - high
     - trim's functional mode boosts the drive to code 31 from reset or EN rising until the
       synchronised OSC_OK has been high for HOLD cycles, then hands over to the trimmed code,
       re-arms on a fall of the flag and locks at 31 after three re-arms (doc/trim.rst).
       ``make margin`` runs df at codes 0 to 6 at ss_hot, ss_cold and tt beside the flag's
       thresholds over 30 mismatch samples and prints the smallest MARGIN, which the
       datasheet gives.
     - Covered: the logic bench's cases restart_without_boost (a 100 ohm crystal whose written
       code settles at 0.145 V: OSC_OK never rises) and restart_with_boost (it rises and stays
       high at the written code); the fault trim_rearm_unbounded. ``make margin`` (circuit of
       fb40eed) gives MARGIN = 1: code 1 settles at 0.203 V or more at every corner, above the
       highest rising threshold over 30 samples (185.5 mV at ss_hot), and the datasheet
       records the run.
   * - F11
     - osc averaged the supply current at 0.27 to 0.30 V of amplitude, and no document said
       that IREF's 10 uA comes from its own supply.
     - low
     - df prints ``idd_ua`` at the steady amplitude, with CLK driving 50 fF, and ``iref_ua``
       from the reference's own supply; the project row supply_current_steady holds the
       former. osc keeps ``idd_ua`` for the specification's row, stated as the current near
       0.3 V of amplitude.
     - Covered: df_tanh expects the stand-in's 150 uA and 10.008 uA. At tt df reads 327.7 uA
       and 10.01 uA. ``make supply-split`` gives the split by block.
   * - F12
     - With the feedback resistor open, negres printed -54 ohm from a failed operating point,
       osc's running check passed on its kick's ring, and df ended on an index error past its
       last segment.
     - medium
     - negres takes an operating point at each code and prints nothing unless XI's DC is
       within 5 mV of XO's and the reference is live. osc does the same before its transient
       and needs the envelope to hold or grow. df's run covers its last segment, and it stops
       at segment 8 when XI's DC is still 200 mV from XO's and closing by under 3% a segment.
       flag runs no transient from a void operating point.
     - Covered: negres_cells_rf_open, osc_cells_rf_open, df_cells_rf_open and
       flag_cells_rf_open run the project's own cells with the patch amp_rf_open.patch (Rf left
       out) and must print no figure; osc_decaying voids the growth of a decaying envelope.
   * - F13
     - Of 408 uA at tt, code 16, only 123 uA reached the amplifier; the bias generator took
       121 uA.
     - medium
     - The generator's replica and copies run at 1/16 scale (the start-up detector copy at
       1/64), and the squarer's replica and first stage at L = 4 um. The target is the plan's
       330 uA (review finding P4 moved it from 300 uA).
     - Covered: the project row supply_current_steady (at most 330 uA at tt) and the mirror's
       rows, which hold (mirror bench, loop bench, 30 mismatch samples).
   * - F14
     - Each PMOS row of the drawn mirror takes its supply current through one 0.5 um metal3
       wire and a single via2 cut.
     - medium
     - Every supply strap and via stack of the six drawn cells is sized to the kit's DC
       current-density limits at Tj = 90 C (the sky130hd technology LEF: metal1 and metal2
       2.8 mA/um, metal3 and metal4 6.8 mA/um, mcon 0.36, via1 0.29, via2 and via3 0.48 mA a
       cut) at its current at code 31 and 85 C, with a factor of two at least. The mirror's
       M1, M2, M4 row (474 uA at code 31, 0.50 mA for the whole cell at ff, 85 C) now reaches
       its channel by 1.7 um of metal3 with four via2 cuts at each end, and the DAC's VSS spine
       is 0.5 um wide.
     - Covered: doc/layout.rst lists each cell's straps with their current against the rule;
       the closest are the mirror's supply and IIN cuts at about a quarter of via2's limit.
       The mirror's gain error and the DAC's step read the same as before the change
       (``signoff run`` of lvmirror and dac). The squarer's output-gate pull-up cuts see about
       0.4 mA for well under a nanosecond at each CLK edge, against an average limit of
       0.29 mA; their average is 1.6 uA.
   * - F15
     - The datasheet's jitter table came from the squarer's schematic, whose first-stage gain
       the drawn wiring cuts threefold.
     - low
     - The table is now from the six extracted cells.
     - Not in CI (no row judges it). The datasheet names the run.

Of the lesser points, the stretch row's margin and the flow's fast Liberty corner at 1.95 V
stand as they were. The datasheet's pin table now names the ports of the drawn cells that the
level above joins.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - P1
     - A 5-bit bank of 0.15 pF units cannot meet both the range and a 2 ppm step.
     - high
     - Open: the load-capacitor bank is not built yet. It is listed in signoff/pending.
     - None yet.
   * - P2
     - A drive code found at one end of the bank keeps about 60% of its -R at the other.
     - high
     - Open, with the bank. It is listed in signoff/pending.
     - None yet.
   * - P3
     - IREF is the gate line of every DAC finger: with the reference leg off, IREF's 10 uA
       lifts it to VDD and about 0.1 mA flows.
     - high
     - An NMOS from IREF to VSS (4/0.5 um) is on while EN is low and takes the current at 3 to
       8 mV.
     - Covered: powerdown_current and powerdown_current_fast_hot read VDD's current with EN low
       with the reference flowing and stopped (3.6 nA at tt, 0.47 uA at ff, 85 C, 1.98 V).
   * - P4
     - Scaling the generator cannot reach 300 uA.
     - medium
     - The goal is 330 uA at tt, code 16, at the steady amplitude.
     - Covered: supply_current_steady.
   * - P5
     - With EN low, PEAK and REF keep their charge, so OSC_OK rises for 5 to 8 us after EN with
       no oscillation; a boost that re-arms only at reset never recovers.
     - medium
     - PEAK and REF are discharged while EN is low, the comparator is armed some 7 us after
       the bias comes up (finding E3 below), and trim's boost re-arms on every fall of the
       flag, with a bound of three re-arms.
     - Covered: the start-up bench's last case (XI swinging, EN low as the swing stops, EN
       high with XI quiet for 14 us) prints ``stale_flag_ns``, held at 0 by the row
       flag_after_enable; on a copy with the two discharge switches removed and before the
       comparator was armed it read 6168 ns at tt. The logic bench's case
       trimmed_code_never_sustains and the fault trim_rearm_unbounded.

Review of the enable, power-down and boost
------------------------------------------

Before the remaining cells are drawn, the enable and power-down of every cell and trim's boost
were reviewed by one reviewer who read only the specification, the plan and the changed cells,
and ran decks of its own at the corners and at ss and ff at both temperature ends. Its
findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - With EN toggled while XI still swings, the squarer's input relaxes from VDD through its
       1 Mohm feed after EN rises, and CLK gave low pulses of 11 to 21 ns for about a
       microsecond.
     - medium
     - CLK's enable flip-flop samples EN and OSC_OK together, so CLK starts only once the flag
       is high, some 7 us after the bias, when the input has settled.
     - Covered: the power-down bench restarts EN with XI swinging and prints
       ``clk_restart_pulse_min_pct`` (row clock_restart_pulse, at least 40%).
   * - E2
     - With no oscillation, XI's DC settling after EN rises carried the squarer's input across
       its trip point and CLK toggled, with a 7.6 ns pulse at ff, 85 C, 1.6 V.
     - medium
     - As E1: CLK is held low while OSC_OK is low.
     - Covered: the start-up bench's last case prints ``quiet_clock_ns`` (row
       clock_after_enable, 0 ns).
   * - E3
     - With no oscillation, OSC_OK went high 1.77 to 2.30 us after EN rose at ss, -40 C: the
       comparator came up before the detector, and REF, on four sink stacks, passed under
       PEAK. The same happened when IREF arrived after EN.
     - high
     - The comparator holds OSC_OK low until an arming node, charged from a VBN copy
       (0.26 uA into 2 pF), crosses its inverter's trip some 7 us after the bias comes up,
       whichever of EN, the supply and the reference comes last; EN low discharges it.
     - Covered: the start-up bench prints ``false_flag_ns``, the time OSC_OK is high with XI
       quiet over every ramp case (row flag_false_start, 0 ns), and ``stale_flag_ns`` after EN
       rises again.
   * - E4
     - A START while EN was low was dropped with DONE and FAIL left from the previous search,
       and a search cut off by EN falling left DONE and FAIL low for good.
     - medium
     - See doc/trim.rst.
     - Covered: logic bench cases (doc/trim.rst).
   * - E5
     - EN pulses shorter than a TCLK period could count as failed hand-overs, the re-arm count
       never cleared while EN stayed high, and LOAD did not reach CODE once locked.
     - low
     - See doc/trim.rst.
     - Covered: logic bench cases (doc/trim.rst).
   * - E6
     - HOLD = 0 turns the boost off, so tied-low pins give a start-up of milliseconds.
     - low
     - Kept, and stated in the pin table and in doc/trim.rst.
     - Covered: the logic bench's hold0_no_boost case.

Checked and holding, from the reviewer's own runs: VDD's current with EN low (2.5 nA at tt,
0.52 uA at ff, 85 C, 1.98 V, with IREF at 0 or 10 uA and the code at 16 or 31), and 0.60 uA with
the crystal still ringing at 0.49 V; CLK's stop at every phase of EN's fall (high pulses 31.4 to
31.6 ns, the last fall at most 63.4 ns after EN); the clear 204 to 248 ns after EN falls; the
duty at 0.3 V (50.2 to 50.7% over the corners, the input within 1.3 mV of the replica); the
mirror's and DAC's restart from EN with no zero-current state.
