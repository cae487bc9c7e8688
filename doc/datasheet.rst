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
the core presents 482 ohm or more of negative resistance at code 16 at every corner, and
the oscillation settles at 0.623 to 0.653 V of XI amplitude with at most 43.3 uW of crystal drive.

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
amp, lvmirror   XO and IOUT                  XO, through the core's 0 V source vprobe_amp,
                                             whose current the benches read as the
                                             amplifier's drain current; join them directly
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

Every figure is from the clean-clone run of the project's CI at commit 15e1648 (``bash .ci/run``
in a fresh clone), which runs ``signoff run`` on each configuration at the four corners tt
(1.8 V, 27 C), ss_hot (1.6 V, 85 C, high resistors and capacitors), ss_cold (1.6 V, -40 C,
high) and ff_cold (1.98 V, -40 C, low), unless the row names another run. The figure is the
worst over the corners, with its corner. The source column says what was simulated: extracted
means all six leaf cells from their extracted layouts (C only, parallel fingers merged), and
model means the real-number model.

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
     - 482.5 ohm (535.0 at tt)
     - ss_hot
     - extracted
     - negres
   * - negative resistance, code 16, slow and cold (stretch)
     - 600 ohm
     - 600.3 ohm
     - ss_cold
     - extracted
     - negres
   * - mirror gain error, codes 0 to 31, output 0.5 V to VDD - 0.35 V
     - at most 1%
     - 0.331%
     - ss_cold
     - extracted
     - mirror
   * - the same at ff, 85 C, 1.6 V and 1.98 V
     - at most 1%
     - 0.241%
     - 1.98 V
     - extracted
     - mirror
   * - mirror output change, 0.5 V to VDD - 0.35 V, 30 mismatch samples
     - at most 1%
     - 0.349% (0.232% at tt)
     - ss_cold, sample 12
     - extracted
     - mirror
   * - DAC DNL at the mirror's output, 30 mismatch samples
     - under 0.5 LSB
     - 0.043 LSB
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
     - 0.623 to 0.653 V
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
     - 50.00 to 51.65%
     - ss_cold
     - extracted
     - df
   * - VDD current, code 16, at the steady amplitude, 50 fF on CLK (project goal)
     - at most 330 uA
     - 334.0 uA, not met (open)
     - tt
     - extracted
     - df
   * - supply current, code 16, oscillating near 0.3 V, 50 fF on CLK
     - at most 600 uA
     - 334.5 uA
     - tt
     - extracted
     - osc
   * - envelope growth of the whole oscillator from below its steady amplitude
     - at least 1%
     - 10.4% (10.7% at tt)
     - ss_hot
     - extracted
     - osc
   * - phase margin of the mirror's and the DAC reference's loops, codes 0, 16, 31
     - at least 45 deg
     - 74.1 deg
     - ss_hot
     - extracted
     - loop
   * - settling of every self-biased node, codes 0, 16, 31, IREF with or after the supply, EN after both
     - at most 100 us
     - 19.7 us
     - ss_cold
     - extracted
     - startup
   * - XI amplitude where OSC_OK rises, codes 0, 16, 31
     - at most 200 mV
     - 187.7 mV (142.1 to 187.7)
     - ss_hot
     - extracted
     - flag
   * - XI amplitude where OSC_OK falls, codes 0, 16, 31
     - at least 100 mV
     - 114.8 mV (114.8 to 147.5)
     - ff_cold
     - extracted
     - flag
   * - OSC_OK high with XI quiet, while the supply, IREF and EN come up (project row)
     - 0 ns
     - 0 ns
     - every corner
     - extracted
     - startup
   * - OSC_OK or CLK high after EN rises again with XI quiet, following oscillation (project rows)
     - 0 ns
     - 0 ns
     - every corner
     - extracted
     - startup
   * - VDD current with EN low, IREF flowing or stopped (project row)
     - at most 1 uA
     - 0.0043 uA
     - tt
     - extracted
     - powerdown
   * - the same at ff, 85 C, 1.98 V (project row)
     - at most 5 uA
     - 0.543 uA
     - ff, 85 C, 1.98 V
     - extracted
     - powerdown
   * - EN falling to CLK's last edge (project row)
     - at most 2 cycles
     - 0.92 cycles
     - ss_cold
     - extracted
     - powerdown
   * - shortest CLK pulse as EN falls, and as CLK restarts (project rows)
     - at least 40% of a period
     - 46.8% and 45.8%
     - ss_cold
     - extracted
     - powerdown
   * - EN falling to OSC_OK falling (project row)
     - at most 1000 ns
     - 68.6 ns
     - ss_hot
     - extracted
     - powerdown
   * - model against transistors, lowest sustaining code for 150, 300 and 600 ohm
     - within 1 code
     - 1 code
     - ss_cold
     - model, extracted
     - model
   * - model against df, steady amplitude at code 16 (project row)
     - within 5%
     - 0.73%
     - tt
     - model, extracted
     - model
   * - failed cases of the search's bench
     - 0
     - 0 of 39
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
     - 3.99 ns
     - slow (ss, -40 C, 1.6 V)
     - routed
     - flow
   * - hold slack at the slow and fast corners, 5% derate
     - at least 0
     - 0.028 ns
     - fast (ff, -40 C, 1.95 V)
     - routed
     - flow
   * - routing, antenna and electrical violations
     - 0
     - 0
     - (no corner)
     - routed
     - flow

