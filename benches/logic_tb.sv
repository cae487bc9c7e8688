`timescale 1ns/1ps

module logic_tb;
  import logic_check::*;

  localparam int SETTLE_LONG = 5000;
  localparam real DEAD_OHM = 1e4;

  localparam int HOLD_CYCLES = 200;
  localparam int EN_LATENCY = 3;
  localparam int STEADY_LONG = 70536;

  logic        tclk = 0;
  logic        rst_n;
  logic        en = 1;
  logic        test = 0, start = 0, load = 0;
  logic [15:0] settle = '0, hold = '0;
  logic [4:0]  margin = '0, trim_code = '0;
  logic        osc_ok;
  logic [4:0]  code;
  logic        done, fail, boost;

  trim dut (
    .TCLK(tclk), .RST_N(rst_n), .EN(en), .TEST(test), .START(start), .SETTLE(settle),
    .MARGIN(margin), .HOLD(hold), .OSC_OK(osc_ok), .TRIM(trim_code), .LOAD(load),
    .CODE(code), .DONE(done), .FAIL(fail), .BOOST(boost)
  );

  luano_model model (.code(code), .en(en), .osc_ok(osc_ok));

  // tester clock of 1 MHz, so a 16-bit settle count reaches 65 ms. Its edges sit 250 ns
  // away from the model's 1 us steps to avoid races between the two.
  initial begin
    #250;
    forever begin
      tclk = 1;
      #500;
      tclk = 0;
      #500;
    end
  end

  // counted on the falling edge, so a count read at a rising edge is never in a race
  int cycle = 0;
  always @(negedge tclk) cycle++;

  int done_cycle = -1;
  always @(posedge done) done_cycle = cycle;

  // edges of en, the flag and boost, numbered by the tclk rising edge that sees them
  int  en_rise_edge, flag_rise_edge, flag_fall_edge, boost_rise_edge, boost_fall_edge;
  int  flag_rises, boost_rises, boost_falls, code_changes;
  int  boost_edges [$];
  logic en_seen = 1'b1, flag_seen = 1'b0;

  always @(posedge tclk) begin
    if (en === 1'b1 && en_seen !== 1'b1) en_rise_edge = cycle;
    if (osc_ok === 1'b1 && flag_seen !== 1'b1) begin
      flag_rise_edge = cycle;
      flag_rises++;
    end
    if (osc_ok === 1'b0 && flag_seen === 1'b1) flag_fall_edge = cycle;
    en_seen = en;
    flag_seen = osc_ok;
  end

  always @(code) code_changes++;

  int load_edge = -1;
  always @(posedge tclk) if (load === 1'b1) load_edge = cycle;

  always @(posedge boost) begin
    boost_rise_edge = cycle;
    boost_rises++;
    boost_edges.push_back(cycle);
  end

  always @(negedge boost) begin
    boost_fall_edge = cycle;
    boost_falls++;
    boost_edges.push_back(cycle);
  end

  task automatic clear_watch();
    en_rise_edge = -1;
    flag_rise_edge = -1;
    flag_fall_edge = -1;
    boost_rise_edge = -1;
    boost_fall_edge = -1;
    flag_rises = 0;
    boost_rises = 0;
    boost_falls = 0;
    code_changes = 0;
    boost_edges.delete();
  endtask

  int failures = 0;
  int cases = 0;

  // case report

  function automatic string outputs(input logic [4:0] c, input logic d, input logic f);
    return $sformatf("code %0d done %b fail %b", c, d, f);
  endfunction

  task automatic verdict(input string name, input logic pass, input string want, input string seen,
                         input string note);
    string result;
    result = pass ? "pass" : "FAIL";
    if (note.len() > 0) result = {result, " (", note, ")"};
    cases++;
    if (!pass) failures++;
    $display("case %s: expected %s, seen %s, %s", name, want, seen, result);
  endtask

  task automatic report(input string name, input logic [4:0] want_code, input logic want_done,
                        input logic want_fail, input int want_cycles, input int seen_cycles,
                        input string note);
    logic pass;
    string want, seen;
    pass = (code === want_code) && (done === want_done) && (fail === want_fail)
           && (want_cycles < 0 || seen_cycles == want_cycles);
    want = outputs(want_code, want_done, want_fail);
    seen = outputs(code, done, fail);
    if (want_cycles >= 0) begin
      want = {want, $sformatf(" after %0d cycles", want_cycles)};
      if (seen_cycles < 0) seen = {seen, " with no done"};
      else seen = {seen, $sformatf(" after %0d cycles", seen_cycles)};
    end
    verdict(name, pass, want, seen, note);
  endtask

  // stimulus

  task automatic idle(input int n);
    repeat (n) @(negedge tclk);
  endtask

  task automatic pulse_start();
    @(negedge tclk);
    start = 1;
    @(negedge tclk);
    start = 0;
  endtask

  task automatic pulse_load(input logic [4:0] value);
    @(negedge tclk);
    trim_code = value;
    load = 1;
    @(negedge tclk);
    load = 0;
  endtask

  // swap in a crystal that no code sustains until the envelope sits at its floor
  task automatic quench();
    model.esr_ohm = DEAD_OHM;
    idle(300);
  endtask

  // expected flags

  // flag that each read would see once the envelope has settled at every code
  function automatic logic [31:0] steady_flags(input logic was_high);
    logic [31:0] high;
    high[31] = flag_after(model.steady_amplitude(31), model.flag_rise_v, model.flag_fall_v, was_high);
    for (int c = 30; c >= 0; c--)
      high[c] = flag_after(model.steady_amplitude(c), model.flag_rise_v, model.flag_fall_v, 1'b1);
    return high;
  endfunction

  // flag at the read times, sampled where the synchroniser's first stage samples it
  logic [31:0] read_flags;
  int          read_count;

  task automatic watch_reads(input int settle_cycles);
    read_flags = '0;
    read_count = 0;
    for (int k = 0; k < 32; k++) begin
      repeat ((k == 0) ? settle_cycles : settle_cycles + 2) @(posedge tclk);
      read_flags[31 - k] = osc_ok;
      read_count++;
      if (!osc_ok) break;
    end
  endtask

  // a search: the crystal goes in on the edge that takes start, so every run from the
  // floor sees the same envelope
  int start_cycle;

  task automatic launch(input real esr, input int margin_code, input int settle_cycles);
    @(negedge tclk);
    test = 1;
    margin = margin_code[4:0];
    settle = settle_cycles[15:0];
    start = 1;
    done_cycle = -1;
    @(posedge tclk);
    start_cycle = cycle;
    model.esr_ohm = esr;
    @(negedge tclk);
    start = 0;
  endtask

  task automatic wait_done(input int limit);
    while (done !== 1'b1 && cycle - start_cycle < limit) @(posedge tclk);
    @(negedge tclk);
  endtask

  function automatic int seen_cycles();
    return (done_cycle < 0) ? -1 : done_cycle - start_cycle;
  endfunction

  function automatic int search_limit(input int settle_cycles);
    return 32 * (settle_cycles + 2) + 100;
  endfunction

  function automatic logic between_thresholds(input int c);
    real steady_v;
    steady_v = model.steady_amplitude(c);
    return steady_v > model.flag_fall_v && steady_v < model.flag_rise_v;
  endfunction

  // a whole search from a quenched oscillator, judged on the settled flags. With en_lead
  // of 0 or more, en is low for 10 cycles first and start is taken en_lead edges after the
  // edge that first sees en high
  task automatic settled_search(input string name, input real esr, input int margin_code,
                                input string posed, input int en_lead = -1);
    logic [31:0] high;
    int reads;
    string note, unposed;
    quench();
    if (en_lead >= 0) begin
      @(negedge tclk);
      en = 0;
      idle(10);
      en = 1;
      idle(en_lead - 1);
    end
    launch(esr, margin_code, SETTLE_LONG);
    high = steady_flags(1'b0);
    reads = reads_made(high);
    fork
      watch_reads(SETTLE_LONG);
      wait_done(search_limit(SETTLE_LONG));
    join
    note = $sformatf("esr %0.0f ohm, lowest sustaining code %0d", esr, model.lowest_sustaining_code());
    if (en_lead >= 0)
      note = {note, $sformatf(", start taken %0d edges after en is first seen high", en_lead)};
    if (search_fails(high))
      note = {note, $sformatf(", steady amplitude %0.3f V at code 31 against a rise threshold of %0.3f V",
                              model.steady_amplitude(31), model.flag_rise_v)};
    if (read_flags !== high)
      note = {note, $sformatf(", the flag at the read times gives code %0d", search_code(read_flags, margin_code))};
    unposed = "";
    if (posed == "code 0" && !high[0])
      unposed = "the crystal does not hold the flag at code 0";
    if (posed == "saturates" && search_code(high, 0) + margin_code <= 31)
      unposed = "the margin does not reach saturation";
    if (posed == "between" && !between_thresholds(search_code(high, margin_code)))
      unposed = "the written code's steady amplitude is not between the thresholds";
    if (unposed.len() > 0)
      report(name, 5'dx, 1'bx, 1'bx, -1, -1, {note, ", ", unposed});
    else
      report(name, search_code(high, margin_code), 1'b1, search_fails(high),
             cycles_to_done(reads, SETTLE_LONG), seen_cycles(), note);
  endtask

  task automatic held_search(input string name, input real esr);
    logic [31:0] high;
    int reads;
    logic [4:0] held;
    real envelope_v;
    pulse_load(5'd0);
    model.esr_ohm = 600.0;
    idle(50000);
    held = code;
    envelope_v = model.amplitude_v;
    launch(esr, 0, SETTLE_LONG);
    high = steady_flags(1'b0);
    reads = reads_made(high);
    wait_done(search_limit(SETTLE_LONG));
    report(name, search_code(high, 0), 1'b1, search_fails(high),
           cycles_to_done(reads, SETTLE_LONG), seen_cycles(),
           $sformatf("code %0d held 50 ms at 600 ohm, envelope %0.3g V before the search at %0.0f ohm",
                     held, envelope_v, esr));
  endtask

  // settle of zero with the oscillator running at code 31: no read has time to see a change,
  // and the search ends with a valid result
  task automatic running_search(input string name);
    int deadline;
    @(negedge tclk);
    test = 0;
    en = 1;
    model.esr_ohm = 300.0;
    pulse_load(5'd31);
    deadline = cycle + 200000;
    while (!osc_ok && cycle < deadline) @(posedge tclk);
    idle(SETTLE_LONG);
    launch(300.0, 2, 0);
    fork
      watch_reads(0);
      wait_done(search_limit(0));
    join
    report(name, search_code(read_flags, 2), 1'b1, search_fails(read_flags),
           cycles_to_done(read_count, 0), seen_cycles(), "esr 300 ohm, expected from the flag at the read times");
  endtask

  // functional mode

  task automatic power_down(input int cycles);
    @(negedge tclk);
    en = 0;
    idle(cycles);
  endtask

  task automatic power_up();
    @(negedge tclk);
    en = 1;
  endtask

  // en low until the envelope has decayed to its floor
  task automatic rest();
    int deadline;
    @(negedge tclk);
    en = 0;
    deadline = cycle + 20000;
    while (model.amplitude_v > model.floor_v && cycle < deadline) @(negedge tclk);
    idle(10);
  endtask

  // a trimmed code loaded with the oscillator at rest, then en rises
  task automatic functional_start(input real esr, input logic [4:0] trimmed, input int hold_cycles);
    @(negedge tclk);
    test = 0;
    hold = hold_cycles[15:0];
    model.esr_ohm = esr;
    rest();
    pulse_load(trimmed);
    clear_watch();
    power_up();
  endtask

  // en low for 100 ns, ending 50 ns before a tclk edge, so that no edge samples it. The
  // model's flag falls with en and rises again at its next step, so the flag's synchroniser
  // does see it low at that edge
  int glitch_edge;

  task automatic en_glitch();
    @(negedge tclk);
    #350 en = 0;
    #100 en = 1;
    @(posedge tclk);
    glitch_edge = cycle;
  endtask

  // the 10 kohm crystal until the flag falls, then the boost's re-arm brings it up again
  task automatic drop_flag(input real esr);
    int deadline, falls;
    falls = boost_falls;
    model.esr_ohm = DEAD_OHM;
    deadline = cycle + 1000;
    while (osc_ok !== 1'b0 && cycle < deadline) @(posedge tclk);
    model.esr_ohm = esr;
    wait_boost_falls(falls + 1, 5000);
    idle(1000);
  endtask

  task automatic wait_boost_falls(input int falls, input int limit);
    int deadline;
    deadline = cycle + limit;
    while (boost_falls < falls && cycle < deadline) @(posedge tclk);
  endtask

  task automatic wait_flag_rises(input int rises, input int limit);
    int deadline;
    deadline = cycle + limit;
    while (flag_rises < rises && cycle < deadline) @(posedge tclk);
  endtask

  function automatic string running(input logic [4:0] c, input logic b, input logic f);
    return $sformatf("code %0d boost %b osc_ok %b", c, b, f);
  endfunction

  function automatic string running_now();
    return $sformatf("%s, boost rose %0d and fell %0d times, flag rose %0d times",
                     running(code, boost, osc_ok), boost_rises, boost_falls, flag_rises);
  endfunction

  // the boost rises three cycles after the edge that first sees en high, hands over on the
  // hold-th edge after the synchronised flag rose, and re-arms three edges after the flag
  // is first seen low
  function automatic logic handed_over_on_time();
    return boost_fall_edge == flag_rise_edge + HOLD_CYCLES + 1;
  endfunction

  function automatic string timing_seen();
    return $sformatf("boost at en + %0d, hand-over at flag + %0d",
                     boost_rise_edge - en_rise_edge, boost_fall_edge - flag_rise_edge);
  endfunction

  // longest time from en rising to the last re-arm for a trimmed code that never sustains.
  // r(a) falls with a, so r at the rising threshold bounds the growth at code 31 from the
  // floor, and r at zero amplitude bounds the decay at the trimmed code from code 31's
  // steady amplitude. each try adds the quantisation of the two crossings, the hold, the
  // synchroniser and the re-arm
  function automatic int lock_bound(input int trimmed, input int hold_cycles);
    real twice_lm, rise_s, decay_s;
    twice_lm = 2.0 * model.motional_inductance_h;
    rise_s = $ln(model.flag_rise_v / model.floor_v) * twice_lm
             / (model.negres_ohm(31, model.flag_rise_v) - model.esr_ohm);
    decay_s = $ln(model.steady_amplitude(31) / model.flag_fall_v) * twice_lm
              / (model.esr_ohm - model.negres_ohm(trimmed, 0.0));
    return 2 + 3 * ($rtoi($ceil((rise_s + decay_s) * 1.0e6)) + hold_cycles + 8);
  endfunction

  function automatic logic never_sustains(input int trimmed);
    return model.negres_ohm(trimmed, 0.0) < model.esr_ohm
           && model.steady_amplitude(31) > model.flag_rise_v;
  endfunction

  // from en rising with a code that never sustains: three hand-overs, then code 31 for good
  task automatic lock_run(input string name, input string posed_note);
    int bound, lock_cycles;
    logic posed, pass;
    string note;
    posed = never_sustains(0);
    note = $sformatf("%s, steady amplitude %0.3f V at code 31, R %0.1f ohm at code 0", posed_note,
                     model.steady_amplitude(31), model.negres_ohm(0, 0.0));
    if (!posed) note = {note, ", unposed: code 0 sustains or code 31 does not raise the flag"};
    bound = lock_bound(0, HOLD_CYCLES);
    wait_boost_falls(3, bound + 1000);
    while (boost_rises < 4 && cycle - en_rise_edge <= bound + 1000) @(posedge tclk);
    lock_cycles = (boost_rises >= 4) ? boost_edges[6] - en_rise_edge : -1;
    idle(20000);
    pass = posed && boost_rises == 4 && boost_falls == 3 && boost === 1'b1 && code === 5'd31
           && lock_cycles >= 0 && lock_cycles <= bound;
    verdict(name, pass,
            $sformatf("%s after three hand-overs, the fourth boost within %0d cycles of en and held 20 ms",
                      running(5'd31, 1'b1, osc_ok), bound),
            $sformatf("%s, the fourth boost %0d cycles after en", running_now(), lock_cycles), note);
  endtask

  // cases

  logic [31:0] high;
  int          reads, rise_cycles, stop_cycle, deadline, release_edge;
  logic [4:0]  written;
  logic        posed, pass, early;
  string       early_seen;

  initial begin
    rst_n = 0;
    idle(3);
    rst_n = 1;
    idle(3);

    // margins and crystals
    settled_search("esr150_margin0", 150.0, 0, "");
    settled_search("esr300_margin1", 300.0, 1, "");
    settled_search("esr600_margin0", 600.0, 0, "");
    settled_search("esr300_margin31_saturates", 300.0, 31, "saturates");
    settled_search("fail_at_full_scale", 5000.0, 0, "");
    settled_search("esr20_code0_reached", 20.0, 3, "code 0");

    running_search("settle0_running");

    // the flag rises in the last cycle of the settle count: time the rise from the floor,
    // then search again with exactly that many cycles
    quench();
    launch(150.0, 0, SETTLE_LONG);
    rise_cycles = -1;
    while (rise_cycles < 0 && cycle - start_cycle <= SETTLE_LONG) begin
      @(posedge tclk);
      if (osc_ok) rise_cycles = cycle - start_cycle;
    end
    wait_done(search_limit(SETTLE_LONG));
    quench();
    if (rise_cycles < 1) begin
      report("settle_last_cycle", 5'dx, 1'bx, 1'bx, -1, -1, "the flag did not rise at code 31 from the floor");
    end else begin
      launch(150.0, 0, rise_cycles);
      fork
        watch_reads(rise_cycles);
        wait_done(search_limit(rise_cycles));
      join
      report("settle_last_cycle", search_code(read_flags, 0), 1'b1, search_fails(read_flags),
             cycles_to_done(read_count, rise_cycles), seen_cycles(),
             $sformatf("esr 150 ohm, settle %0d cycles, expected from the flag at the read times", rise_cycles));
    end

    // reset in mid-search
    quench();
    launch(300.0, 0, SETTLE_LONG);
    idle(2 * (SETTLE_LONG + 2) + SETTLE_LONG / 2);
    rst_n = 0;
    #100;
    report("reset_mid_search", 5'd16, 1'b0, 1'b0, -1, -1, "esr 300 ohm, during reset");
    idle(3);
    rst_n = 1;
    idle(2 * (SETTLE_LONG + 2));
    report("reset_then_idle", 5'd16, 1'b0, 1'b0, -1, -1, "no search after reset without start");

    // start while busy: a second pulse during the second read changes nothing
    quench();
    launch(300.0, 0, SETTLE_LONG);
    high = steady_flags(1'b0);
    reads = reads_made(high);
    fork
      wait_done(search_limit(SETTLE_LONG));
      begin
        idle(SETTLE_LONG + 2 + SETTLE_LONG / 2);
        pulse_start();
      end
    join
    if (reads >= 3)
      report("start_while_busy", search_code(high, 0), 1'b1, search_fails(high),
             cycles_to_done(reads, SETTLE_LONG), seen_cycles(), "esr 300 ohm");
    else
      report("start_while_busy", 5'dx, 1'bx, 1'bx, -1, -1, "esr 300 ohm, the search ends before the second pulse");

    // test falls in mid-search, after the third read
    quench();
    launch(300.0, 0, SETTLE_LONG);
    high = steady_flags(1'b0);
    idle(3 * (SETTLE_LONG + 2) + SETTLE_LONG / 2);
    test = 0;
    stop_cycle = cycle;
    idle(2 * (SETTLE_LONG + 2));
    if (high[31] && high[30] && high[29])
      report("test_falls_mid_search", 5'd28, 1'b0, 1'b0, -1, -1,
             $sformatf("esr 300 ohm, test low at cycle %0d of the search", stop_cycle - start_cycle));
    else
      report("test_falls_mid_search", 5'dx, 1'bx, 1'bx, -1, -1, "esr 300 ohm, the search ends before the fourth read");

    // load during a search and after it with test high, then test falls, then a load
    quench();
    launch(300.0, 0, SETTLE_LONG);
    high = steady_flags(1'b0);
    reads = reads_made(high);
    fork
      wait_done(search_limit(SETTLE_LONG));
      begin
        idle(SETTLE_LONG + 2 + SETTLE_LONG / 2);
        pulse_load(5'd5);
      end
    join
    report("load_during_search", search_code(high, 0), 1'b1, search_fails(high),
           cycles_to_done(reads, SETTLE_LONG), seen_cycles(), "esr 300 ohm, trim 5");
    pulse_load(5'd7);
    idle(10);
    report("load_while_testing", search_code(high, 0), 1'b1, search_fails(high), -1, -1, "trim 7");
    @(negedge tclk);
    test = 0;
    idle(2 * (SETTLE_LONG + 2));
    report("test_falls_after_done", search_code(high, 0), 1'b1, search_fails(high), -1, -1, "");
    pulse_load(5'd9);
    idle(2);
    report("load_functional", 5'd9, 1'b1, search_fails(high), -1, -1, "trim 9");

    // code 0 held for 50 ms with the 600 ohm crystal, then searches from the envelope's floor;
    // the second swaps in a crystal that the search can find in case 600 ohm never raises the flag
    @(negedge tclk);
    test = 0;
    held_search("esr600_after_code0_hold", 600.0);
    @(negedge tclk);
    test = 0;
    held_search("esr300_after_code0_hold", 300.0);

    // the search writes a code whose steady amplitude lies between the flag's thresholds,
    // which only the boost brings up again after a restart
    settled_search("esr100_between_thresholds", 100.0, 0, "between");
    written = code;
    posed = between_thresholds(written);
    @(negedge tclk);
    test = 0;
    hold = '0;
    rest();
    clear_watch();
    power_up();
    idle(30000);
    pass = posed && code === written && boost_rises == 0 && flag_rises == 0 && osc_ok === 1'b0;
    verdict("restart_without_boost", pass,
            $sformatf("%s, boost and flag never rise", running(written, 1'b0, 1'b0)), running_now(),
            $sformatf("esr 100 ohm, hold 0, envelope %0.3f V after 30 ms between %0.3f V falling and %0.3f V rising",
                      model.amplitude_v, model.flag_fall_v, model.flag_rise_v));

    hold = HOLD_CYCLES;
    rest();
    clear_watch();
    power_up();
    wait_boost_falls(1, 20000);
    idle(30000);
    pass = posed && boost_rises == 1 && boost_falls == 1 && flag_rises == 1 && flag_fall_edge < 0
           && boost_rise_edge == en_rise_edge + EN_LATENCY && handed_over_on_time()
           && code === written && boost === 1'b0 && osc_ok === 1'b1;
    verdict("restart_with_boost", pass,
            $sformatf("%s held 30 ms after one hand-over, boost at en + %0d, hand-over at flag + %0d",
                      running(written, 1'b0, 1'b1), EN_LATENCY, HOLD_CYCLES + 1),
            {running_now(), ", ", timing_seen()},
            $sformatf("esr 100 ohm, hold %0d, envelope %0.3f V after 30 ms", HOLD_CYCLES, model.amplitude_v));

    // the flag falls after the hand-over: re-arm, then hand over again
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_boost_falls(1, 20000);
    idle(5000);
    clear_watch();
    model.esr_ohm = DEAD_OHM;
    deadline = cycle + 1000;
    while (osc_ok !== 1'b0 && cycle < deadline) @(posedge tclk);
    model.esr_ohm = 150.0;
    wait_boost_falls(1, 20000);
    idle(5000);
    pass = boost_rises == 1 && boost_falls == 1 && boost_rise_edge == flag_fall_edge + 3
           && handed_over_on_time() && code === 5'd16 && boost === 1'b0 && osc_ok === 1'b1;
    verdict("flag_falls_after_handover", pass,
            $sformatf("%s, re-armed at flag fall + 3, hand-over at flag + %0d",
                      running(5'd16, 1'b0, 1'b1), HOLD_CYCLES + 1),
            $sformatf("%s, re-armed at flag fall + %0d, hand-over at flag + %0d", running_now(),
                      boost_rise_edge - flag_fall_edge, boost_fall_edge - flag_rise_edge),
            "esr 150 ohm, trim 16, the 10 kohm crystal until the flag falls");

    // a trimmed code that never sustains, then en and reset each start the sequence again
    functional_start(300.0, 5'd0, HOLD_CYCLES);
    lock_run("trimmed_code_never_sustains", "esr 300 ohm, trim 0");
    rest();
    clear_watch();
    power_up();
    lock_run("en_rises_after_lock", "esr 300 ohm, trim 0, en low until the envelope is at its floor");

    @(negedge tclk);
    rst_n = 0;
    model.esr_ohm = DEAD_OHM;
    idle(300);
    early = code === 5'd16 && boost === 1'b0;
    early_seen = running(code, boost, osc_ok);
    model.esr_ohm = 300.0;
    clear_watch();
    @(negedge tclk);
    rst_n = 1;
    @(posedge tclk);
    release_edge = cycle;
    wait_boost_falls(1, 20000);
    idle(10000);
    pass = early && boost_rises == 1 && boost_falls == 1 && boost_rise_edge == release_edge + 2
           && handed_over_on_time() && code === 5'd16 && boost === 1'b0 && osc_ok === 1'b1;
    verdict("reset_after_lock", pass,
            $sformatf("%s in reset, then %s, boost at release + 2, hand-over at flag + %0d",
                      running(5'd16, 1'b0, 1'b0), running(5'd16, 1'b0, 1'b1), HOLD_CYCLES + 1),
            $sformatf("%s in reset, then %s, boost at release + %0d, hand-over at flag + %0d",
                      early_seen, running_now(), boost_rise_edge - release_edge,
                      boost_fall_edge - flag_rise_edge),
            "esr 300 ohm, test low, en high, the 10 kohm crystal during reset");

    // en low in the hold count: the boost starts over when en rises
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_flag_rises(1, 20000);
    idle(HOLD_CYCLES / 2);
    early = boost === 1'b1 && boost_falls == 0;
    power_down(2000);
    early = early && code === 5'd16 && boost === 1'b0 && osc_ok === 1'b0;
    early_seen = running(code, boost, osc_ok);
    clear_watch();
    power_up();
    wait_boost_falls(1, 20000);
    idle(5000);
    pass = early && boost_rises == 1 && boost_falls == 1 && boost_rise_edge == en_rise_edge + EN_LATENCY
           && handed_over_on_time() && code === 5'd16 && boost === 1'b0 && osc_ok === 1'b1;
    verdict("en_low_during_boost", pass,
            $sformatf("%s with en low, then %s, boost at en + %0d, hand-over at flag + %0d",
                      running(5'd16, 1'b0, 1'b0), running(5'd16, 1'b0, 1'b1), EN_LATENCY, HOLD_CYCLES + 1),
            $sformatf("%s with en low, then %s, %s", early_seen, running_now(), timing_seen()),
            $sformatf("esr 150 ohm, trim 16, en low %0d cycles into the hold", HOLD_CYCLES / 2));

    // en toggled after each hand-over: a fall of the flag with en is no failed hand-over
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_boost_falls(1, 20000);
    for (int k = 0; k < 4; k++) begin
      idle(2000);
      power_down(1000);
      power_up();
      wait_boost_falls(k + 2, 20000);
    end
    idle(2000);
    pass = boost_rises == 5 && boost_falls == 5 && boost_rise_edge == en_rise_edge + EN_LATENCY
           && handed_over_on_time() && code === 5'd16 && boost === 1'b0 && osc_ok === 1'b1;
    verdict("en_toggles_after_handover", pass,
            $sformatf("%s, boost rose and fell 5 times, the last boost at en + %0d, hand-over at flag + %0d",
                      running(5'd16, 1'b0, 1'b1), EN_LATENCY, HOLD_CYCLES + 1),
            {running_now(), ", ", timing_seen()}, "esr 150 ohm, trim 16, en low 1 ms four times");

    // load in the hold count changes neither the boost nor the hand-over's time
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_flag_rises(1, 20000);
    idle(HOLD_CYCLES / 2);
    pulse_load(5'd9);
    early = code === 5'd31 && boost === 1'b1;
    early_seen = running(code, boost, osc_ok);
    wait_boost_falls(1, 20000);
    idle(5000);
    pass = early && boost_rises == 1 && boost_falls == 1 && handed_over_on_time()
           && code === 5'd9 && boost === 1'b0 && osc_ok === 1'b1;
    verdict("load_during_boost", pass,
            $sformatf("%s after the load, then %s, hand-over at flag + %0d",
                      running(5'd31, 1'b1, 1'b1), running(5'd9, 1'b0, 1'b1), HOLD_CYCLES + 1),
            $sformatf("%s after the load, then %s, hand-over at flag + %0d", early_seen, running_now(),
                      boost_fall_edge - flag_rise_edge),
            $sformatf("esr 150 ohm, trim 16, then trim 9 %0d cycles into the hold", HOLD_CYCLES / 2));

    // hold of zero: the trimmed code from en rising
    functional_start(150.0, 5'd16, 0);
    idle(10000);
    pass = boost_rises == 0 && code_changes == 0 && code === 5'd16 && osc_ok === 1'b1;
    verdict("hold0_no_boost", pass,
            $sformatf("%s, code never changed, boost never rose", running(5'd16, 1'b0, 1'b1)),
            $sformatf("%s, code changed %0d times", running_now(), code_changes), "esr 150 ohm, trim 16");

    // test mode stops the boost, and test falling does not start it
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    idle(100);
    early = boost === 1'b1 && osc_ok === 1'b0;
    @(negedge tclk);
    test = 1;
    idle(1000);
    early = early && code === 5'd16 && boost === 1'b0;
    early_seen = running(code, boost, osc_ok);
    @(negedge tclk);
    test = 0;
    idle(5000);
    pass = early && boost_rises == 1 && boost_falls == 1 && code === 5'd16 && boost === 1'b0
           && osc_ok === 1'b1;
    verdict("test_stops_boost", pass,
            $sformatf("code 16 boost 0 in test mode, then %s, boost rose and fell once",
                      running(5'd16, 1'b0, 1'b1)),
            $sformatf("%s in test mode, then %s", early_seen, running_now()),
            "esr 150 ohm, trim 16, test high 100 cycles after en");

    // en low pulses that no tclk edge samples, each with a drop of the flag that one does:
    // each is an en cycle with a boost of its own, never a failed hand-over
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_boost_falls(1, 20000);
    idle(2000);
    clear_watch();
    early = 1'b1;
    for (int k = 0; k < 4; k++) begin
      en_glitch();
      wait_boost_falls(k + 1, 5000);
      early = early && boost_rise_edge == glitch_edge + EN_LATENCY
              && boost_fall_edge == boost_rise_edge + HOLD_CYCLES;
      idle(1000);
    end
    pass = early && boost_rises == 4 && boost_falls == 4 && flag_rises == 4 && code === 5'd16
           && boost === 1'b0 && osc_ok === 1'b1;
    verdict("en_pulses_shorter_than_tclk", pass,
            $sformatf("%s, boost rose and fell 4 times, each boost at the pulse + %0d and its hand-over %0d later",
                      running(5'd16, 1'b0, 1'b1), EN_LATENCY, HOLD_CYCLES),
            $sformatf("%s, %s the timing, the last boost at the pulse + %0d and its hand-over %0d later",
                      running_now(), early ? "every boost met" : "a boost missed",
                      boost_rise_edge - glitch_edge, boost_fall_edge - boost_rise_edge),
            "esr 150 ohm, trim 16, en low for 100 ns 50 ns before a tclk edge four times, 1 ms apart");

    // two re-arms, then a steady flag for over 65536 cycles, then one more: the count is kept
    // however long the flag stays high, so the third re-arm locks at code 31
    functional_start(150.0, 5'd16, HOLD_CYCLES);
    wait_boost_falls(1, 20000);
    idle(2000);
    clear_watch();
    drop_flag(150.0);
    drop_flag(150.0);
    idle(STEADY_LONG);
    drop_flag(150.0);
    idle(5000);
    pass = boost_rises == 3 && boost_falls == 2 && code === 5'd31 && boost === 1'b1 && osc_ok === 1'b1;
    verdict("rearm_count_kept", pass,
            $sformatf("%s, locked at the third re-arm", running(5'd31, 1'b1, 1'b1)),
            running_now(),
            $sformatf("esr 150 ohm, trim 16, the 10 kohm crystal until the flag falls, twice, then %0d steady cycles and once more",
                      STEADY_LONG));

    // a load leaves the lock through a boost, and the new code gets three tries of its own
    clear_watch();
    pulse_load(5'd9);
    wait_boost_falls(1, 5000);
    idle(2000);
    early = boost_falls == 1 && boost_fall_edge == load_edge + HOLD_CYCLES + 1 && code === 5'd9
            && boost === 1'b0 && osc_ok === 1'b1;
    early_seen = running(code, boost, osc_ok);
    if (boost_falls > 0) early_seen = {early_seen, $sformatf(", hand-over at load + %0d", boost_fall_edge - load_edge)};
    else early_seen = {early_seen, ", no hand-over"};
    posed = model.steady_amplitude(9) > model.flag_fall_v;
    for (int k = 0; k < 3; k++) drop_flag(150.0);
    idle(5000);
    pass = posed && early && boost_rises == 3 && boost_falls == 3 && code === 5'd31 && boost === 1'b1
           && osc_ok === 1'b1;
    verdict("load_after_lock", pass,
            $sformatf("%s, hand-over at load + %0d, then %s after two re-arms and hand-overs and a third re-arm",
                      running(5'd9, 1'b0, 1'b1), HOLD_CYCLES + 1, running(5'd31, 1'b1, 1'b1)),
            $sformatf("%s, then %s", early_seen, running_now()),
            $sformatf("esr 150 ohm, trim 9 loaded while locked, steady amplitude %0.3f V at code 9",
                      model.steady_amplitude(9)));

    // en low in mid-search ends it as failed, with code held
    @(negedge tclk);
    hold = '0;
    quench();
    launch(300.0, 0, SETTLE_LONG);
    high = steady_flags(1'b0);
    idle(2 * (SETTLE_LONG + 2) + SETTLE_LONG / 2);
    en = 0;
    stop_cycle = cycle;
    idle(2 * (SETTLE_LONG + 2));
    if (high[31] && high[30])
      report("en_low_mid_search", 5'd29, 1'b1, 1'b1, -1, -1,
             $sformatf("esr 300 ohm, en low at cycle %0d of the search", stop_cycle - start_cycle));
    else
      report("en_low_mid_search", 5'dx, 1'bx, 1'bx, -1, -1, "esr 300 ohm, the search ends before the third read");

    // start with en low, or before the synchronised en rises, replaces a valid result at
    // once with a failed search and changes no code
    running_search("settle0_before_power_down");
    written = code;
    power_down(10);
    pulse_start();
    early = code === written && done === 1'b1 && fail === 1'b1;
    early_seen = outputs(code, done, fail);
    @(negedge tclk);
    en = 1;
    idle(2 * (SETTLE_LONG + 2));
    pass = early && code === written && done === 1'b1 && fail === 1'b1;
    verdict("start_while_powered_down", pass,
            $sformatf("%s at once and after en rises", outputs(written, 1'b1, 1'b1)),
            $sformatf("%s at once, then %s", early_seen, outputs(code, done, fail)),
            $sformatf("a start pulse with en low, then en high for two steps' time, after a search that wrote code %0d",
                      written));

    running_search("settle0_before_en_rises");
    written = code;
    power_down(10);
    power_up();
    pulse_start();
    early = code === written && done === 1'b1 && fail === 1'b1;
    early_seen = outputs(code, done, fail);
    idle(2 * (SETTLE_LONG + 2));
    pass = early && code === written && done === 1'b1 && fail === 1'b1;
    verdict("start_one_cycle_after_en", pass,
            $sformatf("%s at once and two steps' time later", outputs(written, 1'b1, 1'b1)),
            $sformatf("%s at once, then %s", early_seen, outputs(code, done, fail)),
            $sformatf("start taken on the edge after the one that first sees en high, after a search that wrote code %0d",
                      written));

    // the earliest start that is taken
    settled_search("search_after_power_down", 300.0, 0, "", EN_LATENCY);

    $display("failures = %0d", failures);
    $display("logic bench finished, %0d cases", cases);
    $finish;
  end

endmodule
