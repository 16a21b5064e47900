Design review
=============

The table holds each failing case that was found against the plan or the design, its
severity, the fix or the reason for none, and the test or run that covers it. Cases
1 to 9 come from the review of the plan before any design work. Cases 10 to 12 come
from a second review of the plan, and the later cases were found while the first cells
were built. A case that nothing covers yet says so.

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
       columns stagger their contacts.
     - ``signoff run signoff/template.toml`` (DRC and LVS of the three structures);
       ``tests/test_rules.py`` (the cut-column derivation at its limit). The first
       transmission-gate cells are not built yet.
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
     - Not built yet (``todo:cell:detrak__pa2_1``).
   * - 12
     - Followpins alone leave the rails of different rows in separate pieces.
     - serious
     - Vertical VPWR and VGND straps with via stacks to every rail, checked for one piece
       per supply, with utilisation measured with the straps present.
     - Not built yet (``todo:block:power_grid``).
   * - 13
     - A gate pad blocks li1 on the neighbouring lines over its row, so in a run of
       contacted columns li1 crosses the channel only at the ends of a cell or beside an
       empty column, and met1 could not cross it at all because it ran only along the
       tracks. The second review found a two-gate multiplexer unroutable at any width the
       retries reached.
     - serious
     - met1 may run across the tracks, so a net crosses the channel in met1 between its
       n and p contact stacks. Gate pads offset along the row are not modelled. A
       placement that the router can neither route nor prove unroutable within its limit
       still stops the build with UNKNOWN.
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
     - Each net is confined to its terminals' lines and three more on each side, its
       connection is a multi-commodity flow, and CP-SAT runs with linearization level 2
       and core-based optimisation. The five-column structure now solves in about
       8 units.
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
     - None. The sign-off measures leakage the same way.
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
     - None in the project. The rows stand as ``tool:`` rows with the project's own runs
       in their place, for the next review of the lock.
     - ``make signoff`` prints both figures.
   * - 24
     - The pin-access checker counts input pins only, so an output without an access
       point passes it. The router asks one for every output.
     - minor
     - None yet.
     - Nothing counts output access points from the LEF.
   * - 25
     - The sign-off's abutment run samples the rows above and below, and missed a tap and
       a logic cell placed corner to corner in flipped rows.
     - serious
     - The tap implants were redrawn (row 16); the routed block places taps and fillers
       in real arrangements and passes both decks.
     - routed check of ``signoff run signoff/detrak.toml``.
