Real-number model
=================

model/luano_model.sv is a SystemVerilog model of the oscillator for Icarus (``iverilog
-g2012``). It turns the drive code into the amplifier's current, the current into a
transconductance, and the transconductance into the negative resistance that the crystal's
motional arm sees. At large amplitude the transconductance comes from one cycle of XO, which
rests on the amplifier's triode region as it swings down, so the negative resistance falls to
the ESR where the transistors' own oscillation settles. The crystal's envelope grows or decays
with the difference between that resistance and the ESR, and OSC_OK follows the envelope with
the flag bench's thresholds. The same envelope equation gives the start-up time. Every
parameter comes from block simulations of the same corner, made by the model bench
(benches/model.py), and none from the code sweep or the describing-function run that the model
is compared with.

Equations
---------

**Drive current.** The DAC and the mirror give the amplifier

    I(code) = I0 + code LSB

fitted by least squares to the current that the DAC run delivers into a copy of the amplifier
at each of the 32 codes. At tt the line is within 0.002 uA of every code.

**Amplifier.** The amplifier's transconductance follows the charge-based EKV interpolation with
a mobility term, in the normalised inversion charge q:

    (V - Vt) / (n UT) = 2 q + ln q
    I = Is (q^2 + q) / (1 + theta q)
    gm = dI/dq q / (n UT (2 q + 1))

Is, theta and n are fitted to the amplifier's gm at 16 MHz against its current, from 0.75 I(0)
to 1.1 I(31), for the least relative error. Vt is the mean offset of the gate voltage from the
fit over the same range. The fit holds gm within 0.16% from 140 to 220 uA at every corner, and
within 0.8% over the whole fitted range (the worst point is 15 uA at ff_cold). The fit takes gm
at the amplifier's pins, because the kit's device gm read 0.2 to 0.4% above it in the amplifier
run at tt.

**Drain model.** For large signals the amplifier's current depends on its drain as well. The
forward charge qf is taken at the source and the reverse charge qr at the drain, with DIBL
through sigma and the mobility term split between both charges and their difference:

    xf = (Vg - Vt' + sigma (Vd - Vg)) / (n' UT),  xf = 2 qf + ln qf
    xr = xf - m Vd / (n' UT),                      xr = 2 qr + ln qr
    I = Is' (qf^2 + qf - qr^2 - qr) / (1 + theta_mob (qf + qr) + theta_sat |qf - qr|)

The body and source are at VSS, and XO below VSS turns the current round. Is', n', Vt', m,
sigma, theta_mob and theta_sat are fitted at once to a grid of the amplifier's DC current (gate
0.5 to 1.6 V, drain 0 to 1.6 V) and to the gm run above, for the least mean square relative
error with the two weighted equally. The drain model has its own Is', n' and Vt' because the
small-signal fit, made below 0.25 mA, gave a saturation current 22% high at 6 mA at ss_cold.
Over the grid's points above 10 uA and 40 mV the current is within 1.9 to 2.4% rms at every
corner. The worst point, 22 to 23% low, is at a gate of 0.6 V and a drain of 50 mV, where the
current is some 20 uA.

**Large signal and the rail at XO.** XI is Vb + A cos(wt), and the feedback resistor holds XO's
mean at the same bias Vb, since the gate draws no DC. At the harmonics the motional arm is open,
so XO sees only its own capacitance Ch, C2 with Cx in series with C1. Ch takes the drive
current I(code) + Re(K e^jwt) less the drain current, where K is what the network delivers at
the fundamental:

    Ch dVxo/dt = I(code) + Re(K e^jwt) - I(Vb + A cos(wt), Vxo)
    K = -(Y1 - jw Cm) A - (Y2 - gds0 - jw Ch) V2

V2 is the fundamental of XO and gds0 the drain model's own output conductance at the
small-signal point. Newton's method on Vb, XO at wt = pi and K makes XO periodic, its mean Vb
and K consistent. Each pass integrates one cycle of 48 trapezoidal steps from wt = pi, where the
amplifier is off, and carries the sensitivities of XO to the four unknowns. The fundamental of
the drain current less gds0 V2, over A, is the large-signal transconductance Gm(A) with a
quadrature part, because the network's Gxo already holds gds0. Both are kept as fractions of
the drain model's small-signal gm and multiplied by the amplifier fit's gm, so that R(0) is the
small-signal value exactly. The trapezoidal cycle's derivative of a sinusoid is
w tan(pi/48)/(pi/48) rather than w, and that frequency takes the place of w in the terms of Ch,
so the fundamental is exact for the sampled cycle.

