`timescale 1ns/1ps

module logic_tb;
  import logic_check::*;

  localparam int SETTLE_LONG = 5000;
  localparam real DEAD_OHM = 1e4;

  logic        tclk = 0;
  logic        rst_n;
  logic        test = 0, start = 0, load = 0;
  logic [15:0] settle = '0;
  logic [4:0]  margin = '0, trim_code = '0;
  logic        osc_ok;
  logic [4:0]  code;
  logic        done, fail;

  trim dut (
    .TCLK(tclk), .RST_N(rst_n), .TEST(test), .START(start), .SETTLE(settle),
    .MARGIN(margin), .OSC_OK(osc_ok), .TRIM(trim_code), .LOAD(load),
    .CODE(code), .DONE(done), .FAIL(fail)
  );

  luano_model model (.code(code), .osc_ok(osc_ok));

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

  int failures = 0;
  int cases = 0;

  // case report

  function automatic string outputs(input logic [4:0] c, input logic d, input logic f);
    return $sformatf("code %0d done %b fail %b", c, d, f);
  endfunction

  task automatic report(input string name, input logic [4:0] want_code, input logic want_done,
                        input logic want_fail, input int want_cycles, input int seen_cycles,
                        input string note);
    logic pass;
    string want, seen, verdict;
    pass = (code === want_code) && (done === want_done) && (fail === want_fail)
           && (want_cycles < 0 || seen_cycles == want_cycles);
    want = outputs(want_code, want_done, want_fail);
    seen = outputs(code, done, fail);
    if (want_cycles >= 0) begin
      want = {want, $sformatf(" after %0d cycles", want_cycles)};
      if (seen_cycles < 0) seen = {seen, " with no done"};
      else seen = {seen, $sformatf(" after %0d cycles", seen_cycles)};
    end
    verdict = "pass";
    if (!pass) verdict = "FAIL";
    if (note.len() > 0) verdict = {verdict, " (", note, ")"};
    cases++;
    if (!pass) failures++;
    $display("case %s: expected %s, seen %s, %s", name, want, seen, verdict);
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

  // a whole search from a quenched oscillator, judged on the settled flags
  task automatic settled_search(input string name, input real esr, input int margin_code,
                                input string posed);
    logic [31:0] high;
    int reads;
    string note, unposed;
    quench();
    launch(esr, margin_code, SETTLE_LONG);
    high = steady_flags(1'b0);
    reads = reads_made(high);
    fork
      watch_reads(SETTLE_LONG);
      wait_done(search_limit(SETTLE_LONG));
    join
    note = $sformatf("esr %0.0f ohm, lowest sustaining code %0d", esr, model.lowest_sustaining_code());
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

  // cases

  logic [31:0] high;
  int          reads, rise_cycles, stop_cycle, deadline;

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

    // settle of zero with the oscillator running: no read has time to see a change
    @(negedge tclk);
    test = 0;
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
    report("settle0_running", search_code(read_flags, 2), 1'b1, search_fails(read_flags),
           cycles_to_done(read_count, 0), seen_cycles(), "esr 300 ohm, expected from the flag at the read times");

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

    $display("failures = %0d", failures);
    $display("logic bench finished, %0d cases", cases);
    $finish;
  end

endmodule