The mirror's gain error over 30 mismatch samples, which the tester's trim absorbs, is given in
the README with its spread.

Load capacitance and frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crystal is pulled by the reactance that the core shows it. In steady oscillation the
amplifier's large-signal transconductance has fallen until the negative resistance equals the
ESR, and the reactance with it, so the load capacitance and the frequency are taken from the df
bench's closed branch at the steady amplitude. The negres bench's values, at full small-signal
gm, hold only while the oscillation starts. Frequencies are given against 16 MHz, with the
bench crystal (series resonance 15.995 MHz) and 12 pF at each pin.

======== ========================= ========================= ========================= =========================
Corner   load capacitance, steady  frequency, steady         load capacitance,         frequency, start-up
                                                             start-up
======== ========================= ========================= ========================= =========================
tt       9.275 pF                  +52.9 ppm                 8.074 pF                  +101.0 ppm
ss_hot   9.262 pF                  +53.4 ppm                 8.285 pF                  +91.5 ppm
ss_cold  9.284 pF                  +52.6 ppm                 7.810 pF                  +113.6 ppm
ff_cold  9.292 pF                  +52.3 ppm                 7.759 pF                  +116.1 ppm
======== ========================= ========================= ========================= =========================

The steady figures are df's load_cap_pf and clock_error_ppm, the start-up figures negres's
startup_load_cap_pf and startup_clock_error_ppm, both from the CI run above.

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

VDD's current at tt, code 16, with XI driven at the df bench's steady amplitude and each cell on
a supply of its own (``make supply-split``, long/supply_split.sp, on the circuit of commit 15e1648). IREF's
10 uA is sunk from the reference's own supply and is not in VDD's current.

