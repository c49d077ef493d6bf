Luzsh datasheet
===============

Luzsh is one channel of a doubly balanced sub-harmonic downconversion mixer on IHP SG13G2 for the zero-IF receive path of a 5 GHz WLAN radio. It converts an RF signal near 5.6 GHz straight to baseband with a 2.8 GHz LO given as four phases (0, 90, 180 and 270 degrees). The LO is doubled inside the switching quads, so no strong 5.6 GHz tone sits on the IP's ports to leak to the antenna and mix with itself, and that keeps the even-order products and the DC offset low. It is delivered as one channel (luzsh_mixer), as the I and Q pair luzsh_iq, whose two channels share the RF pins, one bias and one LO distribution through a capacitive phase interpolator (section Quadrature pair), and as the receiver mixer luzsh_rx, the pair with an on-chip LO generator fed by one differential LO (section Receiver mixer with its LO generator).

The IP is all transistors on the kit's sg13_lv devices, rppd and rsil resistors and MIM capacitors, with no logic. Its transconductor, tail, both quads and the current bleeders form the drawn core luzsh_core (77.22 x 89.33 um), which every figure below marked extracted simulates from its extraction. The bias, loads, degeneration coils and interface cells are schematics with estimated wire loads of the routing between the blocks. The coils are a lumped model (1.0 nH, Q 8.7 at 5.6 GHz), because the kit has no inductor model, and they are meant to be drawn outside the core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The IP draws 3.11 mA at tt with the LO on.
   * - RFP, RFN
     - input
     - Differential RF, AC coupled inside through 2 pF each, no DC path. The differential input impedance at 5.61 GHz with the LO running at -2 dBm per phase is 116 - j132 ohm at tt, 113 - j139 ohm at ss_hot and 119 - j127 ohm at ff_cold. The pair luzsh_iq, whose two channels share these pins, shows 55 - j66, 53 - j69 and 57 - j63 ohm with its LO at +2.8 dBm per phase (note Quadrature pair LO power sweep). Each is the ratio of the 5.61 GHz phasors of the pin voltage and the pin current over 50 to 150 ns of a transient with a -30 dBm tone, from the rf_input and iq_rf_input benches of ``make rf-impedance`` with the core extracted.
   * - LO0, LO90, LO180, LO270
     - input
     - The four LO phases at 2.8 GHz, sine-like, each AC coupled inside through 1 pF to two switch gates. The switches need sine-like phases: four square waves of 50 % duty convert nothing.
   * - IFP, IFN
     - output
     - Differential IF at about VDD - 0.28 V (0.92 V at tt, from the operating point of the model's block deck). Each node holds 2 pF to VSS inside.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - RF source
     - 100 ohm differential. Input powers below are available powers from it, V²/(8 x 100 ohm) for an open-circuit amplitude V.
   * - LO drive
     - -2 dBm available per phase from 50 ohm (0.50 V open-circuit, about 0.44 V at the gates). The window in which every device of the stack stays saturated at ss_hot is about -3.9 to -0.4 dBm, and the gain row holds at every swept corner from about -3.9 to 0 dBm (note LO power sweep, gain extracted, margins schematic). At ff_hot the switches keep only 3 mV at -2 dBm and leave saturation above it. The LO source must hold -3.5 to -1 dBm.
   * - IF load
     - 1 kohm in parallel with 1 pF, differential (the baseband filter's input)

Performance
-----------

Every row of the specification at every corner where it is judged. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, worst-case passives), ss_cold (1.08 V, -20 C, worst-case passives), ff_cold (1.32 V, -20 C, best-case passives) and ff_hot (1.08 V, 85 C, best-case passives). A run of ``signoff run`` means ``signoff run signoff/luzsh.toml`` of the commit that carries this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
     - Run
   * - Conversion gain, 5.61 GHz to 10 MHz, from the RF pins
     - at least 0 dB
     - 1.56 dB
     - 0.62 dB
     - 1.29 dB
     - 2.26 dB
     - 0.96 dB
     - extracted
     - signoff run (rows gain, function_typ)
   * - Conversion gain, as above
     -
     - 2.37 dB
     - 1.51 dB
     - 2.17 dB
     - 3.01 dB
     - 1.69 dB
     - schematic
     - signoff sim signoff/luzsh.toml conv --schematic
   * - DSB noise figure at 1 MHz IF, estimate
     - at most 16 dB (stretch 13 dB at tt)
     - 11.84 dB
     - 13.19 dB
     - 10.91 dB
     - 10.75 dB
     - 13.37 dB
     - extracted
     - signoff run (row noise_figure)
   * - IF offset, mean and 3 sigma, LO on, untrimmed
     - within ±15 mV
     - -5.44 to +6.01 mV
     -
     -
     -
     -
     - extracted
     - signoff run (row offset)
   * - 5.6 GHz leakage into the RF source, no mismatch
     - at most -50 dBm
     - -147.0 dBm
     - -147.9 dBm
     - -149.3 dBm
     - -145.5 dBm
     - -143.3 dBm
     - extracted
     - signoff run (row leakage)
   * - 5.6 GHz leakage, worst of 30 samples
     - at most -50 dBm
     - -63.0 dBm
     - -64.7 dBm
     - -63.9 dBm
     - -61.7 dBm
     - -64.5 dBm
     - extracted
     - signoff run (row leakage_mismatch)
   * - Supply current, LO on
     - at most 6 mA
     - 3.11 mA
     -
     -
     -
     -
     - extracted core, schematic bias
     - signoff run (row supply_current)
   * - Bias start-up after 1 us and 1 ms supply ramps
     - at most 5 us
     - 0 us
     - 0 us
     - 0.012 us
     - 0 us
     - 0 us
     - schematic bias
     - signoff run (row startup)
   * - IIP2, worst of 30 samples (1 MHz tone spacing)
     - at least +35 dBm
     - 54.7 dBm
     -
     -
     -
     -
     - model
     - signoff run (row iip2_worst)
   * - IIP2, no mismatch
     -
     - 110.3 dBm
     - 109.0 dBm
     - 105.0 dBm
     - 111.8 dBm
     - 116.5 dBm
     - model
     - signoff run (row iip2_worst)
   * - IIP3
     - stretch, at least -5 dBm
     - -2.62 dBm
     - -3.66 dBm
     - -5.54 dBm
     - -1.62 dBm
     - -0.42 dBm
     - model
     - signoff run (row iip3)
   * - Model against transistors on conversion gain
     - within 1 dB
     - 0.11 dB
     - 0.10 dB
     - 0.10 dB
     - 0.10 dB
     - 0.16 dB
     - model and extracted
     - signoff run (row model_agreement)
   * - Stack margins Vds - Vdsat, tail, transconductor, switch
     -
     - 83, 95, 215 mV
     - 47, 85, 116 mV
     - 50, 140, 214 mV
     - 117, 101, 313 mV
     - 84, 33, 3 mV
     - schematic
     - signoff sim signoff/luzsh.toml headroom --schematic
   * - Core area
     -
     - 6898 um²
     -
     -
     -
     -
     - layout
     - signoff run signoff/luzsh_core.toml

The IIP3 at ss_cold misses the stretch row by 0.54 dB. Stretch rows gate nothing, and the miss is listed in ``signoff/pending``. The changes tried for it are in the note IIP3 at ss_cold. The model's IIP3 holds the transconductor's third-order term behind the coils' linear feedback only, and the switches and loads are taken as linear.

The figures from the model come from block simulations of the extracted core at the same corner and sample (note Behavioural model). The model's IIP2 was checked against two-tone transients of the whole mixer on transistors for its five worst samples on this design (note IIP2 cross-check). The model reads 4.7 dB above the transistors on average and 8.2 dB on the worst sample (46.4 dBm on transistors), so its IIP2 is optimistic, for the reason given in the note Model IIP2 optimistic. The IIP2 and the offset are allocated over the imbalance terms in the note Error budget, where the switch offsets dominate both.

Noise figure
------------

The noise figure is an estimate, not a measurement of the switching mixer. ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise bench holds the quads in eight states over a quarter LO period and runs .noise in each. The source and every device ahead of the switches are counted at 5.61 GHz with LO0 at its crest, in both sidebands, and the switches, loads and IF load at 1 MHz, averaged over the eight states. Each held state is checked against the running transient at the same LO phase. The estimate leaves out noise folded down from the higher harmonics of the commutation, flicker noise that mismatch converts to the IF, and the source node's slewing near the crossings, where the highest gate falls faster than the half current can slew the node. Add margin for these before a receiver budget relies on the figure.

Plots
-----

.. image:: datasheet_gain.png

Conversion gain at each corner (left) and against the LO power available per phase at tt, ss_hot and ff_hot (right), both with the core extracted. The right panel comes from the conv runs of ``make lo-sweep``. Its -2 dBm points (1.57 dB at tt, 0.63 dB at ss_hot, 0.96 dB at ff_hot) sit at 0.502 V rather than the benches' 0.50 V, so they read up to 0.01 dB above the left panel. The headroom window in the operating conditions comes from the schematic runs of the same target.

.. image:: datasheet_mismatch.png

Leakage into the RF source over the 30 mismatch samples at each corner (left) and the IF offset over the 30 samples at tt (right), with the core extracted.

.. image:: datasheet_iip2.png

IIP2 of the model over the 30 mismatch samples at tt.

.. image:: luzsh_core_layout.png

The drawn core, luzsh_core. The IF rails run along the top, the tail along the bottom, and the floorplan is mirror-symmetric about the vertical axis (note Core layout).

The plots are drawn by ``make datasheet-plots`` (``design/datasheet_plots.py``) from the values.csv files and run folders that the benches leave. The PNGs in this folder were drawn from the sign-off run ``signoff run signoff/luzsh.toml`` of this design (its build/signoff/luzsh folder) and from the conv runs of ``make lo-sweep``, so their figures are those of the table above. The script reads whether a run simulated the core extracted from the header of that run's cells.spice, because signoff marks any run with a schematic cell in it as schematic.

Quadrature pair
---------------

luzsh_iq holds two channels of the mixer. The Q channel's switches take the phases 45, 135, 225 and 315 degrees from the interpolator luzsh_lo_split, so its IF is in quadrature with the I channel's, and the two tails mirror from one gate so that the channels' gains match. The pins and operating conditions that differ from the single channel are below, and the rest are as above.

.. list-table::
   :header-rows: 1

   * - Pin or condition
     - Description
   * - VDD, VSS
     - 1.08 to 1.32 V. The pair draws 5.98 mA at tt with the LO on.
   * - RFP, RFN
     - Shared by both channels, each side through two 2 pF caps. Differential input impedance at 5.61 GHz with the LO running at +2.8 dBm per phase: 55 - j66 ohm at tt, 53 - j69 ohm at ss_hot and 57 - j63 ohm at ff_cold (``make rf-impedance``, core extracted).
   * - LO0, LO90, LO180, LO270
     - The four LO phases at 2.8 GHz, sine-like. Each pin drives three gate nets of the interpolator and sees about 0.8 pF.
   * - IFIP, IFIN, IFQP, IFQN
     - The I and Q channels' differential IF outputs, each node with 2 pF to VSS inside. Each pair is loaded with 1 kohm in parallel with 1 pF.
   * - LO drive
     - +2.8 dBm available per phase from 50 ohm (0.87 V open-circuit, about 0.44 V at the gates). The window in which the weaker channel's gain stays at least 0 dB at tt, ss_hot and ff_hot and the gates stay inside the single channel's stack window at ss_hot is about +1.3 to +4.7 dBm (note Quadrature pair LO power sweep).

The performance table comes from the sign-off run ``signoff run signoff/luzsh_iq.toml`` of the commit that carries this page, with both cores extracted. The phase error is the Q channel's IF phase against the I channel's less 90 degrees, positive when Q leads by more than 90 degrees, and Q leads for RF above twice the LO. The image rejection is that of an ideal combination of the two IF outputs, uncalibrated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
     - Run
   * - Conversion gain of the weaker channel, 5.61 GHz to 10 MHz
     - at least 0 dB
     - 1.56 dB
     - 0.57 dB
     - 1.26 dB
     - 2.32 dB
     - 1.04 dB
     - extracted
     - signoff run (rows iq_gain, iq_function_typ)
   * - Conversion gain, Q channel
     -
     - 1.57 dB
     - 0.58 dB
     - 1.27 dB
     - 2.33 dB
     - 1.05 dB
     - extracted
     - signoff run (row iq_gain)
   * - I/Q gain error, Q less I
     -
     - +0.011 dB
     - +0.009 dB
     - +0.009 dB
     - +0.014 dB
     - +0.011 dB
     - extracted
     - signoff run (row iq_gain)
   * - I/Q phase error
     -
     - -0.12 deg
     - -0.11 deg
     - -0.10 deg
     - -0.15 deg
     - -0.16 deg
     - extracted
     - signoff run (row iq_gain)
   * - Image rejection
     - at least 35 dB (the pair's own row)
     - 58.3 dB
     - 59.5 dB
     - 59.6 dB
     - 56.4 dB
     - 56.1 dB
     - extracted
     - signoff run (row iq_image_rejection)
   * - Image rejection, worst of 10 samples
     - at least 35 dB (the pair's own row)
     - 44.6 dB
     -
     -
     -
     -
     - extracted
     - signoff run (row iq_image_rejection_mismatch)
   * - I/Q gain and phase error, range of 10 samples
     -
     - -0.033 to +0.082 dB, -0.62 to +0.40 deg
     -
     -
     -
     -
     - extracted
     - signoff run (row iq_image_rejection_mismatch)
   * - 5.6 GHz leakage into the shared RF source, worst of 10 samples
     - at most -50 dBm (the pair's own row)
     - -64.7 dBm
     -
     -
     -
     -
     - extracted
     - signoff run (row iq_leakage_mismatch)
   * - IF offset of each channel, range of 10 samples
     -
     - I -1.92 to +3.51 mV, Q -3.31 to +2.57 mV
     -
     -
     -
     -
     - extracted
     - signoff run (row iq_leakage_mismatch)
   * - Supply current of the pair, LO on
     -
     - 5.98 mA
     -
     -
     -
     -
     - extracted core, schematic bias
     - signoff sim signoff/luzsh_iq.toml iq_idle --samples 0
   * - DSB noise figure at 1 MHz IF, I channel, estimate
     -
     - 14.45 dB
     - 15.94 dB
     - 13.62 dB
     - 13.23 dB
     - 15.82 dB
     - extracted
     - make iq-noise

.. image:: datasheet_pair.png

The pair's weaker channel against the LO power available per phase at tt, ss_hot and ff_hot (left, from ``make iq-lo-sweep``), and its image rejection at each corner and over the 10 mismatch samples at tt (right, from the sign-off run), both with the cores extracted. The plot is drawn by ``make datasheet-pair-plot``.

The pair's offset, NF and IIP2 over mismatch are not judged on their own. Each channel is the single channel's cells, whose rows hold them. The NF is 2.5 to 2.7 dB above the single channel's, because the source drives two transconductor inputs through the shared pins (note Noise figure of the quadrature pair). A receiver whose budget needs the single channel's NF should use one channel.

Receiver mixer with its LO generator
------------------------------------

luzsh_rx is the pair driven by its own LO generator, luzsh_lo_gen, from one differential LO. The generator makes the eight phases on chip and drives each gate net through its own 1 pF coupling, so the receiver needs neither four external phases nor an LO power held within a window. The pins and conditions that differ from the pair are below (note LO generator).

.. list-table::
   :header-rows: 1

   * - Pin or condition
     - Description
   * - VDD, VSS
     - 1.08 to 1.32 V. At tt with the LO on the receiver draws 21.79 mA, of which the generator with its tanks takes 15.77 mA and the pair 6.02 mA (rx_idle).
   * - LOP, LON
     - One differential LO at 2.8 GHz, 0 dBm available from 100 ohm differential nominal, square or sine. Each pin goes through the ladder's series coils (2.4 and 5.6 nH) to the generator. Edges of 60 ps were simulated, with a 22 % third harmonic.
   * - LO input range
     - About -3.4 dBm to beyond +4 dBm differential at 2.8 GHz, where the weaker channel keeps at least 0 dB at tt, ss_hot and ff_hot. The lower edge is set by ss_hot (note Receiver LO power sweep). At ss_hot the upper band edge fails the 0 dB gain with the LO at the low end of this range. The gate amplitude follows the LO power by 2.5 to 4.5 dB over the 10 dB swept, and above 0 dBm the image rejection falls at tt and ff_hot (39.9 dB at tt and +4 dBm).
   * - LO band
     - 2.58 to 2.93 GHz at the nominal 0 dBm, swept at tt, ss_hot and ff_cold. The weaker channel keeps 0.02 dB at ss_hot and 2.93 GHz, the tight edge (``signoff sim signoff/luzsh_rx.toml rx_conv --corner ss_hot --samples 0 --at lo_freq=2.93e9 --at tstep=4e-12`` at commit f5cfd02, cores extracted), and the image rejection at least 43.5 dB (ff_cold at 2.58 GHz), note Receiver band sweep.
   * - RFP, RFN, IFIP, IFIN, IFQP, IFQN
     - As the pair.
   * - Generator outputs P0 to P315
     - Inside luzsh_rx. Each drives one gate net through luzsh_lo_in. Amplitude at the gates 407 to 640 mV over the corners, third harmonic at most 2.9 %.

The performance of the receiver at every corner is in the README (section The receiver with its LO generator), from the sign-off run ``signoff run signoff/luzsh_rx.toml`` at commit dc48d4e. In short, the weaker channel converts with 2.26 dB at tt and at least 0.59 dB at every corner (ss_hot), the image rejection is 48.2 to 70.3 dB over the corners, and the 5.6 GHz leakage into the RF source is -119.7 dBm at tt without mismatch. Two of the generator's own rows are open: its amplitude rises to 640 mV at ff_cold against the 494 mV that its row allows, and its pairs' phase error reaches 1.83 degrees as mean plus three sigma over 10 mismatch samples against 1 degree.

.. image:: datasheet_rx.png

The receiver's weaker channel (left) and image rejection (right) against the LO power at LOP and LON at tt, ss_hot and ff_hot, from ``make rx-lo-sweep`` at a 4 ps step with both cores extracted. This sweep and the band sweep of the row LO band (``make rx-band``) ran on the circuit of commit c9dafe8, whose output tails carried 6 % more current than this page's, so their gains and gate amplitudes read up to about 0.5 dB high against the sign-off table, and at 4 ps they read the gains about 0.02 dB and the image rejection up to about 2 dB low against the sign-off deck's 2 ps. The plot is drawn by ``make datasheet-rx-plot``.

Limits of use
-------------

At ff_hot the stack has the least room. The switches keep 3 mV above saturation at the crest with -2 dBm of LO, and the gain (0.96 dB extracted) holds because they leave saturation for only part of each cycle. The LO amplitude must stay inside the window above. In luzsh_rx the generator sets it on chip, about 410 mV at the gates at ss_hot, inside that window, and 440 to 640 mV at the other corners, where the gain rows hold. The stack's headroom at those amplitudes was not swept. The IIP2 figures are the model's. The cross-check on transistors gives how far they can be trusted. The even-order products were taken at 1 MHz spacing, where the tail's DC rejection holds. At wider spacing the tail's capacitance lowers that rejection, which the model does not hold.
