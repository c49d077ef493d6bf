# Luzsh

Luzsh is a doubly balanced sub-harmonic downconversion mixer on IHP SG13G2, for the zero-IF receive path of a 5 GHz WLAN radio. It comes in three forms: the receiver mixer luzsh_rx, an I and Q pair driven by its own LO generator from one differential 2.8 GHz LO (section The receiver with its LO generator), the pair luzsh_iq for a radio that has four LO phases (section The quadrature pair), and one channel, luzsh_mixer. An RF tone near 5.6 GHz is converted to baseband by an LO at half that frequency (2.8 GHz), supplied as four phases. The LO is doubled inside the switching quads, so no strong 5.6 GHz tone appears on the mixer's ports to leak back and self-mix, and that is what keeps the even-order products low. Every circuit is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd and rsil resistors and MIM capacitors. The transconductor, tail, both quads and the current bleeders form luzsh_core, which is drawn with a klayout.db script and simulated from its extraction in every bench.

```
           VDD ──┬─────────────────┬──
               R_L 324 ohm      R_L 324 ohm        luzsh_load, 2 pF from each IF node
           IFP ──┤                 ├── IFN ──── 1 kohm || 1 pF (baseband filter)
                 │                 │
         ┌───────┼─────────────────┼────────┐  luzsh_core (drawn)
         │  QPA, QNB            QPB, QNA     │
         │       │  ┌───────────┐  │         │
         │       ├──┤  quad P   ├──┤         │  LO0/LO180 pair to QPA, LO90/LO270 pair to QPB
         │       ├──┤  quad N   ├──┤         │  LO0/LO180 pair to QNA, LO90/LO270 pair to QNB
         │       │  └──┬─────┬──┘  │         │  gates G0..G270: 1 pF from each LO pin, 10 kohm to VB_LO
         │   bleed P ─ DP    DN ─ bleed N    │  PMOS bleeders from VDD, 4 IREF each (VB_BLEED)
  RFP ─┤2p├─ GP ─── gm P     gm N ─── GN ─┤2p├─ RFN   gates 10 kohm to VB_GM
         │             SP    SN              │
         │             │ TAIL │              │
         │        luzsh_tail (1:28) ← IREF ──┼── luzsh_bias (weak-inversion beta multiplier, start-up)
         │        diode drain HOLD ──────────┼── held at the tail's Vds by a replica in luzsh_bias
         └───────────────────────────────────┘
                 SP ─ 1 nH ─ TAIL ─ 1 nH ─ SN     lumped coils, Q 8.7, outside the core
```

