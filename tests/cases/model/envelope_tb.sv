`timescale 1ns/1ps

// envelope runs: growth from the floor, the floor itself, the flag's hysteresis and power-down
module envelope_tb;

  logic [4:0] code;
  logic en = 1'b1;
  logic osc_ok;
  string mode;
  real previous_v;

  luano_model model (.code(code), .en(en), .osc_ok(osc_ok));

  // amplitude after each step, read halfway between steps, so that an edge of osc_ok can be
  // told against the amplitude before it
  initial begin
    #500;
    forever begin
      previous_v = model.amplitude_v;
      #1000;
    end
  end

  always @(osc_ok)
    if ($time > 0)
      $display("flag %b %.9g %.9g", osc_ok, model.amplitude_v, previous_v);

  initial begin
    mode = "growth";
    void'($value$plusargs("mode=%s", mode));
    code = 5'd16;
    #500;

    // 500 steps of small-signal growth, read halfway between steps
    if (mode == "growth") begin
      model.esr_ohm = 300.0;
      $display("negres0_ohm = %.9g", model.negres_ohm(16, 0.0));
      #500000;
      $display("amplitude_v = %.9g", model.amplitude_v);
    end

    // a crystal that code 0 cannot start, held for 50 ms
    if (mode == "floor") begin
      code = 5'd0;
      model.esr_ohm = 600.0;
      #50000000;
      $display("amplitude_v = %.9g", model.amplitude_v);
      $display("osc_ok = %b", osc_ok);
    end

    // up to the steady amplitude, then a lossy crystal lets it decay
    if (mode == "hysteresis") begin
      code = 5'd31;
      model.esr_ohm = 60.0;
      #3000000;
      $display("amplitude_v = %.9g", model.amplitude_v);
      model.esr_ohm = 5000.0;
      #3000000;
      $display("amplitude_v = %.9g", model.amplitude_v);
    end

    // steady at code 31, en low for 500 steps, en high again, then en low for 50 ms
    if (mode == "power_down") begin
      code = 5'd31;
      model.esr_ohm = 60.0;
      #3000000;
      $display("osc_ok_on = %b", osc_ok);
      $display("amplitude_on_v = %.9g", model.amplitude_v);
      en = 1'b0;
      #1;
      $display("osc_ok_off = %b", osc_ok);
      #499999;
      $display("amplitude_off_v = %.9g", model.amplitude_v);
      en = 1'b1;
      #1;
      $display("osc_ok_restart = %b", osc_ok);
      $display("amplitude_restart_v = %.9g", model.amplitude_v);
      #1999;
      $display("osc_ok_later = %b", osc_ok);
      en = 1'b0;
      #50000000;
      $display("amplitude_floor_v = %.9g", model.amplitude_v);
    end
    $finish;
  end

endmodule
