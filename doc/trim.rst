Trim logic
==========

The trim block (rtl/trim.sv) holds the oscillator's 5-bit drive code. In functional mode it
starts the oscillator at full drive and hands over to the trimmed code once OSC_OK has been
high for a while (the start-up boost), and in test mode it runs the tester's drive-margin
search. It is synthesised logic clocked by TCLK, never by CLK, because the oscillator is
stopped or starting whenever the code matters. It contains the trimmed code register, a
three-state search controller (idle, settling, reading) with a 16-bit settle counter and the
lowest code seen with the flag high, the boost's registers (BOOST, a 16-bit counter of the
flag's steady cycles, a re-arm counter and a lock), a two-stage synchroniser on OSC_OK, and
on EN a flop that EN low clears at once followed by two synchroniser stages. RST_N clears
every register asynchronously except the flop on EN, which only EN clears.

TCLK must keep running in functional mode for the boost to hand over. If it stops, CODE stays
where it is, at 31 during a boost.

Ports
-----

=============== ========= ===============================================================
Port            Direction Use
=============== ========= ===============================================================
TCLK            input     logic clock (1 MHz in the testbench)
RST_N           input     asynchronous reset, active low: trimmed code 16, DONE, FAIL and
                          BOOST low
EN              input     enable of the oscillator core, active high, asynchronous to TCLK.
                          A low pulse of any length is seen.
TEST            input     test mode
START           input     a rising edge starts the search while TEST is high. With the
                          synchronised EN low the search ends at once as failed.
SETTLE[15:0]    input     settle count, in TCLK cycles
MARGIN[4:0]     input     codes added to the lowest code that kept the flag high
HOLD[15:0]      input     TCLK cycles for which the synchronised flag must stay high before
                          the hand-over. 0 turns the boost off.
OSC_OK          input     detector flag, asynchronous to TCLK
TRIM[4:0]       input     trimmed code for functional mode
LOAD            input     copies TRIM into the trimmed code while TEST is low and no search
                          runs, clears the re-arm count and leaves the locked state
CODE[4:0]       output    drive code to the DAC: 31 while BOOST is high, otherwise the
                          trimmed code
DONE            output    the search has ended, also when START was refused or EN stopped it
FAIL            output    the flag stayed low at code 31, or EN was low at START or fell
                          during the search
BOOST           output    the boost holds CODE at 31
=============== ========= ===============================================================

Functional mode
---------------

With TEST low, CODE is the trimmed code except while the boost holds it at 31. The trimmed code
is 16 after reset, TRIM after a LOAD, or the result of the last search, because CODE holds
when TEST falls.

The boost exists because the crystal's envelope grows slowly at a low trimmed code. At codes
near 1 to 5 it takes milliseconds to rise from its noise floor, and a search may write a code
whose steady amplitude lies between the detector's falling and rising thresholds. Stepping
down from a running oscillator, the search reads such a code as sustaining, yet after the
next power-up OSC_OK never rises at it. At code 31 the model's envelope reaches the rising
threshold in about 0.6 ms with the 60 ohm crystal, and once the amplitude is up the written
code holds it above the falling threshold.

HOLD = 0 turns the boost off. BOOST then stays low, CODE is the trimmed code from the moment
EN rises, and a fall of the flag is not acted on, so a code whose steady amplitude lies
between the thresholds leaves OSC_OK low after a power-up (the case restart_without_boost).

The boost is a sequence of three states. BOOST is high in two of them, and CODE is then 31.

========== ===== ============ =============================================================
State      BOOST CODE         Left for
========== ===== ============ =============================================================
running    low   trimmed code boosting when EN rises, or when the synchronised flag falls
                              (a re-arm); locked at the third re-arm of the count
boosting   high  31           running once the synchronised flag has been high for HOLD
                              consecutive cycles (the hand-over)
locked     high  31           boosting after a LOAD, or running through the forced exit
                              below
========== ===== ============ =============================================================

Every state goes to running, and the re-arm count is cleared, while TEST is high, while the
synchronised EN is low, or while HOLD is 0. Reset also gives running with a clear count. EN
is seen through its synchroniser, which reset clears, so a reset with EN high starts a boost
as EN's rise would. The hold count restarts whenever the flag is low during a boost.

