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
     - OPTIMAL, 0.004 deterministic units, objective 9568, bound 9568
     - ``build/solve/detrak__inv_1.json``
   * - routing, pin access
     - OPTIMAL, 0.049 deterministic units
     - ``build/solve/detrak__inv_1.json``
   * - routing, shortest wiring
     - OPTIMAL, 1.121 deterministic units, objective 15546, bound 15546
     - ``build/solve/detrak__inv_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__inv_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 2.17 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 23.8 ns at the library's middle slew and load, 208.0 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 2.00 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 2047.0 ns at the library's middle slew and load, 18270.4 ns over the table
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
     - OPTIMAL, 1.302 deterministic units, objective 1014181948, bound 1014181948
     - ``build/solve/detrak__ha_1.json``
   * - routing, pin access
     - OPTIMAL, 9.102 deterministic units
     - ``build/solve/detrak__ha_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 113066038, bound 375030
     - ``build/solve/detrak__ha_1.json``
   * - cut columns
     - 1, 4
     - ``build/solve/detrak__ha_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 7.38 fF, B 3.34 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 92.5 ns at the library's middle slew and load, 280.3 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 7.02 fF, B 3.18 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 6222.3 ns at the library's middle slew and load, 22548.7 ns over the table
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

Approximate full adder PA2, with ports X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output COUT
     - ``((X&Y)|((X|Y)&CIN))``
     - function table
   * - output SUM
     - ``!((X&Y)|((X|Y)&CIN))``
     - function table
   * - transistors
     - 24 (the paper: 20, section 3.2)
     - ``cells/detrak__pa2_1.spice``
   * - width
     - 18 sites (8.28 um), 16 columns, 6 diffusion breaks
     - ``lef/detrak__pa2_1.lef``
   * - placement
     - OPTIMAL, 16.329 deterministic units, objective 3292937156, bound 3292937156
     - ``build/solve/detrak__pa2_1.json``
   * - routing, pin access
     - OPTIMAL, 180.56 deterministic units
     - ``build/solve/detrak__pa2_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 460716681, bound 1592584
     - ``build/solve/detrak__pa2_1.json``
   * - cut columns
     - 1, 10
     - ``build/solve/detrak__pa2_1.json``
   * - pin capacitance, tt_025C_0v60
     - X 4.64 fF, Y 4.33 fF, CIN 3.15 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 180.2 ns at the library's middle slew and load, 361.3 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - X 4.40 fF, Y 4.17 fF, CIN 2.99 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 14425.7 ns at the library's middle slew and load, 30483.8 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__pa2_1``

Transistors added:

* 2 for the inverter that drives COUT from the carry node M, because a transmission gate is never the last stage (the paper takes COUT from the multiplexer)
* 2 for N1, so that SUM comes from a stage of its own behind M rather than from an inverter on COUT (the paper inverts COUT)

Adder errors from the function table: X=0 Y=0 CIN=0 (exact 0, distance 1); X=1 Y=1 CIN=1 (exact 3, distance 1).
Adder errors of the circuit as drawn (DC run at tt_025C_0v60): X=0 Y=0 CIN=0; X=1 Y=1 CIN=1.
Adder errors as the paper lists them (section 4.2): X=0 Y=0 CIN=0; X=1 Y=0 CIN=1.
Difference: the paper lists X=1 Y=0 CIN=1, which the equations give no error for; the equations give X=1 Y=1 CIN=1, which the paper does not list. At X=1 Y=0 CIN=1 the carry is 1 and SUM = !COUT = 0, which is the exact sum bit.

``detrak__stinv_1``
-------------------

Schmitt-trigger inverter, with ports A, Y, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output Y
     - ``!A``
     - function table
   * - transistors
     - 10
     - ``cells/detrak__stinv_1.spice``
   * - width
     - 11 sites (5.06 um), 9 columns, 6 diffusion breaks
     - ``lef/detrak__stinv_1.lef``
   * - placement
     - OPTIMAL, 0.396 deterministic units, objective 82351328, bound 82351328
     - ``build/solve/detrak__stinv_1.json``
   * - routing, pin access
     - OPTIMAL, 2.287 deterministic units
     - ``build/solve/detrak__stinv_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 44560852, bound 0
     - ``build/solve/detrak__stinv_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__stinv_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 4.93 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 99.2 ns at the library's middle slew and load, 10327.4 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 4.54 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 7794.5 ns at the library's middle slew and load, 925671.0 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__stinv_1``
   * - switching points, tt_025C_0v60
     - VT+ 401.8 mV, VT- 261.8 mV, hysteresis 140.0 mV
     - ``python -m detrak.stinv --corner tt_025C_0v60``
   * - switching points, ss_n40C_0v60
     - VT+ 384.7 mV, VT- 228.2 mV, hysteresis 156.5 mV
     - ``python -m detrak.stinv --corner ss_n40C_0v60``

The cell conditions slow edges, so its Liberty tables have slews of their own, up to 25 us at tt_025C_0v60, 2000 us at ss_n40C_0v60 (20 to 80%). The transfer curves up and down at both corners are drawn by ``make pictures`` into ``build/pictures/detrak__stinv_1_transfer.svg``.

Transistors added:

* 4 for the two inverters behind the six-transistor Schmitt core, because in the plain circuit the output drives the gates of the feedback devices, which the cell rules refuse
