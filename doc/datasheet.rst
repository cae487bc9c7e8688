luano-pierce datasheet
======================

luano-pierce is a 16 MHz Pierce crystal oscillator for a microcontroller on SKY130 (sky130A,
1.8 V devices), for supplies of 1.6 to 1.98 V and temperatures of -40 to 85 C. An NMOS
transistor with a poly feedback resistor drives the crystal. Its drain current comes from a
PMOS saturation-region low-voltage cascode mirror with dynamic biasing (Cong and Geiger,
"Cascode Current Mirrors with Low Input, Output and Supply Voltage Requirements", Fig. 4(c),
built in its complementary form on low-threshold PMOS), which holds its gain within 1% with
0.35 V of headroom at the output. A 5-bit NMOS current DAC sets the mirror's input to 20 uA
plus code times 200/31 uA from a 10 uA reference current, so the tester can trade crystal
margin against current. A peak detector and a comparator with hysteresis raise OSC_OK above
about 150 mV of XI amplitude, and a replica-biased inverter chain squares XI into CLK. EN
powers the core down, and CLK starts and stops only on whole pulses. A small synthesised
block (trim) holds the drive code, boosts it to full scale while the oscillator starts, and
runs the tester's drive-margin search.

With the crystal of the specification (60 ohm ESR, 3 pF C0, 12 pF at each pin, pins included),
the core presents {NEGRES} ohm or more of negative resistance at code 16 at every corner, and
the oscillation settles at {AMP} V of XI amplitude with at most {DRIVE} uW of crystal drive.

Pins
----

=============== ========= ================================================================
Pin             Direction Function
=============== ========= ================================================================
VDD, VSS        supply    1.6 to 1.98 V
XI, XO          analog    crystal, with a load capacitor from each pin to VSS
IREF            input     10 uA reference current, sunk by the IP from its own source
EN              input     enable, active high, VDD domain; low powers the core down, holds
                          CLK and OSC_OK low and sinks IREF's current at a few mV
CLK             output    squared clock, up to 50 fF; runs while EN and OSC_OK are high,
                          and starts and stops on whole pulses
OSC_OK          output    high while the XI amplitude is above the detector's threshold;
                          held low while EN is low and for about 7 us after the bias is up
TCLK            input     logic clock of trim (from the tester or the microcontroller, 20 ns
                          in the timing flow); it must run for the boost to hand over
RST_N           input     asynchronous reset of trim, active low (trimmed code 16, BOOST low)
TEST            input     test mode
START           input     a rising edge starts the search while TEST is high; with EN low
                          the search ends at once with DONE and FAIL high
SETTLE[15:0]    input     settle count of the search, in TCLK cycles
MARGIN[4:0]     input     codes added to the lowest code found
TRIM[4:0]       input     functional-mode code
LOAD            input     copies TRIM into the trimmed code while TEST is low and no search
                          runs; releases a boost locked at code 31
HOLD[15:0]      input     TCLK cycles that OSC_OK must stay high before CODE goes from 31 to
                          the trimmed code; 0 turns the boost off
CODE[4:0]       output    drive code of the DAC: 31 while BOOST is high, otherwise the
                          trimmed code; readable by the tester
DONE            output    the search has ended, also when START was refused or EN stopped it
FAIL            output    the flag was low at code 31, or EN was low at START or fell during
                          the search
BOOST           output    high while the start-up boost holds CODE at 31
=============== ========= ================================================================

EN is synchronised to TCLK inside trim and is used directly by the analog cells. The core and
trim take the same EN.

Ports joined in the core
~~~~~~~~~~~~~~~~~~~~~~~~

The drawn cells bring out some nets as separate ports, which the core (top/luano_core.spice)
joins, so that a bench can open a loop there or probe it. An integrator who places the cells
alone must join them the same way.

=============== ============================ ================================================
Cell            Ports joined                 Net
=============== ============================ ================================================
dac             IREF and RGATE               the reference's input and the fingers' gate
                                             line, the reference loop's break pair
lvmirror        LGA and LGB                  the gate line (input loop)
lvmirror        LVA and LVB                  the level shifters' gate (bias loop)
lvmirror        LCA and LCB                  the cascode's gate (cascode-gate loop)
dac, lvmirror,  VBN                          the bias line from the DAC's 3.1/4 um diode
peakdet,
comparator
every cell      EN                           the enable pin
=============== ============================ ================================================

Operating conditions
--------------------

================================== ===================================================
Condition                          Value
================================== ===================================================
supply VDD                         1.6 to 1.98 V
temperature                        -40 to 85 C
reference current IREF             10 uA into the IP
crystal                            16 MHz fundamental, 60 ohm ESR, 3 pF C0 (bench
                                   model: 6 fF and 16.5 mH, series resonance 15.995 MHz)
load capacitors                    12 pF from XI and from XO to VSS, pins included
CLK load                           50 fF
TCLK                               20 ns period or longer
================================== ===================================================

Electrical characteristics
--------------------------

