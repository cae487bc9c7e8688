`timescale 1ns/1ps

module logic_reset;

  logic        tclk = 1'bx;
  logic        rst_n = 1'bx;
  logic        test = 1'bx, start = 1'bx, load = 1'bx, osc_ok = 1'bx;
  logic [15:0] settle = 'x;
  logic [4:0]  margin = 'x, trim_code = 'x;
  logic [4:0]  code;
  logic        done, fail;

  trim dut (
    .TCLK(tclk), .RST_N(rst_n), .TEST(test), .START(start), .SETTLE(settle),
    .MARGIN(margin), .OSC_OK(osc_ok), .TRIM(trim_code), .LOAD(load),
    .CODE(code), .DONE(done), .FAIL(fail)
  );

  // an output bit counts once, however often it is seen unknown
  logic [6:0] unknown = '0;
  int         checks = 0;

  task automatic check(input string step);
    logic [6:0] now;
    now = {code, done, fail};
    checks++;
    for (int i = 0; i < 7; i++)
      if ($isunknown(now[i])) unknown[i] = 1'b1;
    if ($isunknown(now))
      $display("reset: %s leaves code %b done %b fail %b", step, code, done, fail);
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
    for (int t = 0; t < 3; t++)
      for (int s = 0; s < 3; s++)
        for (int l = 0; l < 3; l++)
          for (int o = 0; o < 3; o++)
            for (int b = 0; b < 3; b++) begin
              test = level(t);
              start = level(s);
              load = level(l);
              osc_ok = level(o);
              settle = {16{level(b)}};
              margin = {5{level(b)}};
              trim_code = {5{level(b)}};
              #250 tclk = 1;
              #250 tclk = 0;
              check($sformatf("reset held, test %b start %b load %b osc_ok %b buses %b",
                              test, start, load, osc_ok, level(b)));
            end

    // release with the tester's strobes low and the flag and buses still unknown
    test = 0;
    start = 0;
    load = 0;
    osc_ok = 1'bx;
    settle = 'x;
    margin = 'x;
    trim_code = 'x;
    #250 rst_n = 1;
    repeat (10) begin
      #250 tclk = 1;
      #250 tclk = 0;
      check("after release, functional mode");
    end
    test = 1;
    repeat (10) begin
      #250 tclk = 1;
      #250 tclk = 0;
      check("after release, test mode without start");
    end

    $display("reset: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
