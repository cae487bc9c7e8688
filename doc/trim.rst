Trim logic
==========

The trim block (rtl/trim.sv) holds the oscillator's 5-bit drive code and runs the tester's
drive-margin search. It is synthesised logic clocked by TCLK, never by CLK, because the
oscillator stops during a search. It contains the code register, a three-state controller
(idle, settling, reading), a 16-bit settle counter, the lowest code seen with the flag high, and a two-stage synchroniser
on OSC_OK. RST_N clears every register asynchronously.

Ports
-----

=============== ========= ===============================================================
Port            Direction Use
=============== ========= ===============================================================
TCLK            input     tester clock (1 MHz in the testbench)
RST_N           input     asynchronous reset, active low: CODE = 16, DONE and FAIL low
TEST            input     test mode
START           input     a rising edge starts the search while TEST is high
SETTLE[15:0]    input     settle count, in TCLK cycles
MARGIN[4:0]     input     codes added to the lowest code that kept the flag high
OSC_OK          input     detector flag, asynchronous to TCLK
TRIM[4:0]       input     functional-mode code
LOAD            input     copies TRIM into CODE while TEST is low and no search runs
CODE[4:0]       output    drive code to the DAC, readable by the tester
DONE            output    the search has ended
FAIL            output    the flag stayed low at code 31
=============== ========= ===============================================================

Operation
---------

With TEST low, LOAD copies TRIM into CODE. LOAD is ignored while TEST is high, and so during
a search.

With TEST high, a rising edge of START sets CODE to 31, clears DONE and FAIL and starts the
search. The flag is read through the synchroniser SETTLE cycles after each code change. While
it is high the code is recorded and CODE steps down by one. The search ends at the first low
read, or after code 0 has been read high. CODE is then the lowest code read high plus MARGIN,
saturated at 31, and DONE rises. If the first read, at code 31, is low, CODE stays 31 and
both FAIL and DONE rise, so DONE marks the end of every search and FAIL qualifies it. DONE
and FAIL keep their values until the next START or reset. A START edge during a search is
ignored.

When TEST falls the search stops and CODE keeps its value, whether the search had ended or
not, so the tester can read the result on CODE and program it later with LOAD.

Note that OSC_OK reports an XI amplitude above 150 mV, with hysteresis. The search therefore
finds the lowest code whose steady amplitude stays above the flag's falling threshold, which
can be several codes above the lowest code that sustains oscillation. With a short SETTLE the
envelope has not settled at each read, so the flag that is read can belong to a code or more
above the current one.

Timing
------

Cycles are counted in TCLK rising edges from the edge that takes START (edge 0). CODE is 31
after edge 0, and each later code change is made on a read edge.

================================================= ======================
Interval                                          TCLK cycles
================================================= ======================
code change to the sampling of OSC_OK             SETTLE
synchroniser latency (sampling to read)           2
START to the first read                           SETTLE + 2
each further step                                 SETTLE + 2
START to DONE                                     n (SETTLE + 2)
================================================= ======================

Here n is the number of reads, 32 - c, where c is the last code read. That is the code whose
read was low, 0 when code 0 was read high, and 31 for a FAIL (n = 1). For example, a search that finds
code 13 reads down to code 12, so n = 20, and with SETTLE = 5000 DONE rises 100,040 cycles
after START.

Testbench
---------

The logic bench runs trim in Icarus (``iverilog -g2012``) around the real-number model of
the oscillator: the model's flag drives OSC_OK and CODE drives the model. TCLK is 1 MHz and
the model's envelope advances in 1 us steps, with TCLK's edges 250 ns away from the model's
steps to avoid races. A case sets the crystal by assigning the model's ESR, and a search from
rest first swaps in a 10 kohm crystal for 300 us, so the envelope starts at its 1 uV floor.

The expected result of a search comes from the model and never from the RTL. With the long
settle count (SETTLE = 5000, 5 ms), the read at code 31 is taken as high where the model's
steady amplitude at code 31 is above the flag's rising threshold, and the read at each lower
code as high where the steady amplitude there is above the falling threshold. Where the
envelope cannot settle (SETTLE = 0, and a settle count cut to the cycle at which the flag
rises), the bench samples the model's flag at the edges where the synchroniser samples it. The
expected cycles to DONE follow the timing table. With the model's parameters as committed,
every case also passed with the long settle count cut to 1000. At 700 the flag had not yet
risen at code 31 in the 300 ohm searches, which reported FAIL, and the 150 ohm search went one
code too low, so 5000 leaves a factor of five.