Every figure is from the clean-clone run of the project's CI (at commit e8f5ee5: ``bash .ci/run`` in a fresh clone), which runs ``signoff
run`` on each configuration at the four corners tt (1.8 V, 27 C), ss_hot (1.6 V, 85 C, high
resistors and capacitors), ss_cold (1.6 V, -40 C, high) and ff_cold (1.98 V, -40 C, low), unless
the row names another run. The figure is the worst over the corners, with its corner. The
source column says what was simulated: extracted means the mirror and the DAC from their
extracted layouts (C only, parallel fingers merged) with the other cells as schematics,
schematic means schematics only, and model means the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 12 12 14

   * - Parameter
     - Limit
     - Figure
     - Worst at
     - Source
     - Bench
   * - negative resistance at 16 MHz, code 16
     - at least 300 ohm
     - 484.1 ohm (536.5 at tt)
     - ss_hot
     - extracted
     - negres
   * - negative resistance, code 16, slow and cold (stretch)
     - 600 ohm
     - 601.9 ohm
     - ss_cold
     - extracted
     - negres
   * - mirror gain error, codes 0 to 31, output 0.5 V to VDD - 0.35 V
     - at most 1%
     - 0.348%
     - ss_cold
     - extracted
     - mirror
   * - the same at ff, 85 C, 1.6 V and 1.98 V
     - at most 1%
     - 0.229%
     - 1.98 V
     - extracted
     - mirror
   * - mirror output change, 0.5 V to VDD - 0.35 V, 30 mismatch samples
     - at most 1%
     - 0.344% (0.219% at tt)
     - ss_cold, sample 29
     - extracted
     - mirror
   * - DAC DNL at the mirror's output, 30 mismatch samples
     - under 0.5 LSB
     - 0.042 LSB
     - tt, sample 18
     - extracted
     - dnl
   * - DAC step at its own output
     - 6.387 to 6.516 uA
     - 6.421 to 6.450 uA
     - ff_cold
     - extracted
     - dnl
   * - DAC full scale at its own output
     - 217.8 to 222.2 uA
     - 219.03 to 220.01 uA
     - ff_cold
     - extracted
     - dnl
   * - steady amplitude at XI, code 16
     - 0.3 to 1.1 V
     - 0.627 to 0.656 V
     - ss_hot
     - extracted
     - df
   * - crystal drive level at that amplitude
     - at most 100 uW
     - 43.3 uW
     - ss_cold
     - extracted
     - df
   * - CLK duty cycle at that amplitude
     - 45 to 55%
     - 50.16 to 51.17%
     - ss_cold
     - extracted
     - df
   * - supply current, code 16, oscillating, 50 fF on CLK
     - at most 600 uA
     - 409.5 uA
     - tt
     - extracted
     - osc
   * - envelope growth of the whole oscillator from below its steady amplitude
     - at least 1%
     - 6.9% (10.8% at tt)
     - ff_cold
     - extracted
     - osc
   * - phase margin of the mirror's and the DAC reference's loops, codes 0, 16, 31
     - at least 45 deg
     - 66.8 deg
     - ss_hot
     - extracted
     - loop
   * - start-up, codes 0, 16, 31 and IREF with the supply
     - at most 100 us
     - 9.30 us
     - ss_hot
     - extracted
     - startup
   * - XI amplitude where OSC_OK rises, codes 0, 16, 31
     - at most 200 mV
     - 176.8 mV (135.2 to 176.8)
     - ss_hot
     - extracted
     - flag
   * - XI amplitude where OSC_OK falls, codes 0, 16, 31
     - at least 100 mV
     - 114.2 mV (114.2 to 144.5)
     - ff_cold
     - extracted
     - flag
   * - model against transistors, lowest sustaining code for 150, 300 and 600 ohm
     - within 1 code
     - 0 codes at every corner
     - every corner
     - model, extracted
     - model
   * - failed cases of the search's bench
     - 0
     - 0 of 18
     - (no corner)
     - RTL, model
     - logic
   * - outputs unknown after reset
     - 0
     - 0
     - (no corner)
     - RTL
     - logic
   * - setup slack at the slow and fast corners, 5% derate, 20 ns TCLK
     - at least 0
     - 4.40 ns
     - slow (ss, -40 C, 1.6 V)
     - routed
     - flow
   * - hold slack at the slow and fast corners, 5% derate
     - at least 0
     - 0.115 ns
     - fast (ff, -40 C, 1.95 V)
     - routed
     - flow
   * - routing, antenna and electrical violations
     - 0
     - 0
     - (no corner)
     - routed
     - flow
   * - load capacitance seen by the crystal, code 16
     - (none)
     - 7.73 to 8.26 pF (8.05 at tt)
     - (range)
     - extracted
     - negres
   * - oscillation frequency with the bench crystal, from the reactance
     - (none)
     - 16.0015 to 16.0019 MHz (16.0016 at tt)
     - (range)
     - extracted
     - negres


The mirror's gain error over 30 mismatch samples, which the tester's trim absorbs, is given in
the README with its spread.

