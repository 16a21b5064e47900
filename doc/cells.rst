.. written by python -m detrak.celldoc; do not edit

Cells
=====

Figures come from the build of the commit this file was written with: the solve reports in ``build/solve``, the LEF views in ``lef/``, the Liberty files in ``lib/`` and a DC run of the extracted netlists at the typical corner (``python -m detrak.dclogic``).

``detrak__inv_1``
-----------------

Inverter. Ports A, Y, VGND, VNB, VPB, VPWR.

* Y = ``!A``

Transistors: 2 in ``cells/detrak__inv_1.spice``.

Width: 3 sites (1.38 um), 1 columns, 2 diffusion breaks (``build/solve/detrak__inv_1.json``).
Solver: placement OPTIMAL (objective 9568, bound 9568, 0.003 deterministic units); routing OPTIMAL (objective 15045, bound 15045, 0.581 units after a feasibility solve of 0.047 units), 1 placement(s) tried.
Cut columns (a pad in each contact row): none.

Pin capacitance (fF) and worst delay (ns, middle table entry / whole table) from the committed Liberty:

* tt_025C_0v60: A 2.20; worst delay 23.834 / 207.992
* ss_n40C_0v60: A 2.04; worst delay 2049.390 / 18268.700

DC run of the extracted netlist at tt_025C_0v60: every vector gives the function table's levels.

``detrak__ha_1``
----------------

Half adder with a transmission-gate XOR. Ports A, B, COUT, SUM, VGND, VNB, VPB, VPWR.

* COUT = ``(A&B)``
* SUM = ``(A^B)``

Transistors: 18 in ``cells/detrak__ha_1.spice``.
  - 2 for B2, a second copy of B: an input drives only gates, so the multiplexer's data B comes from an inverter of BB
  - 2 for COUT's own inverter after the NAND2, so that COUT is a static stage and the series n-channel pair, not a series p-channel pair, carries the AND

Width: 13 sites (5.98 um), 11 columns, 4 diffusion breaks (``build/solve/detrak__ha_1.json``).
Solver: placement OPTIMAL (objective 1014212076, bound 1014212076, 1.665 deterministic units); routing FEASIBLE (objective 100502884, bound 500079, 10.001 units after a feasibility solve of 23.677 units), 1 placement(s) tried.
Cut columns (a pad in each contact row): 7.

Pin capacitance (fF) and worst delay (ns, middle table entry / whole table) from the committed Liberty:

* tt_025C_0v60: A 7.47, B 2.53; worst delay 95.856 / 284.611
* ss_n40C_0v60: A 7.10, B 2.37; worst delay 6701.040 / 22828.900

DC run of the extracted netlist at tt_025C_0v60: every vector gives the function table's levels.

Adder errors from the function table: none.
Adder errors of the circuit as drawn (DC run at tt_025C_0v60): none.
