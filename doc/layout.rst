Core layout
===========

The drawn core is luzsh_core: the transconductor pair, the tail mirror, both switching quads and the two bleeders. ``layout/luzsh_core.py`` places the kit's nmos, pmos, ptap1 and ntap1 PCells one at a time and draws its own straps, and ``make layout`` writes ``build/gds/luzsh_core.gds`` from it. The cell is 77.22 um wide and 89.33 um tall (6898 um²). Every device size is a named constant at the top of the script. The script stops if a size or finger count differs from the schematic in ``spice/`` (LVS merges parallel fingers, so it would not notice a wrong finger count), or if the output fingers do not split evenly over the tail rows.

.. image:: luzsh_core_layout.png

The picture is rendered from the GDS with ``make layout-png`` (``layout/render_png.py``). Metal3 straps are red, Metal2 bars and buses blue, and the two Metal4 buses green.

Floorplan
---------

The cell is mirror-symmetric about its vertical axis, with the IF rails on top and the tail at the bottom. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Band (y, um)
     - Contents
   * - Tail, 0 to 31
     - Three rows of 8 um fingers at L 0.5 um. Each row is one diffusion of 66 fingers: two dummies, 28 output fingers, a 6-finger middle unit, 28 output fingers and two dummies. The middle unit is the diode XMD in the centre row and a shorted dummy in the other two, so the diode sits at the centroid of the 168 output fingers. The sources and every dummy stripe run down in Metal1 to a ptap strip under each row.
   * - Tail buses, 32 to 37
     - The HOLD strap ends just over the top tail tap, under the IREF bus and the 3 um TAIL bus.
   * - Transconductor buses, 38 to 44
     - SP and GP, which reach out to the P units, then SN and GN, which stay inside the P units' straps.
   * - Transconductor, 45 to 50
     - Four units of 32 fingers, 5 um each, ordered P N N P, 1 um apart, with one dummy at each end. Gates are contacted along the bottom.
   * - Source nodes, 51 to 55
     - The DN bus and the DP bus, 0.9 um wide and 1.5 um apart.
   * - Switches and bleeders, 56 to 80
     - Two rows of four switches with one dummy at each end and the gate channel between them. The bleeders sit on either side of the lower row.
   * - IF rails, 80 to 88
     - QPA, QPB, QNA and QNB, 1.5 um each, the full width of the cell.

A ptap ring runs round the cell, and ptap strips run across it under every tail row, above the transconductor row, below the lower switch row and above the upper one. Every n+ diffusion is within 6 um of a tap.

The eight switches sit in four columns, 1 um apart:

.. list-table::
   :header-rows: 1

   * - Row
     - Column -3
     - Column -1
     - Column +1
     - Column +3
   * - Upper
     - quad P, G0 to QPA
     - quad N, G90 to QNB
     - quad P, G90 to QPB
     - quad N, G0 to QNA
   * - Lower
     - quad N, G180 to QNA
     - quad P, G270 to QPB
     - quad N, G270 to QNB
     - quad P, G180 to QPA

Every column holds one switch of each quad, and each quad has two switches in each row. Each quad's 0/180 pair and its 90/270 pair lie on a diagonal through the centre, so both quads and all four drain pairs share the array's centroid. Each LO phase drives a mirror pair in one row, G0 and G180 the outer columns and G90 and G270 the inner ones. Its bus runs in the channel between the rows and carries its port label at the axis, so the two branches to its switches are mirror images, with the same length and the same crossings. The channel holds, from the lower row up, G270, G180, G0 and G90, and every bus has a VSS shield on both sides. The inner phases' buses stop 0.6 um short of the outer phases' gate straps, so no gate strap crosses another phase's bus.

Bleeders
--------

Each side of the lower switch row holds one kit pmos of four 6 um fingers at L 0.13 um. Its two fingers nearer the axis belong to XMBN and the outer two to XMBP, so each bleeder is drawn as two 12 um halves that mirror each other about the axis, and LVS merges them into the schematic's w=24u ng=4. From the axis outwards, each side has a one-finger shorted dummy, the bleeder, a second dummy and a vertical ntap, all in one nwell. The dummies' gates and stripes are on VDD, so the finger merge drops them as it drops the NMOS dummies.

Each drain stripe carries only its two fingers and goes straight down to its bus through one 0.9 um Metal3 strap, about 4 um long to DP and 6.5 um to DN. The two pads and straps lean away from each other, because the coupling between DP and DN counts twice in the differential mode. The sources share a Metal2 bar that runs to the ntap, and a via stack over the ntap takes it to the VDD bus. The gate bar is contacted along the top and strapped down to the VB_BLEED bus. VDD and VB_BLEED are Metal4 buses over the lower switch row, at a height where only the upper row's four source straps (two on DP, two on DN) pass under them.

Wiring
------

Metal1 carries the PCells' stripes, the gate bars and the tap strips. Metal2 carries a source bar and a drain bar, 0.8 um each, across the ends of every transconductor and switch unit, and all horizontal buses. Metal3 carries the vertical straps from the bars to the buses. Metal4 carries only VDD and VB_BLEED. Each transconductor unit has one strap for each terminal, because every extra strap adds wiring capacitance to the quad source nodes. The drain and source straps sit at the end of the unit that faces the other half, which makes the DP and DN buses nearly as long as each other. The tail's output units reach TAIL through eight 2 um straps that pass over all three rows. The diode's drain leaves the tail on the axis through a 1 um strap, which ends as port HOLD above the top tail row.

