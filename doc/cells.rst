.. written by python -m detrak.celldoc; do not edit

Cells
=====

Figures come from the build of the commit this file was written with: the solve reports in ``build/solve``, the LEF views in ``lef/``, the Liberty files in ``lib/`` and a DC run of the extracted netlists at the typical corner (``python -m detrak.dclogic``).

``detrak__inv_1``
-----------------

Inverter, with ports A, Y, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output Y
     - ``!A``
     - function table
   * - transistors
     - 2
     - ``cells/detrak__inv_1.spice``
   * - width
     - 3 sites (1.38 um), 1 columns, 2 diffusion breaks
     - ``lef/detrak__inv_1.lef``
   * - placement
     - OPTIMAL, 0.003 deterministic units, objective 9568, bound 9568
     - ``build/solve/detrak__inv_1.json``
   * - routing, first solve
     - OPTIMAL, 0.047 deterministic units
     - ``build/solve/detrak__inv_1.json``
   * - routing
     - OPTIMAL, 0.581 deterministic units, objective 15045, bound 15045
     - ``build/solve/detrak__inv_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__inv_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 2.20 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 23.8 ns at the table's middle, 208.0 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 2.04 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 2049.8 ns at the table's middle, 18273.2 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__inv_1``

``detrak__ha_1``
----------------

Half adder with a transmission-gate XOR, with ports A, B, COUT, SUM, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output COUT
     - ``(A&B)``
     - function table
   * - output SUM
     - ``(A^B)``
     - function table
   * - transistors
     - 18
     - ``cells/detrak__ha_1.spice``
   * - width
     - 13 sites (5.98 um), 11 columns, 4 diffusion breaks
     - ``lef/detrak__ha_1.lef``
   * - placement
     - OPTIMAL, 1.665 deterministic units, objective 1014212076, bound 1014212076
     - ``build/solve/detrak__ha_1.json``
   * - routing, first solve
     - OPTIMAL, 23.677 deterministic units
     - ``build/solve/detrak__ha_1.json``
   * - routing
     - FEASIBLE, 10.001 deterministic units, objective 100502884, bound 500079
     - ``build/solve/detrak__ha_1.json``
   * - cut columns
     - 7
     - ``build/solve/detrak__ha_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 7.46 fF, B 2.53 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 96.0 ns at the table's middle, 284.8 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 7.10 fF, B 2.37 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 6716.9 ns at the table's middle, 22875.9 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__ha_1``

Transistors added:

* 2 for B2, a second copy of B: an input drives only gates, so the multiplexer's data B comes from an inverter of BB
* 2 for COUT's own inverter after the NAND2, so that COUT is a static stage and the series n-channel pair, not a series p-channel pair, carries the AND

Adder errors from the function table: none.
Adder errors of the circuit as drawn (DC run at tt_025C_0v60): none.

``detrak__pa2_1``
-----------------

Approximate full adder PA2, with ports X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR. Its layout is not built yet, so the figures below come from the function table and the schematic ``cells/detrak__pa2_1.spice``, which holds 24 transistors (the paper: 20, section 3.2).

Transistors added:

* 2 for the inverter that drives COUT from the carry node M, because a transmission gate is never the last stage (the paper takes COUT from the multiplexer)
* 2 for N1, so that SUM comes from a stage of its own behind M rather than from an inverter on COUT (the paper inverts COUT)

A DC run of the schematic at tt_025C_0v60 gives the function table's levels for every vector. The same run of the extracted netlist waits for the layout.

Adder errors from the function table: X=0 Y=0 CIN=0 (exact 0, distance 1); X=1 Y=1 CIN=1 (exact 3, distance 1).
Adder errors of the schematic (DC run at tt_025C_0v60): X=0 Y=0 CIN=0; X=1 Y=1 CIN=1.
Adder errors as the paper lists them (section 4.2): X=0 Y=0 CIN=0; X=1 Y=0 CIN=1.
Difference: the paper lists X=1 Y=0 CIN=1, which the equations give no error for; the equations give X=1 Y=1 CIN=1, which the paper does not list. At X=1 Y=0 CIN=1 the carry is 1 and SUM = !COUT = 0, which is the exact sum bit.
