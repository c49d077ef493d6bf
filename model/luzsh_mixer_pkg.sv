// Equations of the mixer model, one function a stage

package luzsh_mixer_pkg;

  localparam real PI = 3.14159265358979323846;

  // transconductor half
  function automatic real transconductor(real I_dc, real g_m, real alpha2, real alpha3, real v);
    return I_dc + g_m * (v + alpha2 * v * v + alpha3 * v * v * v);
  endfunction

  // Fraction of the way an exact one-pole update moves in one step. A zero tau makes
  // the node follow its input.
  function automatic real pole_gain(real tau, real dt);
    return tau > 0.0 ? 1.0 - $exp(-dt / tau) : 1.0;
  endfunction

  // LO phase k (0, 1, 2, 3 for 0, 90, 180, 270 degrees) at the gate of a quad delayed by t_d
  function automatic real lo_gate(real a_lo, real delta_a_lo, real delta_phase_lo,
                                  real f_lo, real t, real t_d, int k);
    return a_lo * (1.0 + delta_a_lo) * $cos(2.0 * PI * f_lo * (t - t_d) - k * PI / 2.0 + delta_phase_lo);
  endfunction

  // Share of the quad's current in drain pair A (switches 0 and 180). The largest
  // argument is taken out of every exponent, so a 1 mV v_s cannot overflow.
  function automatic real share_a(real gate[4], real offset[4], real v_s);
    real argument[4];
    real weight[4];
    real largest;

    foreach (argument[k]) argument[k] = (gate[k] - offset[k]) / v_s;
    largest = argument[0];
    foreach (argument[k]) if (argument[k] > largest) largest = argument[k];
    foreach (weight[k]) weight[k] = $exp(argument[k] - largest);

    return (weight[0] + weight[2]) / (weight[0] + weight[1] + weight[2] + weight[3]);
  endfunction

endpackage
