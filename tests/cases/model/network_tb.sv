`timescale 1ns/1ps

// the two-node solver alone, its elements from plusargs
module network_tb;

  logic [4:0] code = 5'd0;
  logic osc_ok;
  real gm, cm, g1, c1, g2, c2, gx, cx;

  luano_model model (.code(code), .en(1'b1), .osc_ok(osc_ok));

  initial begin
    gm = 0.0; cm = 0.0; g1 = 0.0; c1 = 0.0; g2 = 0.0; c2 = 0.0; gx = 0.0; cx = 0.0;
    void'($value$plusargs("gm=%g", gm));
    void'($value$plusargs("cm=%g", cm));
    void'($value$plusargs("g1=%g", g1));
    void'($value$plusargs("c1=%g", c1));
    void'($value$plusargs("g2=%g", g2));
    void'($value$plusargs("c2=%g", c2));
    void'($value$plusargs("gx=%g", gx));
    void'($value$plusargs("cx=%g", cx));
    #1;
    $display("negres_ohm = %.9g", model.network_negres_ohm(gm, cm, g1, c1, g2, c2, gx, cx));
    $finish;
  end

endmodule