Gm(A) is tabulated for each code from 16 mV to 3.6 V, eight points to the octave, each point
started from the one below, and read by interpolation in log A. The table is filled only as far
as it is read. Below 16 mV it is joined to the small-signal value in A^2. At tt and code 16 the
steady solution has Vb at 0.54 V against 0.69 V at small signal and XO from -25 mV to 1.17 V.
A copy of the df bench's run at tt that saved its waveform had XI's DC at 0.544 V and XO from
-24 mV to 1.18 V at the same amplitude.

**Pierce network.** XI and XO are two nodes, with Y1 at XI and Y2 at XO to ground, Yx between
them and a transfer admittance from XI into XO:

    Y1 = Gxi + jw (Cxi + 12 pF)
    Y2 = Gxo + jw (Cxo + 12 pF)
    Yx = Gx + jw (Cx + C0)
    Z = (Y1 + Y2 + Gm - jw Cm) / (Y1 Y2 + Yx (Y1 + Y2 + Gm - jw Cm))
    R = -Re(Z)

Z is the impedance between XO and XI with the motional arm removed, at 16 MHz. Gx holds the
feedback resistor, Cx the amplifier's gate-drain capacitance, and Gxo the amplifier's gds with the
mirror's output conductance. Cm is the quadrature part of the core's transconductance (40 to
49 fF at tt), and at large amplitude the quadrature part of Gm(A) over w is taken off it. The
elements are taken from the core's admittance at codes 0 and 31 and interpolated in I(code): Gxo as a power of the current, the others linearly. Without them the
lossless formula R = gm C1 C2 / ((gm C0)^2 + w^2 (C0 C1 + C0 C2 + C1 C2)^2), with the bench's
12, 12 and 3 pF, reads 575 ohm against 537 ohm at tt and code 16 (negres bench).

**Envelope.** The XI amplitude A follows

    dA/dt = A (R(A) - ESR) / (2 Lm),  Lm = 16.5 mH

advanced every ``step_ns`` (1 us by default) by the exact exponential of the step with R held at
its value at the start of the step. A never falls below 1 uV, the thermal noise of the
crystal's ESR, so that the envelope can grow again after any time at a code that does not
sustain. An unknown code gives R = 0.

**Start-up time.** From EN rising, the envelope starts at the 1 uV floor and reaches the
detector's rising threshold A_rise after

    t = integral from 1 uV to A_rise of 2 Lm / (R(A) - ESR) dA / A

evaluated by the midpoint rule at 64 points an octave of A. This is an estimate from the
envelope equation. It leaves out the bias start-up after EN (at most 9.3 us in the start-up
bench) and the detector's settling. A code whose steady amplitude is at or below A_rise never
raises OSC_OK.

**Flag.** OSC_OK rises when A reaches flag_rise_v and falls when A drops to flag_fall_v.

**What the model leaves out.** The mirror's compliance at the top of XO's swing is left out:
at its steady amplitude XO stays 0.39 V or more below VDD (ss_cold), inside the 0.35 V that the
mirror's gain-error row holds it to. XI is taken as a pure sinusoid, so its own harmonics, which
reach it from XO through Cx, are left out. The model also leaves out the crystal's frequency
pulling (it works at 16 MHz), the peak detector's settling (the flag follows the envelope at
once), the bias start-up after EN, noise, mismatch, and any change of supply or temperature
during a run.

Interface
---------

=================================  ===================================================================
Port or member                     Use
=================================  ===================================================================
``code`` (input, 5 bits)           drive code from the trim block
``osc_ok`` (output)                detector flag; unknown with ``+no_flag``
``+params=PATH``                   parameter file; missing, unreadable or incomplete stops the run
``+esr=OHM``, ``+c0=FARAD``        crystal at time 0 (60 ohm and 3 pF by default)
``+no_flag``                       runs without flag thresholds (the model bench)
``step_ns`` (parameter)            envelope step, 1000 ns by default
``esr_ohm``, ``c0_f``              crystal, which a testbench may change during a run
``amplitude_v``                    envelope at XI, peak volts
``flag_rise_v``, ``flag_fall_v``   flag thresholds from the parameter file
``negres_ohm(c, a)``               R at code c and XI amplitude a (a = 0: small signal)
``lowest_sustaining_code()``       lowest code whose small-signal R exceeds ``esr_ohm``, else 32
``steady_amplitude(c)``            amplitude where R(A) falls to ``esr_ohm``, 0 where c does not sustain
``startup_time_s(c, v)``           time from the 1 uV floor to v at code c, -1 where c never reaches v
``rail_solve(c, a)``               one large-signal solution; leaves ``rail_bias_v[c]``, ``rail_xo_low_v``,
                                   ``rail_xo_high_v`` and the ratios ``rail_gm_ratio``,
                                   ``rail_quadrature_ratio``
