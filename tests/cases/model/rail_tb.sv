`timescale 1ns/1ps

// steady amplitude at +code with the crystal of +esr, -R 3% either side of it, and xo's
// lowest point there
module rail_tb;

  logic [4:0] code = 5'd0;
  logic osc_ok;
  int c;
  real steady_v;

  luano_model model (.code(code), .en(1'b1), .osc_ok(osc_ok));

  initial begin
    c = 16;
    void'($value$plusargs("code=%d", c));
    #1;
    steady_v = model.steady_amplitude(c);
    $display("steady_v = %.9g", steady_v);
    $display("negres_below_ohm = %.9g", model.negres_ohm(c, 0.97 * steady_v));
    $display("negres_above_ohm = %.9g", model.negres_ohm(c, 1.03 * steady_v));
    model.rail_solve(c, steady_v);
    $display("xo_low_v = %.9g", model.rail_xo_low_v);
    $finish;
  end

endmodule