Each transconductor half feeds the common source of a quad of four switches. Whichever of the four LO gates is highest takes most of that half's current, so the 0/180 pair and the 90/270 pair take turns twice in every LO period and commutate the RF current at 5.6 GHz. The 5.6 GHz ripple that this leaves on the quads' source nodes is common to both halves and cancels differentially. The core brings each quad's two drain pairs out as ports of their own, and luzsh_mixer joins them to IFP and IFN, crossed on quad N, so that a bench can see one quad's split. A PMOS bleeder on each source node takes 28 % of the half current, so the load and the switches carry less and keep their room at fast, hot, low-supply corners, and the load can be larger.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| luzsh_gm | GP GN DP DN SP SN VSS | Transconductor pair, 2 x 160 um per half at L 0.13 um, near weak inversion |
| luzsh_tail | TAIL IREF HOLD VSS | NMOS mirror tail, L 0.5 um, 168 fingers to 6, the diode's drain on HOLD |
| luzsh_quad | S LO0 LO90 LO180 LO270 DA DB VSS | Four 50 um switches, DA from LO0/LO180, DB from LO90/LO270 |
| luzsh_bleed | VDD VB_BLEED DP DN | Two PMOS bleeders, 24 um at L 0.13 um, 4 IREF each |
| luzsh_core | GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 QPA QPB QNA QNB VDD VB_BLEED VSS | luzsh_gm, luzsh_tail, both luzsh_quad and luzsh_bleed, the drawn core; DP and DN are labelled inside |
| luzsh_load | VDD IFP IFN VSS | Two 324 ohm rppd loads with end dummies, 2 pF from each IF node |
| luzsh_bias | VDD IREF HOLD VB_GM VB_LO VB_BLEED PBIAS VSS | Beta multiplier at L 0.5 um in weak inversion with an rppd and rsil R_S, start-up, reference to the tail, the cascode replica that holds the tail diode's drain, replicas for VB_GM and VB_LO, the bleeders' gate, and its PMOS mirror gate PBIAS as an output for the LO generator; the reference and its cascode scale with the parameter `channels` (1 or 2) |
| luzsh_rf_in | RF G VB VSS | 2 pF RF coupling cap, 10 kohm rppd from the gate to VB, 10 fF gate wire estimate |
| luzsh_lo_in | LO G VB VSS | 1 pF LO coupling cap, 10 kohm rppd from the gate to VB, 15 fF gate wire estimate |
| luzsh_mixer | VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN | Top cell with the core, coils, bias, load, two luzsh_rf_in (VB_GM), four luzsh_lo_in (VB_LO) and 25 fF wire estimates on the IF rails, the routing between the blocks |
| luzsh_lo_split | LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB VSS | The pair's capacitive LO phase interpolator: each Q gate net 0.5 + 0.5 pF from the pins either side of its phase, each I gate net 0.707 pF from its own pin and 0.293 pF to VSS, 10 kohm rppd from each gate net to VB, 15 fF gate and 20 fF pin wire estimates |
| luzsh_pair | VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO PBIAS IFIP IFIN IFQP IFQN | Two channels (core, coils, load, two luzsh_rf_in each) on shared RF pins, one luzsh_bias with `channels` = 2 whose IREF and HOLD feed both tails, the eight gate nets and VB_LO as ports, wire estimates on the IF rails and RF pins |
| luzsh_iq | VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFIP IFIN IFQP IFQN | luzsh_pair with luzsh_lo_split, for a radio with four LO phases |
| luzsh_lo_gen | VDD LOP LON P0 P45 P90 P135 P180 P225 P270 P315 PBIAS VSS | The LO generator: the input ladder's last shunt caps, coupling and termination, a three-stage RC polyphase filter, the first CML stage, the resistive eight-phase network, a limiting chain and a cascoded output pair with its tank's MIM and rppd for each phase pair, and the VREF-referenced tails (note LO generator) |
| luzsh_rx | VDD VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN | The receiver mixer: luzsh_pair, luzsh_lo_gen, the input ladder's coils and middle caps, the four tank coils, eight luzsh_lo_in from the generator's outputs to the gate nets, and 20 fF wire estimates on the outputs |
| luzsh_rx_split | VDD VDDLO VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN | luzsh_rx with the generator and its tanks on their own supply net, for the benches that read the generator's current |

The coils are lumped models in `spice/luzsh_coil.spice`, since the kit has no inductor model: the degeneration coils (1.0 nH in series with 4.04 ohm), the generator's centre-tapped tank coils (25 nH across, Q 8.7, halves coupled at k = 0.7) and the series coils of its input ladder (2.4 and 5.6 nH, Q 8.7). The benches drive each LO phase at -2 dBm available from 50 ohm. The LO-power sweep puts the window, over which every device of the stack stays saturated at ss_hot, at about -3.9 to -0.4 dBm per phase, and the gain row holds at every swept corner from about -3.9 to 0 dBm (`make lo-sweep` and a finer sweep at ss_hot and ff_hot, gain extracted, margins schematic, note LO power sweep).

## Results