``+report=CODE``, ``+rise=VOLTS``  prints that code's steady amplitude, bias, XO's swing and start-up
                                   time to VOLTS at set-up, and ``+amplitude=VOLTS`` adds -R there
=================================  ===================================================================

Parameters
----------

The parameter file holds one ``name value`` pair to a line, in SI units. Lines starting with
``#`` are comments. A missing, repeated, unknown or garbled name stops the model.

=======================================  =====================================================  ==============
Name                                     Meaning                                                Block run
=======================================  =====================================================  ==============
temp_c                                   temperature of the runs                                amplifier
mirror_i0_a, mirror_lsb_a                I(code) line                                           DAC
amp_is_a, amp_theta, amp_n, amp_vt_v     EKV fit                                                amplifier
admittance_low_a, admittance_high_a      I(0) and I(31), where the network elements were taken  DAC
xi_g_{low,high}_s, xi_c_{low,high}_f     Gxi and Cxi at codes 0 and 31                          admittance
xo_g_{low,high}_s, xo_c_{low,high}_f     Gxo and Cxo                                            admittance
x_g_{low,high}_s, x_c_{low,high}_f       Gx and Cx                                              admittance
cm_{low,high}_f                          Cm                                                     admittance
drain_is_a, drain_n, drain_vt_v          Is', n' and Vt' of the drain model                     triode, amplifier
drain_m, drain_sigma                     m and sigma of the drain model                         triode, amplifier
drain_theta_{mobility,saturation}        theta_mob and theta_sat of the drain model             triode, amplifier
flag_rise_v, flag_fall_v                 flag thresholds                                        flag bench
=======================================  =====================================================  ==============

model/params_tt.txt is the typical file that the logic bench reads. ``make model-params`` writes
it from the model bench's block runs at tt and from the flag bench's thresholds at tt
(``signoff sim signoff/luano.toml flag --corner tt``, the figures flag_rise_mv and
flag_fall_mv), through model/make_params.py. The file in the tree comes from those steps run
with every cell from its schematic (``--schematic``), because the drawn mirror does not extract
on this commit.

Model bench
-----------

The model bench is the command bench ``model`` of signoff/luano.toml. At each corner it runs
these ngspice decks on the cells that signoff supplies (the mirror and the DAC extracted from
their layout, the rest from their schematics) and on top/luano_core.spice:

- benches/model_amp.sp: the amplifier alone, fed 10 to 250 uA in 5 uA steps from a bench
  source into XO, XI biased through its own feedback resistor. At each current a 1 A AC current
  into XI and then into XO gives the impedance matrix at 16 MHz, and gm and gds at the pins
  follow from its inverse.
- benches/model_dac.sp: the DAC and the mirror into a copy of the amplifier, which holds the
  output at the amplifier's own drain voltage, codes 0 to 31.
- benches/model_admittance.sp: the core at codes 0 and 31 without its loads, with the
  impedance matrix at XI and XO at 16 MHz from 1 A AC into each pin in turn.
- benches/model_triode.sp: the amplifier alone with XI and XO held by sources, its drain
  current over gate voltages of 0.5 to 1.6 V and drain voltages of 0 to 1.6 V. The current is
  the sum of both pins' currents, so the feedback resistor's own current cancels.
- benches/model_codes.sp: the code sweep, the same network as the negres bench (motional arm
  removed, C0 kept, 12 pF at XI and at XO), with -Re(Z) at 16 MHz at every code.
- benches/df.sp, the describing-function bench as it stands, for the steady amplitude at code
  16 that the model is compared with.