The source-node buses are 0.9 um wide. Each P unit feeds the switches through its own end of the DP bus, so a bus segment carries at most about 0.7 mA. A switch strap is 0.9 um wide, since a switch carries its share of the half current for only about a quarter of each LO period.

Two pairs of nets are balanced with matched metal. The outer phases' buses are longer, so they keep 0.7 um from their shields against 0.4 um for the inner phases, and the inner phases' buses run on towards the outer columns. GP reaches out to the P units and keeps 1 um from SP and SN, against 0.6 um between GN and SN, and GN runs out to the P units' source straps.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - GP, GN, SP, SN, TAIL, IREF
     - Metal2, left end of each bus
   * - G0, G90, G180, G270
     - Metal2, on the axis
   * - QPA, QPB, QNA, QNB
     - Metal2, left end of each rail
   * - HOLD
     - Metal3, top of the strap on the axis
   * - VDD, VB_BLEED
     - Metal4, on the axis
   * - VSS
     - Metal1, bottom tap strip on the axis

DP and DN are labelled on their buses as text only, for probes.

Building
--------

``make layout`` needs KLayout's Python module, which ``$PYTHON_EXE`` has, and ``PDK_ROOT``. The script is always rerun, so a patched copy never meets an old GDS. The sign-off configuration is ``signoff/luzsh_core.toml``. It lists luzsh_core as its only cell, with capacitance-only extraction, and judges the row core_gain with the conv bench on the extracted core.

Results
-------

From ``signoff run signoff/luzsh_core.toml -j 3`` at commit cc28a49:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules are not run)
   * - LVS, Magic and netgen
     - match. The 390 active fingers merge into the schematic's 14 transistors, and the 34 shorted dummy fingers are dropped.
   * - Wiring capacitance (luzsh_core.wiring_fF)
     - 632.6 fF
   * - Fault tail_drain_unstrapped
     - caught by lvs

Magic extracts every finger as a transistor of its own, 424 in all, and a 150 ns conv transient of that netlist takes about twenty times as long as one of the schematic. ``make extract`` therefore runs ``signoff extract`` and then ``layout/merge_fingers.py``, which merges the fingers that share model, gate, bulk, length and both diffusion nets into one multi-finger device with the summed width and junction areas, drops the shorted dummies and keeps every capacitor. Both configurations name that netlist as the cell's ``extracted`` netlist, which signoff requires to match the schematic and to hold at least half of Magic's capacitance.

The extracted netlist keeps the port names and gives the inner nets the schematic's names in lower case. The quad source nodes are ``dp`` and ``dn``, so a bench probes them as ``v(xdut.xcore.dp)`` and ``v(xdut.xcore.dn)``.

Each net's capacitance below is the sum of every capacitor in the merged netlist of ``make extract`` at commit cc28a49 that touches the net, coupling capacitors included:

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - DP
     - 88.9
   * - DN
     - 87.5
   * - G0
     - 10.8
   * - G90
     - 10.8
   * - G180
     - 10.9
   * - G270
     - 10.8
   * - GP
     - 25.4
   * - GN
     - 24.0
   * - HOLD
     - 7.2
   * - VB_BLEED
     - 8.7

The four LO gate nets agree within 1 %, and the largest coupling between two of them is 0.09 fF (G0 to G90), against about 1 pF of coupling capacitor on each. GP carries 1.5 fF more than GN, about 0.5 % of either gate's capacitance. Of the 88.9 fF on DP, 36.6 fF couple to SP inside the transconductor units, 23.0 fF to QPA and QPB inside the switches, and 4.0 fF to VDD, most of it inside the bleeder. The largest routing terms are 9.6 fF to VSS and 5.7 fF between DP and DN. DN splits the same way. The Metal4 buses pass over the lower switch row, which gives G180 and G270 0.1 fF to VB_BLEED and VDD that G0 and G90 do not have.

The row core_gain, conv.gain_db with the core extracted inside the mixer and its fingers merged, against the same bench on the core's schematic. Both are from the design as built, with the load at 324 ohm (``signoff run signoff/luzsh.toml``, whose gain row simulates the same netlist as core_gain, and ``signoff sim signoff/luzsh.toml conv --schematic``):

.. list-table::
   :header-rows: 1

   * - Conversion gain, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Schematic
     - 2.37
     - 1.51
     - 2.17
     - 3.01
     - 1.69
   * - Extracted (row core_gain, at least 0)
     - 1.56
     - 0.62
     - 1.29
     - 2.26
     - 0.96
   * - Taken by extraction
     - 0.81
     - 0.89
     - 0.88
     - 0.75
     - 0.73

The locked row is met at every corner, and every corner meets the +0.5 dB target for the extracted core. The extraction takes more than the 0.5 dB that the Luzsh architecture (section Gain closure) allows it, because the bleeders lower the switches' conductance and the source nodes' capacitance then diverts more of the RF current. Most of DP's and DN's capacitance lies inside the devices, so the routing that is left can give back only a few tenths of a dB.

With the bleeders at L 0.26 um and eight fingers a side, the first drawing put a DN strap of the bleeder over the P unit's DP drain strap and shorted DP to DN, which LVS caught. DN now takes the innermost and outermost drain stripes of each bleeder, which keeps its straps clear of that strap at any finger count. That bleeder went back to minimum length (note Gain levers).