The table gives every row of the specification at every corner where it is judged. The extracted figures come from the sign-off run `signoff run signoff/luzsh.toml` of the commit that carries this table, with luzsh_core simulated from its extraction (capacitance only, parallel fingers merged) and the bias, load, interface cells and coils as schematics with estimated wire loads of the routing between the blocks. The schematic gains come from `signoff sim signoff/luzsh.toml conv --schematic` on the same cells. The model rows come from the behavioural model in the same sign-off run, fed by block simulations of the extracted core at the same corner and sample (note Behavioural model). Note that signoff's own table marks the rows of `signoff/luzsh.toml` as met "on the schematic", because the bias, load and interface cells stay schematics in that configuration; the core inside them is its extraction, as the header of each run's cells.spice says (luzsh_core, extracted by the project). The datasheet (note Luzsh datasheet) gives the same figures with the pins, operating conditions and plots.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain, 5.61 GHz to 10 MHz, from the RF pins | at least 0 dB | 1.56 dB | 0.62 dB | 1.29 dB | 2.26 dB | 0.96 dB | extracted |
| Conversion gain, as above | | 2.37 dB | 1.51 dB | 2.17 dB | 3.01 dB | 1.69 dB | schematic |
| DSB noise figure at 1 MHz IF (estimate, eight held phases) | at most 16 dB, stretch 13 dB at tt | 11.84 dB | 13.19 dB | 10.91 dB | 10.75 dB | 13.37 dB | extracted |
| IF offset, mean and 3 sigma of 30 samples | within 15 mV | -5.44 to +6.01 mV | | | | | extracted |
| 5.6 GHz leakage into the RF source, no mismatch | at most -50 dBm | -147.0 dBm | -147.9 dBm | -149.3 dBm | -145.5 dBm | -143.3 dBm | extracted |
| 5.6 GHz leakage, worst of 30 samples | at most -50 dBm | -63.0 dBm | -64.7 dBm | -63.9 dBm | -61.7 dBm | -64.5 dBm | extracted |
| Supply current, LO on | at most 6 mA | 3.11 mA | | | | | extracted |
| Bias start-up after 1 us and 1 ms supply ramps | at most 5 us | 0 us | 0 us | 0.012 us | 0 us | 0 us | schematic bias |
| IIP2, worst of 30 samples, 1 MHz tone spacing | at least +35 dBm | 54.7 dBm | | | | | model |
| IIP2, no mismatch | | 110.3 dBm | 109.0 dBm | 105.0 dBm | 111.8 dBm | 116.5 dBm | model |
| IIP3 (stretch) | at least -5 dBm | -2.62 dBm | -3.66 dBm | -5.54 dBm | -1.62 dBm | -0.42 dBm | model |
| Model against transistors on gain | within 1 dB | 0.11 dB | 0.10 dB | 0.10 dB | 0.10 dB | 0.16 dB | model and extracted |

The drawn core has its own sign-off, `signoff run signoff/luzsh_core.toml`, which ends `SIGNOFF PASS`: no DRC error in the kit's deck, an LVS match, 6898 um² (77.22 x 89.33 um), 633 fF of wiring capacitance, and the row core_gain met at every corner with the same figures as the gain row above. The core, its floorplan and its checks are described in the note Core layout.

ff_hot (ff, 1.08 V, 85 C, best-case passives) is the corner that milestone four added, and the landed milestone-three design converted there at -0.87 dB. Three changes close it (note Gain levers, note Gain lost at ff_hot). The tail diode's drain is held at the tail output's Vds by a replica cascode in the bias, so the mirror ratio stays at 27.8 to 29.0 at every corner and crossing. PMOS bleeders in the core take 4 IREF (28 % of a half's current) from each quad source node, so the load and the switches carry less, and the load rose from 265 to 324 ohm. The VB_LO foot moved about 20 mV from the transconductor to the switches. At ff_hot the headroom bench (schematic, -2 dBm) leaves the tail 84 mV, the transconductor 33 mV at the trough and the switches 3 mV at the crest. At ss_hot it leaves 47, 85 and 116 mV, and at ss_hot_bcs 49, 63 and 91 mV.

The extraction takes 0.7 to 0.9 dB of gain, more than the 0.5 to 0.7 dB of milestone three, because the bleeders lower the switches' conductance and the 89 fF on each quad source node then costs more (note Core layout). The redrawn core gives the four LO gate nets the same capacitance within 1 % and GP and GN within 1.4 fF, so the leakage without mismatch reads about -145 dBm. The noise figure fell at every corner, because the switches carry less current and the gain from the source rose, and it meets the 13 dB stretch row at tt by 1.2 dB. Its estimate averages the switches' noise over eight held LO phases, and each phase is checked against the running transient (worst split difference 0.018, worst Vds difference 31.1 mV against a 35 mV window, both at ss_cold). What the estimate leaves out is stated in the noise bench and in the note Noise estimate over the LO phase.

The model puts every imbalance of the mismatch analysis in "Characterization of LO Leakage Behavior in Transconductance Mixers", Section II, on a transconductor with its tail, two four-phase quads with an EKV switching law, and the loads. Its worst IIP2 sample is dominated by the switch offsets, which give the two quads different duty imbalances and so pass the common-mode even-order current that the tail leaves (note Error budget, `make budget`). The bleeders' drain conductance adds to that current (alpha2 0.455 /V against 0.276 /V), so the quadrature sum of the budget is 50.9 dBm (52.6 dBm before the bleeders), while the worst of this run's 30 samples reads 54.7 dBm. The IIP3 at ss_cold misses the stretch row by 0.54 dB, which gates nothing and is listed in `signoff/pending`. The mirror ratio alone met it, and the bleeders took about 1 dB back (note IIP3 at ss_cold). The model carries the source node's conductance at twice the LO, which turns the node's LO ripple into quad current, and with it holds 80 % of the transistors' offset spread on the same 30 samples at tt, against 51 % without it (note Behavioural model). Its IIP2 was set against two-tone transients of the whole mixer for its five worst samples on this design (`make iip2-cross`, note IIP2 cross-check). The model reads 4.7 dB above the transistors on average and 8.2 dB above them on the worst sample, whose transistor figure is 46.4 dBm, because the crest-held alpha2 gives the quads about half the even-order current that they carry with the LO running (note Model IIP2 optimistic). The row iip2_worst is judged on the model, so its margin of 19.7 dB should be read as about 11 dB on transistors.

The planted faults were caught in the same run. lo_90_180_swap (LO90 and LO180 exchanged at the coupling caps) takes the gain to -62.7 dB at tt and fails function_typ. startup_drain_open leaves the bias off and gives no start-up figure in 6 of 10 runs, which fails startup. At ss_hot and ff_hot the weak-inversion reference's off current starts the loop without the start-up device, as the note Weak-inversion bias starting without its start-up device explains. load_narrow (the IFP load drawn 4 um wide for 5 um, 25 % high) takes every one of the 30 model samples at tt under the IIP2 row, the worst to 32.3 dBm, and fails iip2_worst (note Model fault). tail_drain_unstrapped (one drain stripe of the tail's output device left without vias) fails lvs in `signoff/luzsh_core.toml`.

