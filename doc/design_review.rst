Design review
=============

The table holds each failing case that was found against the plan or the design, its
severity, the fix or the reason for none, and the test or run that covers it. Cases
1 to 9 come from the review of the plan before any design work. Cases 10 to 12 come
from a second review of the plan. Cases 36 to 43 come from a review of the path-based
router by a reviewer who had no part in it. For the channel-crossing template and its
router (cases 53 to 64), another reviewer who had no part in them read the changed code
and ran small solves and most of the tests, but neither the sign-off nor the
characterisation. Its findings are cases 59 and 61 to 64, the tests of case 54 and the
limits of the template in ``tests/test_rules.py``. For the supply terminals away from
their rail, the Schmitt inverter's bench and the cells' own slews (cases 66 to 70),
another reviewer who had no part in them read the changes, solved four structures with
both supplies crossing through DRC and LVS, planted bugs in copies and ran the new tests,
but not the whole suite, the characterisation or the library's sign-off. Its findings are
cases 71 to 76 and the transient check of case 68. For the constructive router, the
conflict table and the Python check of its hint (cases 77 to 84), a third reviewer who
had no part in them read the changes, ran the router and the check on the fixture and on
15 placements of its own, planted seven bugs in a copy against the tests and built the
access fault's HA_1, but ran neither the sign-off nor the whole suite. Its findings are
cases 85 to 90 and the expected-failure mark of case 83. For the screened characterisation
and its pipe session (cases 118 to 122), a fourth reviewer who had no part in them read the
changes, ran screened and full characterisations of six cells at tt_025C_0v60 and of every
side state of three cells at both corners, planted 19 bugs in a copy against the tests and
tried the pipe with ngspice's error paths, but ran neither the sign-off, APX42_1 nor the
whole suite. Its findings are the change of case 121 and cases 123 to 129. For the four
cells that complete the core list, the drive cells' loads, the leakage balance and the
synthesis check (cases 132 to 137), a fifth reviewer who had no part in them read the
changes, ran the new tests, the leakage operating points of every logic cell at both
corners, transients of INV_4 and BUF_2 at their largest loads and TIE_1 at power-up and
after upsets, and planted 18 bugs in a copy, but ran neither the sign-off, the whole suite
nor a characterisation. Its findings are cases 138 to 145 and the change of case 135.
For the block flow's tie insertion and ``repair_design`` (cases 146 to 151), a sixth
reviewer who had no part in them read the changes, ran ``make block``, the block bench
and the routed check, probed the placed block in OpenROAD (limits, ``global_connect``
with a held instance, one SDC slew limit) and Yosys's renaming, and planted 18 bugs in a
copy of the block bench and two in copies of the flow, but ran neither the whole suite,
the other sign-off checks nor a characterisation. Its findings are cases 153 to 160 and
the change of case 146. For the 4x4 multipliers and their error tables (cases 161 to 165),
a seventh reviewer who had no part in them read the changes, recomputed every figure of
the block reference and the paper's Table 4 by its own model, simulated the block's
synthesised and routed netlists over all 256 pairs, reran the timing, searched every input
order of the adders, and planted 12 bugs in copies, but ran neither the whole suite, the
sign-off nor ``make block``. Its findings are cases 166 to 173.
Cases 111 to 114 are the survivors of a spacing-conflict draw at the fourth review of the plan, whose
reasons were found from the solver models of the half adder case and a NAND2 and from routing solves on the
stored placements of the built cells. The other cases were found while the cells were
built. A case that nothing covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - A gate channel with one contact row cannot hold a cut transmission-gate column,
       and neighbouring contacted gates break poly.2.
     - blocking
     - Channel from 1.14 to 2.26 um with an n contact row and a p contact row, derived
       in the rule table from licon.14, licon.9 with psdm.5a and poly.2; neighbouring
       columns stagger their contacts. The rows were moved onto tracks 3 and 5 later
       (case 53).
     - ``signoff run signoff/template.toml`` (DRC and LVS of the structures);
       ``tests/test_rules.py`` (each row at its limit); drc and lvs of ``detrak__ha_1``
       and ``detrak__pa2_1``, which hold cut columns.
   * - 2
     - CI on two cores could overrun 60 minutes.
     - serious
     - Budgets are measured under ``taskset -c 0,1``, and each fault rebuilds one cell.
     - The whole ``.ci/run`` is timed under ``taskset -c 0,1`` at each landing.
   * - 3
     - Re-parsing the deck and the models for each table point overruns the
       characterisation budget.
     - serious
     - ``alter`` on the input source and the load capacitors, seven loaded copies a
       transient, one ngspice process a corner. Each cell's circuit is sourced in turn
       with the model section written out card by card, which loads in about 0.4 s.
     - The characteriser prints its transient count and time per corner;
       ``tests/test_characterise.py`` times one arc and asserts its transient count.
   * - 4
     - The routed block needs cells that come late.
     - serious
     - A generated row-test block of the cells built so far.
     - Not built yet (pending ``detrak:routed``).
   * - 5
     - A locked pending list cannot take new rows.
     - serious
     - Wide locked rows that the project narrows.
     - ``signoff lock`` and the lock check of ``signoff run``.
   * - 6
     - A rebuild on another machine gives another layout.
     - serious
     - ortools pinned to 9.15.6755, models built from sorted lists, one worker, a fixed
       seed, a deterministic limit and a final tie-break term.
     - ``tests/test_solver.py`` (models under two ``PYTHONHASHSEED`` values); the
       rebuilt check of ``signoff run``.
   * - 7
     - A deleted spacing conflict with no instance in the rebuilt cell is not caught.
     - serious
     - ``tests/test_faults.py`` solves the inverter with and without the conflict
       ``li1_neighbour_nodes`` and shows li1 of two nets closer than li.3 without it.
       The fault patch removes that conflict and rebuilds the inverter alone.
     - faults check of ``signoff run signoff/detrak.toml`` (drc of ``detrak__inv_1``
       must fail).
   * - 8
     - More than 500 abutment junctions at the next release.
     - minor
     - Pairs left out are listed as a ``todo:`` row.
     - Not reached: the library has two row cells.
   * - 9
     - Sizing from a wrong p-to-n factor.
     - minor
     - Factors per micron and per corner; sizing aims at the typical corner.
     - Characterised Liberty at both corners.
   * - 10
     - psdm drawn from the nwell edge covers the upper gate contact row, which licon.9
       forbids, while Magic's deck passes it.
     - serious
     - psdm starts at 2.135 um (p strip less psdm.5a), derived in the rule table; the
       build stops when a gate contact lies closer than licon.9 to drawn psdm.
     - ``detrak/checks.py`` on every built cell and structure; ``tests/test_checks.py``.
   * - 11
     - An output that drives another output's stage inside a cell makes the second
       output's delay depend on the first output's load, which Liberty does not index.
     - serious
     - Cell rule: no output net drives logic of another output inside a cell, so PA2
       drives SUM and COUT from separate final stages behind internal nodes.
     - ``netlist.check_cell_rules`` stops the build of any cell whose output drives a
       gate inside it (``tests/test_netlist.py``). PA2's schematic keeps the rule; its
       layout is not built yet (``todo:cell:detrak__pa2_1``).
   * - 12
     - Followpins alone leave the rails of different rows in separate pieces.
     - serious
     - Vertical VPWR and VGND straps with via stacks to every rail, checked for one piece
       per supply, with utilisation measured with the straps present.
     - met4 straps with via stacks to the met1 followpins in ``block/flow.tcl``, and
       ``check_power_grid`` on both nets before placement; routed check of
       ``signoff run signoff/detrak.toml``.
   * - 13
     - A gate pad blocks li1 on the neighbouring lines over its row, so in a run of
       contacted columns li1 crosses the channel only at the ends of a cell or beside an
       empty column, and met1 could not cross it at all because it ran only along the
       tracks. The second review found a two-gate multiplexer unroutable at any width the
       retries reached.
     - serious
     - met1 may run across the tracks, so a net crosses the channel in met1 between its
       n and p contact stacks. Tall pads moved along the row let neighbouring columns
       share a row (row 29) but open no li1 crossing. A placement that the router can
       neither route nor prove unroutable within its limit is excluded (row 33).
     - ``signoff run signoff/template.toml``; no template structure needs a met1
       crossing yet.
   * - 14
     - A one-site tap cannot hold its n tap 0.18 um inside the nwell (difftap.10).
     - serious
     - nwell runs 0.19 um beyond both sides of every cell.
     - drc and abutment of ``signoff run signoff/detrak.toml``.
   * - 15
     - Taps at the row edge face the taps of the flipped row 0.25 um apart (difftap.3).
     - serious
     - Taps keep half of difftap.3 from the row edge.
     - abutment of ``signoff run signoff/detrak.toml``.
   * - 16
     - The implants of the tap cell and of a logic cell meet corner to corner 0.335 um
       apart (nsdm.1 and psdm.1). With the tap's implants reaching the row edges, a tap
       and a logic cell placed corner to corner in flipped rows leave the logic implant
       touching at one corner (nsdm.2 and psdm.2), which the first abutment run with
       FILL_1 showed.
     - serious
     - The tap's implants are islands (psdm 0.38 to 1.755 um, nsdm 2.18 to 3.70 um), and
       the bands to the row edges carry the logic cells' implants.
     - abutment of ``signoff run signoff/detrak.toml``.
   * - 17
     - Fingers of different widths that share a contact break poly.4 at the diffusion
       step.
     - minor
     - Placement lets only fingers of equal width share a contact.
     - Placement model; no test builds such a case yet.
   * - 18
     - The routing model took minutes on a three-column cell, and about 55 deterministic
       units on a five-column one.
     - serious
     - Each net is confined to its terminals' lines and three more on each side. The
       multi-commodity flow of that fix was replaced later (row 26).
     - Build time of ``make``, printed by ``.ci/run``.
   * - 19
     - The sign-off cannot run the pin-access count as a bench, because a bench command
       must read a cell's netlist.
     - minor
     - ``tool:`` row; ``make signoff`` runs the checker on the LEF views instead.
     - ``tests/test_pinaccess.py``; ``make signoff``.
   * - 20
     - Leakage at ``ss_n40C_0v60`` sits at the gmin floor (below 1 fW), so it is not the
       devices' own leakage.
     - minor
     - Mended later (case 49).
     - arcs check of ``signoff run signoff/detrak.toml``.
   * - 21
     - The diffusion spacing conflict took the two contacts across one empty column as
       two sites apart, so it never fired and a placement could leave two diffusions
       0.21 um apart (difftap.3), which both decks flag.
     - blocking
     - The gap is computed from one site. The template structure ``detrak__break`` has a
       break in each strip.
     - ``signoff run signoff/template.toml`` (DRC of ``detrak__break``);
       ``tests/test_solver.py``.
   * - 22
     - An unroutable placement was excluded alone, so the retries were spent on mirrored
       copies of the same width and the cell never widened.
     - blocking
     - After three failed placements of one width the placement model asks for one more
       column.
     - ``tests/test_solver.py`` (a cell whose pins cannot be reached exhausts its
       attempts).
   * - 23
     - The pin-access and block rows of the locked specification can never pass while
       the sign-off refuses benches that do not read a cell's netlist, so no release
       can be cut.
     - serious
     - None in the project. The rows stood as ``tool:`` rows with the project's own runs
       in their place until they left the lock (case 44).
     - ``make signoff`` prints both figures.
   * - 24
     - The pin-access checker counts input pins only, so an output without an access
       point passes it. The router asks one for every output.
     - minor
     - The checker also counts output pins and fails when one has no access point;
       min_points stays the least over the input pins.
     - ``tests/test_pinaccess.py`` (an output with one point passes, one whose li1 holds
       no mcon fails); ``make signoff``.
   * - 25
     - The sign-off's abutment run samples the rows above and below, and missed a tap and
       a logic cell placed corner to corner in flipped rows.
     - serious
     - The tap implants were redrawn (row 16); the routed block places taps and fillers
       in real arrangements and passes both decks.
     - routed check of ``signoff run signoff/detrak.toml``.
   * - 26
     - Connectivity as a flow, first multi-commodity and then single-commodity, left
       CP-SAT without a feasible routing for cells of ten transistors or more: a chain of
       eight inverters took 172 s to its first routing and a transmission-gate XNOR
       512 s, and HA_1 found none in 150 units.
     - blocking
     - Connectivity as paths with degree constraints (row template reference, routing
       grid), each connection between two terminals kept to their span and two lines
       more, and the routing solved twice: any feasible wiring without the objective,
       then the objective from that wiring as a complete hint. HA_1 routes with its first
       placement.
     - Build of every cell in ``make``; drc, lvs and routed of
       ``signoff run signoff/detrak.toml``.
   * - 27
     - PA2_1 does not route. Its placements of 16 columns (transmission-gate XNOR, 24
       transistors) and 17 columns (static XNOR, 26 transistors) end INFEASIBLE or
       UNKNOWN. li1 crosses the gate channel only on a gate line of its own net, at the
       cell ends and over empty columns, and PA2 has four nets (CINB, Y2, COUT and SUM)
       with diffusion on both sides of the channel and no gate of their own, so at least
       two of them need met1 crossings next to the pin access points.
     - blocking
     - None yet. A placement constraint that left an empty column for each such net
       beyond the two cell ends gave the same 16-column placement, which stayed
       unroutable, so it was not kept. Placements forced to 18 and 20 columns found no
       routing in 300 units. Each half of the cell (the XNOR with P, and the carry
       multiplexer with the outputs) routes alone in under 45 units, but with either half
       fixed the other is proven impossible at once: the carry node M has its contacts
       between the gates of P and Q and can reach its own gate lines only along the
       tracks that the other half uses. Mended later by the template of case 53.
     - PA2_1 in ``signoff run signoff/detrak.toml``.
   * - 28
     - Contact stacks over full 1.55 um p fingers covered every p-strip track on each
       contact line, so no li1 could run along the p strip.
     - serious
     - At most two contacts a stack, from the rail side (``stack_contacts`` in the rule
       table).
     - drc, lvs, pex and arcs of every cell in ``signoff run signoff/detrak.toml``.
   * - 29
     - Centred pads of neighbouring columns cannot share a row, so a cut column, which
       fills both rows, left no pad position for either neighbour.
     - serious
     - Tall pads moved 0.02 um apart let neighbours share a row; a cut column takes one
       tall and one wide pad. The poly.2 conflict is taken over every pair of pad forms.
     - ``tests/test_tgcells.py`` (neighbouring cut columns were INFEASIBLE on the first
       template; the tests were rewritten with case 57); ``signoff run
       signoff/template.toml``.
   * - 30
     - li1 on a gate line met a moved pad over 0.025 um only, a narrow neck that both
       decks flag as li.1 (found on ``detrak__stack3``).
     - serious
     - The li1 over a moved pad also covers its gate line's width.
     - DRC of ``signoff run signoff/template.toml``.
   * - 31
     - A met1 ring of one net left a hole under m1.7 (found by KLayout on HA_1), even
       after ring edges were dropped, because the gap filling between a landing and the
       next wire closed the ring again.
     - serious
     - Every hole of same-net met1 is filled when the layout is drawn; a hole holding
       another net stops the build (since case 94, only a hole under m1.7). The dropping
       of ring edges, a first fix that the filling made redundant, was taken out.
     - ``tests/test_layout.py``; drc of ``signoff run signoff/detrak.toml``.
   * - 32
     - Degree constraints allow a cycle apart from a path. While access connections
       could start from any node of the net, one started from such a cycle, and LVS found
       the pin A split from its gates.
     - blocking
     - Access connections start at the net's first terminal, and the layout keeps only
       what a path reaches from its start.
     - lvs of ``signoff run signoff/detrak.toml``.
   * - 33
     - A routing that ends UNKNOWN within its limit stopped the build, so a cell whose
       first placement is hard never reached another placement.
     - serious
     - Such a placement is excluded like an INFEASIBLE one. The build stops after the
       attempts with every status it met, and an INFEASIBLE in the report is proven.
     - ``tests/test_solver.py`` (tiny limit, unreachable pins).
   * - 34
     - Placement with linearization level 2 found no placement of PA2 in 20 units.
     - serious
     - Linearization level 1, which gives PA2's placement OPTIMAL in 13 units.
     - None in CI while PA2 is not built.
   * - 35
     - Without the LP relaxation, a pin that needs more access tracks than exist took the
       whole routing limit to fail.
     - minor
     - The model gets an empty clause when the tracks are too few.
     - ``tests/test_solver.py`` (unreachable pins).
   * - 36
     - The commit that changed the router left the committed LEF of INV_1 as it was, so
       the lef and rebuilt checks failed on it, and listed HA_1 without its Liberty and
       Verilog views.
     - blocking
     - Views rebuilt and committed with HA_1 in the next commit.
     - rebuilt and lef of ``signoff run signoff/detrak.toml``.
   * - 37
     - An UNKNOWN routing is excluded and counts towards widening, so a placement that a
       larger limit would route is lost for good (HA_1's first placement at a limit of
       15), and the build message spoke of placements that "failed to route" as if proven.
     - serious
     - Kept by design (case 33); the message now names the statuses met, and the solve
       report lists every excluded placement with its status.
     - ``tests/test_solver.py``.
   * - 38
     - A routing INFEASIBLE is proven only within the net windows (three lines) and the
       connection spans (two lines), so it does not prove a placement unroutable.
     - serious
     - None. Both limits are stated in the row template reference.
     - Nothing tests a placement that routes only beyond the windows.
   * - 39
     - When the second (shortest-wire) solve found nothing within its limit, the build
       stopped although the first solve had a legal wiring.
     - serious
     - The first solve's wiring is kept and the report marks it as not polished.
     - ``tests/test_solver.py`` (a polish limit too small to find anything).
   * - 40
     - The row template reference and cases 13 and 18 still described the flow router.
     - minor
     - Updated with the path-based router.
     - Reading.
   * - 41
     - A full p finger is contacted only near the rail, so its diffusion resistance grows,
       and the extraction may not show it, which would leave the Liberty optimistic.
     - minor
     - None yet. Not measured.
     - Nothing.
   * - 42
     - The reported routing cost counts shapes that the layout later drops.
     - minor
     - None. HA_1 drops none.
     - Nothing.
   * - 43
     - The poly.2 conflict between pads of neighbouring columns in different rows counts
       a corner-to-corner gap by its larger side only, which excludes some legal pairs.
     - minor
     - None. The conflict is on the safe side.
     - Nothing.
   * - 44
     - The pin-access count and the block figures were rows of the locked specification,
       but a ``signoff`` bench must simulate a cell's netlist, so they stood as ``tool:``
       rows for good and gated nothing. The block bench also printed pin-access messages
       of the detailed router without failing.
     - serious
     - The rows left the lock. ``make own``, which ``make check`` runs, calls
       ``python -m detrak.pinaccess`` on the built LEF (``build/lef``) and on the committed
       one, and ``python -m detrak.blockbench``, which fails on any pin-access message and
       on incomplete logs.
     - ``tests/test_pinaccess.py``; ``tests/test_blockbench.py`` (one message fails, a
       clean log passes, logs cut short); ``make check``.
   * - 45
     - OpenROAD prints the utilisation as a whole percent, so a block at 69.6% was read
       as 70% and met its floor.
     - serious
     - The flow also writes the instance and core areas summed from the database, the
       figure is their quotient cut down to 0.1%, and OpenROAD's percent must lie within
       half a percent of it. A block under 70% needs a ``block:utilisation`` row on the
       pending list that names the figure, and the row fails the check once the block
       reaches 70%.
     - ``tests/test_blockbench.py`` (69.9% and 70.0%, each with and without the row, a
       row with another figure, missing and garbled reports and pending lists, OpenROAD
       against a hand calculation).
   * - 46
     - A spacing-conflict deletion drawn at random (seed 20261220) removed the conflict
       between a gate pad's li1 and drawn li1 in ``RouteModel._shapes``. It forbids no pad
       form that INV_1 or HA_1 uses, so the deletion changes no layout and survives. On the
       template of case 53 it never fires at all, because every pad form keeps li.3 from
       every contact stack and rail.
     - minor
     - None yet. The row stays until a built cell whose pad would meet a contact's li1
       catches the deletion.
     - ``todo:draw:pad_li1_conflict`` on the pending list.
   * - 47
     - The same draw removed ``met1_area`` (m1.6). The path degree constraints already
       give every mcon landing a met1 edge, so the deletion changes no layout and
       survives.
     - minor
     - None yet.
     - ``todo:draw:met1_area`` on the pending list.
   * - 48
     - The same draw removed the spacing between an access landing and met1 wire (m1.2 in
       ``RouteModel._access``). The landing is not drawn inside the cell, so DRC cannot see
       the deletion.
     - serious
     - Caught by the pin-access count of the rebuilt LEF in ``make own``: with the
       implication deleted, HA_1 is rebuilt with no access point on B and none on SUM. The
       pending row was dropped.
     - faults check of ``signoff run signoff/detrak.toml`` (fault
       ``access_landing_spacing``: HA_1 rebuilt from the patch, and the checker on
       ``build/lef/detrak__ha_1.lef`` must report B).
   * - 49
     - Leakage at ``ss_n40C_0v60`` was set by gmin (HA_1 4.9 fW at 1e-15 and 1.0 fW at
       1e-17), so the slow Liberty held the solver's floor. Read at the 0.6 V supply, the
       leakage also carried a rounding error of about 0.1 fW, 7 to 16% of an HA_1 state.
     - serious
     - Every characterisation deck runs at gmin 1e-19 and abstol 1e-13. A tenfold lower
       gmin moves no state of INV_1 or HA_1 by more than 0.4%, where 1e-17 still moved one
       by 11%, and abstol down to 1e-18 changed no state in four digits. Leakage is read at
       the ground rail, and ``signoff`` gets the same values through ``[spice] options``.
       The lower gmin moved the slow corner's delays by a median of 0.02% and at most 0.9%.
       The vmin benches run with the same options, and HA_1's vmin at ``ss_n40C_0v60``
       is 0.09 V at gmin 1e-19 against 0.35 V at the default on the same extracted
       netlist (``signoff sim`` of ``vmin_ha_1``), so that figure was the solver's floor
       too.
     - ``tests/test_characterise.py`` (a tenfold lower gmin within 5% at both corners,
       HA_1 in state A&!B against an operating point with every node shifted down by vdd
       within 1% at both corners, the sign-off options equal to the characteriser's); arcs
       of ``signoff run signoff/detrak.toml``.
   * - 50
     - A non-unate input (A or B to SUM of HA_1) was written as one ``non_unate`` group
       from its slowest side state, unlike the kit's XOR cells, and the Verilog writer
       would have taken whichever of several groups of one arc came last.
     - minor
     - One ``positive_unate`` and one ``negative_unate`` group, each from its own slowest
       side state, and one ``internal_power`` group for each related pin. The Verilog
       writer takes the slower group for each edge.
     - ``tests/test_characterise.py`` (the slow side state of each sense in both orders),
       ``tests/test_liberty.py``, ``tests/test_verilog.py`` (the slower group in both
       orders); liberty and arcs of ``signoff run signoff/detrak.toml``.
   * - 51
     - The cells' GDS carried the time of the build, so two builds of one commit differed.
     - minor
     - gdstk writes a fixed library date (1970-01-01), and KLayout writes the block's GDS
       without dates.
     - ``tests/test_layout.py`` (INV_1 and TAP_1 built twice, over a second apart, equal
       bytes).
   * - 52
     - A garbled number in the rule table's ``[devices]`` (``min_width = "0.42x"``) ended
       in a bare TypeError from the netlist reader.
     - minor
     - Every value of the table is checked for type when it is loaded, with the key in
       the message; unknown keys and sections fail.
     - ``tests/test_rules.py``.
   * - 53
     - The first template could not hold a channel crossing. Every contacted column
       blocked the middle of the gate channel (the lower pad's li1 spanned 1.25 to
       1.58 um, the upper pad's li1 sat 0.16 um from track 4), so a net with diffusion on
       both sides and no gate of its own (CINB, Y2, COUT and SUM of PA2) had no li1 path
       across. PA2's 16-column placement stayed UNKNOWN with the router's windows opened
       to the whole cell (200 units), with no pin-access rule (120 units) and at forced
       18 and 22 columns.
     - blocking
     - Contact rows centred on tracks 3 and 5, derived in ``detrak/rules.py``; li1 over a
       pad extended along the row; n strip 0.27 to 0.915 um; track 4 free. Placement asks
       every crossing net for a line free of pads in each row, within its contacts' span
       or the two lines that a connection may run beyond it. PA2_1 routes at 18 sites with
       its first placement.
     - PA2_1 in ``signoff run signoff/detrak.toml``; ``detrak__cross`` in ``signoff run
       signoff/template.toml``; ``tests/test_cross.py``; ``tests/test_rules.py``.
   * - 54
     - With the pad's li1 along the row, centred pads of neighbouring columns in one row
       come 0.13 um apart, under li.3.
     - serious
     - Named conflict ``gate_pad_li1_spacing`` in placement and routing. Only tall pads
       moved apart share a row, so two cut columns side by side are legal and a third
       beside them is not. Pads of one net are kept apart too, on the safe side.
     - ``tests/test_tgcells.py`` (two cut columns with their pads moved apart, three side
       by side INFEASIBLE in placement, a pad pair that keeps poly.2 and breaks li.3
       refused with the conflict and accepted without it).
   * - 55
     - Routing took the whole limit or more. The plan asked for three stages (connectivity
       alone, then pin access hinted with it, then the shortest wiring). On PA2's first
       placement the connectivity stage found a wiring in 59.1 units, but hinted with it
       the pin-access stage found none in 400 units (1,019 s). Without a hint it finds
       one in 180.6 units, the same with the hint present but not followed
       (``hint_conflict_limit`` 0), and in 183.5 units with ``repair_hint``. A stage that
       connected the access points without their clearance found nothing in 120 units.
     - serious
     - Two stages: pin access from no hint (at most 250 units), then the shortest wiring
       (10 units) hinted with the whole first wiring. Cells are parallel make jobs, and
       ``make solve-report`` gives each stage's time. PA2_1 takes 7.3 minutes of wall
       time on one core, over the 2-minute goal and under the 10-minute limit of a listed
       budget miss.
     - ``tests/test_solver.py`` (stage names and statuses, a second stage that finds
       nothing keeps the first wiring); ``make solve-report``; budget table in the row
       template reference.
   * - 56
     - With the n strip at 0.645 um, an n device of 0.65 to 0.84 um would fold into
       fingers under the 0.42 um minimum, which DRC and LVS pass and ngspice refuses late.
     - minor
     - The netlist reader refuses such widths and names the legal ranges; placement's
       folding refuses them too.
     - ``tests/test_netlist.py`` (0.74 and 0.65 um fail, 0.645 and 0.84 um are read).
   * - 57
     - Three tests asserted properties of the first template:
       ``test_adjacent_cut_columns_do_not_route``,
       ``test_two_cut_columns_in_two_columns_stop_the_build`` and
       ``test_a_two_gate_multiplexer_fits_two_columns_with_straight_gates``. On the new
       template neighbouring cut columns route with their pads moved apart, the pair of
       transmission gates is refused at four sites for another reason (its middle net
       would have no li1 crossing), and the multiplexer fits two columns with cut columns.
     - minor
     - Rewritten as ``test_adjacent_cut_columns_route_with_their_pads_moved_apart``,
       ``test_a_net_between_two_cut_columns_is_given_room_to_cross`` and
       ``test_a_two_gate_multiplexer_fits_two_columns``, with
       ``test_three_cut_columns_side_by_side_leave_the_middle_no_pad`` for the new limit.
     - ``tests/test_tgcells.py``.
   * - 58
     - The routed block read the committed LEF and Liberty. After the template change it
       was placed with the old pin shapes and merged with the new GDS, and the routed check
       found shorts between ports and li.3 and m1.2 errors.
     - serious
     - Yosys, OpenROAD and the stream-out read ``build/lef`` and ``build/lib``, and the
       block is built after the Liberty.
     - routed check of ``signoff run signoff/detrak.toml``.
   * - 59
     - With PA2 in the row test every side input and second output had a port of its own,
       368 in all, more than the die's perimeter holds (PPL-0024).
     - serious
     - Each output drives the input of the same position in the next stage, and inputs
       beyond the outputs share one port a chain (96 ports with INV_1, HA_1 and PA2_1).
     - ``tests/test_rowtest.py``; ``make block``.
   * - 60
     - The layout writer called the router's own functions for diffusion contacts and
       gate columns.
     - minor
     - The solve report holds the contacts and gates it draws, and the layout writer
       reads only the solution and the template.
     - Build of every cell; drc and lvs of ``signoff run signoff/detrak.toml``.
   * - 61
     - Most crossing nets of the built cells still cross the channel in met1 (HA_1 6 nets
       and 142 met1 obstructions, PA2_1 8 nets and 280), because the shortest-wiring
       stage ends at its 10-unit limit far from the optimum. An independent review found
       that HA_1 still crosses 7 nets in met1 with 60 units.
     - minor
     - None yet. The crossing of ``detrak__cross`` is in li1 with the same 10 units, and
       so are all crossings of INV_1.
     - ``make solve-report``; ``tests/test_cross.py``.
   * - 62
     - A placement whose pin-access stage finds nothing spends the whole 250 units (about
       8 minutes) before the next placement is tried, for up to 12 placements, and nothing
       stops a build by its wall time.
     - minor
     - None. Limits are counts by the project's rule; a cell over its 10-minute budget is
       written on the pending list from ``make solve-report``.
     - ``make solve-report``.
   * - 63
     - A shortest-wiring stage that ended MODEL_INVALID kept the first wiring as if it had
       run out of time, and the report gave an objective of 0 for the pin-access stage,
       which has none.
     - minor
     - MODEL_INVALID in that stage stops the build; a stage without an objective reports
       none.
     - ``tests/test_solver.py``.
   * - 64
     - ``make pictures`` reads the structures and the routed block without depending on
       them, so under ``make -j`` it could draw a half-written file.
     - minor
     - None. The block target is not a file, so a dependency would run the flow again at
       every ``make pictures``.
     - Nothing.
   * - 65
     - The placement's crossing rule may take the line at the cell's right edge
       (``x`` = width), which is no routing line, when the placement model's widest cell
       is wider than the one chosen. The rule then asks nothing of that net.
     - minor
     - None. Bounding the line by the chosen width made PA2's placement run out its
       20 units (FEASIBLE, span 119 against the optimum 92 without the bound) with
       another placement, which was not routed.
     - Nothing.

   * - 66
     - The template drew every supply contact into the rail of its own strip, so a
       Schmitt core's n feedback device, with a terminal on VPWR in the n strip, would
       have been drawn into the VGND rail and shorted the supplies (likewise the p
       feedback device on VGND).
     - blocking
     - A supply terminal in the strip away from its rail is drawn within its strip and
       routed as a terminal of that supply. Its other end is one terminal made of every
       contact that the supply's rail holds, and the placement counts the supply among the
       nets that cross the channel. A far terminal with no contact on its rail to join
       stops the solve with that reason.
     - ``tests/test_supply_crossing.py`` (the far terminals of the built
       ``detrak__feedback`` are joined by touching li1, mcon and met1 to their own rail
       and not to the other); drc, lvs and the bench of ``detrak__feedback`` in
       ``signoff/template.toml``; drc and lvs of STINV_1.
   * - 67
     - In the plain six-transistor Schmitt inverter the output drives the gates of the two
       feedback devices, which the cell rule (no output drives a gate inside its cell)
       refuses.
     - major
     - The core drives the internal node Z, and two inverters make Y from it (10
       transistors, 11 sites). The rule was kept rather than narrowed: the switching
       points and the feedback node then see no output load, and Y is driven by one
       inverter rather than by two-device stacks whose p side is 7.5 to 30 times weaker per
       micron at 0.6 V.
     - ``tests/test_netlist.py`` (the plain circuit is refused naming its feedback device,
       the buffered one passes).
   * - 68
     - ngspice's DC sweep under ``ngbehavior=hsa``, which every other simulation of the
       project sets, failed its Newton step from the previous point at hundreds of points
       and solved them from scratch, so both sweeps of the Schmitt inverter switched at
       VT- and the hysteresis read 0. A transient of the same schematic showed about
       140 mV at tt.
     - blocking
     - The hysteresis bench runs ngspice without hs behaviour (node voltages agree with hs
       mode to 1e-8 V where the curve is single-valued). It compares each sweep's restarts
       with an operating point at its first input and, where a sweep restarted more often,
       runs it again up to its switch and fails on any restart there. A restart that lands
       in the other state before the switch makes a crossing of its own and passes that
       count (found by the independent review), so every run is also held against a
       triangular transient of 64 s a side and fails where a point lies more than 2 mV
       from it. On the extracted netlist the two agree within 0.2 mV at tt and 0.8 mV at
       ss.
     - ``tests/test_stinv.py`` (a sweep with hs behaviour is caught; an up sweep that
       flips to the low state at 300 mV is caught by the transient; the DC figures agree
       with a 1 s triangular transient within 2 mV a point at tt).
   * - 69
     - The issue's schematic figures for the slow corner (40 to 45 mV) and the first sizing
       here (49 mV at ss) were taken at ngspice's default gmin of 1e-12 S, whose currents
       swamp the device currents at -40 C. At the sign-off's gmin of 1e-19 S the ss margin
       of the same schematic is 156.5 mV and the same for any gmin from 1e-16 to 1e-20 S,
       and the typical margin (140 mV) is the one to watch.
     - major
     - The bench and the sizing use the sign-off's gmin and abstol. The n devices stay at
       0.645 um, chosen first for the slow margin, because they let neighbouring n fingers
       share contacts. A 0.42 um stack would give 7 mV more at tt.
     - ``python -m detrak.stinv`` at both corners (also run by ``signoff run
       signoff/detrak.toml`` as the bench ``stinv``).
   * - 70
     - The library's slew index stops at 180 ns at tt and 15 us at ss, shorter than the
       slow edges that the Schmitt inverter is made for.
     - major
     - A cell can have its own slews, written as its own ``index_1`` under the library's
       templates. STINV_1's run to 25 us at tt and 2 ms at ss, in a second ngspice session.
     - ``tests/test_liberty.py``, ``tests/test_characterise.py``; arcs of ``signoff run
       signoff/detrak.toml``.
   * - 71
     - ``tests/test_supply_crossing.py`` read the structure from the build, so putting back
       the old rail flag in the solver passed it until the structures were built again,
       and it checked only that each far contact joins its own rail.
     - minor
     - The test solves ``detrak__feedback`` itself and checks that every net is one piece
       of touching li1, mcon and met1 and every piece one net.
     - ``tests/test_supply_crossing.py``; with the old rail flag planted in a copy, three
       of its six tests fail.
   * - 72
     - The bench of ``detrak__feedback`` printed no wrong output with both far feedback
       devices disconnected, so only LVS guarded their connection.
     - minor
     - The bench also measures the hysteresis of a triangular input of 1 s a side, at
       least 20 mV (139 mV at tt, 56 mV at ss, 111 mV at ff on the extracted layout, from
       ``signoff sim``). With both far terminals open it reads 0.003 mV at tt.
     - ``feedback_hysteresis`` of ``signoff/template.toml``.
   * - 73
     - A gate tied to a supply inside a cell is never joined to its rail unless that supply
       also crosses the channel, so the layout fails LVS.
     - minor
     - The solve refuses a gate on VGND or VPWR with that reason.
     - ``tests/test_supply_crossing.py``.
   * - 74
     - A far supply terminal with no contact on its rail was found only after a whole
       placement solve, and a pin with no place for an access point stopped the build
       rather than trying another placement.
     - minor
     - The first is refused before placement. The second makes that placement's routing
       infeasible, so the next placement is tried.
     - ``tests/test_supply_crossing.py`` for the first; nothing for the second.
   * - 75
     - The Verilog delays and the cell reference read each table's fourth slew, which for
       STINV_1 is 180 ns against 15 ns for every other cell.
     - minor
     - Both read the entry at the library template's middle slew and load, interpolated
       along a cell's own slews.
     - ``tests/test_liberty.py``; rebuilt of ``signoff run signoff/detrak.toml``.
   * - 76
     - The placement's span objective leaves crossing supplies out, so in
       ``detrak__feedback`` both supplies run about 10 lines across the cell.
     - minor
     - None. The wiring is correct and the shortest-wiring stage shortens it.
     - Nothing.
   * - 77
     - Routing stops at about 40 transistors. APX42_1 (42 transistors) placed at 25
       columns (27 sites) in 20 units, FEASIBLE, and its routing model holds 120,224
       variables and 340,819 constraints. An earlier trial's pin-access stage ended
       UNKNOWN at 200 units on every placement tried (about 650 s each). On the placement
       here the constructive router left 234 conflicts after its 150 rounds (202 s), so
       the stage would run without a hint.
     - blocking
     - Mended by redrawing APX42_1 as static stages with paired gates (case 91): it
       routes in 14 router rounds and builds in 118 s. Before that, the constructive
       router hinted the first stage of every cell that it routed without conflicts,
       all four logic cells then. Their pin-access stage takes 0.002 to
       0.041 units (PA2_1 180.6 before), and PA2_1 builds in 142 s (441 s before). For
       APX42_1 none yet, also on placements forced to 30 and 34 columns (248 and 301
       conflicts left): it stays on the pending list with these figures. Tried on its
       25-column placement for 100 rounds each, in copies and not kept: 233 conflicts as
       built, 229 with connections and windows two lines wider, 176 with four lines wider,
       210 with the widest nets routed first, 192 with a met1 edge priced as a node, and
       205 after 150 rounds with all three of the last together. The placement has at
       most 14 nets over one line. A placement that also kept the most nets over any line
       low, right after the width, found none in 20 and 60 units at 30 and 32 sites, and
       at 32 columns only one with 22 nets over a line (308 conflicts left).
     - ``make solve-report``; for APX42_1 a placement and router run of this code by
       hand, not in CI.
   * - 78
     - The router chose a gate pad where a connection first reached its column, so two
       neighbouring pads of one net, chosen at the two ends of one path, broke poly.2 and
       li.3 in every round (STINV_1), and a run of six pad columns in HA_1 never settled.
     - major
     - The pads of all columns are chosen together before each round, as the cheapest
       choice along the columns that keeps every pad conflict of the table, priced by
       history and by other nets' li1 near them.
     - ``tests/test_construct.py`` (HA_1's placement routes without conflicts).
   * - 79
     - With the price of a present conflict growing with the square of the round and the
       history by 3 a round, HA_1 stalled at 7 to 9 conflicts and PA2_1 at 12 to 20.
     - major
     - The present price grows by 4 a round and every place in conflict gains half of it
       as history; each net in conflict is taken up and routed again while all others
       stay. HA_1 settles in 45 rounds and PA2_1 in 44.
     - ``tests/test_construct.py``; ``make solve-report``.
   * - 80
     - The first router hint of INV_1 broke exactly_one of a straight column's pads (one
       access connection reached the lower pad, another the upper) and set every arc from
       a pad terminal to a node, one for each pad variant. The Python check named both,
       as shapes and connections.
     - major
     - A straight column's second row is closed once one row holds its pad, and a
       terminal meets a node through the one arc of the pad that is present.
     - ``tests/test_construct.py`` (the router's hint breaks no constraint; a broken one
       is named with its rule).
   * - 81
     - The shortest-wiring stage, started from the router's wiring, leaves the wire cost
       of INV_1, HA_1 and STINV_1 as it is in its 10 units and lowers PA2_1's from 1,572
       to 1,564, so CP-SAT mostly only confirms the router's wiring. Hinting only part of
       the wiring (the channel crossings) was not measured.
     - minor
     - None yet. The met1 obstructions fell all the same (HA_1 142 to 74, PA2_1 280 to 127,
       STINV_1 119 to 24).
     - ``make solve-report``.
   * - 82
     - With the router's wiring, PA2_1's COUT kept one access point (track 10), as the
       model asked of an output, and the block's detailed router found no access point
       for COUT of two of its 32 PA2_1 instances (DRT-0073), so the block was not built.
     - blocking
     - The router and the model ask two access points on distinct tracks of an output
       too; ``python -m detrak.pinaccess`` keeps the specification's one for outputs.
     - ``python -m detrak.blockbench`` in ``make own`` (any pin-access message of the
       detailed router fails it); ``tests/test_solver.py``.
   * - 83
     - With the constructive router, ``detrak__cross`` no longer crosses between its
       contacted columns: the pads, chosen before any net is routed and with no history
       yet, close lines 4 and 6 in the contact rows, and X crosses in li1 on line 9 beyond
       the last pad, which costs more wire but breaks no conflict, so nothing makes the
       router choose again.
     - minor
     - None yet. The structure still passes DRC, LVS and its bench. Choosing pads with the
       crossings in view is left open.
     - ``tests/test_cross.py``: the test of the crossing between contacted columns is kept
       and marked as an expected failure naming this case.
   * - 84
     - PA2_1's leakage at ss with X=Y=CIN=0, read at the ground rail, came out 0.92 fW
       where the sign-off's arcs check finds 1.335 fW from all sources. At that point the
       source currents do not sum to zero (0.47 fA of 2.3 fA, with abstol from 1e-13 to
       1e-18 and reltol down to 1e-8); where that current goes was not found. The ground
       and supply branches so differ by a fifth; before the router's layout it stayed
       within the check's tolerance.
     - major
     - Leakage is the power that the sources deliver (supply and inputs), as the sign-off
       counts it. The shifted operating point of HA_1 still agrees within 1%.
     - ``tests/test_characterise.py``; arcs of ``signoff run signoff/detrak.toml``.
   * - 85
     - A connection could start from a pad variant that is not present (every variant
       was tried at the first terminal), and the router's conflict count did not look
       at attachments, so only the Python check would have caught such a hint. Today
       every variant reaches the same nodes, so no wrong hint came of it, but 63% of
       HA_1's searches started from an absent pad.
     - major
     - A connection starts and ends only on contacts and present pads, in one search;
       the pad code that the choice of all pads before routing had made dead is gone.
       The four cells' layouts are byte for byte the same, and the router takes about
       half the time.
     - ``tests/test_construct.py``; rebuild of the four cells compared with the build.
   * - 86
     - Access-clearance entries are written once for each pin net whose window holds the
       node (4,670 entries, 2,524 distinct in HA_1), so the router charges a repeated
       clearance two or three times.
     - minor
     - None yet. It changes prices, not what is legal; the check covers legality.
     - Nothing.
   * - 87
     - A connection's own path is not priced against its own access point, which is
       claimed only after the path: met1 of that path inside the point's clearance costs
       nothing in the search (44 of 470 sink searches in HA_1), and only the next round
       prices it.
     - minor
     - None yet.
     - Nothing.
   * - 88
     - A conflict added to the model without writing table entries would go unpriced by
       the router, and a pad that clashes with li1 was priced only for other nets than
       its own.
     - minor
     - The routing model stops when a conflict of the routing list writes no table
       entry, and a clashing pad is priced for every net.
     - ``tests/test_construct.py`` (a rule without entries stops the model; a rule left out
       of the list leaves the router with no entries of it; one broken access
       constraint is the whole report).
   * - 89
     - A placement that the router cannot settle costs its 150 rounds before CP-SAT
       starts without a hint (22 s on one HA_1 placement and 70 s on one PA2_1 placement
       tried by the reviewer; 202 s on APX42_1).
     - minor
     - None. The rounds are a count, as the project's limits are.
     - Nothing.
   * - 90
     - The cost weights of node, mcon, vertical li1 and met1 edges are written three
       times: the model's objective, the router's prices and the wire cost of the report.
     - minor
     - One table of wire costs in the routing model, which the router and the report
       read. The four cells' layouts are byte for byte the same.
     - Rebuild of the four cells compared with the build; ``tests/test_construct.py``.
   * - 91
     - The 42-transistor circuit of APX42_1 found no routing (case 77). Its three
       transmission-gate multiplexers give most columns two gate nets, one in each strip,
       so both contact rows hold pads there. The same function drawn as static AOI22
       stages (44 transistors) under the free placement, 27 columns after 60 units
       (209 s), still had the two strips' gates out of step in most columns, and the
       router left 143 conflicts after 150 rounds. On a placement of the same stages by
       hand with one gate net in every column the router settled in 29 rounds.
     - blocking
     - APX42_1 is the static circuit, and a cell can ask for paired gates: every column
       holds one gate net in both strips, and the placement starts from the schematic's
       order of devices, which the schematic lists stage by stage. The router settles in
       14 rounds, and the cell is clean in DRC and LVS.
     - ``tests/test_paired.py``; ``signoff run signoff/detrak.toml``.
   * - 92
     - The hand placement above left one empty column between stages, which leaves two
       diffusions 0.17 um apart (difftap.3 asks 0.27), so it was not a legal placement.
       Hinting only the fingers' columns, CP-SAT found no placement at all in 20 units
       (UNKNOWN, at 28 and at 34 columns).
     - major
     - The schematic order leaves the diffusion gap of the rule table (two columns here),
       and its hint is completed by solving a copy of the model with the fingers fixed
       there, so that every variable is hinted.
     - ``tests/test_paired.py`` (the gap of two columns, and of one where the rules allow).
   * - 93
     - Paired gates cost width. No order of an AOI22 ends on a supply in both strips, so
       each of the six joins between stages is an empty gap of two columns: 34 columns
       and 36 sites (16.56 um, 67.6 um^2), against 27 sites for the multiplexer circuit's
       unrouted placement. ``max_solve_sites`` is raised from 24 to 36 for it.
     - minor
     - None yet. Stages that share a supply in both strips at their ends (NAND2, NOR2,
       inverters) would save gaps but need more devices; not tried.
     - ``make solve-report``.
   * - 94
     - The first build of the static APX42_1 stopped in the layout writer: the router's
       SUM wiring closed a met1 ring (lines 42 to 48, tracks 4 to 9) around QB's met1,
       and the writer filled every hole and refused one with another net inside. The
       router charges a met1 edge or a vertical li1 step again when a second connection
       of the same net takes it, so a parallel path costs almost as much as reuse.
       Charging such steps once removed the ring, but PA2_1 then kept 20 conflicts after
       150 rounds (145 rounds to settle with met1 edges alone), so it was not kept.
     - major
     - The layout writer leaves a hole open when another net's shape lies in it and its
       area is at least m1.7 (0.14 um^2), and still fails below that; holes with no other
       net are filled as before. The ring is DRC clean. The router's double charge stays
       open.
     - ``tests/test_layout.py`` (a hole at the least area open, one just above it failing);
       drc of ``signoff run signoff/detrak.toml``.
   * - 95
     - APX42_1's shortest-wiring stage changes none of the router's wiring in its 10
       units (wire cost 2,019 before and after), so CP-SAT only confirms it, as for most
       cells (case 81).
     - minor
     - None yet.
     - ``make solve-report``.
   * - 96
     - Review of the paired placement: commit 7926c42 put APX42_1 into the sign-off
       configuration without its committed LEF, Verilog, Liberty, cell reference and
       pending rows, so ``make doc`` and sign-off would fail on a clean clone.
     - major
     - The views, ``doc/cells.rst`` and the pending list are committed with the cell.
     - ``signoff run signoff/detrak.toml`` (lef, rebuilt).
   * - 97
     - Review: the paired tests still passed with the pairing constraint removed, with no
       hint added, or with the hint's copy of the model not fixing the fingers.
     - major
     - Tests force a cut gate and a half-empty column into paired and unpaired models,
       and compare every hinted finger with the schematic order. The column's occupancy
       being equal in both strips follows from the pairing and the equal counts, so
       removing that constraint alone changes no result and no test sees it.
     - ``tests/test_paired.py``.
   * - 98
     - Review: APX42_1's hint takes all 34 columns of its model, and without it the
       placement is UNKNOWN after 20 units, so one site less or one more gap would fail
       the placement with no word of the hint. After a routing failure the excluded
       placement is the hinted one, so a second attempt starts from a hint that is no
       longer legal.
     - major
     - A paired placement that fails names why it had no hint. The rest stays: the
       second attempt has not been needed, and its hint is only a start.
     - ``tests/test_paired.py`` (a paired placement too narrow for its schematic order).
   * - 99
     - Review: the schematic order joined neighbours of different widths, which the
       model refuses, so a NAND2 with p devices of 1.55 and 1.0 um had no hint although a
       four-column placement exists.
     - minor
     - Neighbours join only with the same net and the same width.
     - ``tests/test_paired.py``.
   * - 100
     - Review: every hole of the layout tests was one grid cell, so judging a hole by its
       first cell alone, or filling the cells of a hole without the other net, passed.
       APX42_1's ring around QB is one hole of 152 grid cells (1,913,775 nm^2).
     - minor
     - A test with a hole of many cells, the other net in one of them, and every cell
       under the least area while the whole is above it.
     - ``tests/test_layout.py``.
   * - 101
     - Review: ``max_solve_sites`` applies to every cell, so HA_1's placement model grows
       from 22 to 29 columns and PA2_1's from 22 to 34, which changes their objective
       weights. Their LEFs came out the same as the committed ones.
     - minor
     - None. A limit of its own for each cell was not thought worth the extra key.
     - ``make solve-report``; rebuilt of ``signoff run signoff/detrak.toml``.
   * - 102
     - Review: the row template still said every hole is filled, case 31 that a hole
       holding another net stops the build, and the cell reference cited case 91 before
       the row existed. The reviewer's KLayout run of the kit's deck on APX42_1 found no
       m1.7 item; the deck counts a hole's whole area, island included, as the writer does.
     - minor
     - The row template and case 31 say what the writer does now; case 91 is written.
     - Nothing beyond the document.
   * - 103
     - The approximate-arithmetic paper's error table of the compressor (Table 3) does not
       follow its own equations: it prints 15 rows (none for 0110), lists 0111, 1011, 1100
       and 1111 as errors where the equations give 0011, 1100 and 1111, gives a SUM or
       CARRY other than the equations' in 0111, 1011 and 1111, and its difference in 0011
       and 1100 is not the one its own sum and carry give.
     - minor
     - The library follows the equations of its section on the proposed compressor. The
       cell reference shows both tables row by row and names every difference; the
       paper's rows are kept as printed and compared, never asserted.
     - ``make doc``; ``tests/test_errortable.py`` (the equations' errors by hand, and the
       comparison on tables made for the test).
   * - 104
     - The fault ``apx42_schematic_swap`` rebuilds APX42_1 from the swapped schematic with
       a fresh solve, not from the cell's own solution relabelled as a complete hint: the
       solve takes about 2 minutes (155 s in a patched copy, one core), and a hint would
       not shorten it, because every limit is a count of deterministic units.
     - minor
     - None. The fault run takes about 3 minutes with both faults.
     - faults of ``signoff run signoff/detrak.toml``.
   * - 105
     - The fault ``apx42_layout_swap`` rebuilds no cell: it swaps the two labels in the
       GDS that the build left, because a label swap needs no solve.
     - minor
     - None.
     - faults of ``signoff run signoff/detrak.toml``.
   * - 106
     - The compressor's error table has no gate of its own in ``make check``. It is
       computed from the function table, and the sign-off's logic check already
       simulates all 16 vectors of the extracted netlist against that table at both
       corners; a gate on the same levels would repeat that check.
     - minor
     - The DC run of ``make doc`` recomputes the table from the extracted netlist and
       says whether it is the same; ``python -m detrak.dclogic`` prints the errors it
       finds.
     - ``make doc``; logic of ``signoff run signoff/detrak.toml``.
   * - 107
     - The first reader of a paper's error table took only 0 and 1 in every column, so the
       table that the equations give, with differences of 2 at 0011, 1100 and 1111, was
       refused as garbled.
     - minor
     - The difference column takes any whole number; the inputs, sum and carry take 0
       and 1 only.
     - ``tests/test_errortable.py``.
   * - 108
     - PA1's carry is the input X, and a cell output may not be a bare wire to an input:
       the pin would carry the load, and no NLDM table could describe the cell.
     - serious
     - COUT is restored by an inverter on XB, the complement of X that the multiplexer
       already needs, so the restoring stage costs two transistors and COUT follows X
       through two inverters. Y2, the copy of Y that the multiplexer takes as data, costs
       two more, so the cell has 18 transistors against the paper's 14.
     - ``tests/test_netlist.py`` (the cell rules on every schematic); lvs, logic and arcs
       of ``detrak__pa1_1`` in ``signoff run signoff/detrak.toml``.
   * - 109
     - The first PA1 schematic, with CIN next to SB in the n stack of SUM's NAND2, left the
       constructive router 10 conflicts after 150 rounds, so CP-SAT found the pin-access
       wiring unhinted in 26.2 units and the build took 100 s on one core. Other circuits
       were tried on the same code: the multiplexer gated by Y with data from XB and X2
       (15 conflicts left, 145 s), and a static complex gate SB = !(CIN (X Y + XB YB)),
       also 18 transistors and no transmission gate (router hint, 15 sites and 107 s
       unpaired, 17 sites and 127 s paired).
     - minor
     - CIN sits at the foot of the stack and N next to SB: the router hints after 18
       rounds, 13 sites, built in under a minute. CIN, the late input of an adder chain, then
       switches the lower device of the stack, which its arcs in the Liberty carry. The
       router's failure on the first order stays open.
     - ``make solve-report``; the budget table of the row template.
   * - 110
     - The two swap faults of PA1 rely on the cell being asymmetric in X and Y. SUM, the
       XNOR of X and Y gated by CIN, is symmetric, so a swap of the two in the schematic
       changes only COUT, which follows X: 4 of the 8 vectors, 13 of the logic check's 27
       steps at tt_025C_0v60. Had COUT been taken from a symmetric function, the
       schematic swap would pass the logic check unseen. In the layout, X drives four
       gates (XB's inverter and one device of each multiplexer branch) and Y two (YB's
       inverter), so LVS tells them apart by structure whatever the function.
     - minor
     - None needed: both faults are caught, with the design as it is. The faults'
       comments say which output and structure each relies on.
     - faults ``pa1_layout_swap`` (LVS: port X lacks gates of both devices) and
       ``pa1_schematic_swap`` (logic: COUT) of ``signoff run signoff/detrak.toml``.
   * - 111
     - A spacing-conflict deletion drawn at random (seed 20261221) removed
       ``gate_pad_spacing`` (poly.2) from the placement model, and every layout stayed
       the same. Each of its clauses is one that ``gate_pad_li1_spacing`` adds: pads of
       the two rows keep 0.35 um against poly.2 (0.21 um) in every form, and in one row
       li.3 allows only the pair of forms tl, tr, which poly.2 allows as well.
     - minor
     - None: the conflict stays in the model, and the survivor on the pending list.
     - ``tests/test_draw_survivors.py`` (the clauses of both rules in the placement model
       of a NAND2, the pad gaps across rows, the pairs of forms apart in one row);
       ``todo:draw:gate_pad_spacing_placement``.
   * - 112
     - The same draw removed ``gate_pad_spacing`` from the routing model, and every layout
       stayed the same. Its clauses and table entries are among those of
       ``gate_pad_li1_spacing`` (260 of 300 on the half adder case), so the constructive
       router reads the same pad pairs, and CP-SAT's presolve drops the clauses as
       duplicates.
     - minor
     - None: the conflict stays in the model, and the survivor on the pending list.
     - ``tests/test_draw_survivors.py`` (the clauses in the routing model of the half
       adder case, the router's pad pairs without the entries);
       ``todo:draw:gate_pad_spacing_routing``.
   * - 113
     - The same draw removed ``met1_landing_spacing`` (m1.2), and HA_1, PA2_1, STINV_1 and
       APX42_1 changed but stayed DRC clean with two access points a pin. In the routing
       model the conflict is implied by ``met1_neighbour_nodes`` together with via -> m1
       and one net a met1 node. Its table entries price a via beside another net's met1 a
       second time in the constructive router, and without them the router leaves HA_1 8
       conflicts after 150 rounds and no hint (wire cost 937 to 1,998); PA2_1, STINV_1 and
       APX42_1 change by another hint or another search path.
     - minor
     - None: the conflict stays in the model and in the router's table, and the survivor
       on the pending list.
     - ``tests/test_draw_survivors.py`` (the implication shown by CP-SAT on the half adder
       case with each part left out, the router's price with and without the entries, no
       hint without them); ``todo:draw:met1_landing_spacing``.
   * - 114
     - The same draw removed the rail clearance of access candidates in
       ``RouteModel._access``, and every layout stayed the same. No grid node lies on a
       rail track, and the landing on track 1 or 10 keeps 0.155 um from its rail against
       m1.2 (0.14 um), so the check refuses no candidate on this template.
     - minor
     - None. The row stays until a template puts a usable track within m1.2 of a rail.
     - ``tests/test_draw_survivors.py`` (the least landing-to-rail gap, landings on the
       rail tracks refused, every window node a candidate);
       ``todo:draw:access_rail_clearance``.
   * - 115
     - The solve report merged the rule counts of the placement and routing models into
       one table, and the two pad rules, which both models hold, kept only the routing
       model's counts. Found by reading the code while the draw survivors were traced.
     - minor
     - The report keeps the counts of each model under its own key.
     - ``tests/test_solver.py`` (both models' counts of ``gate_pad_spacing``).
   * - 116
     - MFA_1, the mirror adder with paired gates and its devices in the order of the
       schematic, builds in 169 to 180 s on one core of the shared machine, over the
       2-minute goal of a central cell. The placement runs to its limit of 20 units (95 to
       103 s, FEASIBLE): the schematic order gives the least width of 16 columns at once,
       and CP-SAT then improves only the span and the tie-break, with its bound far below.
       The constructive router hints after 15 rounds on the first order tried, and the
       shortest-wiring stage takes its 10 units (about 50 s) to lower the wire cost from
       768 to 764. Under the free placement the cell has the same 16 columns, but the
       placement takes 184 s, the router 71 rounds and the wiring costs 1,455. With
       ``--max-sites 18`` the paired build takes 158 s.
     - minor
     - The cell keeps paired gates. No other order was tried: the router settled on the
       first, and the placement time is set by its limit, which is a count, not by the
       order. MFA_1 is a core cell, not a central one. Two builds gave the same GDS and
       LEF byte for byte.
     - ``make solve-report``.
   * - 117
     - Before MFA_1 is characterised, the logic check of the sign-off gives each vector
       6 ns, its default for a cell that the Liberty does not hold, against 0.36 to 0.69 us
       at tt_025C_0v60 and 27 to 55 us at ss_n40C_0v60 that the Liberty gives PA1_1, PA2_1
       and APX42_1. At 0.6 V the cell's outputs lag the vectors, and 62 steps of COUT and
       49 of SUM in 96 differ at tt_025C_0v60. The check also reads
       ``verilog/detrak__mfa_1.v``, whose generator takes the path delays from the Liberty.
     - minor
     - None: the check is judged after ``make lib`` and ``make views``. A run with a
       Verilog model without delays and a step of 60 us, both written for that run only
       and not kept, passed every item (45 of 45), MFA_1's COUT and SUM at both corners
       among them. The DC run of the extracted netlist gives the function table's levels
       for all 8 vectors.
     - logic of ``signoff run signoff/detrak.toml``; ``python -m detrak.dclogic
       detrak__mfa_1``.
   * - 118
     - Screening the side states at the middle slew alone can choose the wrong one at
       long slews, because a side state's delay moves with its trip voltage times the
       ramp: 30 mV is about 1.25 ns at a 25 ns ramp and 15 ns at a 300 ns ramp. The
       sign-off's arcs check looks at one point an arc, never the longest slew (case 22
       of the fourth review of the plan).
     - serious
     - Each side state is screened at the middle and the longest slew, each side state
       with the largest delay of its group at any load of those two rows is run at the
       other five, and each table is the entry by entry maximum of those side states.
       ``make screencheck`` runs every side state at every slew and compares.
     - ``tests/test_characterise.py`` (a side state slower only at the long slew reaches
       the table, unequal delays in both orders, a group of one side state);
       ``make screencheck`` figures in the budget section of the row template.
   * - 119
     - The characterisation goal of 12 minutes a corner on two cores cannot be met with
       MFA_1 in the library (case 23 of the fourth review of the plan). In the ``.ci/run``
       of commit 7cf317d screened APX42_1 alone ran 363 and 368 runs of about 2.5 s, and
       the corners took 1,342 s and 1,353 s.
     - serious
     - A budget row a cell, from counted runs and the seconds a run of that ``.ci/run``,
       and the miss on the pending list as ``budget:characterisation`` with its figure.
       The whole run took 2,787 s, over its goal of 45 minutes, which is
       ``budget:ci_run``.
     - The characterisation budget table of the row template; ``.ci/run`` under
       ``taskset -c 0,1``.
   * - 120
     - The table runs of a cell depend on its screening runs, and a batch deck fixes every
       run before ngspice starts. Two sessions a corner would read the model section
       twice and break the rule of one session a corner.
     - minor
     - ngspice runs in pipe mode (``ngspice -p``) fed a batch of commands at a time, each
       batch closed by an ``echo`` of a numbered mark; the characteriser reads the output
       up to the mark, fails on an error message in it or on the end of the process, and
       measures the batch's transients before it sends the next. A hang has no limit by
       seconds; a process that ends closes its output, and that fails the batch.
     - ``tests/test_pipe.py`` (batches apart, an error mid-batch, a process that ends in a
       batch or before one); every characterisation test runs through the pipe.
   * - 121
     - The first screening ran in full only the side states with the largest delay of
       their group. A side state with the largest slew but not the largest delay was then
       left out, and the transition tables fell below those of every side state: MFA_1's
       SUM from X at tt_025C_0v60 by 10.4% (1.0 ns at the 180 ns slew and 1 fF), PA2_1's
       COUT from Y by 2.4%. Found by the review of the screening.
     - serious
     - A side state with the largest delay or the largest slew of its group at any load of
       the screening rows is run in full, so both tables equal those of every side state
       at the two screening rows. On APX42_1's screening rows this runs 47 (tt_025C_0v60)
       and 48 (ss_n40C_0v60) of the 64 side states in full, against 26 and 30 by delay
       alone; at 281 of 336 points at tt_025C_0v60 the second largest delay of a group is
       within 1% of the largest.
     - ``tests/test_characterise.py`` (a larger slew alone runs a side state in full, the
       screened tables equal the full ones when the slowest is kept); ``make
       screencheck``.
   * - 122
     - The sign-off's spec group took 703 s in the ``.ci/run`` of commit 0c584fd, 509 s
       of 547 s in a later run of the group was ``vmin_apx42_1`` at ss_n40C_0v60, and 412
       s of that bench's 533 s (run by hand) went to the ten supply steps below its first
       failing step, nine of them solved only by a transient operating point. Those steps
       decide nothing.
     - minor
     - The supply sweep runs one step at a time and stops after the first step at which
       an output leaves its band; every step that is run is solved from the one before,
       as in the whole sweep. Every printed figure of the group stayed the same, and the
       group took 131 s in the run after the change.
     - ``tests/test_vmin.py`` (the stopped sweep against the start of the whole sweep on
       INV_1, a table that stops at a passing step fails); spec of ``signoff run
       signoff/detrak.toml``.
   * - 123
     - After a ``source`` of a missing file ngspice 45 stops echoing commands and prints
       its prompt on the line of the next output, so the batch mark came as ``ngspice 1 ->
       mark``, never matched, and the pipe session waited without limit. The message
       ``Command 'source' failed`` was not among the error patterns. Found by the review
       of the screening.
     - serious
     - The mark may follow any number of prompts, the failed command is an error pattern,
       and an error message quotes the lines where ngspice reported it. A wait for a mark
       still has no limit of its own; a process that ends closes its output and fails the
       batch.
     - ``tests/test_pipe.py`` (a stand-in ngspice that prints a failed source, and a real
       session with a missing file).
   * - 124
     - ``pytest.approx`` adds an absolute 1e-12 to its relative tolerance, more than any
       capacitance in farads, energy in joules or leakage in watts of the library, so the
       comparisons of pin capacitance, leakage and shared energy with their hand decks
       could not fail: a planted factor of 1.5 on the rise capacitance passed. Found by
       the review of the screening.
     - serious
     - Every such comparison gives ``abs=0``, so the relative tolerance alone holds.
     - ``tests/test_characterise.py``, ``tests/test_screencheck.py``.
   * - 125
     - An ngspice error or a missing waveform in a batch named the batch or the file, not
       the run, and a table batch of APX42_1 holds 100 or more runs. Found by the review
       of the screening.
     - minor
     - The runs echoed before the first error message tell which run failed, and the
       message names its cell, pin, side state and slew, as for a missing waveform.
     - ``tests/test_characterise.py`` (an error and a deleted waveform in the run of C
       rising with A=0 B=1).
   * - 126
     - A side state that is the slowest only at the short slews is not screened there.
       Runs of every side state at every slew found PA2_1's CIN rise with X=0 Y=1 missed by
       22 ps (0.06%) at the shortest slew at tt_025C_0v60 and by 246 ps (0.01%) at
       ss_n40C_0v60. Found by the review of the screening.
     - minor
     - None: the plan screens the middle and the longest slew, and ``make screencheck``
       gives each cell's largest difference against every side state.
     - ``make screencheck``.
   * - 127
     - Pin capacitance and internal energy are means over the side states run in full,
       not over every side state. PA2_1's X differs by about 7.5% (rise 4.13 against 4.46
       fF), MFA_1's SUM energy from X by a factor of 0.89 to 1.37, PA1_1's COUT fall
       energy from X by 0.64. Found by the review of the screening.
     - minor
     - None: the plan takes energy from the same runs, and both stay within the
       sign-off's range of side states and its factor of 1.35.
     - arcs of ``signoff run signoff/detrak.toml``; ``tests/test_characterise.py`` (the
       mean of the side states run, in both orders).
   * - 128
     - ``make screencheck`` compares with the screened Liberty in ``build/lib`` and depends
       on the extraction, not on ``make lib``, so a netlist changed after ``make lib`` is
       compared with older tables. Found by the review of the screening.
     - minor
     - None yet: ``signoff extract`` rewrites every netlist, so their times tell nothing.
       The screencheck is run after ``make lib`` of the same build.
     - Nothing yet.
   * - 129
     - Each cell's deck carries the model section, so the session reads it once a cell
       (0.56 to 0.93 s measured), where the plan says that the session loads the models
       once. This predates the screening. Found by the review of the screening.
     - minor
     - None: the time falls in each cell's budget row.
     - The characterisation budget table of the row template.
   * - 130
     - Once the leakage comparison lost ``pytest.approx``'s absolute tolerance (case 124),
       it failed at ss_n40C_0v60: the session's operating point gives HA_1 with A=1 B=0
       0.996 fW, the shifted operating point by hand 0.889 fW with any tolerance from
       abstol 1e-13 to 1e-18 and reltol 1e-3 to 1e-6. Tightening reltol and abstol in the
       session gives 782 fW for that state and leaves the others, so the session's
       operating point of that state is not settled. The sign-off's arcs check holds
       leakage to a factor of 1.35 and passes.
     - minor
     - None yet: the case stays in as an expected failure and on the pending list.
     - ``tests/test_characterise.py`` (expected failure at ss_n40C_0v60);
       ``todo:check:leakage_ha_1_ss``.
   * - 131
     - A transient of APX42_1 takes about 2.6 s on two cores, several times as long as one
       of the small cells. Measured on 16 of its side states at the slews of rows 0, 3 and
       6 with ngspice's ``rusage`` after each transient: the operating point takes 5% of a
       run (about 78 iterations, mostly by gmin stepping), the time steps 95% (312 accepted
       and 103 rejected points at tt_025C_0v60, 334 and 117 at ss_n40C_0v60, 2.6 ms an
       iteration, two thirds of it in device evaluation), and writing and reading the
       data about 1% (by instruction count under callgrind). Seventy percent of the points
       lie where the seven copies' output edges are spread out.
     - minor
     - Nothing was changed. Of the settings tried, only those that change no entry save
       about 1% (writing only the probes). trtol 0.2 saves 6.7% but moves an energy entry by
       0.66%, 25 steps a window save 1.7% and move one by 0.62% at ss_n40C_0v60, half the
       settle window moves an energy by 21%, and ngspice's default trtol, chgtol and
       trapezoidal integration move slews by up to 62% and energies tenfold. The comments
       above the options and the index ranges give these reasons. The time is cut by
       running fewer transients instead.
     - The characterisation budget table of the row template.
   * - 132
     - The usual two-transistor tie (a p device to HI with its gate on LO, an n device to
       LO with its gate on HI) puts each output on a gate inside the cell, which the cell
       rules refuse because an output drives no logic inside its cell, and it hangs those
       gates on routed nets of any length. A gate tied straight to a rail is refused too:
       the router joins no gate pad to a rail.
     - major
     - TIE_1's internal nodes H and L hold each other: only a p device pulls H up (gate L)
       and only an n device pulls L down (gate H), so the pair has one stable state. HI is
       the drain of a p device whose gate is L, and LO the drain of an n device whose gate
       is H, so the outputs reach diffusion only. The first draw of four devices, with H's
       p device at 0.42 um, took 6 sites, because diffusions of unequal widths cannot be
       shared; at 1.55 um it took 4. Case 138 added two devices (5 sites).
     - ``signoff`` lvs, logic and ``vmin_tie_1``; ``tests/test_tie.py``.
   * - 133
     - The plan gives INV_4 four fingers. The solver folds each device into the fewest
       fingers of equal width that fit its strip, so the n device of 1.68 um becomes three
       fingers of 0.56 um and only the p device of 6.2 um four of 1.55 um; one column has
       no n finger.
     - minor
     - None: the drive is four times INV_1's in both strips, and four n fingers of 0.42 um
       would add no column. The extraction's fingers are combined into one device of each
       type for LVS.
     - ``signoff`` lvs of ``detrak__inv_4`` (2 devices match); the placement in
       ``build/solve/detrak__inv_4.json``.
   * - 134
     - ABC could not map onto the library. Without a buffer, its genlib reader warns that
       it "cannot detect the buffer gate" and ``yosys-abc`` stops with a segmentation fault
       in ``&nf`` (exit status 11, which Yosys prints as "ABC failed with status B").
       With BUF_2 but without a two-input gate, ``&nf`` stops on the assertion in
       ``Nf_ManCutMatch`` (``giaNf.c`` line 1330), because ABC skips multi-output cells
       and no single-input cell matches a two-input cut.
     - blocking
     - AND2_1 and BUF_2 joined the library. The module of AND, AND-OR and the constants
       0 and 1 now maps onto 3 AND2_1, 3 INV_1 and 2 TIE_1, and every output follows its
       function on all 16 input vectors.
     - ``tests/test_synthcheck.py`` (the built typical Liberty maps, and copies without
       BUF_2 or without AND2_1 fail).
   * - 135
     - TIE_1's leakage came out as -1.0 aW at tt_025C_0v60 and 4.2 aW at ss_n40C_0v60, a
       negative figure in the Liberty at one corner. No device of the cell has a voltage
       across its channel and no junction is biased, and the ground source carried no
       current in either run, so the figure is the operating point's rounding.
     - minor
     - The session prints, beside each state's power, the balance of the sources'
       currents times vdd. For a cell without inputs a figure no larger than its balance
       is written as 0; for a cell with inputs such a figure fails (case 140), and a
       figure below zero beyond its balance fails for any cell. No other cell's figure
       moved.
     - ``tests/test_characterise.py`` (the rule both ways, a missing balance, and TIE_1
       against INV_1 at both corners).
   * - 136
     - AND2_1 with a 0.42 um n device in its inverter took 7 sites: that finger could
       not share diffusion with the 0.645 um stack.
     - minor
     - The inverter's n device takes 0.645 um as well, and the three n fingers share
       diffusion (5 sites).
     - ``make solve-report``; the width in the cell reference.
   * - 137
     - The library's loads stop at 64 fF, about 30 INV_1 inputs. INV_4 and BUF_2 are
       meant for loads four and two times larger, so their tables would reach only a
       quarter and a half of their range, and a timer would extrapolate beyond.
     - major
     - INV_4's loads run from 4 to 256 fF and BUF_2's from 2 to 128 fF, with
       max_capacitance at the last load. Their Verilog delays are taken at their own
       middle load (32 and 16 fF). At ss_n40C_0v60 and the longest slew, INV_4 at 256 fF
       and BUF_2 at 128 fF end within 0.1% of the rail 24 us after the ramp, in a settle
       window of 120 us (a deck of the review).
     - ``tests/test_characterise.py``, ``tests/test_liberty.py`` and
       ``tests/test_verilog.py``; the arcs check of ``signoff`` at its own points of each
       table.
   * - 138
     - The four-device TIE_1 came up wrong. A supply ramp couples the pair into a middle
       state that only leakage leaves: after a 1 ns ramp the outputs settled 0.51 us
       later at tt_025C_0v60 and 257 us later at ss_n40C_0v60, and 165 us after a 1 ms
       ramp at ss. With both nodes turned over and the supply steady, the pair took 55 us
       at tt and had not recovered after 0.1 s at ss. Found by the review of the four
       cells.
     - major
     - A diode-connected device on each node (p on H, n on L) drives the pair out of the
       middle state and carries no current once it has settled. On the extracted netlist
       the outputs now settle 0.13 us (tt) and 26 us (ss) after a 1 ns ramp, before the
       end of a 1 ms ramp at both corners, and 0.35 us (tt) and 152 us (ss) after both
       nodes are turned over. The four-device netlist fails four cases of the test below.
     - ``tests/test_tie.py`` (ready within one settle window of the library after 1 ns
       and 1 ms ramps, return from upsets of either node and of both, and a window too
       short for the upset).
   * - 139
     - The first upset case of ``tests/test_tie.py`` ran with ``uic``, which starts the
       supply at 0, so it tested a supply step and not the wrong state. Its power-up case
       looked only at the end of a window a hundred ramps long. The recovery figures of
       case 132's first text came from that deck. Found by the review of the four cells.
     - major
     - The upset runs without ``uic`` from the forced state at a steady supply, and
       power-up is judged at one settle window after the ramp.
     - ``tests/test_tie.py``.
   * - 140
     - Case 135's rule could write a real leakage as 0: at ss_n40C_0v60 the balance is 16
       to 70% of the real cells' figures (MFA_1 with X=1 Y=0 CIN=1 at 70%). Found by the
       review of the four cells.
     - major
     - Only a cell without inputs is written as 0; a cell with inputs, which always has
       an off device with vdd across it, fails when its figure lies within the balance.
     - ``tests/test_characterise.py``.
   * - 141
     - The synthesis check passed a net with two drivers (a TIE_1 LO pin and an AND2_1
       output), a cell output driving an input port and a pin that its cell lacks, because
       the evaluation keeps the last driver of a net. No case was wrong on some input
       vectors only, so a judge that read the first vector alone passed. Found by the
       review of the four cells.
     - major
     - The check counts every net's drivers and every pin before the evaluation, with a
       case for each, and a mapping wrong on three of sixteen vectors.
     - ``tests/test_synthcheck.py``.
   * - 142
     - The Verilog delay at a drive cell's own middle load had no test; a writer that took
       the library's middle load passed. Found by the review of the four cells.
     - minor
     - A test of INV_4's delay at the middle of its own loads.
     - ``tests/test_verilog.py``.
   * - 143
     - A constant that Yosys ties through an ``assign`` between nets would fail the tie
       rule, which looked for a TIE_1 pin on the output itself, and the reader's path for
       such assigns had no case. Yosys 0.69 wrote no such assign in the review's runs.
       Found by the review of the four cells.
     - minor
     - The tie rule follows assigns between nets back from the output.
     - ``tests/test_synthcheck.py`` (a tie reached through an assign).
   * - 144
     - The cell reference's drive sentence and the section of a cell without inputs have
       no test. Found by the review of the four cells.
     - minor
     - None yet.
     - Nothing yet.
   * - 145
     - INV_4's tables start at 4 fF, where one INV_1 input is 2.2 fF, so a lightly loaded
       INV_4 is extrapolated below its table. Found by the review of the four cells.
     - minor
     - None: the resizer and ABC take INV_4 for large loads, and the row test loads it
       with INV_4 inputs of 8.4 fF.
     - Nothing yet.
   * - 146
     - With the row test marked dont-touch before ``global_connect``, the supply pins of
       its instances stayed unconnected (one ODB-0383 warning an instance), because
       ``global_connect`` skips dont-touch instances; LVS of the routed block would fail.
     - major
     - The marks are set after ``pdngen`` and released after ``repair_design``, and
       ``global_connect`` runs again for the inserted buffers. The release before it
       only spares one ODB-0383 warning a held instance, because the buffers are never
       held (case 155).
     - ``signoff run signoff/detrak.toml`` (routed: LVS of the block).
   * - 147
     - With only the row-test instances held, a forced ``repair_design`` stopped with
       RSZ-3006 on a net that it would buffer before a dont-touch load.
     - minor
     - The row test's nets are held as well.
     - ``tests/test_blockbench.py`` (an error of the repair report fails the bench); the
       stop itself was seen in one OpenROAD run outside the flow only.
   * - 148
     - A missing buffer (RSZ-0022) or a constant net left untied would have passed the
       flow unnoticed, because nothing read what the resizer and the tie insertion did.
     - major
     - The flow writes ``build/block/repair.txt`` with the constant nets counted before
       tie insertion, and the block bench fails on a missing or garbled report, an error,
       RSZ-0022, a value without a constant net, and tie cells that differ in number from
       the constant nets.
     - ``tests/test_blockbench.py`` and its repair cases.
   * - 149
     - ``repair_design`` had nothing to repair in the row test (its cells and nets held,
       no SDC, a maximum wire length of 70 mm), so it inserted no buffer and BUF_2 was
       found but never used.
     - minor
     - The top loads one held INV_1 with forty AND2_1 inputs, about 100 fF on an output of
       64 fF max_capacitance. ``repair_design`` finds one capacitance and one slew
       violation and inserts two BUF_2 in that net, and the block bench fails when it
       inserts none.
     - ``make block`` (repair report of commit 628146d, kept as a case);
       ``tests/test_blockbench.py``.
   * - 150
     - The plan's synthesis step ties constants with ``hilomap``, so none would reach
       OpenROAD's ``insert_tiecells``, and the flow could not count them.
     - minor
     - The block's synthesis keeps its constants, and ``insert_tiecells`` puts one TIE_1
       on each constant net. ``hilomap`` on TIE_1 is run by the synthesis check.
     - ``tests/test_synthcheck.py``; the tie rows of the block bench.
   * - 151
     - An SDC with ``set_max_transition 0.3`` fails in ``repair_design`` with RSZ-0090
       (best achievable 4.3 ns at no load), because the library's edges at 0.6 V are
       tens of nanoseconds at tt_025C_0v60; at 6 ns the repair ran for minutes.
     - minor
     - None yet: the block has no SDC. One for the multipliers needs limits within the
       library's own range.
     - Nothing yet.
   * - 152
     - ``make screencheck`` stopped on TIE_1 ("no timing tables"), a logic cell without
       inputs, where it reports and leaves out tap and fill cells.
     - minor
     - A cell without inputs is named and left out in the same way. AND2_1, INV_4 and
       BUF_2 have one side state a group, and their full tables equal the screened ones at
       both corners (every entry the same).
     - ``tests/test_screencheck.py``; ``make screencheck`` of the four cells.
   * - 153
     - Nothing checked that ``fan_driver`` stayed held: a flow without its mark had
       ``repair_design`` resize it to INV_4 and insert one buffer, and the block bench,
       which counted buffers anywhere in the block, and the routed check both passed.
       Found by the review of the block flow.
     - major
     - After ``repair_design`` the flow writes the masters of the fan-out net's driver and
       loads, and the block bench fails unless the driver is INV_1 and a BUF_2 is among the
       loads.
     - ``tests/test_blockbench.py`` (a resized driver, no BUF_2 on the net); the review's
       flow copy without the mark.
   * - 154
     - ``repair_design`` counts no violation on a held net, so the row test could break a
       limit unreported: under ``set_max_transition 20``, 789 pins violated, and the
       repair found 3 slew violations, inserted 13 buffers and left 744 pins violating.
       Found by the review of the block flow.
     - major
     - The flow writes the violators of max slew, capacitance and fanout that
       ``report_check_types`` finds after the repair, and the block bench fails on any.
       The built block has none: its worst slew is 87.6 ns against the Liberty's 180 ns
       (APX42_1's SUM in the row test).
     - ``tests/test_blockbench.py`` (one violator, none, a garbled violator line, the
       report line missing).
   * - 155
     - The flow and the block reference said that the holds are released because
       ``global_connect`` skips dont-touch instances when it joins the buffers. In a
       probe it warned on the held instance and still joined a free BUF_2; the second
       ``global_connect`` is needed (without it the routed check's LVS fails on the
       buffers' bodies), the release only spares the warnings. Found by the review of the
       block flow.
     - minor
     - Both texts give the real reason.
     - The routed check of ``signoff`` (LVS of the buffers); the review's flow copy
       without the second ``global_connect``.
   * - 156
     - OpenROAD reads every constant of a value into one net, so one TIE_1 a value drives
       every constant pin of the block, and the rule that tie cells equal the constant
       nets counted before insertion would fail a right report once
       ``repair_tie_fanout`` spreads the ties. Found by the review of the block flow.
     - minor
     - None yet: the case is not live while the top has only ``constant_out``. When the
       multipliers join, the check becomes that no constant net is left after insertion
       and that every constant pin has a TIE_1 driver.
     - Nothing yet.
   * - 157
     - ``set_dont_use`` keeps the resizer from picking STINV_1 but not from swapping an
       STINV_1 outside the row test (the multipliers' input stages) for INV_1 or INV_4.
       Found by the review of the block flow.
     - minor
     - The flow holds every instance of STINV_1 (case 165).
     - Nothing yet.
   * - 158
     - The flow carried on when ``get_cells rows_*`` found nothing, which OpenROAD takes as
       a warning, and would then hold nothing. The renaming keeps every ``rows_`` name
       (704 of 704, and a clash is renamed with a suffix that still matches). Found by the
       review of the block flow.
     - minor
     - The flow stops when no row-test instance is found.
     - ``make block``.
   * - 159
     - A single ``set_max_transition`` cannot suit both corners: the Liberty's limits are
       180 ns at tt_025C_0v60 and 15,000 ns at ss_n40C_0v60, OpenSTA takes the tighter of
       the SDC's and the Liberty's, and 1.5 ns, usual at 1.8 V, made 2,005 pins violate.
       Found by the review of the block flow.
     - minor
     - None yet: the block has no SDC. Slew limits are left to each corner's Liberty or
       given per corner.
     - Nothing yet.
   * - 160
     - A second ``repair_design`` or a ``repair_timing`` table in the repair report is
       refused at its header, so a right report of a longer flow would fail. Four wrong
       reports (a second count of constant nets, two final rows, a Buffers column that is
       not a count, a final row short of a column) had no case, though the reader refused
       them. Found by the review of the block flow.
     - minor
     - Cases for the four reports. None for a second table while the flow runs one repair.
     - ``tests/test_blockbench.py``.
   * - 161
     - The column tables of the plan's structure (HA_1 where a column holds two bits, the
       approximate adder where it holds three, APX42_1 where it holds four, and a final
       carry chain of the same adders) give wrong products on 204 of the 256 input pairs
       with PA1_1 and 236 with PA2_1, where the paper reports 32. PA2_1 with three zeros
       gives SUM = 1, so every PA2_1 of zeros adds its weight: 0 x 0 gives 124 and 1 x 1
       gives 125. PA1_1's carry is its X input, so a carry on Y or CIN is lost (1 x 4
       gives 0). The paper's own Table 4 gives 0000 x 0000 as 00001110. Found by the
       Python model of the tables (``python -m detrak.multiplier``).
     - major
     - None yet: the multipliers' issue settles where the approximate adders stand and
       compares the error tables with the paper's.
     - ``tests/test_multiplier.py`` (the exact table against A x B on all 256 pairs, the
       bookkeeping with a dropped bit and a bit taken twice, one row of each approximate
       table by hand).
   * - 162
     - Case 21 of the fourth review of the plan: the exact reference cannot swap MFA_1 into
       the approximate places cell for cell, because APX42_1 turns four bits into two and
       an exact reduction of four gives three, and an error table compared only with a
       model of the same description would not see a wrong exact table.
     - major
     - Each multiplier has its own column table, the generator checks that each bit made
       is taken once at its own weight and that eight product bits remain, and the exact
       table is marked as such and judged against A x B, never against its model.
     - ``tests/test_multiplier.py`` (a dropped bit, a bit taken twice, a bit of another
       weight, the exact model against A x B on 256 pairs);
       ``tests/test_multiplier_tables.py`` (the Icarus tables of the mapped netlists, and
       a table marked exact judged against A x B); ``python -m detrak.errortable`` in
       ``make check``.
   * - 163
     - Case 24 of the fourth review of the plan: the plan gave ABC two conditions (AND2
       with INV and the adders, or a buffer), but ABC skips multi-output cells, so with
       AND2_1 in the library before BUF_2 it finds no buffer and stops.
     - minor
     - AND2_1 and BUF_2 are both in the library (case 134).
     - ``tests/test_synthcheck.py`` in ``make check``.
   * - 164
     - Case 25 of the fourth review of the plan: the 70% figure described the row test,
       64 copies of every cell and about 90% of the block, not the multipliers of the
       third use case.
     - minor
     - The row test holds one chain of four stages of each cell that the multipliers and
       their operand stages leave out (AND2_1, INV_4, BUF_2 and TIE_1). The multipliers make
       up 69.4% of the block's instance area and 79.4% with their operand stages, and the
       block is placed at 73.8% with no pin-access message (``make block`` of commit
       180d740).
     - ``make block`` and the block bench in ``make check``; the routed check of
       ``signoff``.
   * - 165
     - With the multipliers in the block, ``repair_design`` could swap the operands'
       STINV_1 for INV_1 or INV_4, which have its Liberty function (case 157).
     - minor
     - The flow holds every instance of STINV_1 through ``repair_design``.
     - Nothing yet counts the STINV_1 of the routed netlist; the routed check needs one.
   * - 166
     - The block's own multipliers were never simulated: the error tables mapped each
       multiplier on its own, so a top with one multiplier's operands swapped (118 wrong
       pairs) passed every test and the error-table command. Found by the review of the
       multipliers.
     - major
     - ``python -m detrak.errortable`` also simulates the block's synthesised and routed
       netlists over the 256 pairs and holds each of the three products to its model or
       to A x B, in ``make check``.
     - ``tests/test_multiplier_tables.py`` (both netlists of the block, and a top with the
       products of two multipliers swapped).
   * - 167
     - The plan reads the synthesis log for every cell that ABC used; nothing does, and
       the cell counts and areas of the block reference assume sixteen AND2_1 a
       multiplier (48 in today's log). Found by the review of the multipliers.
     - minor
     - None yet.
     - Nothing yet.
   * - 168
     - A cell could drop out of the block unnoticed until the sign-off: the operand cells
       of ``detrak/multiplier.py`` are kept by hand beside ``block/top.v``, and the flow
       carried on when it found no STINV_1 to hold. Found by the review of the
       multipliers.
     - minor
     - The flow stops when it finds no STINV_1, and a test checks the operand cells
       against the top.
     - ``tests/test_multiplier.py``; ``make block``.
   * - 169
     - The refusal of a Liberty without a cell of the tables, and of a garbled one, had no
       test, and its message gave ABC as the reason for every missing cell. Found by the
       review of the multipliers.
     - minor
     - Tests for both, and a message that names the reason by the kind of cell.
     - ``tests/test_multiplier.py``.
   * - 170
     - The error-table command had no case of a differing table failing the command, of an
       output at X or Z, or of a pair or product just out of range. Found by the review of
       the multipliers.
     - minor
     - Cases for each.
     - ``tests/test_multiplier_tables.py``.
   * - 171
     - The mean and largest error distances of the block reference came from no command,
       and the mean's basis was not given (over the wrong products only it would be 21.4
       and 76.2). Found by the review of the multipliers.
     - minor
     - ``python -m detrak.multiplier`` prints them, and the reference says that the mean
       is over all 256 pairs.
     - ``tests/test_multiplier.py``.
   * - 172
     - PA1_1 is asymmetric, so its input order in the tables is a free choice that moves
       the error count: over every order and compressor pairing the fewest wrong products
       are 157, against 204 today. PA2_1's function is symmetric and stays at 236. The
       paper's 246 and 282 transistors fit this cell set only with a half adder of 12
       transistors, which the paper does not give. Found by the review of the multipliers.
     - minor
     - None yet: the order follows the carry chain (the incoming carry on CIN), and case
       161 stays open until the tables are settled.
     - Nothing yet.
   * - 173
     - The paper's Table 4 is kept in ``tests/fixtures`` but read by product code for the
       block reference; Icarus ignores the models' specify delays, so the error benches
       time nothing.
     - minor
     - None: the tables judge logic only, and the fixture is kept as printed.
     - Nothing yet.
   * - 174
     - STINV_1's output edges at ss_n40C_0v60 and its longest slews were up to 6.8% long,
       because the longest step grew with the ramp (69 us at 2 ms).
     - major
     - No ramp's longest step exceeds the library's slowest ramp's.
     - ``tests/test_stinv_slow_edges.py``.
   * - 175
     - The cell reference gave no minimum supply and STINV_1's switching points without
       their condition; README omitted a table entry's starting state.
     - minor
     - vmin rows from the sign-off run; the points named as DC sweeps; a README sentence.
     - ``tests/test_celldoc.py``.
