`timescale 1ns/1ps

module logic_reset;

  logic        tclk = 1'bx;
  logic        rst_n = 1'bx;
  logic        en = 1'bx, test = 1'bx, start = 1'bx, load = 1'bx, osc_ok = 1'bx;
  logic [15:0] settle = 'x, hold = 'x;
  logic [4:0]  margin = 'x, trim_code = 'x;
  logic [4:0]  code;
  logic        done, fail, boost;

  trim dut (
    .TCLK(tclk), .RST_N(rst_n), .EN(en), .TEST(test), .START(start), .SETTLE(settle),
    .MARGIN(margin), .HOLD(hold), .OSC_OK(osc_ok), .TRIM(trim_code), .LOAD(load),
    .CODE(code), .DONE(done), .FAIL(fail), .BOOST(boost)
  );

  // an output bit counts once, however often it is seen unknown
  logic [7:0] unknown = '0;
  int         checks = 0;

  task automatic check(input string step);
    logic [7:0] now;
    now = {code, done, fail, boost};
    checks++;
    for (int i = 0; i < 8; i++)
      if ($isunknown(now[i])) unknown[i] = 1'b1;
    if ($isunknown(now))
      $display("reset: %s leaves code %b done %b fail %b boost %b", step, code, done, fail, boost);
  endtask

  task automatic clock(input int cycles, input string step);
    repeat (cycles) begin
      #250 tclk = 1;
      #250 tclk = 0;
      check(step);
    end
  endtask

  function automatic logic level(input int n);
    case (n)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  initial begin
    // power-up: everything unknown, then reset with the clock stopped
    #100;
    rst_n = 0;
    #10;
    check("reset with the clock stopped");

    // every control input in 0, 1 and x, and the buses at 0, all ones and x, reset held
    tclk = 0;
    for (int e = 0; e < 3; e++)
      for (int t = 0; t < 3; t++)
        for (int s = 0; s < 3; s++)
          for (int l = 0; l < 3; l++)
            for (int o = 0; o < 3; o++)
              for (int b = 0; b < 3; b++) begin
                en = level(e);
                test = level(t);
                start = level(s);
                load = level(l);
                osc_ok = level(o);
                settle = {16{level(b)}};
                hold = {16{level(b)}};
                margin = {5{level(b)}};
                trim_code = {5{level(b)}};
                #250 tclk = 1;
                #250 tclk = 0;
                check($sformatf("reset held, en %b test %b start %b load %b osc_ok %b buses %b",
                                en, test, start, load, osc_ok, level(b)));
              end

    // release with the tester's strobes and en low, and the flag and buses still unknown
    en = 0;
    test = 0;
    start = 0;
    load = 0;
    osc_ok = 1'bx;
    settle = 'x;
    hold = 'x;
    margin = 'x;
    trim_code = 'x;
    #250 rst_n = 1;
    clock(10, "after release, functional mode, en low");
    test = 1;
    en = 1'bx;
    clock(10, "after release, test mode without start, en unknown");

    // the boost turned off, then run to its end with the flag known
    test = 0;
    en = 1;
    hold = '0;
    clock(10, "functional mode, hold 0");
    en = 0;
    hold = 16'd3;
    osc_ok = 0;
    clock(5, "functional mode, en low, hold 3");
    en = 1;
    clock(10, "boost, flag low");
    repeat (4) begin
      osc_ok = 1;
      clock(10, "boost and hand-over");
      osc_ok = 0;
      clock(10, "flag low after the hand-over");
    end

    // a load leaves the lock, then an en pulse between two edges starts a boost
    osc_ok = 1;
    trim_code = 5'd5;
    load = 1;
    clock(1, "load while locked");
    load = 0;
    clock(10, "boost after the load, and hand-over");
    #100 en = 0;
    #100 en = 1;
    clock(10, "en pulse shorter than a clock period");

    $display("reset: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