At the three crossings that CI does not run (`make crossings`, note Crossings), every row is met with the core extracted, and the gain is 0.66 dB at ss_hot_bcs, 1.44 dB at ss_cold_bcs and 1.90 dB at ff_cold_lv.

Powers are referred to the bench's 100 ohm differential source. The gain is taken from the IP's RF pins to the differential IF. The open items, with their reasons, are listed in `signoff/pending`.

The IP has no logic, so it has no logic bench, no reset test and no OpenROAD flow.

## The quadrature pair

luzsh_iq is the pair for a zero-IF receiver with four LO phases. Both channels are built from the single channel's cells and share the RF pins, one bias generator and the four LO pins. The Q channel's quads take the phases 45, 135, 225 and 315 degrees from the capacitive interpolator luzsh_lo_split, so its doubled LO lags the I channel's by 90 degrees at 5.6 GHz. The two cores' tail diodes share one IREF and one HOLD net, so both tails mirror from one gate and a diode's Vt mismatch moves both channels alike. luzsh_pair is the pair without the interpolator, with its eight gate nets as ports, which the receiver luzsh_rx drives from its on-chip LO generator. The design, the choice of C_T = 1 pF a gate net and the tail sharing are in the note Quadrature pair.

```
  LO0 LO90 LO180 LO270 ── luzsh_lo_split ──┬── GI0 GI90 GI180 GI270 ───── I: core, coils, load ── IFIP IFIN
                          (1 pF a net,     └── GQ45 GQ135 GQ225 GQ315 ── Q: core, coils, load ── IFQP IFQN
                           10 kohm to VB_LO)          │                         │
  RFP RFN ───────────── luzsh_rf_in x 2 ── I gates ───┘     luzsh_rf_in x 2 ── Q gates
  luzsh_bias (channels = 2): one IREF and HOLD for both tails, VB_GM, VB_LO, VB_BLEED
```

The interpolator loads each LO pin with about 0.8 pF, so the gates get about 0.51 of the source's open-circuit amplitude against 0.88 in the single channel. The pair's benches drive each phase at +2.8 dBm available from 50 ohm (0.87 V open-circuit), which puts 0.44 V on the gates at tt, as -2 dBm does in the single channel. `make iq-lo-sweep` (tt, ss_hot and ff_hot, core extracted) puts the window at about +1.3 to +4.7 dBm per phase. Its lower edge is the gain at ss_hot, and its upper edge is the gate amplitude at which the single channel's switches keep about 30 mV at ss_hot (note Quadrature pair LO power sweep). The differential RF input impedance of the pair at 5.61 GHz is 55 - j66 ohm at tt (`make rf-impedance`).

