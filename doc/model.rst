Real-number model
=================

model/luano_model.sv is a SystemVerilog model of the oscillator for Icarus (``iverilog
-g2012``). It turns the drive code into the amplifier's current, the current into a
transconductance, and the transconductance into the negative resistance that the crystal's
motional arm sees. The crystal's envelope then grows or decays with the difference between that
resistance and the ESR, and OSC_OK follows the envelope with the flag bench's thresholds. Every
parameter comes from block simulations of the same corner, made by the model bench
(benches/model.py), and none from the code sweep that the model is compared with.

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

**Large-signal transconductance.** With XI at Vb + A cos(wt), the feedback resistor holds the
gate's DC where the mean drain current equals I(code), so Vb falls as A grows. The model solves
for Vb by Newton's method and takes the fundamental

    Gm(A) = (1 / (pi A)) integral of I(Vb + A cos t) cos t dt over one cycle

by the periodic trapezoid rule on 64 points. For the envelope, Gm(A) is tabulated for each code
at 96 amplitudes from 1 mV to 3.8 V (eight to the octave) when the code is first used, and read
by interpolation in log A. At tt and code 16, Gm falls to 0.36 of its small-signal value at
0.3 V and to 0.19 at 0.6 V.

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
49 fF at tt). The elements are taken from the core's admittance at codes 0 and 31 and
interpolated in I(code): Gxo as a power of the current, the others linearly. Without them the
lossless formula R = gm C1 C2 / ((gm C0)^2 + w^2 (C0 C1 + C0 C2 + C1 C2)^2), with the bench's
12, 12 and 3 pF, reads 575 ohm against 537 ohm at tt and code 16 (negres bench).

**Envelope.** The XI amplitude A follows

    dA/dt = A (R(A) - ESR) / (2 Lm),  Lm = 16.5 mH

advanced every ``step_ns`` (1 us by default) by the exact exponential of the step with R held at
its value at the start of the step. A never falls below 1 uV, the thermal noise of the
crystal's ESR, so that the envelope can grow again after any time at a code that does not
sustain. An unknown code gives R = 0.

**Flag.** OSC_OK rises when A reaches flag_rise_v and falls when A drops to flag_fall_v.

**What the model leaves out.** The model has no rail at XO and no triode region in the
amplifier, which limit the real steady amplitude: at tt, code 16 and 60 ohm it settles at
0.97 V, where the df bench reads 0.628 to 0.657 V over the corners. The lowest sustaining code and the growth from
small amplitudes do not depend on either. The model also leaves out the crystal's frequency
pulling (it works at 16 MHz), the peak detector's settling (the flag follows the envelope at
once), noise, mismatch, and any change of supply or temperature during a run.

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
flag_rise_v, flag_fall_v                 flag thresholds                                        flag bench
=======================================  =====================================================  ==============

model/params_tt.txt is the typical file that the logic bench reads. ``make model-params`` writes
it from the model bench's block runs at tt and from the flag bench's thresholds at tt
(``signoff sim signoff/luano.toml flag --corner tt``, the figures flag_rise_mv and
flag_fall_mv), through model/make_params.py.

Model bench
-----------

The model bench is the command bench ``model`` of signoff/luano.toml. At each corner it runs
four ngspice decks on the cells that signoff supplies (the mirror and the DAC extracted from
their layout, the rest from their schematics) and on top/luano_core.spice:

- benches/model_amp.sp: the amplifier alone, fed 10 to 250 uA in 5 uA steps from a bench
  source into XO, XI biased through its own feedback resistor. At each current a 1 A AC current
  into XI and then into XO gives the impedance matrix at 16 MHz, and gm and gds at the pins
  follow from its inverse.
- benches/model_dac.sp: the DAC and the mirror into a copy of the amplifier, which holds the
  output at the amplifier's own drain voltage, codes 0 to 31.
- benches/model_admittance.sp: the core at codes 0 and 31 without its loads, with the
  impedance matrix at XI and XO at 16 MHz from 1 A AC into each pin in turn.
- benches/model_codes.sp: the code sweep, the same network as the negres bench (motional arm
  removed, C0 kept, 12 pF at XI and at XO), with -Re(Z) at 16 MHz at every code.

Every operating point starts with dynamic gmin stepping and is solved again by source stepping
where the reference node is under 0.3 V or XI is more than 10 mV from XO, a false state of
the extracted cells met at ff_cold in other benches. A code's figure is used only if its point
is live and the amplifier's current is within 1% of the DAC run's at that code. The
model/make_params.py script then writes the parameter file, Icarus runs the model for each
crystal, and the bench picks the lowest sustaining code on both sides.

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
drive_current_error_pct             worst amplifier current of the code sweep against the DAC run
operating_points_stepped            codes solved again by source stepping
==================================  ===========================================================

The crystals are 150, 300 and 600 ohm with 3 pF. ``signoff sim ... model --at esr=OHM --at
c0=FARAD`` runs the bench on one other crystal.

Agreement
---------

Each row is one run of ``signoff sim signoff/luano.toml model --corner CORNER -j 2``. The CPU
time is that of the whole run (user and system, ngspice and Icarus included).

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
