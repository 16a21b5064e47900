.. written by python -m detrak.celldoc; do not edit

Cells
=====

Figures come from the build of the commit this file was written with: the solve reports in ``build/solve``, the LEF views in ``lef/``, the Liberty files in ``lib/`` and a DC run of the extracted netlists at the typical corner (``python -m detrak.dclogic``). The minimum functional supply comes from the vmin bench of ``signoff run signoff/detrak.toml`` on the extracted netlist (read from ``build/signoff/detrak/spec/values.csv``). It is the lowest step of a 10 mV grid, walking down from 0.6 V, at which every input vector still holds every output within 10% of its rail.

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
     - OPTIMAL, 0.002 deterministic units; the constructive router gave its wiring as the hint after 1 round; from the router hint, 8 variables changed and the wire cost stayed at 31
     - ``build/solve/detrak__inv_1.json``
   * - routing, shortest wiring
     - OPTIMAL, 1.08 deterministic units, objective 15546, bound 15546; from the pin access hint, 0 variables changed and the wire cost stayed at 31, so CP-SAT only confirmed the hinted wiring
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
     - A 2.01 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 2047.0 ns at the library's middle slew and load, 18270.4 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 160 mV at tt_025C_0v60, 80 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_inv_1``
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
     - OPTIMAL, 2.185 deterministic units, objective 2248051326, bound 2248051326
     - ``build/solve/detrak__ha_1.json``
   * - routing, pin access
     - OPTIMAL, 0.025 deterministic units; the constructive router gave its wiring as the hint after 34 rounds; from the router hint, 0 variables changed and the wire cost stayed at 937, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__ha_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.236 deterministic units, objective 58564770, bound 375030; from the pin access hint, 0 variables changed and the wire cost stayed at 937, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__ha_1.json``
   * - cut columns
     - 1, 4
     - ``build/solve/detrak__ha_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 6.69 fF, B 2.96 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 91.2 ns at the library's middle slew and load, 278.0 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 6.32 fF, B 2.80 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 6332.7 ns at the library's middle slew and load, 22442.8 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 170 mV at tt_025C_0v60, 90 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_ha_1``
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
     - OPTIMAL, 16.154 deterministic units, objective 11584481924, bound 11584481924
     - ``build/solve/detrak__pa2_1.json``
   * - routing, pin access
     - OPTIMAL, 0.041 deterministic units; the constructive router gave its wiring as the hint after 46 rounds; from the router hint, 28 variables changed and the wire cost stayed at 1572
     - ``build/solve/detrak__pa2_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 249071563, bound 1592584; from the pin access hint, 78 variables changed and the wire cost went from 1572 to 1564
     - ``build/solve/detrak__pa2_1.json``
   * - cut columns
     - 1, 10
     - ``build/solve/detrak__pa2_1.json``
   * - pin capacitance, tt_025C_0v60
     - X 4.46 fF, Y 4.33 fF, CIN 3.31 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 177.3 ns at the library's middle slew and load, 358.5 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - X 4.10 fF, Y 4.17 fF, CIN 3.15 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 14227.1 ns at the library's middle slew and load, 30289.6 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 170 mV at tt_025C_0v60, 90 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_pa2_1``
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

``detrak__pa1_1``
-----------------

Approximate full adder PA1, with ports X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output COUT
     - ``X``
     - function table
   * - output SUM
     - ``(!(X^Y)&CIN)``
     - function table
   * - transistors
     - 18 (the paper: 14, section 3.1)
     - ``cells/detrak__pa1_1.spice``
   * - width
     - 13 sites (5.98 um), 11 columns, 4 diffusion breaks
     - ``lef/detrak__pa1_1.lef``
   * - placement
     - OPTIMAL, 1.649 deterministic units, objective 2452065967, bound 2452065967
     - ``build/solve/detrak__pa1_1.json``
   * - routing, pin access
     - OPTIMAL, 0.024 deterministic units; the constructive router gave its wiring as the hint after 18 rounds; from the router hint, 0 variables changed and the wire cost stayed at 776, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__pa1_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.264 deterministic units, objective 53352138, bound 412530; from the pin access hint, 0 variables changed and the wire cost stayed at 776, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__pa1_1.json``
   * - cut columns
     - 1, 4
     - ``build/solve/detrak__pa1_1.json``
   * - pin capacitance, tt_025C_0v60
     - X 4.49 fF, Y 2.72 fF, CIN 2.47 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 97.3 ns at the library's middle slew and load, 284.1 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - X 4.27 fF, Y 2.56 fF, CIN 2.30 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 7262.3 ns at the library's middle slew and load, 23392.4 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 160 mV at tt_025C_0v60, 90 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_pa1_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__pa1_1``