The figures below come from the sign-off run `signoff run signoff/luzsh_iq.toml` of the commit that carries this table, with both cores simulated from their extraction and the bias, loads, interface cells, interpolator and coils as schematics with estimated wire loads. The phase error is the Q channel's IF phase against the I channel's less 90 degrees. It is positive when Q leads by more than 90 degrees, and Q leads for RF above twice the LO. The image rejection is that of an ideal combination of the two channels, uncalibrated.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain of the weaker channel, 5.61 GHz to 10 MHz (iq_function_typ, iq_gain) | at least 0 dB | 1.56 dB | 0.57 dB | 1.26 dB | 2.32 dB | 1.04 dB | extracted |
| Conversion gain, I channel | | 1.56 dB | 0.57 dB | 1.26 dB | 2.32 dB | 1.04 dB | extracted |
| Conversion gain, Q channel | | 1.57 dB | 0.58 dB | 1.27 dB | 2.33 dB | 1.05 dB | extracted |
| I/Q gain error, Q less I | | +0.011 dB | +0.009 dB | +0.009 dB | +0.014 dB | +0.011 dB | extracted |
| I/Q phase error | | -0.12 deg | -0.11 deg | -0.10 deg | -0.15 deg | -0.16 deg | extracted |
| Image rejection (iq_image_rejection) | at least 35 dB | 58.3 dB | 59.5 dB | 59.6 dB | 56.4 dB | 56.1 dB | extracted |
| Image rejection, worst of 10 samples (iq_image_rejection_mismatch) | at least 35 dB | 44.6 dB | | | | | extracted |
| I/Q gain and phase error, range of 10 samples | | -0.033 to +0.082 dB, -0.62 to +0.40 deg | | | | | extracted |
| 5.6 GHz leakage into the shared RF source, worst of 10 samples (iq_leakage_mismatch) | at most -50 dBm | -64.7 dBm | | | | | extracted |
| IF offset of each channel, range of 10 samples (recorded) | | I -1.92 to +3.51 mV, Q -3.31 to +2.57 mV | | | | | extracted |
| Supply current of the pair, LO on (recorded) | | 5.98 mA | | | | | extracted |
| DSB noise figure at 1 MHz IF, I channel, estimate (recorded) | | 14.45 dB | 15.94 dB | 13.62 dB | 13.23 dB | 15.82 dB | extracted |

The image rejection and the leakage over mismatch are rows of the project's own. Offset, NF and IIP2 over mismatch are judged on the single channel, which simulates the same cells. The supply current and the leakage without mismatch (-146.5 dBm) come from `signoff sim signoff/luzsh_iq.toml iq_idle --corner tt --samples 0`, and the NF from `make iq-noise`, which applies the single channel's held-phase estimate to the I channel with the Q channel held in its own state (note Noise figure of the quadrature pair). The NF is 2.5 to 2.7 dB above the single channel's at every corner, because the source now drives two transconductor inputs and the pin voltage falls from 0.69 to 0.51 of the source's open-circuit voltage, while each channel's own noise is unchanged. The gain from the pins stays within 0.1 dB of the single channel's.

At the three crossings (`make iq-crossings`), the weaker channel's gain is 0.75 dB at ss_hot_bcs, 1.51 dB at ss_cold_bcs and 1.96 dB at ff_cold_lv, with at least 56.0 dB of image rejection.

