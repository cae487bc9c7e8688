`timescale 1ns/1ps

// start-up from the floor at +code: the envelope's own time to +rise against startup_time_s(),
// and the estimate at +slow, a threshold the code never reaches
module startup_tb;

  logic [4:0] code;
  logic osc_ok;
  int c;
  real rise_v;
  real slow_v;

  luano_model #(.step_ns(100.0)) model (.code(code), .en(1'b1), .osc_ok(osc_ok));

  initial begin
    c = 16;
    rise_v = 0.1;
    slow_v = 1.0;
    void'($value$plusargs("code=%d", c));
    void'($value$plusargs("rise=%g", rise_v));
    void'($value$plusargs("slow=%g", slow_v));
    code = c;
    #1;
    $display("negres0_ohm = %.9g", model.negres_ohm(c, 0.0));
    $display("steady_v = %.9g", model.steady_amplitude(c));
    $display("startup_s = %.9g", model.startup_time_s(c, rise_v));
    $display("never_s = %.9g", model.startup_time_s(c, slow_v));
    wait (model.amplitude_v >= rise_v);
    $display("envelope_s = %.9g", $realtime * 1.0e-9);
    $finish;
  end

endmodule