Every operating point starts with dynamic gmin stepping and is solved again by source stepping
where the reference node is under 0.3 V or XI is more than 10 mV from XO, a false state of
the extracted cells met at ff_cold in other benches. A code's figure is used only if its point
is live and the amplifier's current is within 1% of the DAC run's at that code. The
model/make_params.py script then writes the parameter file, Icarus runs the model for each
crystal, and the bench picks the lowest sustaining code on both sides. Icarus then runs the
model with ``+report`` at codes 16, 31, 1, 3 and 5 with the bench crystal (60 ohm, 3 pF) for
the steady amplitude and the start-up times. The rising threshold is 200 mV, the limit of the
flag's rising-threshold row, because the flag bench is not run here. In the release run the
flag bench read 135.2 to 176.8 mV over codes 0, 16 and 31 at the four corners, and since the
time goes with the log of the threshold, 177 mV against 200 mV shortens it by about 1%.

The bench prints these figures, and stops with a non-zero status when a simulation fails or a
figure is missing:

==================================  ===========================================================
Figure                              Meaning
==================================  ===========================================================
code_error                          worst over the crystals of the model's code against the transistors' (32 where none sustains)
model_code_ESR, spice_code_ESR      lowest sustaining code for each ESR
r_error_worst_ohm                   largest R error over codes 0 to 31, model minus transistors
spice_ohm_codeN, model_ohm_codeN    R at each code
r_error_ohm_codeN                   model minus transistors at each code
gm_fit_error_pct                    worst gm error of the fit from 140 to 220 uA
gm_fit_error_drive_range_pct        the same over the fitted range
core_gm_error_pct                   fit against the core's gm at codes 0 and 31
dac_line_error_ua                   worst distance of a code's current from the I(code) line
drain_fit_rms_pct, _worst_pct       the drain model against the triode grid, rms and worst
drive_current_error_pct             worst amplifier current of the code sweep against the DAC run
operating_points_stepped            codes solved again by source stepping
amplitude_error_pct                 the model's steady amplitude at code 16 against the df bench's, in size
model_amplitude_v, df_amplitude_v   the two amplitudes
model_xo_low_v, model_xo_high_v     XO's swing in the model at that amplitude
model_xo_headroom_v                 VDD less XO's top
startup_rise_mv                     rising threshold of the start-up times
startup_boost_ms                    start-up to OSC_OK at code 31, an estimate from the envelope equation
startup_codeN_ms                    the same at codes 1, 3, 5 and 16, printed only where the code reaches the threshold
startup_NAME_reaches                1 where the envelope reaches the threshold, 0 where it settles below
steady_amplitude_NAME_v             the steady amplitude at that code
growth_negres_ohm                   with ``--at growth=1``: -R from the growth run (below)
growth_model_negres_ohm             the model's -R at the growth run's mean amplitude
growth_error_pct                    the model against the growth run
growth_amplitude_mv                 that mean amplitude
==================================  ===========================================================

The crystals are 150, 300 and 600 ohm with 3 pF. ``signoff sim ... model --at esr=OHM --at
c0=FARAD`` runs the bench on one other crystal; the amplitude and start-up stay with the bench
crystal. A missing or garbled df figure, a df run that finds no amplitude, or a report without
its figures stops the bench with a non-zero status.

Agreement
---------

The lowest sustaining codes below are from ``signoff sim signoff/luano.toml model --corner
CORNER -j 2`` on the extracted mirror and DAC, one run a corner, made before the bench gained
the df run and the start-up times. The CPU time is that of the whole run (user and system,
ngspice and Icarus included) as the bench then stood. The small-signal part of the model is
unchanged since.

=========  ==========  ===========  ===========  ===========  ===========  ==========
Corner     code_error  150 ohm      300 ohm      600 ohm      worst R      CPU time
                       model/spice  model/spice  model/spice  error
=========  ==========  ===========  ===========  ===========  ===========  ==========
tt         0           1 / 1        6 / 6        20 / 20      +0.53 ohm    19 s
ss_hot     0           2 / 2        7 / 7        24 / 24      +0.48 ohm    17 s
ss_cold    0           1 / 1        5 / 5        16 / 16      +1.12 ohm    15 s
ff_cold    0           1 / 1        5 / 5        16 / 16      +1.18 ohm    21 s
=========  ==========  ===========  ===========  ===========  ===========  ==========

No operating point needed source stepping in these runs. Some crossings are close: the
transistors give 300.4 ohm at code 7 at ss_hot, 604.0 ohm at code 20 at tt and 602.1 ohm at
code 16 at ss_cold, so a model error of a few ohms would move those codes by one.

Amplitude and start-up
----------------------

