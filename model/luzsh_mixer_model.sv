// Real-number model of the Luzsh mixer after the mismatch analysis of "Characterization of
// LO Leakage Behavior in Transconductance Mixers" (Le, Tran, Han, Lee), Section II, carried
// to four LO phases. The RF part of each transconductor half's current passes its quad's
// source node by the complex transfer H_S, while the low-frequency products pass it whole.
// Each quad's four switches follow the EKV law, and its source node sits where they carry
// the half's current, so the RF current splits by the switches' conductances. The node's
// own conductance turns the LO's ripple on it into quad current. The drain currents,
// crossed on quad N, are integrated on the IF loads with the quads' own output
// conductance, and the model steps its own time and writes the DFT bins of v_IFP - v_IFN.

module luzsh_mixer_model;
  import luzsh_args_pkg::*;
  import luzsh_mixer_pkg::*;

  localparam int PHASE_DEGREES[4] = '{0, 90, 180, 270};

  // time
  real f_lo, t_start, t_stop, dt, t;
  int steps_per_lo, first_step, stop_step;

  // source tones
  int ntones;
  real f[2], a[2], p[2];

  // input network and transconductor
  real A_BB, hin_phase, delta_a_bb, delta_phi;
  real I_dc, delta_i, g_m, delta_gm, alpha2, delta_alpha2, alpha3, delta_alpha3;
  real I_dcP, I_dcN, g_mP, g_mN, alpha2_P, alpha2_N, alpha3_P, alpha3_N;
  real v_P, v_N, v_SP, v_SN;

  // source nodes
  real hs_mag, delta_hs, hs_phase, delta_hs_phase, H_SP, H_SN, i_SP, i_SN;

  // LO and quads
  real a_lo, t_d_p, t_d_n, v_s_p, v_s_n, i_spec_p, i_spec_n, g_out_p, g_out_n, g_out;
  real g_node_p, g_node_n, node_p, node_n, i_QP, i_QN;
  real lo_node_p, lo_node_n, lo_mean_p, lo_mean_n, lo_sum_p, lo_sum_n;
  real lo_ring_p[], lo_ring_n[];
  real delta_a_lo[4], delta_phase_lo[4], offset_p[4], offset_n[4];
  real gate_p[4], gate_n[4];
  real share_Ap, share_An, i_PA, i_PB, i_NA, i_NB, i_IFP, i_IFN;

  // loads
  real vdd, R, delta_r, c_load, delta_c, r_if, c_if;
  real R_P, R_N, c_P, c_N;
  real s_PP, s_PN, s_NN, determinant, rhs_P, rhs_N;
  real v_IFP, v_IFN, v_diff;

  // output
  string out_path;
  int nout, fd;
  real fo[], sum_cos[], sum_sin[];
  real periods, amplitude, phase;

  initial begin
    f_lo = real_arg("f_lo");
    steps_per_lo = $test$plusargs("steps_per_lo=") ? integer_arg("steps_per_lo") : 128;
    t_start = real_arg("t_start");
    t_stop = real_arg("t_stop");

    ntones = integer_arg("ntones");
    for (int m = 0; m < 2; m++) begin
      f[m] = real_arg($sformatf("f%0d", m + 1));
      a[m] = real_arg($sformatf("a%0d", m + 1));
      p[m] = real_arg($sformatf("p%0d", m + 1));
    end

    A_BB = real_arg("hin_mag");
    hin_phase = real_arg("hin_phase");
    delta_a_bb = real_arg("delta_a_bb");
    delta_phi = real_arg("delta_phi");

    I_dc = real_arg("i_dc");
    delta_i = real_arg("delta_i");
    g_m = real_arg("g_m");
    delta_gm = real_arg("delta_gm");
    alpha2 = real_arg("alpha2");
    delta_alpha2 = real_arg("delta_alpha2");
    alpha3 = real_arg("alpha3");
    delta_alpha3 = real_arg("delta_alpha3");

    hs_mag = real_arg("hs_mag");
    delta_hs = real_arg("delta_hs");
    hs_phase = real_arg("hs_phase");
    delta_hs_phase = real_arg("delta_hs_phase");

    a_lo = real_arg("a_lo");
    foreach (PHASE_DEGREES[k]) begin
      delta_a_lo[k] = real_arg($sformatf("delta_a_lo_%0d", PHASE_DEGREES[k]));
      delta_phase_lo[k] = real_arg($sformatf("delta_phase_lo_%0d", PHASE_DEGREES[k]));
      offset_p[k] = real_arg($sformatf("offset_p_%0d", PHASE_DEGREES[k]));
      offset_n[k] = real_arg($sformatf("offset_n_%0d", PHASE_DEGREES[k]));
    end
    t_d_p = real_arg("t_d_p");
    t_d_n = real_arg("t_d_n");
    v_s_p = real_arg("v_s_p");
    v_s_n = real_arg("v_s_n");
    i_spec_p = real_arg("i_spec_p");
    i_spec_n = real_arg("i_spec_n");
    g_out_p = real_arg("g_out_p");
    g_out_n = real_arg("g_out_n");
    g_node_p = real_arg("g_node_p");
    g_node_n = real_arg("g_node_n");

    vdd = real_arg("vdd");
    R = real_arg("r_load");
    delta_r = real_arg("delta_r");
    c_load = real_arg("c_load");
    delta_c = real_arg("delta_c");
    r_if = real_arg("r_if");
    c_if = real_arg("c_if");

    out_path = string_arg("out");
    nout = integer_arg("nout");
    if (nout < 1) $fatal(1, "+nout=%0d asks for no frequency", nout);
    fo = new[nout];
    sum_cos = new[nout];
    sum_sin = new[nout];
    foreach (fo[k]) begin
      fo[k] = real_arg($sformatf("fo%0d", k + 1));
      sum_cos[k] = 0.0;
      sum_sin[k] = 0.0;
    end

    // halves P and N
    I_dcP = I_dc * (1.0 + delta_i / 2.0);
    I_dcN = I_dc * (1.0 - delta_i / 2.0);
    g_mP = g_m * (1.0 + delta_gm / 2.0);
    g_mN = g_m * (1.0 - delta_gm / 2.0);
    alpha2_P = alpha2 + delta_alpha2 / 2.0;
    alpha2_N = alpha2 - delta_alpha2 / 2.0;
    alpha3_P = alpha3 + delta_alpha3 / 2.0;
    alpha3_N = alpha3 - delta_alpha3 / 2.0;
    H_SP = hs_mag * (1.0 + delta_hs / 2.0);
    H_SN = hs_mag * (1.0 - delta_hs / 2.0);
    R_P = R * (1.0 + delta_r / 2.0);
    R_N = R * (1.0 - delta_r / 2.0);
    c_P = c_load * (1.0 + delta_c / 2.0);
    c_N = c_load * (1.0 - delta_c / 2.0);

    // checks
    if (steps_per_lo < 8) $fatal(1, "+steps_per_lo=%0d is under 8", steps_per_lo);
    if (ntones < 0 || ntones > 2) $fatal(1, "+ntones=%0d is not 0, 1 or 2", ntones);
    if (!(f_lo > 0.0)) $fatal(1, "+f_lo must be positive");
    if (!(t_start >= 0.0 && t_stop > t_start)) $fatal(1, "the window %g to %g s is empty", t_start, t_stop);
    if (!(H_SP > 0.0 && H_SN > 0.0)) $fatal(1, "a source-node transfer is not positive");
    if (!(v_s_p > 0.0 && v_s_n > 0.0)) $fatal(1, "+v_s_p and +v_s_n must be positive");
    if (!(i_spec_p > 0.0 && i_spec_n > 0.0)) $fatal(1, "+i_spec_p and +i_spec_n must be positive");
    if (!(g_out_p >= 0.0 && g_out_n >= 0.0)) $fatal(1, "a quad output conductance is negative");
    if (!(g_node_p >= 0.0 && g_node_n >= 0.0)) $fatal(1, "a source-node conductance is negative");
    if (!(R_P > 0.0 && R_N > 0.0 && r_if > 0.0)) $fatal(1, "a load resistance is not positive");
    if (!(c_P >= 0.0 && c_N >= 0.0 && c_if >= 0.0)) $fatal(1, "a load capacitance is negative");

    // window
    dt = 1.0 / (f_lo * steps_per_lo);
    first_step = $rtoi($ceil(t_start / dt - 1.0e-6));
    stop_step = $rtoi($ceil(t_stop / dt - 1.0e-6));
    if (stop_step <= first_step) $fatal(1, "the window %g to %g s holds no step", t_start, t_stop);
    foreach (fo[k]) begin
      periods = fo[k] * (stop_step - first_step) * dt;
      if (fo[k] < 0.0 || periods - $floor(periods + 0.5) > 1.0e-3 || $floor(periods + 0.5) - periods > 1.0e-3)
        $fatal(1, "+fo%0d=%g Hz has %.4f periods in the window, not a whole number", k + 1, fo[k], periods);
    end

    // Backward Euler for the loads, (C/dt + G) v = C/dt v_old + b. Trapezoidal would
    // ring almost undamped when the load capacitance is made vanishingly small.
    // The quads' output conductance sits between IFP and IFN like r_if, since
    // each pushes its drain pairs' difference against their voltage difference.
    g_out = (g_out_p + g_out_n) / 2.0;
    s_PP = (c_P + c_if) / dt + 1.0 / R_P + 1.0 / r_if + g_out;
    s_PN = -c_if / dt - 1.0 / r_if - g_out;
    s_NN = (c_N + c_if) / dt + 1.0 / R_N + 1.0 / r_if + g_out;
    determinant = s_PP * s_NN - s_PN * s_PN;

    // starting point
    v_IFP = vdd - R_P * I_dc;
    v_IFN = vdd - R_N * I_dc;
    node_p = 0.0;
    node_n = 0.0;
    lo_node_p = 0.0;
    lo_node_n = 0.0;
    lo_ring_p = new[steps_per_lo];
    lo_ring_n = new[steps_per_lo];

    for (int n = 0; n < stop_step; n++) begin
      t = n * dt;

      // input network
      // v_S is the drive as the RF current sees it past the source node
      v_P = 0.0;
      v_N = 0.0;
      v_SP = 0.0;
      v_SN = 0.0;
      for (int m = 0; m < ntones; m++) begin
        v_P += A_BB * (1.0 + delta_a_bb / 2.0) * a[m] * $cos(2.0 * PI * f[m] * t + p[m] + hin_phase + delta_phi);
        v_N -= A_BB * (1.0 - delta_a_bb / 2.0) * a[m] * $cos(2.0 * PI * f[m] * t + p[m] + hin_phase);
        v_SP += H_SP * A_BB * (1.0 + delta_a_bb / 2.0) * a[m]
                * $cos(2.0 * PI * f[m] * t + p[m] + hin_phase + delta_phi + hs_phase + delta_hs_phase / 2.0);
        v_SN -= H_SN * A_BB * (1.0 - delta_a_bb / 2.0) * a[m]
                * $cos(2.0 * PI * f[m] * t + p[m] + hin_phase + hs_phase - delta_hs_phase / 2.0);
      end

      // transconductor halves into the source nodes
      i_SP = source_current(I_dcP, g_mP, alpha2_P, alpha3_P, v_P, v_SP);
      i_SN = source_current(I_dcN, g_mN, alpha2_N, alpha3_N, v_N, v_SN);

      // LO at each quad's gates
      foreach (gate_p[k]) begin
        gate_p[k] = lo_gate(a_lo, delta_a_lo[k], delta_phase_lo[k], f_lo, t, t_d_p, k);
        gate_n[k] = lo_gate(a_lo, delta_a_lo[k], delta_phase_lo[k], f_lo, t, t_d_n, k);
      end
      if (!(i_SP > 0.0 && i_SN > 0.0)) $fatal(1, "a quad carries no current at %g s", t);

      // V_LO is the source node as the LO alone sets it, where the switches carry the
      // quad's DC current plus g_node (V_LO - mean V_LO). The node conductance takes its
      // current from V_LO rather than from the node, which leaves the RF to H_S, since
      // H_S already holds the node's loss at RF. The mean is over the last LO period and
      // starts at the first step's node.
      if (n == 0) begin
        lo_node_p = source_node(gate_p, offset_p, i_spec_p, v_s_p, I_dcP, 0.0, 0.0, 0.0);
        lo_node_n = source_node(gate_n, offset_n, i_spec_n, v_s_n, I_dcN, 0.0, 0.0, 0.0);
        foreach (lo_ring_p[k]) begin
          lo_ring_p[k] = lo_node_p;
          lo_ring_n[k] = lo_node_n;
        end
        lo_sum_p = lo_node_p * steps_per_lo;
        lo_sum_n = lo_node_n * steps_per_lo;
      end
      lo_mean_p = lo_sum_p / steps_per_lo;
      lo_mean_n = lo_sum_n / steps_per_lo;
      lo_node_p = source_node(gate_p, offset_p, i_spec_p, v_s_p, I_dcP, g_node_p, lo_mean_p, lo_node_p);
      lo_node_n = source_node(gate_n, offset_n, i_spec_n, v_s_n, I_dcN, g_node_n, lo_mean_n, lo_node_n);
      lo_sum_p += lo_node_p - lo_ring_p[n % steps_per_lo];
      lo_sum_n += lo_node_n - lo_ring_n[n % steps_per_lo];
      lo_ring_p[n % steps_per_lo] = lo_node_p;
      lo_ring_n[n % steps_per_lo] = lo_node_n;

      // quad current, i_Q = i_S + g_node (V_LO - mean V_LO)
      i_QP = i_SP + g_node_p * (lo_node_p - lo_mean_p);
      i_QN = i_SN + g_node_n * (lo_node_n - lo_mean_n);
      if (!(i_QP > 0.0 && i_QN > 0.0)) $fatal(1, "a quad carries no current at %g s", t);
      node_p = source_node(gate_p, offset_p, i_spec_p, v_s_p, i_QP, 0.0, 0.0, node_p);
      node_n = source_node(gate_n, offset_n, i_spec_n, v_s_n, i_QN, 0.0, 0.0, node_n);

      // quad split
      share_Ap = share_a(gate_p, offset_p, i_spec_p, v_s_p, node_p);
      share_An = share_a(gate_n, offset_n, i_spec_n, v_s_n, node_n);
      i_PA = share_Ap * i_QP;
      i_PB = (1.0 - share_Ap) * i_QP;
      i_NA = share_An * i_QN;
      i_NB = (1.0 - share_An) * i_QN;

      // IF nodes, quad N crossed
      i_IFP = i_PA + i_NB;
      i_IFN = i_PB + i_NA;

      // loads
      rhs_P = ((c_P + c_if) * v_IFP - c_if * v_IFN) / dt + vdd / R_P - i_IFP;
      rhs_N = ((c_N + c_if) * v_IFN - c_if * v_IFP) / dt + vdd / R_N - i_IFN;
      v_IFP = (s_NN * rhs_P - s_PN * rhs_N) / determinant;
      v_IFN = (s_PP * rhs_N - s_PN * rhs_P) / determinant;
      if (!is_finite(v_IFP) || !is_finite(v_IFN))
        $fatal(1, "the IF nodes are not finite at %g s", t);

      // DFT window
      if (n >= first_step) begin
        v_diff = v_IFP - v_IFN;
        foreach (fo[k]) begin
          sum_cos[k] += v_diff * $cos(2.0 * PI * fo[k] * t);
          sum_sin[k] += v_diff * $sin(2.0 * PI * fo[k] * t);
        end
      end
    end

    // tones file
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out_path);
    $fwrite(fd, "frequency_hz amplitude_v phase_rad\n");
    foreach (fo[k]) begin
      if (fo[k] == 0.0) begin
        amplitude = sum_cos[k] / (stop_step - first_step);
        phase = 0.0;
      end else begin
        amplitude = 2.0 * $sqrt(sum_cos[k] * sum_cos[k] + sum_sin[k] * sum_sin[k]) / (stop_step - first_step);
        phase = $atan2(-sum_sin[k], sum_cos[k]);
      end
      if (!is_finite(amplitude)) $fatal(1, "the bin at %g Hz is not finite", fo[k]);
      $fwrite(fd, "%.17g %.17g %.17g\n", fo[k], amplitude, phase);
    end
    $fclose(fd);
    $finish;
  end

endmodule