Transistors added:

* the paper gives its circuit as a figure only, described as a transmission-gate multiplexer for the XNOR and inverters, so the counts are not matched device for device; here 14 transistors make XB and YB (4), the multiplexer (4), SUM's NAND2 with CIN (4) and SUM's inverter (2)
* 2 for Y2, a second copy of Y: an input drives only gates, so the multiplexer's data Y comes from an inverter of YB
* 2 for the inverter that restores COUT from XB, because an output is never a bare wire to an input (the paper connects the carry to X)

Errors against the exact count of ones (X + Y + CIN against 2 COUT + SUM), from the function table, beside the paper's error table (Table 1, section 3.1) as printed, with one more column for the difference that the paper's own sum and carry give:

.. list-table::
   :header-rows: 1

   * - XYCIN
     - SUM
     - COUT
     - exact
     - difference
     - paper sum
     - paper carry
     - paper difference
     - from its sum and carry
   * - 000
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 001
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 010
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
   * - 011
     - 0
     - 0
     - 2
     - 2
     - 0
     - 0
     - 1
     - 2
   * - 100
     - 0
     - 1
     - 1
     - -1
     - 0
     - 1
     - 1
     - -1
   * - 101
     - 0
     - 1
     - 2
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 110
     - 0
     - 1
     - 2
     - 0
     - 0
     - 1
     - 1
     - 0
   * - 111
     - 1
     - 1
     - 3
     - 0
     - 1
     - 1
     - 0
     - 0

The equations give 3 errors of the 8 vectors (010, 011, 100); the paper's table lists 4 (010, 011, 100, 110) in 8 rows.
Its SUM and COUT are those of the equations in every row.
It marks an error differently from the equations in the row 110.
Its difference is not the one that its own sum and carry give in the rows 011 (1 printed, 2 from them), 110 (1 printed, 0 from them).
A DC run of the extracted netlist at tt_025C_0v60 over all 8 vectors gives the same table.

``detrak__mfa_1``
-----------------

Exact mirror full adder, with ports X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output COUT
     - ``((X&Y)|((X|Y)&CIN))``
     - function table
   * - output SUM
     - ``((X^Y)^CIN)``
     - function table
   * - transistors
     - 28 (Design and Analysis of Low Leakage 1-Bit Adder for Inexact Computing, section II: 24 in the text, 28 in Table II)
     - ``cells/detrak__mfa_1.spice``
   * - width
     - 18 sites (8.28 um), 16 columns, 4 diffusion breaks
     - ``lef/detrak__mfa_1.lef``
   * - placement
     - FEASIBLE, 20.0 deterministic units, objective 20115834089, bound 20114589295
     - ``build/solve/detrak__mfa_1.json``
   * - routing, pin access
     - OPTIMAL, 0.044 deterministic units; the constructive router gave its wiring as the hint after 15 rounds; from the router hint, 0 variables changed and the wire cost stayed at 768, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__mfa_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 159106674, bound 2290821; from the pin access hint, 56 variables changed and the wire cost went from 768 to 764
     - ``build/solve/detrak__mfa_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__mfa_1.json``
   * - pin capacitance, tt_025C_0v60
     - X 8.70 fF, Y 8.89 fF, CIN 6.73 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 122.5 ns at the library's middle slew and load, 301.0 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - X 8.07 fF, Y 8.34 fF, CIN 6.41 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 8957.2 ns at the library's middle slew and load, 24947.8 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 200 mV at tt_025C_0v60, 110 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_mfa_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__mfa_1``

Transistors added:

* the paper shows the conventional mirror adder as a figure only, so the counts are not matched device for device; here its carry stage (10) makes COUTB and its sum stage (14) makes SB, the 24 of the text
* 4 for the inverters that drive COUT from COUTB and SUM from SB, which the 28 of Table II hold, because both stages give complements and COUTB drives the sum stage, so neither can be an output