The results below are from ``signoff sim signoff/luano.toml logic --corner tt`` (33.3 s of
CPU time), with model/params_tt.txt as committed, which ``make model-params`` wrote from the
model bench's block runs and the flag bench at tt (flag thresholds 156.3 mV rising and
129.9 mV falling). Each expected value is CODE, DONE,
FAIL and the cycles from START to DONE.

.. list-table::
   :header-rows: 1
   :widths: 24 40 22 8

   * - Case
     - Set-up
     - Expected and seen
     - Result
   * - esr150_margin0
     - 150 ohm, MARGIN 0 (lowest sustaining code 1)
     - 4, 1, 0, 145,058
     - pass
   * - esr300_margin1
     - 300 ohm, MARGIN 1 (lowest sustaining code 6)
     - 13, 1, 0, 105,042
     - pass
   * - esr600_margin0
     - 600 ohm, MARGIN 0 (lowest sustaining code 20, steady amplitude 0.122 V at code 31
       against a rising threshold of 0.156 V)
     - 31, 1, 1, 5,002
     - pass
   * - esr300_margin31_saturates
     - 300 ohm, MARGIN 31
     - 31, 1, 0, 105,042
     - pass
   * - fail_at_full_scale
     - 5 kohm, which no code sustains
     - 31, 1, 1, 5,002
     - pass
   * - esr20_code0_reached
     - 20 ohm, MARGIN 3, flag high down to code 0
     - 3, 1, 0, 160,064
     - pass
   * - settle0_running
     - 300 ohm running at code 31, SETTLE 0, MARGIN 2
     - 2, 1, 0, 64
     - pass
   * - settle_last_cycle
     - 150 ohm from the floor, SETTLE equal to the cycles the flag takes to rise at code 31
       (680)
     - 4, 1, 0, 19,778
     - pass
   * - reset_mid_search
     - RST_N low during the third read's settle time, 300 ohm
     - 16, 0, 0
     - pass
   * - reset_then_idle
     - two steps' time after reset, TEST still high, no START
     - 16, 0, 0
     - pass
   * - start_while_busy
     - second START pulse during the second read, 300 ohm
     - 12, 1, 0, 105,042
     - pass
   * - test_falls_mid_search
     - TEST low during the fourth read's settle time, 300 ohm
     - 28, 0, 0
     - pass
   * - load_during_search
     - LOAD with TRIM 5 during the second read, 300 ohm
     - 12, 1, 0, 105,042
     - pass
   * - load_while_testing
     - LOAD with TRIM 7 after DONE, TEST high
     - 12, 1, 0
     - pass
   * - test_falls_after_done
     - TEST low for two steps' time after DONE
     - 12, 1, 0
     - pass
   * - load_functional
     - LOAD with TRIM 9, TEST low
     - 9, 1, 0
     - pass
   * - esr600_after_code0_hold
     - code 0 held 50 ms with 600 ohm (envelope at 1 uV), then a 600 ohm search
     - 31, 1, 1, 5,002
     - pass
   * - esr300_after_code0_hold
     - code 0 held 50 ms with 600 ohm (envelope at 1 uV), then a 300 ohm search
     - 12, 1, 0, 105,042
     - pass

The bench printed failures = 0. With the committed parameters no code raises the flag with
the 600 ohm crystal, so the 600 ohm search after the code 0 hold shows the same FAIL as from
rest, and the 300 ohm search after the same hold is the case that shows the envelope's floor
letting a search find its code.

The reset test asserts RST_N from power-up, with every input and the clock unknown, and
counts the outputs (CODE bits, DONE, FAIL) that are ever unknown: with the clock stopped,
through 243 clock cycles of reset in which TEST, START, LOAD and OSC_OK each take 0, 1 and X
and the buses take 0, all ones and X, and for 20 cycles after release with the strobes low
and OSC_OK and the buses still X. It printed unknown_outputs = 0 in the same run.

The planted fault trim_margin_wraps adds the margin without saturation. The logic bench
catches it in esr300_margin31_saturates, where CODE becomes 12 instead of 31.
