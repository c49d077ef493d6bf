// Equations of the mixer model, one function a stage

package luzsh_mixer_pkg;

  localparam real PI = 3.14159265358979323846;

  // transconductor half, i = I_dc + g_m (v + alpha2 v^2 + alpha3 v^3)
  function automatic real transconductor(real I_dc, real g_m, real alpha2, real alpha3, real v);
    return I_dc + g_m * (v + alpha2 * v * v + alpha3 * v * v * v);
  endfunction

  // The same current as it reaches the quad. The source node's capacitance acts
  // on the RF only, so the linear term takes the drive past H_S (v_s) and the
  // products near DC keep the drive at the gate.
  function automatic real source_current(real I_dc, real g_m, real alpha2, real alpha3, real v, real v_s);
    return transconductor(I_dc, g_m, alpha2, alpha3, v) + g_m * (v_s - v);
  endfunction

  // LO phase k (0, 1, 2, 3 for 0, 90, 180, 270 degrees) at the gate of a quad delayed by t_d
  function automatic real lo_gate(real a_lo, real delta_a_lo, real delta_phase_lo,
                                  real f_lo, real t, real t_d, int k);
    return a_lo * (1.0 + delta_a_lo) * $cos(2.0 * PI * f_lo * (t - t_d) - k * PI / 2.0 + delta_phase_lo);
  endfunction

  // One switch after the EKV interpolation, I = i_spec ln^2(1 + e^x) with x its
  // overdrive over v_s (2 n U_T). Written so that e^x never overflows.
  function automatic real softplus(real x);
    return x > 0.0 ? x + $ln(1.0 + $exp(-x)) : $ln(1.0 + $exp(x));
  endfunction

  function automatic real logistic(real x);
    return x > 0.0 ? 1.0 / (1.0 + $exp(-x)) : $exp(x) / (1.0 + $exp(x));
  endfunction

  function automatic real switch_current(real i_spec, real v_s, real overdrive);
    real level;
    level = softplus(overdrive / v_s);
    return i_spec * level * level;
  endfunction

  function automatic real switch_conductance(real i_spec, real v_s, real overdrive);
    return 2.0 * i_spec * softplus(overdrive / v_s) * logistic(overdrive / v_s) / v_s;
  endfunction

  function automatic real quad_current(real gate[4], real offset[4], real i_spec, real v_s, real node);
    real total;

    total = 0.0;
    foreach (gate[k]) total += switch_current(i_spec, v_s, gate[k] - offset[k] - node);
    return total;
  endfunction

  function automatic real quad_conductance(real gate[4], real offset[4], real i_spec, real v_s, real node);
    real total;

    total = 0.0;
    foreach (gate[k]) total += switch_conductance(i_spec, v_s, gate[k] - offset[k] - node);
    return total;
  endfunction

  // Source node of a quad: the voltage at which its four switches together carry
  // i_s + g_node (node - v_mean), the half's current and what the node's own
  // conductance adds as the node moves about its mean. The switches' current falls
  // monotonically as the node rises and the conductance's rises, so the root is first
  // bracketed around the previous step's value, then found by Newton's method with
  // bisection wherever a step would leave the bracket.
  function automatic real node_error(real gate[4], real offset[4], real i_spec, real v_s,
                                     real i_s, real g_node, real v_mean, real node);
    return quad_current(gate, offset, i_spec, v_s, node) - (i_s + g_node * (node - v_mean));
  endfunction

  function automatic real source_node(real gate[4], real offset[4], real i_spec, real v_s,
                                      real i_s, real g_node, real v_mean, real guess);
    real low, high, width, node, error, slope, step;

    width = v_s;
    low = guess - width;
    while (node_error(gate, offset, i_spec, v_s, i_s, g_node, v_mean, low) < 0.0) begin
      width *= 2.0;
      low = guess - width;
      if (width > 100.0) $fatal(1, "no source node carries %g A", i_s);
    end
    width = v_s;
    high = guess + width;
    while (node_error(gate, offset, i_spec, v_s, i_s, g_node, v_mean, high) > 0.0) begin
      width *= 2.0;
      high = guess + width;
      if (width > 100.0) $fatal(1, "no source node carries as little as %g A", i_s);
    end

    node = guess;
    for (int iteration = 0; iteration < 200; iteration++) begin
      error = node_error(gate, offset, i_spec, v_s, i_s, g_node, v_mean, node);
      if (error < 1.0e-12 * i_s && -error < 1.0e-12 * i_s) return node;
      if (error > 0.0) low = node;
      else high = node;
      slope = quad_conductance(gate, offset, i_spec, v_s, node) + g_node;
      step = slope > 0.0 ? node + error / slope : low - 1.0;
      node = (step > low && step < high) ? step : (low + high) / 2.0;
      if (high - low < 1.0e-15) return node;
    end
    $fatal(1, "the source node does not settle for %g A", i_s);
    return node;
  endfunction

  // share of the quad's current in drain pair A (switches 0 and 180)
  function automatic real share_a(real gate[4], real offset[4], real i_spec, real v_s, real node);
    real current[4];

    foreach (current[k]) current[k] = switch_current(i_spec, v_s, gate[k] - offset[k] - node);
    return (current[0] + current[2]) / (current[0] + current[1] + current[2] + current[3]);
  endfunction

endpackage
