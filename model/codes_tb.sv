`timescale 1ns/1ps

// lowest sustaining code at +esr, and -R of every code, small signal
module codes_tb;

  logic [4:0] code = 5'd0;
  logic osc_ok;

  luano_model model (.code(code), .en(1'b1), .osc_ok(osc_ok));

  initial begin
    #1;
    for (int c = 0; c < 32; c++)
      $display("model_ohm_code%0d = %.4f", c, model.negres_ohm(c, 0.0));
    $display("esr_ohm = %.4f", model.esr_ohm);
    $display("lowest_sustaining_code = %0d", model.lowest_sustaining_code());
    $finish;
  end

endmodule
