Core layout
===========

The drawn core is luzsh_core: the transconductor pair, the tail mirror and both switching quads. ``layout/luzsh_core.py`` places the kit's nmos, rppd and ptap1 PCells one at a time and draws its own straps, and ``make layout`` writes ``build/gds/luzsh_core.gds`` from it. The cell is 77.22 um wide and 87.40 um tall (6749 um²). Every device size is a named constant at the top of the script. The script stops if a size differs from the schematic in ``spice/`` (LVS would not notice a resistor, whose body it does not compare), or if the output fingers do not split evenly over the tail rows.

.. image:: luzsh_core_layout.png

The picture is rendered from the GDS with ``make layout-png`` (``layout/render_png.py``). Metal3 straps are red, Metal2 bars and buses blue.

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
   * - Hold resistor, 32 to 38
     - XRH across the axis, then the IREF bus and the 3 um TAIL bus.
   * - Transconductor buses, 39 to 44
     - SP and GP, which reach out to the P units, then SN and GN, which stay inside the P units' straps.
   * - Transconductor, 45 to 50
     - Four units of 32 fingers, 5 um each, ordered P N N P, 1 um apart, with one dummy at each end. Gates are contacted along the bottom.
   * - Source nodes, 52 to 57
     - The DN bus and the DP bus, 2.5 um apart.
   * - Switches, 59 to 77
     - Two rows of four switches with one dummy at each end, and the gate channel between them.
   * - IF rails, 78 to 86
     - QPA, QPB, QNA and QNB, 1.5 um each, the full width of the cell.

A ptap ring runs round the cell, and ptap strips run across it under every tail row, above the transconductor row, below the lower switch row and above the upper one. Every n+ diffusion is within 6 um of a tap.

The eight switches sit in four columns:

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

Every column holds one switch of each quad, and each quad has two switches in each row. Each quad's 0/180 pair and its 90/270 pair lie on a diagonal through the centre, so both quads and all four drain pairs share the array's centroid. Each LO phase drives a mirror pair in one row, G0 and G180 the outer columns and G90 and G270 the inner ones. Its bus runs in the channel between the rows and carries its port label at the axis, so the two branches to its switches are mirror images, with the same length and the same crossings. The channel holds, from the lower row up, G270, G180, G0 and G90, with a VSS shield between each pair. The inner phases' buses stop short of the outer columns, so no gate strap crosses another phase's bus. The largest coupling between two LO nets is 0.13 fF (G0 to G180), against about 1 pF of coupling capacitor on each.

Wiring
------

Metal1 carries the PCells' stripes, the gate bars and the tap strips. Metal2 carries a source bar and a drain bar, 0.8 um each, across the ends of every transconductor and switch unit, and all horizontal buses. Metal3 carries the vertical straps from the bars to the buses. Each transconductor unit has one strap for each terminal, because every extra strap adds wiring capacitance to the quad source nodes. The drain and source straps sit at the end of the unit that faces the other half, which makes the DP and DN buses nearly as long as each other. The tail's output units reach TAIL through eight 2 um straps that pass over all three rows. The source-node buses are 1.2 um wide and carry at most a half current of 1.3 mA. A switch strap is 0.9 um wide, since a switch carries its half current for only about a quarter of each LO period.

Building
--------

``make layout`` needs KLayout's Python module, which ``$PYTHON_EXE`` has, and ``PDK_ROOT``. The script is always rerun, so a patched copy never meets an old GDS. The sign-off configuration is ``signoff/luzsh_core.toml``. It lists luzsh_core as its only cell, with capacitance-only extraction, and judges the row core_gain with the conv bench on the extracted core.

Results
-------

From ``signoff run -j 2 signoff/luzsh_core.toml``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules are not run)
   * - LVS, Magic and netgen
     - match. The 382 active fingers merge into the schematic's 12 transistors, the resistor matches XRH, and the 30 shorted dummy fingers are dropped.
   * - Wiring capacitance (luzsh_core.wiring_fF)
     - 609.8 fF
   * - Fault tail_drain_unstrapped
     - caught by lvs

Magic extracts every finger as a transistor of its own, 412 in all, and a 150 ns conv transient of that netlist took about 10 minutes against half a minute on the schematic. ``make extract`` therefore runs ``signoff extract`` and then ``layout/merge_fingers.py``, which merges the fingers that share model, gate, bulk, length and both diffusion nets into one multi-finger device with the summed width and junction areas, drops the shorted dummies and keeps every capacitor. Both configurations name that netlist as the cell's ``extracted`` netlist, which signoff requires to match the schematic and to hold at least half of Magic's capacitance. At tt the merged netlist converts at 1.41 dB against 1.43 dB for Magic's own (the two runs below), and one conv run takes 30 s.

The extracted netlist keeps the port names and gives the inner nets the schematic's names in lower case. The quad source nodes are ``dp`` and ``dn``, so a bench probes them as ``v(xdut.xcore.dp)`` and ``v(xdut.xcore.dn)``. Magic gives the body of XRH a node of its own (``net_n2_32_18``, 1.0 fF), which floats, so that body's capacitance is lost from the simulation.

The extraction is not exactly balanced between nets that the circuit pairs. Summing each net's capacitors in the merged netlist of ``make extract`` gives 12.5 fF on G0 and G180 against 7.4 fF on G90 and G270, because the outer phases' branches are longer, 27.4 fF on GP against 21.6 fF on GN, 82.1 fF on DP against 80.7 fF on DN, and 31 to 35 fF on the four drain pairs. Against the 1 pF coupling capacitor of each LO gate the 5 fF between the phase pairs is a 0.4 % amplitude step, and each quad sees the same step, so the crossed drain pairs cancel its DC part at the IF. The 6 fF between the RF gates is about 2 % of each gate's capacitance, a small input imbalance that the IIP2 model of milestone three must carry.

The row core_gain, conv.gain_db with the core extracted inside the mixer and its fingers merged (``signoff run signoff/luzsh_core.toml``), against the same bench on the core's schematic (``signoff sim -j 2 signoff/luzsh_core.toml conv --schematic``):

.. list-table::
   :header-rows: 1

   * - Conversion gain, dB
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Schematic
     - 1.97
     - 1.09
     - 1.51
     - 2.49
   * - Extracted (row core_gain, at least 0)
     - 1.41
     - 0.43
     - 0.84
     - 2.01
   * - Taken by extraction
     - 0.56
     - 0.66
     - 0.67
     - 0.48

The extraction takes more than the 0.5 dB that the Luzsh architecture (section Gain closure) allows it at tt, ss_hot and ss_cold, and ss_hot ends 0.07 dB under its +0.5 dB target for the extracted core. The locked row is met at every corner. Magic's unmerged netlist gave 1.43, 0.43, 0.82 and 2.05 dB in ``signoff run -j 2 signoff/luzsh_core.toml`` before the merge was in place.