Adder errors from the function table: none.
Adder errors of the circuit as drawn (DC run at tt_025C_0v60): none.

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
     - OPTIMAL, 0.018 deterministic units; the constructive router gave its wiring as the hint after 5 rounds; from the router hint, 0 variables changed and the wire cost stayed at 386, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__stinv_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 13619254, bound 0; from the pin access hint, 56 variables changed and the wire cost stayed at 386
     - ``build/solve/detrak__stinv_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__stinv_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 4.79 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 94.4 ns at the library's middle slew and load, 10327.6 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 4.39 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 7409.0 ns at the library's middle slew and load, 935654.0 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 150 mV at tt_025C_0v60, 60 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_stinv_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__stinv_1``
   * - switching points (DC sweeps), tt_025C_0v60
     - VT+ 401.8 mV, VT- 261.8 mV, hysteresis 140.0 mV
     - ``python -m detrak.stinv --corner tt_025C_0v60``
   * - switching points (DC sweeps), ss_n40C_0v60
     - VT+ 384.7 mV, VT- 228.2 mV, hysteresis 156.5 mV
     - ``python -m detrak.stinv --corner ss_n40C_0v60``

The cell conditions slow edges, so its Liberty tables have slews of their own, up to 25 us at tt_025C_0v60, 2000 us at ss_n40C_0v60 (20 to 80%). The transfer curves up and down at both corners are drawn by ``make pictures`` into ``build/pictures/detrak__stinv_1_transfer.svg``. On faster input ramps at ss_n40C_0v60 the switching points lie further apart, and the Liberty tables give the timing of such edges.

Transistors added:

* 4 for the two inverters behind the six-transistor Schmitt core, because in the plain circuit the output drives the gates of the feedback devices, which the cell rules refuse

``detrak__apx42_1``
-------------------

Approximate 4-2 compressor, with ports X1, X2, X3, X4, CARRY, SUM, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output CARRY
     - ``((X1|X2)&(X3|X4))``
     - function table
   * - output SUM
     - ``((X1^X2)^(X3^X4))``
     - function table
   * - transistors
     - 44 (the paper: 30, section 3.3)
     - ``cells/detrak__apx42_1.spice``
   * - width
     - 36 sites (16.56 um), 34 columns, 14 diffusion breaks
     - ``lef/detrak__apx42_1.lef``
   * - placement
     - FEASIBLE, 20.0 deterministic units, objective 156665111008, bound 114581135153
     - ``build/solve/detrak__apx42_1.json``
   * - routing, pin access
     - OPTIMAL, 0.077 deterministic units; the constructive router gave its wiring as the hint after 14 rounds; from the router hint, 16 variables changed and the wire cost stayed at 2019
     - ``build/solve/detrak__apx42_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 2646237777, bound 5242724; from the pin access hint, 0 variables changed and the wire cost stayed at 2019, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__apx42_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__apx42_1.json``
   * - pin capacitance, tt_025C_0v60
     - X1 4.67 fF, X2 4.76 fF, X3 4.33 fF, X4 4.99 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 144.0 ns at the library's middle slew and load, 458.9 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - X1 4.39 fF, X2 4.46 fF, X3 4.03 fF, X4 4.67 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 10981.8 ns at the library's middle slew and load, 37858.4 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 220 mV at tt_025C_0v60, 120 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_apx42_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__apx42_1``

Transistors added:

* the paper's 30 come from two 10-transistor XOR blocks and multiplexer OR and AND blocks, so the counts are not matched device for device; here the input complements (8) serve both the XOR stages and CARRY, which is one AOI22 (8)
* 24 for three static XOR stages, each an AOI22 of two signals and their complements, in place of transmission-gate multiplexers, so that every column of the cell holds one gate net in both strips; the 42-transistor multiplexer circuit found no routing (design review, case 91)
* 4 for PB and QB, the complements that the third XOR stage takes

Errors against the exact count of ones (X1 + X2 + X3 + X4 against 2 CARRY + SUM), from the function table, beside the paper's error table (Table 3, section 3.3) as printed, with one more column for the difference that the paper's own sum and carry give:

