`timescale 1ns/1ps

// drive current, small-signal and large-signal gm, gate bias, xo's swing and steady amplitude
// at +code; the amplitudes are scaled by +amplitude_scale
module gm_tb;

  logic [4:0] code = 5'd0;
  logic osc_ok;
  int c;
  real scale;
  real gm0;
  real amplitudes [0:5] = '{0.016, 0.032, 0.064, 0.128, 0.1, 0.3};

  luano_model model (.code(code), .en(1'b1), .osc_ok(osc_ok));

  initial begin
    c = 16;
    scale = 1.0;
    void'($value$plusargs("code=%d", c));
    void'($value$plusargs("amplitude_scale=%g", scale));
    foreach (amplitudes[k]) amplitudes[k] = amplitudes[k] * scale;
    #1;
    gm0 = model.transconductance_s(c, 0.0);
    $display("current_a = %.9g", model.drive_current_a(c));
    $display("ut_v = %.9g", model.ut_v);
    $display("gm0_s = %.9g", gm0);
    $display("gate_v = %.9g", model.gate_voltage_v(model.drive_current_a(c)));
    foreach (amplitudes[k]) begin
      $display("gm_table_s %.6g %.9g", amplitudes[k], model.transconductance_s(c, amplitudes[k]));
      model.rail_solve(c, amplitudes[k]);
      $display("gm_exact_s %.6g %.9g", amplitudes[k], gm0 * model.rail_gm_ratio);
      $display("quadrature_s %.6g %.9g", amplitudes[k], gm0 * model.rail_quadrature_ratio);
      $display("bias_v %.6g %.9g", amplitudes[k], model.rail_bias_v[c]);
      $display("xo_low_v %.6g %.9g", amplitudes[k], model.rail_xo_low_v);
    end
    $display("negres0_ohm = %.9g", model.negres_ohm(c, 0.0));
    $display("steady_v = %.9g", model.steady_amplitude(c));
    $display("negres_steady_ohm = %.9g", model.negres_ohm(c, model.steady_amplitude(c)));
    $display("esr_ohm = %.9g", model.esr_ohm);
    $finish;
  end

endmodule