==================================================== ==========
Branch                                               Current
==================================================== ==========
mirror input (the DAC's current drawn through M1)    122.97 uA
mirror output (the amplifier's current)              122.84 uA
mirror bias generator (Ib sinks, 1/16-scale replica) 45.12 uA
DAC from VDD (bias mirror, VBN diode, cascode bias)  23.59 uA
peak detector                                        3.45 uA
comparator                                           4.81 uA
squarer with 50 fF on CLK                            10.48 uA
total from VDD                                       333.27 uA
IREF from its own supply                             10.01 uA
==================================================== ==========

The df bench's own reading of VDD's current at tt is 334.0 uA, 0.7 uA above the split's total.
The split drives XI from an ideal source, with each cell on its own supply. The drawn squarer
takes 3.8 uA more than its schematic (6.66 uA at commit fb40eed), from the wiring that its
fast nets switch, and puts the total over the project's goal of 330 uA.

Start-up time
~~~~~~~~~~~~~

Start-up runs from EN rising, with the supply and IREF present, to OSC_OK. The bias settles in
under 20 us (the startup bench) and the comparator holds OSC_OK low for about 7 us after it,
but the crystal's envelope takes milliseconds, so the time is an estimate from the model's
envelope equation, dA/dt = A (R(A) - ESR)/(2 Lm), with the model's R(A) at each corner. It is
counted from the crystal's thermal floor (1 uV) to 200 mV of XI amplitude, the top of the flag's
rising band, with the bench crystal (60 ohm ESR, 16.5 mH). The model's amplitude agrees with
the df bench's within 0.73% at every corner, and its small-signal R(A) with a transistor run's
growth rate from 5 mV at tt (doc/model.rst).

======== ============ ============ ============ ============ ==========================
Corner   boost (31)   code 16      code 5       code 3       code 1
======== ============ ============ ============ ============ ==========================
tt       0.61 ms      0.89 ms      1.99 ms      2.83 ms      6.12 ms
ss_hot   0.66 ms      0.99 ms      2.30 ms      3.33 ms      never (steady 0.198 V)
ss_cold  0.55 ms      0.79 ms      1.72 ms      2.40 ms      4.81 ms
ff_cold  0.55 ms      0.78 ms      1.70 ms      2.38 ms      4.72 ms
======== ============ ============ ============ ============ ==========================

The figures are the model bench's startup_boost_ms and startup_codeN_ms in the CI run above.
With the boost, OSC_OK rises at code 31's time whatever the trimmed code, and CODE then goes to
the trimmed code after HOLD cycles of TCLK, from which the envelope settles to the trimmed
code's own amplitude.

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
                 gain (16 MHz)  (rms)         (rms)            (df bench)           amplitude (rms)
================ ============== ============= ================ ==================== =====================
tt               6.74           1707 uV       56.6 ps          0.628 V              27.0 ps
ss_hot           4.72           2371 uV       78.6 ps          0.623 V              37.8 ps
ss_cold          4.92           1977 uV       65.6 ps          0.653 V              30.1 ps
ff_cold          10.0           1191 uV       39.5 ps          0.640 V              18.5 ps
================ ============== ============= ================ ==================== =====================

The figures are from ``signoff sim signoff/luano.toml jitter --corner CORNER`` at each corner
at commit c8f29ba, with all six cells extracted. CI does not run this bench, because no row
judges it. The last column scales the 0.3 V figure by the steady amplitude that
``signoff sim signoff/luano.toml df --corner CORNER`` gives at the same commit.

Drive trim and test mode
------------------------

CODE sets the drive current of the amplifier, I = 20 uA + CODE x 200/31 uA, and the negative
resistance rises with it (curve below). After reset the trimmed code is 16. In functional mode
(TEST low) LOAD copies TRIM into the trimmed code, and CODE is the trimmed code except during
the start-up boost.

Start-up boost
~~~~~~~~~~~~~~

In functional mode (TEST low) trim raises CODE to 31 whenever EN rises and after reset (BOOST
high), and hands over to the trimmed code once the synchronised OSC_OK has been high for HOLD
cycles of TCLK. A code near the lowest that sustains grows its envelope slowly (6 ms at code 1
at tt), while code 31 reaches the flag in about 0.6 ms. If the synchronised flag falls in
functional mode the boost starts again (a re-arm). At the third re-arm without EN cycling, a
LOAD, TEST or reset in between, trim stays at code 31 with BOOST high, so a trimmed code that
cannot hold the oscillation ends at full drive instead of alternating with it. HOLD = 0 turns
the boost off. TCLK must run for the boost to hand over. doc/trim.rst gives the sequence and
its cases.

Drive-margin search
~~~~~~~~~~~~~~~~~~~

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
EN rising to the synchronised EN (boost starts) 3 edges after the first edge that
                                                samples EN high
synchronised OSC_OK high to the hand-over       HOLD
=============================================== ======================

n is 32 - c, where c is the last code read: the code whose read was low, 0 when code 0 was read
high, and 31 for a FAIL. doc/trim.rst gives the search's cases and their results, and
doc/flow.rst the timing of the routed block.

Smallest MARGIN
~~~~~~~~~~~~~~~

The search stops at the lowest code whose steady amplitude stays above the detector's falling
threshold, so without a margin the written code may settle between the flag's two thresholds:
OSC_OK then falls after the boost hands over, or never rises when the boost is off. The table
gives the steady amplitude at XI against code from the df bench at code 16's conditions, and
the thresholds from the flag bench at code 0 over 30 mismatch samples (``make margin`` on the
circuit of commit fb40eed, outside CI).

======== ======== ======== ======== ======== ======== ======== ========
Corner   code 0   code 1   code 2   code 3   code 4   code 5   code 6
======== ======== ======== ======== ======== ======== ======== ========
ss_hot   0.142 V  0.203 V  0.261 V  0.313 V  0.354 V  0.385 V  0.411 V
ss_cold  0.154 V  0.212 V  0.268 V  0.323 V  0.372 V  0.405 V  0.433 V
tt       0.149 V  0.208 V  0.265 V  0.318 V  0.359 V  0.389 V  0.416 V
======== ======== ======== ======== ======== ======== ======== ========

================ ================================ ================================
Corner           OSC_OK rises, 30 samples         OSC_OK falls, 30 samples
================ ================================ ================================
ss_hot           168.5 to 185.5 mV (sigma 5.0)    134.0 to 154.6 mV (sigma 5.0)
ss_cold          159.9 to 177.6 mV (sigma 5.2)    130.7 to 152.2 mV (sigma 5.2)
================ ================================ ================================

A search at any of these corners can stop as low as code 0 (0.142 V at ss_hot clears the
lowest falling threshold, 130.7 mV). Code 1 settles at 0.203 V or more at every corner, above
the highest falling threshold (154.6 mV) and above the highest rising one (185.5 mV). MARGIN = 1
therefore keeps OSC_OK high after the hand-over, and also lets it rise at a power-up without
the boost. The flag bench reads its thresholds on ramps of 5 mV/us, and the comparator's own
static hysteresis is 1.0 to 1.1 mV (a bench of the comparator alone, on its schematic), so an
envelope that decays over milliseconds meets a falling threshold between the two figures. The highest rising threshold bounds it, which is why the
margin against it is the one to use.

These thresholds are from the detector's schematic. On the drawn detector (clean-clone run at
15e1648) the nominal rise at ss_hot is 187.7 mV, 11 mV above the schematic's, and its spread
over mismatch when slow has not been run again: code 1's 0.203 V at ss_hot keeps 15 mV over
that nominal rise, about three times the 5 mV sigma seen on the schematic.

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

Every leaf cell is drawn by a Magic script from the kit's device generators (doc/layout.rst),
and trim is placed and routed by the stock OpenROAD flow (doc/flow.rst). Each strap and via
stack carries at most half of the kit's DC current-density limit at code 31 and 85 C. The
cells are not yet assembled into one macro.

.. image:: layout_lvmirror.png

lvmirror, 162.8 x 137.5 um.

.. image:: layout_dac.png

dac, 72.7 x 99.7 um.

.. image:: layout_amp.png

amp, 68.4 x 9.7 um.

.. image:: layout_peakdet.png

peakdet, 166.4 x 90.3 um.

.. image:: layout_comparator.png

comparator, 110.9 x 73.1 um.

.. image:: layout_squarer.png

squarer, 152.4 x 47.3 um.

.. image:: layout_trim.png

trim, 90 x 90 um die with a 70 x 70 um core.
