Design review
=============

The plan was reviewed before any circuit was drawn up, its milestone-two section again with the milestone-one circuits in hand, its sections for milestones four to six with the milestone-three design in hand, and its sections for the pair and the LO generator with the milestone-four design in hand. Every finding below changed it. Each row gives the failing case, how serious it is, what was done, and the test or run that now covers it. A row whose fix could not be carried out says so, and its part stands in ``signoff/pending``. The figures in the failing cases are the review's hand estimates of the plan, not simulations.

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
     - Three tail slips were sized with the model and none took the worst sample under +35 dBm (note Model fault). The planted fault is now the load slip of R28.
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
   * - R20
     - A tail current within 5 % of tt at every corner cannot be had without trim. ss_hot needs 17 % more while ff_hot needs 13 % less, and R_S alone spreads the reference by -11 to +15 %.
     - Serious
     - The lever aims at the mirror ratio, not the current. The hold resistor under the tail diode is replaced by a transconductor replica in the bias that holds the diode's drain at the tail output's Vds. The reference keeps its temperature law, and its spread from R_S is stated as untrimmed.
     - The headroom bench's tail_ratio at every corner and crossing: 27.8 to 29.0 against 28.2 at tt (note Gain levers), where the landed design gave 24.4 to 31.3.
   * - R21
     - Routing and load alone cannot reach the gain targets, and a bleeder's own drain capacitance can take most of what it buys.
     - Serious
     - Each lever was measured at tt, ss_hot, ff_hot and ss_hot_bcs before the next. The bleeder went in because, with the load raised to 324 ohm, it lifts the worst extracted corner from -0.87 dB (ff_hot) to 0.62 dB (ss_hot) and tt from 1.41 to 1.56 dB. It carries 4 IREF (28 % of a half's current) at L 0.13 um and adds 6.6 fF of extracted overlap and wiring to each source node, besides its drain junction. Its drain conductance adds common-mode even-order current (alpha2 0.455 against 0.276 /V), which costs the worst IIP2 sample nothing in this run (54.4 against 53.6 dBm) but moves the budget's quadrature sum from 52.6 to 50.7 dBm, and it takes about 1 dB of IIP3.
     - The lever table in the note Gain levers, the rows gain and core_gain at five corners, and ``make crossings``.
   * - R22
     - ff at 1.08 V and -20 C was computed to put the switches 40 to 64 mV into triode. Two runs on the landed design did not bear this out (switches 32 to 36 mV above saturation, +1.43 dB extracted).
     - Serious
     - The point is kept as the crossing ff_cold_lv, so that its margin is recorded at each milestone.
     - ``make crossings`` (note Crossings).
   * - R23
     - Without mismatch the model's IIP2 puts the IM2 about 130 dB under the fundamentals, below what a transient at reltol 1e-4 holds, so the transistors cannot check it there.
     - Serious
     - IIP2 is compared only on samples under about 65 dBm, IIP3 at every corner. Both are make targets of milestone seven, which builds them. Not built in this milestone.
     - Milestone seven. Until then the IIP2 cross-check at tt of the note IIP2 cross-check stands.
   * - R24
     - CI would pass its 30-minute aim by milestone six.
     - Serious
     - A time budget for each milestone, SIGNOFF_JOBS at 8, two-tone runs and sweeps as make targets. The pair is judged only on what it changes (gain, image rejection, leakage at the shared RF pins), and offset, NF and IIP2 over mismatch stay on ``signoff/luzsh.toml``, which simulates the same cells.
     - The CI time in the README.
   * - R25
     - The interpolator loads each LO pin about eight times more than the single channel's coupling, so the pair needs about 5 dB more LO.
     - Minor
     - The LO-power sweep is run again for the pair at tt, ss_hot and ff_hot, and the pair's benches drive the LO at the power that it sets.
     - ``make iq-lo-sweep`` (note Quadrature pair LO power sweep).
   * - R26
     - The pair's image rejection is set mostly by the two channels' gain match, with a tail diode's Vt mismatch worth about 1.3 % of tail current.
     - Minor
     - Both cores' tail diodes sit on one IREF and one HOLD net, so the two tails mirror from one gate and a diode's mismatch moves both channels alike. The bias's reference output and its cascode scale with the number of channels.
     - The rows iq_image_rejection (every corner) and iq_image_rejection_mismatch (10 samples at tt) in ``signoff/luzsh_iq.toml``.
   * - R27
     - Sharing the RF pins lowers the pair's gain from the source by 0.8 to 1.9 dB and raises its NF.
     - Minor
     - The pair's NF is recorded and the single channel keeps its own rows.
     - The pair's noise record (note Noise figure of the quadrature pair), not judged. The simulated loss of gain from the source is 2.6 to 2.75 dB, more than the review's 0.8 to 1.9 dB, and the NF rises by 2.5 to 2.7 dB.
   * - R28
     - Neither model-fault candidate worked: a switch on the wrong phase voids the model's fit, and a load slip needs about 20 %.
     - Minor
     - One load resistor drawn 4 um wide for 5 um, as a patch to a copy.
     - The fault load_narrow, which must fail iip2_worst (note Model fault).
   * - R29
     - The plan quoted the supply current of a crossing as the tail current at ff_hot, and the crossing with typical passives carried the name ff_hot.
     - Minor
     - The figures were corrected in the plan. The crossing with typical passives was dropped, since the locked ff_hot with best-case passives is the harder case, so ff_hot now means the locked corner in every file.
     - ``design/luzsh_crossings.toml`` and the note Crossings.
   * - R30
     - No output stage at 1.08 V can drive the interpolator's pins: the gates get 0.64 of a pin, and a tuned output swinging 0.7 V is 0.22 to 0.34 V into triode at ss_hot and ff_hot.
     - Serious
     - The pair is built in two levels. luzsh_pair has the eight gate nets and VB_LO as ports, so that the LO generator can drive each gate net through its own luzsh_lo_in, and luzsh_iq adds the interpolator for a radio with four LO phases.
     - luzsh_pair as used by ``signoff/luzsh_iq.toml`` and ``signoff/luzsh_rx.toml``, where the generator drives each gate net through its own luzsh_lo_in with AC-coupled, replica-biased output gates. Row rx_gain at every corner, and the headroom bench rx_headroom at ss_hot, ff_hot and ff_cold (note LO generator, section Results).
   * - R31
     - A 0.5 mA limiting stage cannot switch a 5 mA output pair at 2.8 GHz, and the generator's budget had no room for one that can.
     - Serious
     - Each tank carries only its gate nets through 1 pF and a MIM top-up, each limiting chain is tapered into the output gates, and the budget is 16 mA with the bias.
     - Rows rx_generator_current (rx_idle at tt) and rx_lo_amplitude_low and rx_lo_amplitude_high (rx_phase at every corner). The high row is open (note LO amplitude over the corners).
   * - R32
     - The quiet row passes on a dead bias and is nearly blind to a differential instability.
     - Serious
     - rx_quiet prints no figure unless the generator's tail current has settled, kicks LOP and LON differentially after the ramp, and judges from 20 tank time constants later.
     - Row rx_quiet at every corner, whose bench prints nothing unless the generator's current is within 5 % of its operating point.
   * - R33
     - CI would still pass its aim by 5 to 9 minutes at milestone six.
     - Serious
     - 10 samples for the pair's own rows over mismatch, the pair's fault aimed at iq_gain (five runs with no samples), each new deck's time step tried at twice its value first, and the receiver's IRR over mismatch a make target.
     - The CI time and its breakdown in the README. The receiver's IRR over 30 samples, its LO power sweep and its band sweep are make targets (rx-irr-mismatch, rx-lo-sweep, rx-band) with their records in doc/.
   * - R34
     - An amplitude difference between adjacent LO pins was taken to turn the I/Q phase. It does not, because LO0 and LO180 come from one source and so do LO90 and LO270, so the two channels' doubled LOs stay in quadrature.
     - Minor
     - The image rejection is held by the interpolator's capacitor match and the two channels' gain match (R26), and it is judged from one tone at every corner and over mismatch.
     - The rows iq_image_rejection and iq_image_rejection_mismatch.
   * - R35
     - A differential second harmonic on the LO outputs has no 5.6 GHz part and does not leak to the RF port at first order.
     - Minor
     - The second-harmonic row of the generator was dropped. The leakage with the generator is still measured.
     - Row rx_leakage (rx_idle at tt, which also prints the leakage at 2.8 GHz).
   * - R36
     - The interpolator fault (LO270 for LO90 on the 45-degree net) makes that net copy the 315-degree net, about -8 dB and 18 degrees on the Q channel by hand.
     - Minor
     - The fault is planted as a patch to a copy and aimed at iq_gain, so the faults check reruns five runs with no samples.
     - The fault lo_split_wrong_pin in ``signoff/luzsh_iq.toml``, which must fail iq_gain.
   * - R37
     - The generator's on-chip amplitude follows IREF, about 17 % low at ss_hot, and set at tt it would land 0.5 dB from the edge of the LO window there.
     - Minor
     - The amplitude is set at the centre of the single channel's LO window at ss_hot and checked at ff_hot and ff_cold.
     - The generator's tails follow VREF, a copy of the VB_LO replica, not IREF, and their ratio puts ss_hot at the centre of the window. Rows rx_lo_amplitude_low and rx_lo_amplitude_high at every corner, and rx_headroom at ff_hot and ff_cold.
   * - R38
     - A tuned output's drain peaks at VDD + A, 1.8 to 2.0 V at ff_cold, which puts 1.6 to 1.8 V across one sg13_lv device.
     - Minor
     - The output pairs are cascoded with the cascode's gate following VDD.
     - The bench rx_headroom at ff_cold, which prints the largest voltage between any two terminals of each output device.