The planted fault lo_split_wrong_pin (the 45-degree Q net's second capacitor from LO270 instead of LO90) makes that net copy the 315-degree net. In the same sign-off run it took the Q channel's gain to -7.46 dB at tt (-6.49 to -8.74 dB over the five corners), 7.8 to 8.2 dB under the I channel and 15 to 17 degrees off, and it fails iq_gain.

## The receiver with its LO generator

luzsh_rx is the receiver mixer for a radio whose synthesizer gives one differential LO at 2.8 GHz. Its LO generator luzsh_lo_gen makes the eight phases that luzsh_pair's gate nets take, and each generator output drives its own gate net through its own luzsh_lo_in, so no stage has to swing the interpolator's pins (design review, R30). The generator's reference comes from the pair's bias through its new output PBIAS. The design, its chain and its sizes are in the note LO generator.

```
  LOP LON ── 2.4 nH, 0.68 pF, 5.6 nH (ladder) ── luzsh_lo_gen ── P0 P90 P180 P270 ── luzsh_lo_in x 4 ── I gates ─┐
                                                  │  3-stage RC polyphase filter, first CML stage,                  │
                                                  │  ten-unit resistive eight-phase network, limiting chains,       ├─ luzsh_pair ── IFIP IFIN
                                                  │  cascoded output pairs into 25 nH tanks (coils in luzsh_rx)     │               IFQP IFQN
                                                  └─ P45 P135 P225 P315 ─ luzsh_lo_in x 4 ── Q gates ──────────────┘
                                    PBIAS from the pair's luzsh_bias ── VREF ── every CML and output tail
```

The generator takes 0 dBm available from 100 ohm differential as its nominal LO. The bench drives it with a trapezoid with 60 ps edges, whose third harmonic is 22 % of the fundamental, and the input ladder takes that harmonic down before the polyphase filter, because a harmonic that reaches a limiting stage turns into phase error (note LO harmonics turned into phase error). Its tails come from VREF, a copy of the bias's VB_LO replica, so the amplitude follows neither IREF nor the sheet resistance, and the tail ratio puts the gates at the centre of the single channel's LO window at ss_hot (design review, R37).

The figures below come from the sign-off run `signoff run signoff/luzsh_rx.toml` of commit dc48d4e, whose circuits are those of this page, with both cores extracted and the generator, bias, loads, interface cells and coils as schematics. The LO amplitude, phase and third harmonic are at the gate nets from rx_phase, the LO alone for 30 ns. The phase error of a pair is its lag against its ideal, relative to the 0/180 pair.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain of the weaker channel, 5.61 GHz to 10 MHz (rx_function_typ, rx_gain) | at least 0 dB | 2.26 dB | 0.59 dB | 1.71 dB | 3.15 dB | 1.14 dB | extracted |
| Conversion gain, I / Q channel | | 2.26 / 2.26 dB | 0.59 / 0.61 dB | 1.71 / 1.72 dB | 3.16 / 3.15 dB | 1.14 / 1.15 dB | extracted |
| I/Q gain error, Q less I | | +0.004 dB | +0.012 dB | +0.005 dB | -0.009 dB | +0.006 dB | extracted |
| I/Q phase error | | +0.20 deg | -0.21 deg | +0.00 deg | +0.44 deg | +0.07 deg | extracted |
| Image rejection (rx_image_rejection) | at least 35 dB | 55.3 dB | 54.0 dB | 70.3 dB | 48.2 dB | 62.8 dB | extracted |
| Phase error of the worst output pair (rx_lo_phase) | at most 1 deg | 0.22 deg | 0.39 deg | 0.46 deg | 0.29 deg | 0.13 deg | extracted |
| Phase error of the worst output pair, mean + 3 sigma of 10 samples (rx_lo_phase_mismatch) | at most 1 deg | 1.83 deg, open | | | | | extracted |
| LO amplitude at the gate nets, least to greatest (rx_lo_amplitude_low, rx_lo_amplitude_high) | 392 to 494 mV (440 mV +-1 dB) | 552 to 554 mV | 407 to 411 mV | 491 to 495 mV | 638 to 640 mV | 441 to 443 mV | extracted |
| Third harmonic at the gate nets (rx_lo_third_harmonic) | at most 5 % | 2.08 % | 1.77 % | 2.91 % | 1.72 % | 1.41 % | extracted |
| 5.6 GHz leakage into the shared RF source, no mismatch (rx_leakage) | at most -50 dBm | -119.7 dBm | | | | | extracted |
| 2.8 GHz leakage into the RF source (recorded) | | -103.8 dBm | | | | | extracted |
| Supply current of the generator with its tanks, LO on (rx_generator_current) | at most 16 mA | 15.77 mA | | | | | extracted |
| Supply current of the pair, LO on (recorded) | | 6.02 mA | | | | | extracted |
| Peak-to-peak on a generator output after a kick, bias started (rx_quiet) | at most 10 mV | 0.13 mV | 0.05 mV | 0.11 mV | 0.21 mV | 0.07 mV | extracted |

Two of the generator's own rows are open, and both stand in `signoff/pending` with their best figures after three recorded attempts each. The amplitude spreads over 3.9 dB from ss_hot to ff_cold, because it is set open loop from VREF and the limiting chains switch the output pairs less fully at the slow, hot corners. The low row holds and the high row does not, at tt, ss_cold and ff_cold (note LO amplitude over the corners). Over mismatch the pairs' phase errors are random from pair to pair and reach 1.25 degrees on the worst of the 10 samples, which comes from each pair's own chain and not from the resistors or the tanks (note LO phase over mismatch). The locked rows rx_function_typ and rx_gain are met at every corner, and the image rejection stays at least 48 dB.

Three records outside CI ran on commit c9dafe8, whose output tails carried 6 % more current than this page's, at a 4 ps step with both cores extracted. `make rx-lo-sweep` (tt, ss_hot and ff_hot, -6 to +4 dBm differential) puts the receiver's LO input range at about -3.4 dBm to beyond +4 dBm differential at 2.8 GHz, with ss_hot setting the lower edge, and shows that the generator does not limit hard: the gate amplitude rises 2.5 to 4.5 dB over the 10 dB swept (note Receiver LO power sweep). At ss_hot the upper band edge fails the 0 dB gain with the LO at the low end of this range. `make rx-band` (2.58, 2.80 and 2.93 GHz at tt, ss_hot and ff_cold, at the nominal 0 dBm) keeps the image rejection at 43.5 dB or more, the least at ff_cold and 2.58 GHz (note Receiver band sweep). Over that band of 2.58 to 2.93 GHz at the nominal 0 dBm, the weaker channel keeps 0.02 dB at ss_hot and 2.93 GHz, the tight edge, on this page's circuit (`signoff sim signoff/luzsh_rx.toml rx_conv --corner ss_hot --samples 0 --at lo_freq=2.93e9 --at tstep=4e-12` at commit f5cfd02, cores extracted), so the band's upper edge at ss_hot has no margin left. `make rx-irr-mismatch` was stopped after 11 of its 30 samples at tt, whose worst image rejection is 36.9 dB (sample 5, 1.60 degrees of I/Q phase error), mean 47.3 dB and sigma 7.4 dB, so a sample under 35 dB among the 30 cannot be ruled out (note Receiver image rejection over mismatch). Fed once into the model of the single channel, the worst rx_phase sample's LO imbalance on the I nets takes the model's IIP2 from 110.3 to 100.1 dBm, far above the +35 dBm row (note Receiver LO imbalance in the model's IIP2).

The output stage's headroom (`signoff sim signoff/luzsh_rx.toml rx_headroom --schematic`, on commit c9dafe8 with 6 % more tail current than this page) leaves the tail 22 to 37 mV at ff_hot and ff_cold and -19 mV at ss_hot. The switching device and the cascode leave saturation at the trough for part of each cycle (-52 to -104 mV and +97 to -308 mV while they carry at least half their peak current), as a limiting output stage does. At ff_cold the drain's crest is 2.16 V, and the largest voltage between two terminals of any output device is the cascode's 1.28 V, under the kit's 1.32 V (design review, R38).

The planted fault ppf_wrong_node takes the capacitor of the polyphase filter's second-stage 90-degree output from F0 instead of F180. It was sized first on a patched copy with rx_phase at tt, where the filter's third stage restored most of the quadrature but the 45- and 135-degree pairs turned by -3.3 and +3.7 degrees. In the sign-off run it fails rx_lo_phase.

## Running

The project needs the `signoff` command, Verilator 5, NumPy for Python 3, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module (in `$PYTHON_EXE`) with the kit's PCells, Magic and netgen (which signoff calls for DRC, LVS and extraction), GNU make and Python 3. Only a verdict whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` a verdict of `SIGNOFF OPEN` is possible, and it is not a sign-off.

The main job, the conversion bench at typical on the extracted core, which prints the gain:

    make extract conv

The pair's conversion bench at typical, which prints both channels' gains, the I/Q gain and phase error and the image rejection:

    make extract
    signoff sim signoff/luzsh_iq.toml iq_conv --corner tt --samples 0

The receiver's conversion bench at typical, with the LO from its generator, which prints the same figures as the pair's:

    make extract
    signoff sim signoff/luzsh_rx.toml rx_conv --corner tt --samples 0

The behavioural model, built by Verilator 5 into `build/model/luzsh_mixer_model` and run from Python with `luzsh_model.run_model` (note Behavioural model). Its command benches model and agree simulate the blocks of the extracted core and then run it:

    make model
    make extract
    signoff sim signoff/luzsh.toml model --corner tt

The tests, that is the unit tests of the measurement and netlist code, the model's known-answer tests, the layout drawn from its script and extracted, and the whole sign-off run of the four configurations (`signoff run signoff/luzsh_core.toml`, `signoff run signoff/luzsh.toml`, `signoff run signoff/luzsh_iq.toml`, then `signoff run signoff/luzsh_rx.toml`), which fails on a FAIL or ERROR from any:

    make test

The whole CI run (`.ci/run` on a clean clone with an empty HOME, eight cores, `SIGNOFF_JOBS` = 8) took 2391 s (39.9 minutes) at commit 4ef3dc0, over the 30-minute aim and under the 120-minute limit. The sign-off run of `signoff/luzsh.toml` is most of it: 766 s for its rows and 901 s for its three faults, whose check gives each fault a share of the cores. `signoff/luzsh_rx.toml` took 423 s for its rows and 34 s for its fault, `signoff/luzsh_iq.toml` 101 s for its rows and 49 s for its fault, `signoff/luzsh_core.toml` about a minute (48 s for its rows, 4 s for its fault, 12 s for DRC, LVS and extraction), and the unit tests, the model's build, the layout and the extraction the rest. The same CI took 3075 s at commit 55f5e7d, on the same circuits with rx_quiet's record 1 ns shorter; this machine's run times vary by about a third from run to run. In that run load_narrow's rerun of the 30 model samples at tt was the longest fault, and rx_conv at 2 ps (about 8 CPU-minutes a corner) and rx_quiet's 1 us ramp (about 7 CPU-minutes a corner) the longest runs of the receiver. Each new deck's time step was tried at twice its value first: rx_phase moved by 0.004 dB and 0.015 degrees and runs at 4 ps, rx_quiet by under 0.0001 mV and runs at 10 ps, while rx_conv moved its gains by 0.05 dB at 4 ps and stays at 2 ps (note LO generator, section Time steps). The pair's iq_conv and iq_idle run at 4 ps and the single channel's conv and idle at 2 ps, as before (note Quadrature pair). No row was dropped for time.

Design records that CI does not run: `make lo-sweep` (conv and headroom at tt, ss_hot and ff_hot over the LO power), `make crossings` (conv, idle, startup and headroom at the three crossings, from `design/luzsh_crossings.toml`), `make budget` (the error budget over the model's 30 samples at tt), `make iip2-cross` (two-tone transients of the whole mixer for the model's five worst samples), `make iq-lo-sweep` (the pair's conv bench at tt, ss_hot and ff_hot over the LO power), `make iq-crossings` (the pair's conv bench at the three crossings, from `design/luzsh_iq_crossings.toml`), `make iq-noise` (the pair's NF estimate at the five corners), `make rf-impedance` (the RF input impedance of the channel and the pair with the LO running), `make rx-lo-sweep`, `make rx-band` and `make rx-irr-mismatch` (the receiver over its LO input power, over the LO band and over 30 mismatch samples, note Receiver LO power sweep, note Receiver band sweep, note Receiver image rejection over mismatch), the bench rx_headroom (the generator's output stage, run with `--schematic`), `python3 -m luzsh_model.rx_lo` (the model's IIP2 with the generator's LO imbalance, note Receiver LO imbalance in the model's IIP2), `make datasheet-plots`, `make datasheet-pair-plot` and `make datasheet-rx-plot` (the datasheet's plots, which install matplotlib from PyPI first) and `make layout-png` (the picture of the core).

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, the core, the channel's, the pair's and the receiver's top cells, the LO generator and the coil models |
| `layout/` | The core's klayout.db script, its picture script, and the merge of the extracted netlist's fingers |
| `benches/` | ngspice decks: conv, idle, noise, startup, the model's block simulations and the two-tone cross-check of the channel, iq_conv and iq_idle of the pair, rx_conv, rx_phase, rx_idle and rx_quiet of the receiver, and the design aids with no row (headroom, iq_noise, rf_input, iq_rf_input, rx_headroom) |
| `model/` | The behavioural model in SystemVerilog |
| `luzsh_model/` | The command benches model, agree and cross, the fit of the model's terms from the block simulations, the Verilated model's runner, the error budget, and the model's IIP2 with the generator's LO terms |
| `luzsh_measure/` | DFT, window means, the pair's and the receiver's gain, phase and image-rejection figures, the generator's phase, amplitude, harmonic, idle and quiet figures, the input impedance, the IIP2 and IIP3 extraction and the noise-figure estimator |
| `signoff/` | The four sign-off configurations, the cells and benches of the channel, the pair and the receiver, which the crossings include too, the drawn core and spice settings that both share, the locked limits (with those of blocks not built yet, which no configuration includes) and the open items |
| `design/` | The crossings' corners and their configurations for the channel and the pair, the table script of the sweeps and the datasheet's plot script |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots, design review table, the quadrature pair, the LO generator and its sweeps, gain levers, behavioural model, error budget, IIP2 cross-check, model fault, IIP3 at ss_cold, layout, headroom, crossings, LO power and noise records of the channel and the pair, and design notes |
