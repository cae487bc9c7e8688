`timescale 1ns/1ps

// the model has no rail at xo and no triode region in the amplifier, which limit the real
// steady amplitude, so steady_amplitude() reads high (0.97 V at tt, code 16 and 60 ohm, where
// the df bench reads 0.63 to 0.66 V over the corners). the lowest sustaining code and the
// growth from small amplitudes do not depend on them. it also leaves out frequency pulling,
// the detector's settling, noise and mismatch
module luano_model #(
  parameter real step_ns = 1000.0
) (
  input  logic [4:0] code,
  input  logic       en,
  output logic       osc_ok
);

  localparam real pi = 3.14159265358979;
  localparam real boltzmann_over_charge = 8.617333e-5;
  localparam real frequency_hz = 16.0e6;
  localparam real motional_inductance_h = 16.5e-3;
  localparam real load_xi_f = 12.0e-12;
  localparam real load_xo_f = 12.0e-12;

  // thermal noise of the crystal's ESR, so the envelope can always grow again
  localparam real floor_v = 1.0e-6;

  // large-signal table: amplitudes table_start_v * 2^(k/8)
  localparam int table_points = 96;
  localparam real table_start_v = 1.0e-3;
  localparam int quadrature_points = 64;

  real esr_ohm;
  real c0_f;
  real amplitude_v;
  real flag_rise_v;
  real flag_fall_v;

  // parameters from the block runs
  real temp_c;
  real mirror_i0_a;
  real mirror_lsb_a;
  real amp_is_a;
  real amp_theta;
  real amp_n;
  real amp_vt_v;
  real admittance_low_a;
  real admittance_high_a;
  real xi_g_low_s, xi_g_high_s;
  real xi_c_low_f, xi_c_high_f;
  real xo_g_low_s, xo_g_high_s;
  real xo_c_low_f, xo_c_high_f;
  real x_g_low_s, x_g_high_s;
  real x_c_low_f, x_c_high_f;
  real cm_low_f, cm_high_f;

  real ut_v;
  bit flag_off;

  real gm_table [0:31][0:table_points-1];
  bit table_ready [0:31];

  // parameter file

  localparam int param_count = 25;
  string param_names [0:param_count-1];
  real param_values [0:param_count-1];
  bit param_found [0:param_count-1];
  string params_path;

  function automatic real param(input string name);
    for (int k = 0; k < param_count; k++)
      if (param_names[k] == name) begin
        if (!param_found[k]) $fatal(1, "luano_model: %s: no %s", params_path, name);
        return param_values[k];
      end
    $fatal(1, "luano_model: unknown parameter %s", name);
    return 0.0;
  endfunction

  function automatic void read_params(input string path);
    integer fd;
    integer count;
    string line;
    string name;
    string rest;
    real value;
    bit known;
    params_path = path;
    param_names = '{"temp_c", "mirror_i0_a", "mirror_lsb_a", "amp_is_a", "amp_theta", "amp_n",
                    "amp_vt_v", "admittance_low_a", "admittance_high_a",
                    "xi_g_low_s", "xi_g_high_s", "xi_c_low_f", "xi_c_high_f",
                    "xo_g_low_s", "xo_g_high_s", "xo_c_low_f", "xo_c_high_f",
                    "x_g_low_s", "x_g_high_s", "x_c_low_f", "x_c_high_f",
                    "cm_low_f", "cm_high_f", "flag_rise_v", "flag_fall_v"};
    for (int k = 0; k < param_count; k++) param_found[k] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "luano_model: cannot open parameter file '%s'", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count <= 0) continue;
      name = "";
      rest = "";
      count = $sscanf(line, "%s %g %s", name, value, rest);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "luano_model: %s: garbled line '%s'", path, line);
      known = 1'b0;
      for (int k = 0; k < param_count; k++)
        if (param_names[k] == name) begin
          if (param_found[k]) $fatal(1, "luano_model: %s: %s given twice", path, name);
          param_values[k] = value;
          param_found[k] = 1'b1;
          known = 1'b1;
        end
      if (!known) $fatal(1, "luano_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);

    temp_c = param("temp_c");
    mirror_i0_a = param("mirror_i0_a");
    mirror_lsb_a = param("mirror_lsb_a");
    amp_is_a = param("amp_is_a");
    amp_theta = param("amp_theta");
    amp_n = param("amp_n");
    amp_vt_v = param("amp_vt_v");
    admittance_low_a = param("admittance_low_a");
    admittance_high_a = param("admittance_high_a");
    xi_g_low_s = param("xi_g_low_s");
    xi_g_high_s = param("xi_g_high_s");
    xi_c_low_f = param("xi_c_low_f");
    xi_c_high_f = param("xi_c_high_f");
    xo_g_low_s = param("xo_g_low_s");
    xo_g_high_s = param("xo_g_high_s");
    xo_c_low_f = param("xo_c_low_f");
    xo_c_high_f = param("xo_c_high_f");
    x_g_low_s = param("x_g_low_s");
    x_g_high_s = param("x_g_high_s");
    x_c_low_f = param("x_c_low_f");
    x_c_high_f = param("x_c_high_f");
    cm_low_f = param("cm_low_f");
    cm_high_f = param("cm_high_f");
    if (!(mirror_lsb_a > 0.0 && mirror_i0_a > 0.0 && amp_is_a > 0.0 && amp_theta >= 0.0
          && amp_n > 0.5 && admittance_high_a > admittance_low_a && admittance_low_a > 0.0
          && xo_g_low_s > 0.0 && xo_g_high_s > 0.0 && xi_c_low_f >= 0.0 && xi_c_high_f >= 0.0
          && xo_c_low_f >= 0.0 && xo_c_high_f >= 0.0 && x_c_low_f >= 0.0 && x_c_high_f >= 0.0
          && temp_c > -273.0))
      $fatal(1, "luano_model: %s: a parameter is out of range", path);

    // the model bench runs without the flag bench's thresholds, and osc_ok then stays unknown
    if (!flag_off) begin
      flag_rise_v = param("flag_rise_v");
      flag_fall_v = param("flag_fall_v");
      if (!(flag_rise_v > flag_fall_v && flag_fall_v > 0.0))
        $fatal(1, "luano_model: %s: flag thresholds out of order", path);
    end
    ut_v = boltzmann_over_charge * (temp_c + 273.15);
  endfunction

  // drive current: dac line through the mirror

  function automatic real drive_current_a(input int c);
    return mirror_i0_a + c * mirror_lsb_a;
  endfunction

  // amplifier: charge-based ekv interpolation with mobility reduction,
  // i = is (q^2 + q) / (1 + theta q) where (v - vt) / (n ut) = 2 q + ln q

  // newton in ln q, from above the root, where 2 q + ln q is convex
  function automatic real ekv_q_at_v(input real v);
    real normalized;
    real y;
    real step;
    normalized = (v - amp_vt_v) / (amp_n * ut_v);
    y = (normalized >= 2.0) ? $ln(normalized / 2.0) : normalized;
    for (int iteration = 0; iteration < 100; iteration++) begin
      step = (2.0 * $exp(y) + y - normalized) / (2.0 * $exp(y) + 1.0);
      y = y - step;
      if (step < 1.0e-12 && step > -1.0e-12) break;
    end
    return $exp(y);
  endfunction

  function automatic real ekv_q_at_i(input real i);
    real ratio;
    real linear;
    ratio = i / amp_is_a;
    linear = 1.0 - ratio * amp_theta;
    return (-linear + $sqrt(linear * linear + 4.0 * ratio)) / 2.0;
  endfunction

  function automatic real ekv_current_from_q(input real q);
    return amp_is_a * (q * q + q) / (1.0 + amp_theta * q);
  endfunction

  // di/dq times dq/dv = q / (n ut (2 q + 1))
  function automatic real ekv_gm_from_q(input real q);
    return amp_is_a * ((2.0 * q + 1.0) * (1.0 + amp_theta * q) - amp_theta * (q * q + q))
           / ((1.0 + amp_theta * q) * (1.0 + amp_theta * q)) * q / (amp_n * ut_v * (2.0 * q + 1.0));
  endfunction

  function automatic real small_signal_gm_s(input real i);
    return ekv_gm_from_q(ekv_q_at_i(i));
  endfunction

  function automatic real gate_voltage_v(input real i);
    real q;
    q = ekv_q_at_i(i);
    return amp_vt_v + amp_n * ut_v * (2.0 * q + $ln(q));
  endfunction

  // gate bias at xi amplitude a: rf holds the gate's dc where the mean drain current equals
  // i, so the bias falls as the amplitude grows. newton from a bias above the root, which
  // the convex i(v) approaches from above. the mean is the periodic trapezoid over half a
  // cycle, by symmetry
  function automatic real gate_bias_v(input real i, input real a, input real start_v);
    real bias_v;
    real mean_a;
    real slope;
    real weight;
    real q;
    real step;
    bias_v = start_v;
    for (int iteration = 0; iteration < 100; iteration++) begin
      mean_a = 0.0;
      slope = 0.0;
      for (int k = 0; k <= quadrature_points / 2; k++) begin
        weight = (k == 0 || k == quadrature_points / 2) ? 1.0 : 2.0;
        q = ekv_q_at_v(bias_v + a * $cos(2.0 * pi * k / quadrature_points));
        mean_a = mean_a + weight * ekv_current_from_q(q);
        slope = slope + weight * ekv_gm_from_q(q);
      end
      step = (mean_a - quadrature_points * i) / slope;
      bias_v = bias_v - step;
      if (step < 1.0e-9 && step > -1.0e-9) break;
    end
    return bias_v;
  endfunction

  // fundamental of the drain current over the amplitude
  function automatic real fundamental_gm_s(input real a, input real bias_v);
    real fundamental;
    real theta;
    real weight;
    fundamental = 0.0;
    for (int k = 0; k <= quadrature_points / 2; k++) begin
      theta = 2.0 * pi * k / quadrature_points;
      weight = (k == 0 || k == quadrature_points / 2) ? 1.0 : 2.0;
      fundamental = fundamental
                    + weight * ekv_current_from_q(ekv_q_at_v(bias_v + a * $cos(theta))) * $cos(theta);
    end
    return 2.0 * fundamental / quadrature_points / a;
  endfunction

  function automatic real large_signal_gm_s(input real i, input real a);
    return fundamental_gm_s(a, gate_bias_v(i, a, gate_voltage_v(i)));
  endfunction

  function automatic void fill_table(input int c);
    real i;
    real a;
    real bias_v;
    i = drive_current_a(c);
    bias_v = gate_voltage_v(i);
    for (int k = 0; k < table_points; k++) begin
      a = table_start_v * $pow(2.0, k / 8.0);
      bias_v = gate_bias_v(i, a, bias_v);
      gm_table[c][k] = fundamental_gm_s(a, bias_v);
    end
    table_ready[c] = 1'b1;
  endfunction

  // gm(a) from the table, log-linear. below its first point the small-signal value is
  // joined in a^2, and past its last one the current pulses give gm = 2 i / a
  function automatic real transconductance_s(input int c, input real a);
    real gm0;
    real position;
    int k;
    gm0 = small_signal_gm_s(drive_current_a(c));
    if (a <= 0.0) return gm0;
    if (!table_ready[c]) fill_table(c);
    if (a < table_start_v)
      return gm0 + (gm_table[c][0] - gm0) * (a / table_start_v) * (a / table_start_v);
    position = 8.0 * $ln(a / table_start_v) / $ln(2.0);
    k = $rtoi(position);
    if (k >= table_points - 1) return gm_table[c][table_points - 1] * table_start_v
                                      * $pow(2.0, (table_points - 1) / 8.0) / a;
    return gm_table[c][k] + (position - k) * (gm_table[c][k + 1] - gm_table[c][k]);
  endfunction

  // network elements between the core's admittance at codes 0 and 31: linear in the drive
  // current, and the conductance at xo as a power of it (the amplifier's gds and the
  // mirror's output conductance both grow more slowly than the current)

  function automatic real between(input real low, input real high, input real i);
    return low + (high - low) * (i - admittance_low_a) / (admittance_high_a - admittance_low_a);
  endfunction

  function automatic real xo_conductance_s(input real i);
    return xo_g_low_s * $pow(i / admittance_low_a,
                             $ln(xo_g_high_s / xo_g_low_s) / $ln(admittance_high_a / admittance_low_a));
  endfunction

  // pierce network: two nodes, y1 at xi and y2 at xo to ground, yx between them (rf, cgd,
  // c0), and gm - j w cm from xi into xo. a unit current into xo and out of xi gives the
  // impedance at the crystal terminals, with the motional arm removed:
  // z = (y1 + y2 + gm) / (y1 y2 + yx (y1 + y2 + gm))
  function automatic real network_negres_ohm(input real gm, input real cm,
                                             input real g1, input real c1,
                                             input real g2, input real c2,
                                             input real gx, input real cx);
    real w;
    real b1;
    real b2;
    real bx;
    real num_re;
    real num_im;
    real den_re;
    real den_im;
    w = 2.0 * pi * frequency_hz;
    b1 = w * c1;
    b2 = w * c2;
    bx = w * cx;
    num_re = g1 + g2 + gm;
    num_im = b1 + b2 - w * cm;
    den_re = g1 * g2 - b1 * b2 + gx * num_re - bx * num_im;
    den_im = g1 * b2 + b1 * g2 + gx * num_im + bx * num_re;
    return -(num_re * den_re + num_im * den_im) / (den_re * den_re + den_im * den_im);
  endfunction

  function automatic real negres_ohm(input int c, input real a);
    real i;
    i = drive_current_a(c);
    return network_negres_ohm(transconductance_s(c, a), between(cm_low_f, cm_high_f, i),
                              between(xi_g_low_s, xi_g_high_s, i),
                              between(xi_c_low_f, xi_c_high_f, i) + load_xi_f,
                              xo_conductance_s(i),
                              between(xo_c_low_f, xo_c_high_f, i) + load_xo_f,
                              between(x_g_low_s, x_g_high_s, i),
                              between(x_c_low_f, x_c_high_f, i) + c0_f);
  endfunction

  function automatic int lowest_sustaining_code();
    for (int c = 0; c < 32; c++)
      if (negres_ohm(c, 0.0) > esr_ohm) return c;
    return 32;
  endfunction

  // r(a) falls with a, so bisect in log a
  function automatic real steady_amplitude(input int c);
    real low_v;
    real high_v;
    real middle_v;
    if (negres_ohm(c, 0.0) <= esr_ohm) return 0.0;
    low_v = floor_v;
    high_v = 100.0;
    for (int iteration = 0; iteration < 80; iteration++) begin
      middle_v = $sqrt(low_v * high_v);
      if (negres_ohm(c, middle_v) > esr_ohm) low_v = middle_v;
      else high_v = middle_v;
    end
    return $sqrt(low_v * high_v);
  endfunction

  // set-up

  initial begin
    string path;
    esr_ohm = 60.0;
    c0_f = 3.0e-12;
    amplitude_v = floor_v;
    for (int c = 0; c < 32; c++) table_ready[c] = 1'b0;
    flag_off = $test$plusargs("no_flag");
    osc_ok = flag_off ? 1'bx : 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "luano_model: no +params=PATH");
    read_params(path);
    void'($value$plusargs("esr=%g", esr_ohm));
    void'($value$plusargs("c0=%g", c0_f));
  end

  // power-down discharges the detector's hold and reference, so the flag drops at once
  always @(en)
    if (en !== 1'b1 && !flag_off) osc_ok = 1'b0;

  // envelope: da/dt = a (r(a) - esr) / (2 lm), each step its exact exponential with r held.
  // with en low the core draws nothing and r is zero
  always #(step_ns) begin
    real r;
    r = (en !== 1'b1 || $isunknown(code)) ? 0.0 : negres_ohm(code, amplitude_v);
    amplitude_v = amplitude_v * $exp((r - esr_ohm) * step_ns * 1.0e-9 / (2.0 * motional_inductance_h));
    if (amplitude_v < floor_v) amplitude_v = floor_v;
    if (flag_off) osc_ok = 1'bx;
    else if (en !== 1'b1) osc_ok = 1'b0;
    else if (!osc_ok && amplitude_v >= flag_rise_v) osc_ok = 1'b1;
    else if (osc_ok && amplitude_v <= flag_fall_v) osc_ok = 1'b0;
  end

endmodule