Clock jitter
~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the jitter of CLK is an estimate from .noise. The
jitter bench takes the core at its operating point at code 16, with the motional arm removed
as in the negres bench, and integrates the noise of every device at the squarer's first-stage
output from 100 kHz to 2 GHz. Referred to XI through the first stage's gain at 16 MHz, this is
the noise on the input at the trip point, and divided by the slew of the XI sine at its zero
crossing it gives the rms jitter of each CLK edge. The oscillator's own phase noise, which the
crystal filters, is not in it.

================ ============== ============= ================ ==================== =====================
Corner           first-stage    noise at XI   jitter at 0.3 V  steady amplitude     jitter at steady
                 gain (16 MHz)  (rms)         (rms)            (df bench, CI run)   amplitude (rms)
================ ============== ============= ================ ==================== =====================
tt               41.7           259 uV        8.6 ps           0.632 V              4.1 ps
ss_hot           29.6           384 uV        12.7 ps          0.627 V              6.1 ps
ss_cold          30.1           345 uV        11.4 ps          0.656 V              5.2 ps
ff_cold          55.0           189 uV        6.3 ps           0.644 V              2.9 ps
================ ============== ============= ================ ==================== =====================

The figures are from ``signoff sim signoff/luano.toml jitter --corner CORNER`` at each corner
(extracted mirror and DAC), which the CI run does not run because no row judges it. The last
column scales the 0.3 V figure by the steady amplitude of the CI run's df bench.

Drive trim and test mode
------------------------

CODE sets the drive current of the amplifier, I = 20 uA + CODE x 200/31 uA, and the negative
resistance rises with it (curve below). After reset CODE is 16. In functional mode (TEST low)
LOAD copies TRIM into CODE.

For the drive-margin search the tester raises TEST and gives START a rising edge. trim sets
CODE to 31, waits SETTLE cycles of TCLK, and reads OSC_OK through a two-stage synchroniser.
While the flag is high, the code is recorded and CODE steps down by one, with SETTLE cycles
before each read. The search ends at the first low read or after code 0 has been read high.
CODE is then the lowest code read high plus MARGIN, saturated at 31, and DONE rises. If the
flag is low at code 31, CODE stays 31 and FAIL rises with DONE. LOAD and a second START are
ignored while TEST is high, and CODE holds when TEST falls, so the tester can read the result
on CODE and later program it with LOAD. The flag reports the XI amplitude, so the search finds
the lowest code whose steady amplitude stays above the detector's falling threshold, which is
a few codes above the lowest code that sustains oscillation. The envelope's time constant
2 Lm/(R - ESR) is about 140 us at 300 ohm and several milliseconds near the threshold code, so
SETTLE must cover milliseconds (5000 cycles at 1 MHz in the logic bench).

=============================================== ======================
Interval                                        TCLK cycles
=============================================== ======================
code change to the sampling of OSC_OK           SETTLE
synchroniser latency (sampling to read)         2
START to the first read                         SETTLE + 2
each further step                               SETTLE + 2
START to DONE, n reads                          n (SETTLE + 2)
=============================================== ======================

n is 32 - c, where c is the last code read: the code whose read was low, 0 when code 0 was read
high, and 31 for a FAIL. doc/trim.rst gives the search's cases and their results, and
doc/flow.rst the timing of the routed block.

Curves
------

The curves are drawn by doc/curves.py (``make curves``) from the logs of the clean-clone run
and of two runs at tt outside CI, the df bench with its R(A) sweep (``signoff sim
signoff/luano.toml df --corner tt --at rsweep=1``) and the mirror's output curve (``signoff sim
long/long.toml mirror_iv --corner tt``).

.. image:: curve_negres_code.png

Negative resistance at 16 MHz against code at the four corners, from the model bench: the
transistors' AC sweep of the whole core (solid) and the model (dashed). The two lie within
1.2 ohm of each other at every code, so the dashed lines hide under the solid ones. The grey
lines are the 150, 300 and 600 ohm crystals of the model's agreement row.

.. image:: curve_r_amplitude.png

Large-signal negative resistance against XI amplitude at tt and code 16, from the df bench.
The steady amplitude is where R(A) falls to the 60 ohm ESR. Away from that crossing the drive
at XI carries part of the power, so the bench reads R low (1.7% at 0.36 V and 17% at 0.15 V on
a stand-in whose answer is known), and only the crossing is exact.

.. image:: curve_mirror_output.png

Output current of the mirror against its output voltage at codes 0, 16 and 31, tt, with the
DAC as its input. The shaded band is the range over which the gain error is specified.

.. image:: curve_linearity.png

DNL and INL of the DAC at the mirror's output at tt, without mismatch, against the end-point
line.

Layout
------

The mirror and the DAC are drawn by Magic scripts from the kit's device generators
(doc/layout.rst), and trim is placed and routed by the stock OpenROAD flow (doc/flow.rst).

.. image:: layout_lvmirror.png

lvmirror, 175.7 x 163.4 um.

.. image:: layout_dac.png

dac, 72.6 x 99.1 um.

.. image:: layout_trim.png

trim, 90 x 90 um die with a 70 x 70 um core.
