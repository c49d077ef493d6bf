Design review
=============

The plan was reviewed before any circuit was drawn up, and its milestone-two section again with the milestone-one circuits in hand. Every finding below changed it. Each row gives the failing case, how serious it is, what was done, and the test or run that now covers it. A row whose fix could not be carried out says so, and its part stands in ``signoff/pending``. The figures in the failing cases are the review's hand estimates of the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - .noise solves a DC point with the LO coupling caps open, so every switch gate sits at VB_LO, the quads split their current evenly and the transconductor's noise never reaches the IF. The bench would print about 3 dB.
     - Serious
     - The noise bench builds its own top from luzsh_core and the mixer's interface parts and holds the switch gates from bench sources at VB_LO + A cos(phi + k 90 deg). Each held phase must match the running transient (see R16), and a phase that does not voids the figure.
     - The held-state comparison in ``benches/noise.sp`` and ``luzsh_measure.noise``, at every corner of the row noise_figure.
   * - R2
     - A held-state .noise at 1 MHz counts the gate-bias resistors' baseband noise through the held switch, about 26 dB at every corner.
     - Serious
     - The source and every device ahead of the switches are taken at 5.61 GHz and counted in two sidebands. Only the switches, loads and IF load are taken at 1 MHz. Gc comes from a transient in the same deck.
     - ``benches/noise.sp`` and the row noise_figure. The deck states what the estimate leaves out.
   * - R3
     - A start-up that never fires leaves IREF at leakage, which is "within 5 % of its final value" at once and prints 0 us.
     - Serious
     - The settle signal is IREF, timed from the end of the supply ramp, and a run whose reference never reaches its started band prints no figure.
     - The row startup (1 us and 1 ms ramps, every corner) and the fault startup_drain_open.
   * - R4
     - Swapping LO90 and LO180 on quad N leaves the source-node ripple unchanged, so the leakage row cannot catch it.
     - Serious
     - The fault is aimed at the conversion gain. Once both quads moved into the drawn core, whose extraction is what the benches simulate, a swap on quad N alone would have to be drawn as well, so the fault now exchanges LO90 and LO180 at the mixer's coupling caps. Both quads then commutate at the LO rate, and the gain falls to -59.6 dB at tt.
     - The fault lo_90_180_swap, which must fail function_typ.
   * - R5
     - A load drawn a segment short moves IIP2 only to about +38 dBm, still above the limit.
     - Serious
     - The fault that must move a model figure removes the tail's common-mode rejection (the tail at minimum length), sized with the model first.
     - Sized with the model: three slips were tried and none takes the worst sample under +35 dBm (tail at minimum length 49.7 dBm, VB_GM replica's source to VSS 37.3 dBm, coils to VSS no working point), so no fault is planted and fault_tail_rejection stands in ``signoff/pending``. Recorded in the note Model fault.
   * - R6
     - The quad source node (0.2 to 0.35 pF) diverts about 1 dB of RF current, which neither the gain budget nor a memoryless model holds.
     - Serious
     - The switches are 50 um wide so the node stays small, and the model will take the complex transfer H_S from an AC run at each corner.
     - The model's block deck takes H_S from an AC run of the extracted core into the quads held at the crest, at every corner and sample. The crest alone left the model 0.4 to 0.5 dB low, and with the quads' output conductance left out 1.3 dB high (note Model gain), so the small-tone conversion of the switching transient now scales it. Row model_agreement, 0.06 to 0.15 dB at the four corners in the sign-off run.
   * - R7
     - With a constant-gm bias in strong inversion the stack needs 1.10 to 1.15 V at ss_hot, and three devices enter triode together.
     - Serious
     - The transconductor, switches and bias reference run near weak inversion, so the load drop follows temperature only.
     - The rows gain and leakage at ss_hot, the headroom record in the note Headroom at ss_hot, and ``make crossings`` (note Crossings).
   * - R8
     - The leakage of an exactly symmetric schematic is zero, and its logarithm voids the run.
     - Minor
     - The power is floored at 1e-30 W before the logarithm.
     - ``luzsh_measure.waveform.dbm`` and its test ``Power.test_floor``.
   * - R9
     - Two block runs of one cell with the same seed draw the same mismatch, which cancels the imbalance terms.
     - Minor
     - The model's block simulations will put both halves, both quads and both loads in one deck.
     - ``benches/model_blocks.spice`` holds the extracted core, bias, coils, interface parts and loads in one deck per sample. Row iip2_worst, whose 30 samples show switch offsets of sigma 1.7 to 2.5 mV that differ between the quads (note Error budget).
   * - R10
     - The LO power window at ss_hot is only about +-1.5 dB.
     - Minor
     - The datasheet states it, from a recorded LO-power sweep.
     - ``make lo-sweep``, recorded in the note LO power sweep, and the operating conditions of the datasheet (about -3.1 to -1.45 dBm per phase at ss_hot).
   * - R11
     - A configuration of kind models has no DRC or LVS check.
     - Minor
     - The drawn core gets its own configuration of kind analog, which also holds the layout fault.
     - ``signoff/luzsh_core.toml``, whose checks drc and lvs judge the drawn core, and the layout fault of R19.
   * - R12
     - The first noise arithmetic counted the source twice and referred it through the gain from the pins.
     - Minor
     - F = F_RF + N_IF / (2 Gc^2 4kT R_S), with Gc taken from the source's open-circuit voltage.
     - ``benches/noise.sp``.
   * - R13
     - The LO coupling networks settle for about 11 ns after the sources start.
     - Minor
     - No measurement window starts before 50 ns.
     - The windows of conv, idle and noise. ``luzsh_measure`` refuses a window outside the run.
   * - R14
     - 1 nH with 4.0 ohm is Q = 8.8 at 5.6 GHz, not 8.7.
     - Minor
     - The coil model uses 4.04 ohm (2 pi x 5.6 GHz x 1 nH / 4.04 ohm = 8.71).
     - ``spice/luzsh_coil.spice``. No separate test, since the value is fixed.
   * - R15
     - A constant-gm bias with a larger load does not fit the stack at ss_hot. The PTAT current adds about 90 mV of load drop and 30 mV to the tail's and switch's Vdsat, so the stack needs about 1.14 V at ss_hot and 1.19 V at ss with best-case resistors and 85 C.
     - Serious
     - The bias reference moved to L 0.5 um in weak inversion, with two thirds of R_S in rsil to flatten the current over temperature. The tail grew threefold at the same L. The load went to 265 ohm only inside the switch margin that the headroom bench showed at ss_hot and at ss_hot_bcs. No current bleeder was needed.
     - The row gain at ss_hot, the headroom record at ss_hot and at ss_hot_bcs in the note Headroom at ss_hot, and ``make crossings``.
   * - R16
     - Held phases compared with the LO-on mean Vds within 50 mV, and the split within 10 % of the half current, void the phase-averaged noise figure at every corner.
     - Serious
     - Each of the eight held phases is compared with the running transient at the same phase, with one delay fitted for all phases: the split I_A/(I_A + I_B) within 0.1 and the transconductor's Vds within 35 mV. A 20 mV window voided every corner (note Phase-averaged noise voided by its Vds window). The worst split and Vds differences are printed at every corner.
     - The row noise_figure at every corner (figures split_error_worst and vds_error_worst_mv of the noise bench).
   * - R17
     - Joining the IF inside the core hides each quad's split, so a held-state split comparison passes vacuously.
     - Serious
     - luzsh_core brings out QPA, QPB, QNA and QNB, and luzsh_mixer joins them, crossed on quad N. The noise bench senses the four drain pairs through these ports.
     - The noise bench's held-state comparison through the drain-pair ports, at every corner of the row noise_figure, and the model's block deck, which holds and senses the four ports for each quad's split, I_dc and output conductance (rows iip2_worst and model_agreement).
   * - R18
     - The leakage over the mismatch run ran at tt only, where the other corners read the 1e-30 W floor.
     - Minor
     - The locked row leakage_mismatch runs its 30 samples at every corner, on the extracted core.
     - The row leakage_mismatch in ``signoff run signoff/luzsh.toml``.
   * - R19
     - One tail finger without its drain contact is inside netgen's 1 % size tolerance after the parallel merge.
     - Minor
     - The layout fault leaves one drain stripe of the tail's output device unstrapped, which leaves two fingers on a net of their own.
     - The fault tail_drain_unstrapped in ``signoff/luzsh_core.toml``, expected to fail lvs.
