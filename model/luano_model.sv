`timescale 1ns/1ps

// the model leaves out frequency pulling, the detector's settling, noise, mismatch, the
// mirror's compliance at the top of xo's swing and the harmonics at xi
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

  // large-signal table: amplitudes table_start_v * 2^(k/8), up to 3.6 V
  localparam int table_points = 64;
  localparam real table_start_v = 16.0e-3;

  // steps of xo's cycle in the large-signal solution, and its newton limit
  localparam int cycle_points = 48;
  localparam int rail_iterations = 60;

  // start-up integral, points an octave
  localparam int startup_points = 64;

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
  real drain_is_a;
  real drain_n;
  real drain_vt_v;
  real drain_m;
  real drain_sigma;
  real drain_theta_mobility;
  real drain_theta_saturation;

  real ut_v;
  bit flag_off;

  // large-signal gm and its quadrature part as fractions of the small-signal gm, filled in
  // order of amplitude as far as they are read, for the c0 in table_c0_f
  real gm_table [0:31][0:table_points-1];
  real quadrature_table [0:31][0:table_points-1];
  int table_filled [0:31];
  real table_c0_f = -1.0;

  // last large-signal solution of each code, from which the next one starts
  real rail_amplitude_v [0:31];
  real rail_bias_v [0:31];
  real rail_start_v [0:31];
  real rail_drive_re_a [0:31];
  real rail_drive_im_a [0:31];
  real rail_gm0_s [0:31];
  real rail_gds0_s [0:31];

  // results of rail_solve() and drain_current_a() besides their return value
  real rail_gm_ratio;
  real rail_quadrature_ratio;
  real rail_xo_low_v;
  real rail_xo_high_v;
  real drain_gm_s;
  real drain_gds_s;

  // parameter file

  localparam int param_count = 32;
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
                    "cm_low_f", "cm_high_f", "drain_is_a", "drain_n", "drain_vt_v", "drain_m",
                    "drain_sigma", "drain_theta_mobility", "drain_theta_saturation",
                    "flag_rise_v", "flag_fall_v"};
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
    drain_is_a = param("drain_is_a");
    drain_n = param("drain_n");
    drain_vt_v = param("drain_vt_v");
    drain_m = param("drain_m");
    drain_sigma = param("drain_sigma");
    drain_theta_mobility = param("drain_theta_mobility");
    drain_theta_saturation = param("drain_theta_saturation");
    if (!(mirror_lsb_a > 0.0 && mirror_i0_a > 0.0 && amp_is_a > 0.0 && amp_theta >= 0.0
          && amp_n > 0.5 && admittance_high_a > admittance_low_a && admittance_low_a > 0.0
          && xo_g_low_s > 0.0 && xo_g_high_s > 0.0 && xi_c_low_f >= 0.0 && xi_c_high_f >= 0.0
          && xo_c_low_f >= 0.0 && xo_c_high_f >= 0.0 && x_c_low_f >= 0.0 && x_c_high_f >= 0.0
          && drain_is_a > 0.0 && drain_n > 0.5 && drain_m > 0.0 && drain_sigma >= 0.0
          && drain_sigma < 0.5
          && drain_theta_mobility >= 0.0 && drain_theta_saturation >= 0.0 && temp_c > -273.0))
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

  // q at x = (v - vt) / (n ut), by newton in ln q from above the root, where 2 q + ln q is
  // convex
  function automatic real ekv_charge(input real normalized);
    real y;
    real step;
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

  // large-signal drain current, fitted to the amplifier's i-v grid and to its gm run at once:
  // the forward charge qf from the source, the reverse charge qr from the drain through m,
  // dibl through sigma, and mobility (on qf + qr) and velocity saturation (on qf - qr) in
  // place of theta. its own is, n and vt reach the milliamperes of the grid, where the
  // small-signal fit does not. the body and source are at vss. its slopes are left in
  // drain_gm_s and drain_gds_s
  function automatic real drain_current_a(input real vg, input real vd);
    real slope_v;
    real forward;
    real qf;
    real qr;
    real sign;
    real charge;
    real denominator;
    real by_forward;
    real by_reverse;
    slope_v = drain_n * ut_v;
    forward = (vg - drain_vt_v + drain_sigma * (vd - vg)) / slope_v;
    qf = ekv_charge(forward);
    qr = ekv_charge(forward - drain_m * vd / slope_v);
    sign = (qf >= qr) ? 1.0 : -1.0;
    charge = qf * qf + qf - qr * qr - qr;
    denominator = 1.0 + drain_theta_mobility * (qf + qr) + drain_theta_saturation * sign * (qf - qr);

    // di/dx at each end, with dq/dx = q / (2 q + 1)
    by_forward = ((2.0 * qf + 1.0) * denominator
                  - charge * (drain_theta_mobility + sign * drain_theta_saturation))
                 * qf / (2.0 * qf + 1.0) * drain_is_a / (denominator * denominator * slope_v);
    by_reverse = (-(2.0 * qr + 1.0) * denominator
                  - charge * (drain_theta_mobility - sign * drain_theta_saturation))
                 * qr / (2.0 * qr + 1.0) * drain_is_a / (denominator * denominator * slope_v);
    drain_gm_s = (by_forward + by_reverse) * (1.0 - drain_sigma);
    drain_gds_s = by_forward * drain_sigma + by_reverse * (drain_sigma - drain_m);
    return drain_is_a * charge / denominator;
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

  // large signal with the rail at xo. xi is bias + a cos(wt), and rf holds xo's mean at the
  // same bias. at harmonics xo sees only its capacitance ch (c2 with cx in series with c1),
  // which takes the drive current i + re(k e^jwt) less the drain current, so xo rests on the
  // triode region as it swings down. k is what the network delivers at the fundamental:
  //   k = -(y1 - jw cm) a - (y2 - gds0 - jw ch) v2
  // with v2 the fundamental of xo. newton on the bias, xo at wt = pi and k makes xo periodic,
  // its mean the bias and k consistent, each pass one trapezoidal cycle of xo carrying the
  // sensitivities to those four. the fundamental of the drain current, less gds0 v2 (the
  // network's gxo already holds it), over a is the large-signal gm with its quadrature part,
  // both kept as fractions of the small-signal drain gm, gm0. the trapezoidal cycle turns
  // jw ch into j wt ch, wt = w tan(pi/n)/(pi/n), which takes the place of jw ch in k and in
  // the fundamental, so that both are exact for the sampled cycle

  function automatic real absolute(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // small-signal point of the drain model, then the linear solution at the first amplitude
  function automatic void rail_start(input int c);
    real i;
    real bias_v;
    real current;
    real w;
    real c1;
    real c2;
    real cx;
    real ch;
    real g1;
    real b1;
    real g2;
    real b2;
    real wt;
    real magnitude;
    real v2_re;
    real v2_im;
    i = drive_current_a(c);
    bias_v = gate_voltage_v(i);
    for (int iteration = 0; iteration < 100; iteration++) begin
      current = drain_current_a(bias_v, bias_v);
      bias_v = bias_v - (current - i) / (drain_gm_s + drain_gds_s);
      if (absolute(current - i) < 1.0e-12 * i) break;
    end
    void'(drain_current_a(bias_v, bias_v));
    rail_gm0_s[c] = drain_gm_s;
    rail_gds0_s[c] = drain_gds_s;

    w = 2.0 * pi * frequency_hz;
    c1 = between(xi_c_low_f, xi_c_high_f, i) + load_xi_f;
    c2 = between(xo_c_low_f, xo_c_high_f, i) + load_xo_f;
    cx = between(x_c_low_f, x_c_high_f, i) + c0_f;
    ch = c2 + cx * c1 / (cx + c1);
    wt = w * $tan(pi / cycle_points) / (pi / cycle_points);

    // v2 = -(y1 + gm0 - jw cm) a / y2 and k = -(y1 - jw cm) a - (y2 - gds0 - jw ch) v2
    g1 = between(xi_g_low_s, xi_g_high_s, i);
    b1 = w * (c1 - between(cm_low_f, cm_high_f, i));
    g2 = xo_conductance_s(i);
    b2 = w * c2;
    magnitude = g2 * g2 + b2 * b2;
    v2_re = -((g1 + drain_gm_s) * g2 + b1 * b2) / magnitude * table_start_v;
    v2_im = -(b1 * g2 - (g1 + drain_gm_s) * b2) / magnitude * table_start_v;
    rail_amplitude_v[c] = table_start_v;
    rail_bias_v[c] = bias_v;
    rail_start_v[c] = bias_v - v2_re;
    rail_drive_re_a[c] = -g1 * table_start_v - (g2 - drain_gds_s) * v2_re + (b2 - wt * ch) * v2_im;
    rail_drive_im_a[c] = -b1 * table_start_v - (g2 - drain_gds_s) * v2_im - (b2 - wt * ch) * v2_re;
  endfunction

  function automatic void rail_solve(input int c, input real a);
    real i;
    real w;
    real c1;
    real c2;
    real cx;
    real ch;
    real cm;
    real gds0;
    real a1_re;
    real a1_im;
    real b2_re;
    real b2_im;
    real wt;
    real half_step;
    real scale;
    real x [0:3];
    real sensitivity [0:3];
    real direct [0:3];
    real next_direct [0:3];
    real mean_sensitivity [0:3];
    real v2_re_sensitivity [0:3];
    real v2_im_sensitivity [0:3];
    real jacobian [0:3][0:4];
    real correction [0:3];
    real xo_v;
    real next_v;
    real gate_v;
    real drive_a;
    real current;
    real flow;
    real gds_now;
    real residual;
    real newton_step;
    real cos_t;
    real sin_t;
    real mean_v;
    real v2_re;
    real v2_im;
    real pivot;
    real factor;
    real low_v;
    real high_v;
    real last_x [0:3];
    real last_cycle [1:cycle_points];
    real misfit;
    real last_misfit;
    real step_share;
    bit converged;

    i = drive_current_a(c);
    w = 2.0 * pi * frequency_hz;
    c1 = between(xi_c_low_f, xi_c_high_f, i) + load_xi_f;
    c2 = between(xo_c_low_f, xo_c_high_f, i) + load_xo_f;
    cx = between(x_c_low_f, x_c_high_f, i) + c0_f;
    ch = c2 + cx * c1 / (cx + c1);
    cm = between(cm_low_f, cm_high_f, i);
    gds0 = rail_gds0_s[c];
    a1_re = between(xi_g_low_s, xi_g_high_s, i);
    a1_im = w * (c1 - cm);
    b2_re = xo_conductance_s(i) - gds0;
    wt = w * $tan(pi / cycle_points) / (pi / cycle_points);
    b2_im = w * c2 - wt * ch;
    half_step = 1.0 / (frequency_hz * cycle_points * 2.0 * ch);

    // from the last solution, scaled to this amplitude
    scale = a / rail_amplitude_v[c];
    x[0] = rail_bias_v[c];
    x[1] = x[0] + (rail_start_v[c] - x[0]) * scale;
    x[2] = rail_drive_re_a[c] * scale;
    x[3] = rail_drive_im_a[c] * scale;

    converged = 1'b0;
    for (int iteration = 0; iteration < rail_iterations && !converged; iteration++) begin

      // one cycle of xo from wt = pi, where the amplifier is off and xo is at its top, so that
      // a poor start does not strike the triode region and ring in the trapezoidal steps
      xo_v = x[1];
      current = drain_current_a(x[0] - a, xo_v);
      flow = i - x[2] - current;
      gds_now = drain_gds_s;
      for (int k = 0; k < 4; k++) begin
        direct[k] = (k == 0) ? -drain_gm_s : ((k == 2) ? -1.0 : 0.0);
        sensitivity[k] = (k == 1) ? 1.0 : 0.0;
        mean_sensitivity[k] = 0.0;
        v2_re_sensitivity[k] = 0.0;
        v2_im_sensitivity[k] = 0.0;
      end
      mean_v = 0.0;
      v2_re = 0.0;
      v2_im = 0.0;
      low_v = xo_v;
      high_v = xo_v;
      for (int point = 1; point <= cycle_points; point++) begin
        cos_t = -$cos(2.0 * pi * point / cycle_points);
        sin_t = -$sin(2.0 * pi * point / cycle_points);
        gate_v = x[0] + a * cos_t;
        drive_a = i + x[2] * cos_t - x[3] * sin_t;

        // trapezoidal step, newton from the last pass's xo there, or on the first pass from
        // the explicit step
        next_v = (iteration > 0) ? last_cycle[point] : xo_v + 2.0 * half_step * flow;
        for (int inner = 0; inner < 50; inner++) begin
          current = drain_current_a(gate_v, next_v);
          residual = next_v - xo_v - half_step * (flow + drive_a - current);
          newton_step = residual / (1.0 + half_step * drain_gds_s);
          next_v = next_v - newton_step;
          if (newton_step < 1.0e-10 && newton_step > -1.0e-10) break;
        end
        last_cycle[point] = next_v;

        next_direct[0] = -drain_gm_s;
        next_direct[1] = 0.0;
        next_direct[2] = cos_t;
        next_direct[3] = -sin_t;
        for (int k = 0; k < 4; k++) begin
          sensitivity[k] = (sensitivity[k] * (1.0 - half_step * gds_now)
                            + half_step * (direct[k] + next_direct[k]))
                           / (1.0 + half_step * drain_gds_s);
          mean_sensitivity[k] = mean_sensitivity[k] + sensitivity[k] / cycle_points;
          v2_re_sensitivity[k] = v2_re_sensitivity[k] + 2.0 * sensitivity[k] * cos_t / cycle_points;
          v2_im_sensitivity[k] = v2_im_sensitivity[k] - 2.0 * sensitivity[k] * sin_t / cycle_points;
        end
        xo_v = next_v;
        flow = drive_a - current;
        gds_now = drain_gds_s;
        for (int k = 0; k < 4; k++) direct[k] = next_direct[k];
        mean_v = mean_v + xo_v / cycle_points;
        v2_re = v2_re + 2.0 * xo_v * cos_t / cycle_points;
        v2_im = v2_im - 2.0 * xo_v * sin_t / cycle_points;
        if (xo_v < low_v) low_v = xo_v;
        if (xo_v > high_v) high_v = xo_v;
      end

      // periodic, mean at the bias, k consistent
      jacobian[0][4] = -(xo_v - x[1]);
      jacobian[1][4] = -(mean_v - x[0]);
      jacobian[2][4] = -(x[2] + a1_re * a + b2_re * v2_re - b2_im * v2_im);
      jacobian[3][4] = -(x[3] + a1_im * a + b2_re * v2_im + b2_im * v2_re);
      for (int k = 0; k < 4; k++) begin
        jacobian[0][k] = sensitivity[k] - ((k == 1) ? 1.0 : 0.0);
        jacobian[1][k] = mean_sensitivity[k] - ((k == 0) ? 1.0 : 0.0);
        jacobian[2][k] = ((k == 2) ? 1.0 : 0.0) + b2_re * v2_re_sensitivity[k] - b2_im * v2_im_sensitivity[k];
        jacobian[3][k] = ((k == 3) ? 1.0 : 0.0) + b2_re * v2_im_sensitivity[k] + b2_im * v2_re_sensitivity[k];
      end

      // a pass that leaves a larger misfit than the last goes back along its step by halves
      misfit = (absolute(jacobian[0][4]) + absolute(jacobian[1][4])) / a
               + (absolute(jacobian[2][4]) + absolute(jacobian[3][4])) / (a * wt * ch);
      if (iteration > 0 && misfit > last_misfit && step_share > 1.0 / 64.0) begin
        step_share = step_share / 2.0;
        for (int k = 0; k < 4; k++) x[k] = last_x[k] + step_share * correction[k];
        continue;
      end
      last_misfit = misfit;

      // gaussian elimination with partial pivoting
      for (int column = 0; column < 4; column++) begin
        int best;
        best = column;
        for (int row = column + 1; row < 4; row++)
          if (absolute(jacobian[row][column]) > absolute(jacobian[best][column])) best = row;
        for (int k = 0; k < 5; k++) begin
          pivot = jacobian[column][k];
          jacobian[column][k] = jacobian[best][k];
          jacobian[best][k] = pivot;
        end
        for (int row = column + 1; row < 4; row++) begin
          factor = jacobian[row][column] / jacobian[column][column];
          for (int k = column; k < 5; k++) jacobian[row][k] = jacobian[row][k] - factor * jacobian[column][k];
        end
      end
      for (int row = 3; row >= 0; row--) begin
        correction[row] = jacobian[row][4];
        for (int k = row + 1; k < 4; k++) correction[row] = correction[row] - jacobian[row][k] * correction[k];
        correction[row] = correction[row] / jacobian[row][row];
      end

      // the cycle just run stands once newton moves xo by under 1e-5 of a, since the next
      // move would be far smaller
      converged = absolute(correction[0]) < 1.0e-5 * a && absolute(correction[1]) < 1.0e-5 * a
                  && absolute(correction[2]) < 1.0e-5 * a * wt * ch
                  && absolute(correction[3]) < 1.0e-5 * a * wt * ch;
      if (converged) begin
        rail_xo_low_v = low_v;
        rail_xo_high_v = high_v;

        // drain current's fundamental k - j wt ch v2, less gds0 v2
        rail_gm_ratio = (x[2] + wt * ch * v2_im - gds0 * v2_re) / (a * rail_gm0_s[c]);
        rail_quadrature_ratio = (x[3] - wt * ch * v2_re - gds0 * v2_im) / (a * rail_gm0_s[c]);
      end

      // a far start can throw newton out of reach of the triode region, so no pass moves the
      // bias or xo by more than a tenth of a
      step_share = 0.1 * a / (absolute(correction[0]) + absolute(correction[1]) + 1.0e-30);
      if (step_share > 1.0) step_share = 1.0;
      for (int k = 0; k < 4; k++) begin
        last_x[k] = x[k];
        x[k] = x[k] + step_share * correction[k];
      end
    end
    if (!converged)
      $fatal(1, "luano_model: no periodic xo at code %0d, xi amplitude %g V", c, a);

    rail_amplitude_v[c] = a;
    rail_bias_v[c] = x[0];
    rail_start_v[c] = x[1];
    rail_drive_re_a[c] = x[2];
    rail_drive_im_a[c] = x[3];
  endfunction

  function automatic void fill_table(input int c, input int last);
    if (c0_f != table_c0_f) begin
      for (int code = 0; code < 32; code++) table_filled[code] = 0;
      table_c0_f = c0_f;
    end
    if (table_filled[c] == 0) rail_start(c);
    while (table_filled[c] <= last) begin
      rail_solve(c, table_start_v * $pow(2.0, table_filled[c] / 8.0));
      gm_table[c][table_filled[c]] = rail_gm_ratio;
      quadrature_table[c][table_filled[c]] = rail_quadrature_ratio;
      table_filled[c] = table_filled[c] + 1;
    end
  endfunction

  // gm(a) from the table as a fraction of the small-signal gm, log-linear, with its quadrature
  // part left in table_quadrature_ratio. below the table's first point both are joined to
  // their small-signal values in a^2, and past its last one the current pulses give
  // gm = 2 i / a
  real table_quadrature_ratio;

  function automatic real table_ratio(input int c, input real a);
    real position;
    int k;
    real share;
    if (a <= 0.0) begin
      table_quadrature_ratio = 0.0;
      return 1.0;
    end
    if (a < table_start_v) begin
      fill_table(c, 0);
      share = (a / table_start_v) * (a / table_start_v);
      table_quadrature_ratio = quadrature_table[c][0] * share;
      return 1.0 + (gm_table[c][0] - 1.0) * share;
    end
    position = 8.0 * $ln(a / table_start_v) / $ln(2.0);
    k = $rtoi(position);
    if (k >= table_points - 1) begin
      fill_table(c, table_points - 1);
      share = table_start_v * $pow(2.0, (table_points - 1) / 8.0) / a;
      table_quadrature_ratio = quadrature_table[c][table_points - 1] * share;
      return gm_table[c][table_points - 1] * share;
    end
    fill_table(c, k + 1);
    share = position - k;
    table_quadrature_ratio = quadrature_table[c][k] + share * (quadrature_table[c][k + 1] - quadrature_table[c][k]);
    return gm_table[c][k] + share * (gm_table[c][k + 1] - gm_table[c][k]);
  endfunction

  function automatic real transconductance_s(input int c, input real a);
    return small_signal_gm_s(drive_current_a(c)) * table_ratio(c, a);
  endfunction

  function automatic real quadrature_s(input int c, input real a);
    void'(table_ratio(c, a));
    return small_signal_gm_s(drive_current_a(c)) * table_quadrature_ratio;
  endfunction

  function automatic real negres_ohm(input int c, input real a);
    real i;
    real gm0;
    real in_phase;
    i = drive_current_a(c);
    gm0 = small_signal_gm_s(i);
    in_phase = gm0 * table_ratio(c, a);
    return network_negres_ohm(in_phase,
                              between(cm_low_f, cm_high_f, i)
                              - gm0 * table_quadrature_ratio / (2.0 * pi * frequency_hz),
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

  // r(a) falls with a: up the table to the first amplitude where r is down to the esr, so
  // that the table is filled no further, then bisect in log a below it
  function automatic real steady_amplitude(input int c);
    real low_v;
    real high_v;
    real middle_v;
    if (negres_ohm(c, 0.0) <= esr_ohm) return 0.0;
    low_v = floor_v;
    high_v = table_start_v;
    for (int k = 0; k < table_points && negres_ohm(c, high_v) > esr_ohm; k++) begin
      low_v = high_v;
      high_v = table_start_v * $pow(2.0, (k + 1) / 8.0);
    end
    if (negres_ohm(c, high_v) > esr_ohm) return high_v;
    for (int iteration = 0; iteration < 60; iteration++) begin
      middle_v = $sqrt(low_v * high_v);
      if (negres_ohm(c, middle_v) > esr_ohm) low_v = middle_v;
      else high_v = middle_v;
    end
    return $sqrt(low_v * high_v);
  endfunction

  // start-up from the thermal floor to threshold_v, an estimate from the envelope equation:
  // t = integral of 2 lm / (r(a) - esr) d(ln a), by the midpoint rule. -1 where the envelope
  // settles at or below the threshold
  function automatic real startup_time_s(input int c, input real threshold_v);
    int steps;
    real step;
    real total_s;
    real a;
    if (steady_amplitude(c) <= threshold_v) return -1.0;
    steps = $rtoi(startup_points * $ln(threshold_v / floor_v) / $ln(2.0)) + 1;
    step = $ln(threshold_v / floor_v) / steps;
    total_s = 0.0;
    for (int k = 0; k < steps; k++) begin
      a = floor_v * $exp((k + 0.5) * step);
      total_s = total_s + 2.0 * motional_inductance_h * step / (negres_ohm(c, a) - esr_ohm);
    end
    return total_s;
  endfunction

  // figures of one code for the model bench: +report=CODE with +rise=VOLTS, the start-up
  // threshold, and +amplitude=VOLTS for -R at that amplitude
  function automatic void report(input int c);
    real rise_v;
    real at_v;
    real steady_v;
    real startup_s;
    if (!$value$plusargs("rise=%g", rise_v)) $fatal(1, "luano_model: +report needs +rise=VOLTS");
    steady_v = steady_amplitude(c);
    $display("report_code = %0d", c);
    $display("steady_amplitude_v = %.6g", steady_v);
    if (steady_v > 0.0) begin
      rail_solve(c, steady_v);
      $display("bias_v = %.6g", rail_bias_v[c]);
      $display("xo_low_v = %.6g", rail_xo_low_v);
      $display("xo_high_v = %.6g", rail_xo_high_v);
    end
    startup_s = startup_time_s(c, rise_v);
    $display("startup_reaches = %0d", startup_s > 0.0);
    if (startup_s > 0.0) $display("startup_s = %.6g", startup_s);
    if ($value$plusargs("amplitude=%g", at_v))
      $display("negres_at_amplitude_ohm = %.6g", negres_ohm(c, at_v));
  endfunction

  // set-up

  initial begin
    string path;
    int report_code;
    esr_ohm = 60.0;
    c0_f = 3.0e-12;
    amplitude_v = floor_v;
    flag_off = $test$plusargs("no_flag");
    osc_ok = flag_off ? 1'bx : 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "luano_model: no +params=PATH");
    read_params(path);
    void'($value$plusargs("esr=%g", esr_ohm));
    void'($value$plusargs("c0=%g", c0_f));
    if ($value$plusargs("report=%d", report_code)) report(report_code);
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