.. list-table::
   :header-rows: 1

   * - X1X2X3X4
     - SUM
     - CARRY
     - exact
     - difference
     - paper sum
     - paper carry
     - paper difference
     - from its sum and carry
   * - 0000
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 0001
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 0010
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 0011
     - 0
     - 0
     - 2
     - 2
     - 0
     - 0
     - 0
     - 2
   * - 0100
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 0101
     - 0
     - 1
     - 2
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 0110
     - 0
     - 1
     - 2
     - 0
     - not printed
     - not printed
     - not printed
     - not printed
   * - 0111
     - 1
     - 1
     - 3
     - 0
     - 0
     - 1
     - 1
     - 1
   * - 1000
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 1001
     - 0
     - 1
     - 2
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 1010
     - 0
     - 1
     - 2
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 1011
     - 1
     - 1
     - 3
     - 0
     - 0
     - 1
     - 1
     - 1
   * - 1100
     - 0
     - 0
     - 2
     - 2
     - 0
     - 0
     - 1
     - 2
   * - 1101
     - 1
     - 1
     - 3
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 1110
     - 1
     - 1
     - 3
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 1111
     - 0
     - 1
     - 4
     - 2
     - 1
     - 1
     - 1
     - 1

The equations give 3 errors of the 16 vectors (0011, 1100, 1111); the paper's table lists 4 (0111, 1011, 1100, 1111) in 15 rows. It prints no row for 0110.
Its SUM or CARRY differs from the equations in the rows 0111, 1011, 1111.
It marks an error differently from the equations in the rows 0011, 0111, 1011.
Its difference is not the one that its own sum and carry give in the rows 0011 (0 printed, 2 from them), 1100 (1 printed, 2 from them).
A DC run of the extracted netlist at tt_025C_0v60 over all 16 vectors gives the same table.

``detrak__and2_1``
------------------

AND2, NAND2 and an inverter, with ports A, B, X, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output X
     - ``(A&B)``
     - function table
   * - transistors
     - 6
     - ``cells/detrak__and2_1.spice``
   * - width
     - 5 sites (2.30 um), 3 columns, 2 diffusion breaks
     - ``lef/detrak__and2_1.lef``
   * - placement
     - OPTIMAL, 0.034 deterministic units, objective 2686113, bound 2686113
     - ``build/solve/detrak__and2_1.json``
   * - routing, pin access
     - OPTIMAL, 0.008 deterministic units; the constructive router gave its wiring as the hint after 3 rounds; from the router hint, 14 variables changed and the wire cost stayed at 79
     - ``build/solve/detrak__and2_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 275591, bound 8108; from the pin access hint, 179 variables changed and the wire cost went from 79 to 68
     - ``build/solve/detrak__and2_1.json``
   * - cut columns
     - none
     - ``build/solve/detrak__and2_1.json``
   * - pin capacitance, tt_025C_0v60
     - A 2.51 fF, B 2.54 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 36.7 ns at the library's middle slew and load, 218.2 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 2.33 fF, B 2.36 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 2465.9 ns at the library's middle slew and load, 18082.0 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 150 mV at tt_025C_0v60, 70 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_and2_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__and2_1``

``detrak__inv_4``
-----------------

Inverter of drive 4, with ports A, Y, VGND, VNB, VPB, VPWR.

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
     - ``cells/detrak__inv_4.spice``
   * - width
     - 6 sites (2.76 um), 4 columns, 2 diffusion breaks
     - ``lef/detrak__inv_4.lef``
   * - placement
     - OPTIMAL, 0.044 deterministic units, objective 4641362, bound 4641362
     - ``build/solve/detrak__inv_4.json``
   * - routing, pin access
     - OPTIMAL, 0.008 deterministic units; the constructive router gave its wiring as the hint after 3 rounds; from the router hint, 8 variables changed and the wire cost stayed at 104
     - ``build/solve/detrak__inv_4.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.001 deterministic units, objective 252030, bound 16963; from the pin access hint, 0 variables changed and the wire cost stayed at 104, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__inv_4.json``
   * - cut columns
     - none
     - ``build/solve/detrak__inv_4.json``
   * - pin capacitance, tt_025C_0v60
     - A 8.44 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 23.2 ns at the library's middle slew and the cell's own middle load, 207.4 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 7.82 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 1993.9 ns at the library's middle slew and the cell's own middle load, 18218.8 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 160 mV at tt_025C_0v60, 70 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_inv_4``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__inv_4``