Each row below is one run of ``signoff sim signoff/luano.toml model --corner CORNER --schematic
-j 2`` at commit 2a1314b, every cell from its schematic, with a project row on
amplitude_error_pct (at most 5%) added to a scratch copy of the configuration. The same runs
held the code agreement (code_error 0 at every corner, worst R error +0.37, +0.31, +1.01 and
+1.06 ohm at tt, ss_hot, ss_cold and ff_cold). The CPU time is that of the whole run, of which
the df run takes about two thirds.

=========  =========  =========  ==========  ==============  ==========  ==========
Corner     Model      df bench   Error       XO's swing      VDD less    CPU time
                                             in the model    XO's top
=========  =========  =========  ==========  ==============  ==========  ==========
tt         0.6361 V   0.6369 V   0.12%       -25 mV, 1.17 V  0.63 V      77 s
ss_hot     0.6290 V   0.6305 V   0.23%       -25 mV, 1.17 V  0.43 V      77 s
ss_cold    0.6609 V   0.6618 V   0.14%       -23 mV, 1.21 V  0.39 V      62 s
ff_cold    0.6457 V   0.6473 V   0.25%       -21 mV, 1.18 V  0.80 V      121 s
=========  =========  =========  ==========  ==============  ==========  ==========

The start-up times from the same runs run from EN rising to OSC_OK at a rising threshold of
200 mV, with the bench crystal (60 ohm, 16.5 mH), and are estimates from the envelope
equation. With the boost the code is 31 until OSC_OK. Without it the code is the trimmed one.

=========  ==============  ============  ============  ============  ============
Corner     Boost, code 31  Code 1        Code 3        Code 5        Code 16
=========  ==============  ============  ============  ============  ============
tt         0.60 ms         5.88 ms       2.79 ms       1.97 ms       0.88 ms
ss_hot     0.66 ms         8.77 ms       3.28 ms       2.27 ms       0.98 ms
ss_cold    0.55 ms         4.63 ms       2.37 ms       1.69 ms       0.78 ms
ff_cold    0.54 ms         4.61 ms       2.35 ms       1.68 ms       0.77 ms
=========  ==============  ============  ============  ============  ============

Every listed code reaches the threshold at every corner. Code 1 only just does at ss_hot, where
it settles at 200.1 mV, so most of its 8.8 ms is spent close to the threshold, and a code whose
amplitude settles below the detector's rising threshold never raises OSC_OK without the boost.
The steady amplitudes at code 1 are 200 to 213 mV over the corners, at code 3 310 to 327 mV and
at code 31 0.91 to 0.95 V.

Growth from 5 mV
----------------

``make model-growth`` checks the model's small-amplitude R(A) against the transistors. It runs
the model bench at tt with ``--at growth=1``, which adds benches/model_growth.sp: the whole
core with the bench crystal at code 16, as the osc bench, kicked through 9 uA in the motional
inductor to about 5 mV. XI's fundamental over 3 to 4 us and over 13 to 14 us gives the growth
rate, and R = ESR + 2 Lm ln(A2/A1)/(t2 - t1). The bench then asks the model for R at the
geometric mean of the two amplitudes, and fails when the two differ by more than 2%.

``make model-growth GROWTH_FLAGS=--schematic``, with the model and bench of commit 2a1314b and
every cell from its schematic, read 539.71 ohm from the growth from 4.94 mV at 3.5 us to
5.72 mV at 13.5 us, against the model's 539.96 ohm at 5.32 mV. They are 0.05% apart, so the
model agrees. The run took 150 s of CPU time. Without ``--schematic`` the target needs the
drawn mirror, whose layout does not extract on this commit (its EN port has no label), and it
was not run that way.

Crystal that the model was never run on
---------------------------------------

.. unseen crystal: begin

Made by ``make model-unseen``, which ran the model bench at tt with an ESR of 450 ohm and C0 of 2 pF.

===========================================================  ==========
Figure                                                       Value
===========================================================  ==========
Lowest sustaining code, model                                8
Lowest sustaining code, transistors                          8
Code error                                                   0
-R at code 8, model                                          465.2 ohm
-R at code 8, transistors                                    464.5 ohm
Worst -R error over codes 0 to 31 (model minus transistors)  0.73 ohm
===========================================================  ==========

The run meets the model agreement row's limit of one code.

.. unseen crystal: end

Tests
-----

tests/model_test.py (run by ``make cases``) holds the known-answer tests of the model, the fit
and the bench. tests/README.md lists them.