The boost re-arms at most three times in one count. The first two re-arms hand over again
when the flag has been high for HOLD cycles. At the third the sequence stays locked at code
31 with BOOST high until EN falls and rises again, TEST rises, HOLD is set to 0, reset, or a
LOAD. A LOAD in the locked state starts a boost with the new trimmed code, which hands over
HOLD + 1 cycles after the edge that takes LOAD if the flag stays high. The count is cleared
by everything that leaves the lock and by any LOAD, and by nothing else: however long the flag
stays high between falls, the third re-arm locks. A trimmed code that never sustains therefore
ends at code 31 after three hand-overs instead of alternating between the two codes, whatever
TCLK's rate and however close the code comes to sustaining. A part disturbed three times
without EN, a LOAD or reset in between also ends at code 31, which keeps the oscillator
running at full drive.

A count that cleared after a long steady flag was tried and left out. After a hand-over the
envelope of a code that does not sustain decays from code 31's steady amplitude A31 to the
falling threshold Afall in about 2 Lm ln(A31 / Afall) / (ESR - R), where R is the code's
negative resistance at small amplitude, which grows without bound as R approaches the ESR
(30 ohm ms divided by ESR - R at 300 ohm with the model's figures). A fixed clearing count
would therefore let a code close enough to sustaining alternate with code 31 for ever.

The choices made where the modes and EN meet are:

- EN low powers the core down and drops OSC_OK. The boost is then in running with the trimmed
  code on CODE, and the fall of the flag is not a failed hand-over. EN low clears the first
  flop on EN at once, so a low pulse shorter than a TCLK period is still seen as an EN cycle,
  and the boost starts again when EN is back. Two plain stages follow that flop, because the
  synchronised EN steers the search and the boost and must change on TCLK edges only. A fall
  of the flag is acted on one cycle later than the synchroniser delivers it, so that a fall of
  OSC_OK caught one edge before EN's fall still meets the synchronised EN low.
- TEST high stops the boost (BOOST low, CODE the trimmed code) and drops a flag fall that is
  seen in test mode. TEST falling neither starts a boost nor re-arms one, so CODE holds when
  TEST falls. EN rising while TEST is high starts no boost.
- LOAD during a boost writes the trimmed code without changing BOOST or the hold count, so the
  new code is used from the next hand-over. In the locked state LOAD also restarts the boost
  as above. Every LOAD clears the re-arm count, because the count belongs to the code it
  tried.
- HOLD is meant to be static. It is compared with the hold count at every edge, so a change
  during a boost moves the hand-over at once.

Test mode
---------

With TEST high, a rising edge of START clears DONE and FAIL and, while the synchronised EN is
high, sets CODE to 31 and starts the search. The flag is read through the synchroniser SETTLE
cycles after each code change. While it is high the code is recorded and CODE steps down by
one. The search ends at the first low read, or after code 0 has been read high. CODE is then
the lowest code read high plus MARGIN, saturated at 31, and DONE rises. If the first read, at
code 31, is low, CODE stays 31 and both FAIL and DONE rise, so DONE marks the end of every
search and FAIL qualifies it. DONE and FAIL keep their values until the next START or reset.
A START edge during a search is ignored. LOAD is ignored while TEST is high, and so during a
search.

No code can be read with the oscillator off. A START edge while the synchronised EN is low
therefore ends the search on that edge with DONE and FAIL high and CODE unchanged, so the
result of an earlier search is never left on DONE. EN is synchronised high three edges after
the first edge that samples it high, and START must be taken on the third edge after that one
or later. EN falling during a search stops it with CODE held where it is, and DONE and FAIL
rise two edges after the first edge that sees EN low. The tester must then start the search
again.

When TEST falls the search stops and CODE keeps its value, whether the search had ended or
not, so the tester can read the result on CODE and program it later with LOAD. The value kept
is the trimmed code in functional mode. DONE and FAIL are left low by a search that TEST
stops.

Note that OSC_OK reports an XI amplitude above 150 mV, with hysteresis. The search therefore
finds the lowest code whose steady amplitude stays above the flag's falling threshold, which
can be several codes above the lowest code that sustains oscillation. With a short SETTLE the
envelope has not settled at each read, so the flag that is read can belong to a code or more
above the current one.

Timing
------

Cycles are counted in TCLK rising edges. For the search, edge 0 is the edge that takes START.
CODE is 31 after edge 0, and each later code change is made on a read edge. For the boost, an
edge is named by the first edge that samples its input at the new level. An EN low pulse that
no edge samples is named by the first edge after it.

=================================================== ======================
Interval                                            TCLK cycles
=================================================== ======================
code change to the sampling of OSC_OK               SETTLE
synchroniser latency (sampling to read)             2
START to the first read                             SETTLE + 2
each further step                                   SETTLE + 2
START to DONE                                       n (SETTLE + 2)
EN sampled high to the first START taken            3
EN sampled low to DONE and FAIL of a cut-off search 2
EN sampled high to BOOST rising                     3
RST_N released to BOOST rising (EN high)            2 after the first edge
OSC_OK sampled high to the hand-over                HOLD + 1
LOAD taken in the locked state to the hand-over     HOLD + 1
OSC_OK sampled low to the re-arm                    3
EN sampled low to BOOST falling                     2
TEST sampled high, or HOLD at 0, to BOOST falling   1
=================================================== ======================

Here n is the number of reads, 32 - c, where c is the last code read. That is the code whose
read was low, 0 when code 0 was read high, and 31 for a FAIL (n = 1). For example, a search
that finds code 13 reads down to code 12, so n = 20, and with SETTLE = 5000 DONE rises 100,040
cycles after START.

Testbench
---------

The logic bench runs trim in Icarus (``iverilog -g2012``) around the real-number model of
the oscillator: the model's flag drives OSC_OK and CODE drives the model. TCLK is 1 MHz and
the model's envelope advances in 1 us steps, with TCLK's edges 250 ns away from the model's
steps to avoid races. EN drives both trim and the model's enable. A case sets the crystal by
assigning the model's ESR, and a search from rest first swaps in a 10 kohm crystal for 300 us,
so the envelope starts at its 1 uV floor. A functional-mode case starts from rest by holding EN
low until the envelope has decayed to its floor. The first 18 cases run with HOLD = 0 and EN
high, so the boost is off and they judge the search alone. The functional-mode cases use
HOLD = 200. The model's flag falls as soon as EN falls and rises again at its next 1 us step
after EN is back, so an EN pulse of 100 ns that ends 50 ns before a TCLK edge is sampled by
no edge while the flag it drops is.

The expected result of a search comes from the model and never from the RTL. With the long
settle count (SETTLE = 5000, 5 ms), the read at code 31 is taken as high where the model's
steady amplitude at code 31 is above the flag's rising threshold, and the read at each lower
code as high where the steady amplitude there is above the falling threshold. Where the
envelope cannot settle (SETTLE = 0, and a settle count cut to the cycle at which the flag
rises), the bench samples the model's flag at the edges where the synchroniser samples it. The
expected cycles to DONE follow the timing table.

The functional-mode cases judge CODE, BOOST and OSC_OK at the end of the case, the number of
times BOOST rose and fell, and the edges of BOOST against the timing table, counted from the
edges that sample EN and OSC_OK. Whether OSC_OK rises at a code, or stays high there after a
hand-over, comes from the model's steady amplitude at that code against the rising or falling
threshold. For a trimmed code that never sustains, the bench bounds the cycles from EN to the
fourth boost (the lock) with the model's own rates. R(A) falls with A, so R at the rising
threshold bounds the growth at code 31 from the floor, and R at zero amplitude bounds the
decay at the trimmed code from code 31's steady amplitude. Each of the three tries adds HOLD
and 8 cycles for the synchronisers, the re-arm and the 1 us steps.

The cases that drop the flag after a hand-over swap in the 10 kohm crystal until OSC_OK falls
and then restore the case's crystal, so the boost's re-arm brings the flag up again. The
cases on START and EN in test mode first run a search with SETTLE = 0 on the oscillator
running at code 31, which ends in 64 cycles with DONE high and FAIL low, so that a refused
START is seen to replace a valid result.

With the model's parameters as committed, every case also passed with the long settle count
cut to 1000 (a copy of the bench run through benches/logic.py). At 700 the flag had not yet
risen at code 31 in the 300 ohm searches, which reported FAIL, so 5000 leaves a factor of
five.

The results below are from ``signoff sim signoff/luano.toml logic --corner tt`` (99.1 s of
CPU time), with model/params_tt.txt as committed, which ``make model-params`` wrote from the
model bench's block runs and the flag bench at tt (flag thresholds 156.3 mV rising and
129.9 mV falling). For a search the expected value is CODE, DONE, FAIL and the cycles from
START to DONE. For a functional-mode case it is CODE, BOOST and OSC_OK, with the edges of
BOOST in TCLK cycles after the edge that samples EN, RST_N's release, OSC_OK or LOAD, or the
first edge after an EN pulse.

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
     - 600 ohm, MARGIN 0 (lowest sustaining code 20, steady amplitude 0.129 V at code 31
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
       (674)
     - 4, 1, 0, 19,604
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
   * - esr100_between_thresholds
     - 100 ohm, MARGIN 0 (code 2 settles between the thresholds)
     - 2, 1, 0, 155,062
     - pass
   * - restart_without_boost
     - the written code 2 after TEST falls, HOLD 0, EN low until the envelope is at its
       floor, then high for 30 ms
     - 2, 0, 0; BOOST never rises, OSC_OK never rises (envelope 0.147 V)
     - pass
   * - restart_with_boost
     - the same with HOLD 200
     - 2, 0, 1 for 30 ms; BOOST at EN + 3, hand-over at OSC_OK + 201
     - pass
   * - flag_falls_after_handover
     - 150 ohm, TRIM 16; after the hand-over the 10 kohm crystal until OSC_OK falls
     - 16, 0, 1; re-arm at the fall + 3, hand-over at OSC_OK + 201
     - pass
   * - trimmed_code_never_sustains
     - 300 ohm, TRIM 0 (code 0 does not sustain, R = 120.4 ohm)
     - 31, 1, 1 for 20 ms after three hand-overs; the fourth boost 1,906 cycles after EN,
       within the bound of 5,912
     - pass
   * - en_rises_after_lock
     - EN low until the envelope is at its floor, then high
     - the same as above
     - pass
   * - reset_after_lock
     - RST_N low for 300 cycles with TEST low, EN high and the 10 kohm crystal, then
       released with 300 ohm
     - 16, 0 in reset; then 16, 0, 1, BOOST at release + 2, hand-over at OSC_OK + 201
     - pass
   * - en_low_during_boost
     - 150 ohm, TRIM 16, EN low for 2 ms from 100 cycles into the hold count
     - 16, 0, 0 with EN low; then 16, 0, 1, BOOST at EN + 3, hand-over at OSC_OK + 201
     - pass
   * - en_toggles_after_handover
     - 150 ohm, TRIM 16, EN low for 1 ms four times, each after a hand-over
     - 16, 0, 1; five boosts and five hand-overs, no re-arm
     - pass
   * - load_during_boost
     - 150 ohm, TRIM 16, LOAD with TRIM 9 100 cycles into the hold count
     - 31, 1 after the load; then 9, 0, 1, hand-over at OSC_OK + 201
     - pass
   * - hold0_no_boost
     - 150 ohm, TRIM 16, HOLD 0
     - 16, 0, 1; CODE never changes, BOOST never rises
     - pass
   * - test_stops_boost
     - 150 ohm, TRIM 16, TEST high for 1 ms from 100 cycles after EN
     - 16, 0 in test mode; 16, 0, 1 after TEST falls, with no second boost
     - pass
   * - en_pulses_shorter_than_tclk
     - 150 ohm, TRIM 16; after the hand-over, four EN pulses of 100 ns, 1 ms apart, each
       ending 50 ns before a TCLK edge
     - 16, 0, 1; four boosts, each at the pulse's edge + 3 and handed over 200 cycles
       later, no lock
     - pass
   * - rearm_count_kept
     - 150 ohm, TRIM 16; two flag drops, 70,536 cycles of steady flag after the second
       hand-over, then a third drop
     - 31, 1, 1; locked at the third re-arm
     - pass
   * - load_after_lock
     - LOAD with TRIM 9 in the locked state, then three flag drops
     - 9, 0, 1, hand-over at LOAD + 201; then two hand-overs and 31, 1, 1, locked at the
       third re-arm
     - pass
   * - en_low_mid_search
     - EN low during the third read's settle time, 300 ohm
     - 29, 1, 1
     - pass
   * - settle0_before_power_down
     - as settle0_running
     - 2, 1, 0, 64
     - pass
   * - start_while_powered_down
     - START with EN low, then EN high for two steps' time
     - 2, 1, 1 at once and at the end
     - pass
   * - settle0_before_en_rises
     - as settle0_running
     - 2, 1, 0, 64
     - pass
   * - start_one_cycle_after_en
     - START taken on the edge after the one that first samples EN high
     - 2, 1, 1 at once and two steps' time later
     - pass
   * - search_after_power_down
     - EN low for 10 cycles, then a 300 ohm search with START taken 3 edges after the
       edge that first samples EN high
     - 12, 1, 0, 105,042
     - pass

The bench printed failures = 0 with 39 cases, and no case is listed as a miss. With the
committed parameters no code raises the flag with the 600 ohm crystal, so the 600 ohm search
after the code 0 hold shows the same FAIL as from rest, and the 300 ohm search after the same
hold is the case that shows the envelope's floor letting a search find its code.

restart_without_boost shows the failure that the boost exists for. Its search wrote code 2,
whose steady amplitude clears the falling threshold, and after a restart without the boost
the envelope settles there (0.147 V after 30 ms), under the rising threshold, with OSC_OK
low. With the
boost, restart_with_boost raises OSC_OK at code 31 and keeps it high at code 2.

The same bench run on the RTL before the EN pulse catcher, the LOAD that leaves the lock and
the refused START (``python3 benches/logic.py --rtl`` on that version) failed 10 cases. Three
were the one cycle less from EN to BOOST. en_pulses_shorter_than_tclk locked at code 31
after its third pulse, load_after_lock stayed at code
31 after the LOAD, en_low_mid_search left DONE and FAIL low, and the two START cases left
the earlier search's DONE = 1, FAIL = 0.

The reset test asserts RST_N from power-up, with every input and the clock unknown, and
counts the outputs (CODE bits, DONE, FAIL, BOOST) that are ever unknown. It checks them with
the clock stopped and through 729 clock cycles of reset in which EN, TEST, START, LOAD and
OSC_OK each take 0, 1 and X and the buses (SETTLE, HOLD, MARGIN, TRIM) take 0, all ones and X.
After release it runs 10 cycles in functional mode with the strobes and EN low and OSC_OK and
the buses still X, 10 cycles in test mode without START with EN also X, 10 cycles with EN high
and HOLD 0, and then a boost with HOLD 3 and OSC_OK known through three hand-overs to the lock,
with SETTLE, MARGIN and TRIM still X. A LOAD with TRIM 5 then leaves the lock through a boost
and a hand-over, and an EN pulse of 100 ns between two clock edges starts one more boost. HOLD
and OSC_OK must be known once the boost can act, because the outputs depend on them there. It
printed unknown_outputs = 0 after 876 checks in the same run.

The planted fault trim_margin_wraps adds the margin without saturation. Applied to a copy and
run through benches/logic.py, it failed esr300_margin31_saturates alone, where CODE became 11
instead of 31 (failures = 1). The planted fault trim_rearm_unbounded clears the re-arm count
at every hand-over, so the boost never locks. It failed four cases (failures = 4):
trimmed_code_never_sustains and en_rises_after_lock, where BOOST rose and fell 62 times by the
end of each case instead of locking after three hand-overs, rearm_count_kept, which handed
over instead of locking, and load_after_lock, which was not locked when its LOAD
came and handed over after each of its three drops.