The cell drives 4 times the load of INV_1, so its Liberty tables take loads of their own, from 4 to 256 fF, 4 times the library's.

``detrak__buf_2``
-----------------

Buffer of drive 2, with ports A, X, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output X
     - ``A``
     - function table
   * - transistors
     - 4
     - ``cells/detrak__buf_2.spice``
   * - width
     - 5 sites (2.30 um), 3 columns, 2 diffusion breaks
     - ``lef/detrak__buf_2.lef``
   * - placement
     - OPTIMAL, 0.032 deterministic units, objective 1796625, bound 1796625
     - ``build/solve/detrak__buf_2.json``
   * - routing, pin access
     - OPTIMAL, 0.005 deterministic units; the constructive router gave its wiring as the hint after 2 rounds; from the router hint, 8 variables changed and the wire cost stayed at 85
     - ``build/solve/detrak__buf_2.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.026 deterministic units, objective 206803, bound 12163; from the pin access hint, 0 variables changed and the wire cost stayed at 85, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__buf_2.json``
   * - cut columns
     - none
     - ``build/solve/detrak__buf_2.json``
   * - pin capacitance, tt_025C_0v60
     - A 2.44 fF
     - ``lib/detrak__tt_025C_0v60.lib``
   * - worst delay, tt_025C_0v60
     - 38.8 ns at the library's middle slew and the cell's own middle load, 221.6 ns over the table
     - ``lib/detrak__tt_025C_0v60.lib``
   * - pin capacitance, ss_n40C_0v60
     - A 2.28 fF
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - worst delay, ss_n40C_0v60
     - 2881.4 ns at the library's middle slew and the cell's own middle load, 18681.4 ns over the table
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 160 mV at tt_025C_0v60, 80 mV at ss_n40C_0v60
     - ``signoff run signoff/detrak.toml``, bench ``vmin_buf_2``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__buf_2``

The cell drives 2 times the load of INV_1, so its Liberty tables take loads of their own, from 2 to 128 fF, 2 times the library's.

``detrak__tie_1``
-----------------

Tie cell, with ports HI, LO, VGND, VNB, VPB, VPWR.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - output HI
     - ``1``
     - function table
   * - output LO
     - ``0``
     - function table
   * - transistors
     - 6
     - ``cells/detrak__tie_1.spice``
   * - width
     - 5 sites (2.30 um), 3 columns, 2 diffusion breaks
     - ``lef/detrak__tie_1.lef``
   * - placement
     - OPTIMAL, 0.023 deterministic units, objective 2241141, bound 2241141
     - ``build/solve/detrak__tie_1.json``
   * - routing, pin access
     - OPTIMAL, 0.005 deterministic units; the constructive router gave its wiring as the hint after 2 rounds; from the router hint, 0 variables changed and the wire cost stayed at 51, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__tie_1.json``
   * - routing, shortest wiring
     - FEASIBLE, 10.0 deterministic units, objective 165391, bound 55136; from the pin access hint, 0 variables changed and the wire cost stayed at 51, so CP-SAT only confirmed the hinted wiring
     - ``build/solve/detrak__tie_1.json``
   * - cut columns
     - 1
     - ``build/solve/detrak__tie_1.json``
   * - leakage, tt_025C_0v60
     - 0 fW
     - ``lib/detrak__tt_025C_0v60.lib``
   * - leakage, ss_n40C_0v60
     - 0 fW
     - ``lib/detrak__ss_n40C_0v60.lib``
   * - minimum functional supply
     - 10 mV at tt_025C_0v60 (the lowest step of the sweep), 10 mV at ss_n40C_0v60 (the lowest step of the sweep)
     - ``signoff run signoff/detrak.toml``, bench ``vmin_tie_1``
   * - DC levels, tt_025C_0v60
     - as the function table
     - ``python -m detrak.dclogic detrak__tie_1``

The cell has no inputs, so its Liberty has no timing arc and one leakage figure a corner. No device has a voltage across its channel and no junction is biased, so the operating point gives no current beyond its own rounding and the figure is 0.
