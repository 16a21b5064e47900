Row template
============

Every cell of detrak is drawn on one row template. Its values live once, in the rule
table ``detrak/rules/sky130_12t.toml``, and ``detrak/rules.py`` derives the gate channel
and the implant edges from the kit's rules when the table is loaded. The solver, the
layout writer, the LEF writer and the pin-access checker all read the same table. The
loader refuses a table whose values break one of the derivations below.

Row
---

The row is 4.08 um high and holds 12 horizontal met1 tracks at a pitch of 0.34 um, on
``y = 0.17 + 0.34 k``. The site ``detrak12t`` is 0.46 um wide with ``SYMMETRY Y``, and
every cell is a whole number of sites. Rows abut with every second row flipped, so the
n regions of two rows face each other across VGND and the p regions across VPWR.

.. list-table:: Vertical plan of a logic cell (um)
   :header-rows: 1

   * - item
     - y range
     - source
   * - VGND rail, met1 / li1
     - -0.24 to 0.24 / -0.085 to 0.085
     - rail widths of the table
   * - n strip (diffusion of n fingers)
     - 0.27 to 0.915
     - table
   * - lower gate contact row (licon)
     - 1.105 to 1.275, centred on track 3 (1.19)
     - lowest track whose contact keeps licon.14 from the n strip
   * - free channel track
     - track 4 (1.53)
     - the tracks between the contact rows
   * - upper gate contact row (licon)
     - 1.785 to 1.955, centred on track 5 (1.87)
     - highest track whose contact keeps licon.9 from drawn psdm
   * - p strip (diffusion of p fingers)
     - 2.26 to 3.81
     - table
   * - VPWR rail, met1 / li1
     - 3.84 to 4.32 / 3.995 to 4.165
     - rail widths of the table
   * - nwell
     - 1.80 to 4.27, and 0.19 beyond both sides
     - nwell edge and overhang of the table
   * - nsdm
     - 0 to 1.80
     - nwell edge
   * - psdm
     - 2.135 to 4.08
     - p strip bottom less psdm.5a
   * - lvtn
     - 0 to 1.80
     - lvtn.4b below, lvtn.3a to the p strip above
   * - npc (cells with gate contacts)
     - 1.005 to 2.055
     - contact rows grown by 0.1

The two met1 tracks on the rails (``k = 0`` and ``k = 11``) are not used. The other ten
tracks are the horizontal routing tracks of both li1 and met1 inside a cell and the
tracks on which pins are reached from above.

Gate channel
------------

The channel between the strips holds two rows of gate contacts, each centred on a met1
track, and the track between them is free for li1 across the whole cell. A gate contact
is a licon of 0.17 um on a poly pad of 0.33 by 0.27 um (licon.8a across the gate,
licon.8 along it). The li1 over it is extended by li.5 along the row, not along the
gate, so it is exactly as tall as a track node and blocks li1 of other nets on its own
track only. The rows are derived from three rules:

* licon.14 keeps a poly contact 0.19 um from any diffusion, so the lower row lies on the
  lowest track whose contact starts 0.19 um above the n strip (track 3). The n strip
  ends at 0.915 um for this, and n devices wider than 0.645 um are folded.
* licon.9 keeps a poly contact 0.11 um outside psdm, and psdm.5a puts the psdm edge
  0.125 um below the p strip, so the upper row lies on the highest track whose contact
  ends 0.11 um below drawn psdm (track 5).
* poly.2 leaves 0.35 um between a lower and an upper pad of one column for every pad
  form, so a column whose n and p gates differ (a cut column, as in a transmission-gate
  pair) holds its n contact in the lower row and its p contact in the upper row.

Track 4 keeps li.3 from the pads of both rows. A net with diffusion in both strips and
no gate of its own (a transmission-gate data net or an output) crosses the channel in
li1: up through the lower row on a line that no other net's pad covers, along track 4,
and up through the upper row on another such line. A pad covers its gate line and the
two lines beside it on its own track. The first template set the rows directly by
licon.14 and licon.9 and drew the li1 over a pad along the gate, so every contacted
column blocked the middle of the channel, and PA2 could not be routed (design review,
case 53).

A pad is drawn in one of four forms. The wide pad is centred on its gate line. The tall
pad (0.27 by 0.33 um, licon.8a along the gate) is centred or moved by 0.02 um to either
side, which is poly.2 less the room that two centred tall pads leave at a 0.46 um pitch.
Centred pads of neighbouring columns in one row break poly.2 (0.13 um between wide pads,
0.19 um between tall ones) and li.3 between their li1 (0.13 um). Neighbouring columns
therefore stagger their contacts between the two rows, or share a row with tall pads
moved apart, whose li1 is then exactly 0.17 um apart. A moved tall pad is still 0.23 um
from the poly line of the next column. Over a moved pad the li1 also covers its gate
line's width, so li1 on the line joins it without a narrow neck. Two cut columns side by
side hold their pads moved apart in both rows, and a third beside them is impossible,
because its middle neighbour's pads would have to move both ways.

Magic's deck checks licon.9 as a distance of 0.235 um to p diffusion, which passes a psdm
edge drawn over a gate contact. The drawn mask is therefore checked by the build itself
(``detrak/checks.py``), which stops when a poly contact lies closer than 0.11 um to psdm.

Columns and contacts
--------------------

li1 runs on vertical lines every 0.23 um from ``x = 0.23``. The gate of column ``c``
lies on line ``2c + 3`` and its diffusion contacts on lines ``2c + 2`` and ``2c + 4``,
so a cell of ``C`` columns is ``C + 2`` sites wide. The outer contacts keep diffusion
0.335 um from the cell edge, which lets any two cells abut in any flip.

Neighbouring fingers of one strip share their contact and must have the same net and
width there. Fingers of different widths do not share, because the diffusion step that
poly.7 needs beside the wider gate comes within poly.4 of the narrower gate. One empty
column between two diffusions leaves them 0.21 um apart (their facing contacts are one
site apart), under difftap.3, so a diffusion break costs two columns.

A cell may pair its gates (``paired`` in the function table), as APX42_1 does. Every
column of such a cell then holds one finger in each strip on one gate net, so it needs
one pad, and the placement starts from the schematic's order of devices. Each n device,
in that order, is paired with the first p device of the same gate, the pairs are turned
to share contacts with their left neighbours where they can, and a break of two columns
separates the pairs that share nothing. That placement, completed by CP-SAT with the
fingers fixed, hints the placement model, which then shortens it where it can. A cell
whose gates have unequal numbers of n and p fingers cannot pair them and is refused.

n fingers sit on the bottom of the n strip and p fingers on the top of the p strip.
Contact stacks are spaced by licon.2 and kept licon.5c inside the diffusion, and their
li1 stops 0.17 um short of the rails unless the contact is on the supply of its own
strip's rail (VGND in the n strip, VPWR in the p strip), whose li1 runs into that rail.
A supply contact in the other strip, such as the VPWR terminal of a Schmitt core's n
feedback device, stays in its strip and is routed across the channel like any other
net, to any one of the contacts that its own rail holds. A gate tied to a supply inside
a cell is refused, because no gate pad is joined to a rail. A stack holds at most two contacts (``stack_contacts``), counted from
the rail side, so that the tracks at 2.55 and 2.89 um over a full p finger stay free for
li1 across the cell. A device wider than its strip is folded into equal fingers, and
no finger may be narrower than the device minimum of 0.42 um. The legal n widths are
therefore 0.42 to 0.645 um and 0.84 um or more, and the netlist reader refuses the
others, which DRC and LVS would pass and ngspice would refuse late.

Routing grid
------------

The router uses the nodes where li1 lines cross the ten tracks. li1 runs both ways, and
met1 runs along the tracks and across them between neighbouring tracks, joined to li1 by
mcons at nodes. Two li1 nodes of one track on neighbouring lines are 0.06 um apart, so
they carry one net and are drawn as one wire, and the same holds for met1. A gate pad
blocks li1 of other nets on its own track, over its gate line and the two lines beside
it. A net crosses the channel in li1 through the contact rows where no pad blocks it and
along track 4, or in met1, from an mcon on one side of the channel to one on the other,
which costs a met1 obstruction over the channel in the LEF. Gaps of less than li.3 or
m1.2 between shapes of one net are filled when the layout is drawn.

Placement helps the crossings. For every net with diffusion in both strips and no gate
of its own, and every supply with a contact in the other strip, it asks for a line that no pad of the lower row covers and one that no pad of
the upper row covers, each between the net's outermost contacts or at most two lines
beyond them, as far as a connection may run. This is needed for an li1 crossing but
does not ensure one: the router chooses the pad rows of straight gates again and may
cross in met1 instead. A net between two cut columns side by side has no such line, so
a pair of transmission gates needs more than two columns.

Each net may use the lines of its terminals and three lines on either side. The
terminals of a net, taken from left to right, are joined by a chain of connections, and
each access point by a connection from the net's first terminal. A connection is a path
in the model: its two ends meet one drawn arc and every other node on it meets two or
none. A connection between two terminals keeps to their lines and two more on either
side. Every node that a net draws lies on one of its connections. A cycle that satisfies
the degrees apart from the path is left out when the layout is drawn. A hole that
same-net met1 encloses is filled (m1.7), unless another net's met1 lies in it and the
hole is at least 0.14 um^2, which leaves a legal ring. A smaller hole around another net
stops the build.

An input pin must offer access points on at least two distinct met1 tracks, and an
output pin on one. The router asks two of an output as well, because with one the
block's detailed router found no access point for COUT of two PA2_1 instances
(design review, case 82). An access point is a node where an mcon lies inside the pin's li1 and
its met1 landing (0.29 by 0.23 um, m1.5 along the track and m1.4 across it) clears the
rails and all met1 of the cell by m1.2.

Routing is solved in two stages for each placement: first for any wiring that meets
every conflict and pin-access rule (250 deterministic units at most), then for the
shortest wiring (10 units), hinted with the whole first wiring. When the second stage
finds nothing in its limit, the first wiring stands. A first stage for connectivity
alone was tried and dropped: on PA2's placement it found a wiring in 59.1 units, but
hinted with it the pin-access stage found none in 400 units, where it finds one in 180.6
units without a hint (design review, case 55). When a placement cannot be routed,
because the first stage proves it impossible or finds nothing within its limit, the
placement is excluded and solved again. The solve report lists every excluded placement
with its status. After three failed placements of one width the cell is made one column
wider.

The first stage starts from a constructive routing (``detrak/solve/construct.py``). The
router works on the routing model itself: its grid nodes and links, each net's window,
its terminals and their attachments, and its connections (the terminal chain and the
access points, each with the vertices it may use). Every named conflict of
``detrak/solve/rules.py`` writes its entries into the model's conflict table as it adds
its constraints, and the router prices the same entries, so a conflict deleted from the
model is deleted from the router too. The pads of all gate columns are chosen together,
as the cheapest choice along the columns that keeps every pad conflict. Nets are then
routed one at a time, narrowest first, each connection by a shortest path with integer
costs (2 a node, 6 an mcon, 8 a met1 edge, as the objective counts them). A path may
break a conflict with another net at a price. After each round every place still in
conflict has its price raised, the pads are chosen again, and each net in conflict is
taken up and routed again while the others stay, for at most 150 rounds.

A routing without conflicts becomes a value for every variable of the model, which
``detrak/solve/check.py`` evaluates against every constraint of the model in Python
before any solve. A broken constraint is a router fault, reported with the rule or model
step that added it, and the first stage then runs without a hint, as it does when the
router leaves conflicts. The hint is never read as a proof of anything, so no placement
is excluded on its account. Each stage gets one complete hint, hints cleared first: the
router's for the first stage and the first stage's wiring for the second. The solve
report gives for each stage the source of its hint, how many variables the stage
changed and the wire cost of hint and result.

Every cell is its own make job, so ``make -j`` solves the cells side by side, each on one
core with one CP-SAT worker. ``make solve-report`` prints each cell's width, the status,
deterministic time and wall time of each stage, the nets that cross the channel in met1
and the met1 obstructions of its LEF.

Tap cell
--------

``detrak__tap_1`` is one site wide and has no transistors. A p tap above VGND and an n
tap below VPWR are tied to their rails through li1. Its implants are islands around the
taps: psdm from 0.38 to 1.755 um and nsdm from 2.18 to 3.70 um. Each island keeps nsdm.1
(0.38 um) from the same implant of a logic neighbour, and the bands between the islands
and the row edges carry the logic cells' implants (nsdm below 0.38 um, psdm above
3.70 um). Every cell therefore shows nsdm along VGND and psdm along VPWR, so that taps
placed corner to corner in flipped rows leave no implant corners touching. Logic cells
have no taps, and the sign-off places them between tap cells no more than 15 um apart.

``detrak__fill_1`` is one site of wells, implants, lvtn and rails, drawn like the frame
of a logic cell, and carries the LEF class ``CORE SPACER``. The tap carries
``CORE WELLTAP``.

Template test structures
------------------------

Six structures confirm the template with the same drawing code as the cells. Each is
drawn between two tap cells, so that its wells are tied inside, and is signed off for
DRC and LVS by ``signoff run signoff/template.toml``, with a bench each.

.. list-table::
   :header-rows: 1

   * - structure
     - schematic
     - shows
   * - ``detrak__tgcol``
     - n and p device sharing source and drain, gates apart
     - a cut column with both contact rows
   * - ``detrak__gates2``
     - two-input NAND
     - two neighbouring contacted gates, staggered
   * - ``detrak__stack3``
     - three-input NAND
     - a three-device series stack with shared diffusion
   * - ``detrak__break``
     - three inverters in a row
     - diffusion breaks in both strips
   * - ``detrak__cross``
     - inverter into a transmission gate
     - the inverter's output crosses the channel in li1 on track 4 between two
       contacted columns
   * - ``detrak__feedback``
     - six-transistor Schmitt core
     - VPWR on the n feedback device and VGND on the p feedback device, each routed
       across the channel to a contact of its own rail, and the hysteresis they make

Budgets
-------

A cell of the central list should be solved in 2 minutes of wall time on one core, and
a cell that takes more than 10 minutes is a listed miss on the pending list with its
figure. The tables are filled from ``make solve-report`` of a build of the named commit,
one cell a core (``make -j4`` on the eight-core machine), and the fault rows from
``python -m detrak.build`` of each fault's patched copy of the same code, as
``signoff run signoff/detrak.toml`` builds it.

Before the constructive routing (commit 0806f9c):

.. list-table::
   :header-rows: 1

   * - cell or fault build
     - sites
     - placement
     - pin access
     - shortest wiring
     - whole build
     - nets across the channel in met1
     - met1 obstructions
   * - ``detrak__inv_1``
     - 3
     - OPTIMAL, 0.004 units
     - OPTIMAL, 0.049 units
     - OPTIMAL, 1.1 units
     - 3.1 s
     - 0
     - 0
   * - ``detrak__ha_1``
     - 13
     - OPTIMAL, 1.3 units
     - OPTIMAL, 9.1 units
     - FEASIBLE, 10 units
     - 66 s
     - 6
     - 142
   * - ``detrak__pa2_1``
     - 18
     - OPTIMAL, 16.3 units
     - OPTIMAL, 180.6 units
     - FEASIBLE, 10 units
     - 441 s
     - 8
     - 280
   * - ``detrak__stinv_1``
     - 11
     - OPTIMAL, 0.4 units
     - OPTIMAL, 2.3 units
     - FEASIBLE, 10 units
     - 48 s
     - 3 (VPWR among them)
     - 119
   * - ``detrak__apx42_1``, 42-transistor multiplexer circuit
     - 28
     - FEASIBLE
     - UNKNOWN at 200 units on every placement tried, about 650 s each
     - not run
     - not built
     - not routed
     - not routed
   * - fault ``spacing_conflict`` (INV_1 rebuilt)
     - 3
     - OPTIMAL
     - OPTIMAL
     - OPTIMAL
     - 3.2 s
     - 0
     - 0
   * - fault ``access_landing_spacing`` (HA_1 rebuilt)
     - 13
     - OPTIMAL
     - OPTIMAL
     - FEASIBLE
     - 49 s
     - 7
     - 143

The whole ``.ci/run`` under ``taskset -c 0,1`` on a clean clone of commit 2589457 (the
same code) took 1,050 s, with PA2_1 built in 334 s and STINV_1 in 35 s,
characterisation in 103 s and 113 s for the two corners side by side, and pytest in
254 s.

With the constructive routing, every first stage of these cells is hinted by the router,
whose rounds are given with the pin-access stage. APX42_1 is drawn as static stages with
paired gates, and its placement starts from the schematic's order of devices (design
review, case 91). Figures from ``make solve-report`` of a build of commit 7926c42
(``make -j8``), and the fault rows from ``python -m detrak.build`` of each fault's patched
copy of that commit:

.. list-table::
   :header-rows: 1

   * - cell or fault build
     - sites
     - placement
     - pin access
     - shortest wiring
     - whole build
     - nets across the channel in met1
     - met1 obstructions
   * - ``detrak__inv_1``
     - 3
     - OPTIMAL, 0.004 units
     - OPTIMAL, 0.002 units (router, 1 round)
     - OPTIMAL, 1.1 units
     - 2.4 s
     - 0
     - 0
   * - ``detrak__ha_1``
     - 13
     - OPTIMAL, 2.2 units
     - OPTIMAL, 0.025 units (router, 34 rounds, 1.3 s)
     - FEASIBLE, 10 units
     - 36 s
     - 3
     - 74
   * - ``detrak__pa2_1``
     - 18
     - OPTIMAL, 16.2 units (55 s)
     - OPTIMAL, 0.041 units (router, 46 rounds, 1.6 s)
     - FEASIBLE, 10 units
     - 92 s
     - 8
     - 127
   * - ``detrak__stinv_1``
     - 11
     - OPTIMAL, 0.4 units
     - OPTIMAL, 0.018 units (router, 5 rounds, 0.1 s)
     - FEASIBLE, 10 units
     - 34 s
     - 1
     - 24
   * - ``detrak__apx42_1``, 44 transistors in static stages
     - 36
     - FEASIBLE, 20 units (57 s), from the schematic order in 34 columns
     - OPTIMAL, 0.077 units (router, 14 rounds, 1.3 s)
     - FEASIBLE, 10 units
     - 118 s
     - 8
     - 132
   * - fault ``spacing_conflict`` (INV_1 rebuilt)
     - 3
     - OPTIMAL
     - OPTIMAL (router)
     - OPTIMAL
     - 2.2 s
     - 0
     - 0
   * - fault ``access_landing_spacing`` (HA_1 rebuilt)
     - 13
     - OPTIMAL
     - OPTIMAL (router)
     - FEASIBLE
     - 35 s
     - 4
     - 93
   * - fault ``apx42_schematic_swap`` (APX42_1 rebuilt, patched copy of commit 40b57fc)
     - 36
     - FEASIBLE, 20 units (74 s)
     - OPTIMAL (router, 14 rounds)
     - FEASIBLE
     - 155 s
     - 8
     - 132
   * - fault ``apx42_layout_swap`` (labels swapped in the built GDS)
     - 36
     - no solve
     - no solve
     - no solve
     - no build
     - 8
     - 132

The router moves the pin-access stage from up to 180.6 units to under 0.1, and every cell
now meets the 2-minute goal in this build, APX42_1 by 2 s. The shortest-wiring stage
changes the router's wiring little or not at all in its 10 units (design review, cases 81
and 95). Raising ``max_solve_sites`` from 24 to 36 for APX42_1 also widened the placement
models of the other cells, so HA_1's placement takes 2.2 units where it took 1.3. At
commit 3ee1379, before APX42_1 was routed, the router left 234 conflicts after 150 rounds
on the multiplexer circuit's placement of 27 sites (202 s). The whole ``.ci/run`` under
``taskset -c 0,1`` on a clean clone of commit 3ee1379 took 1,473 s, with PA2_1 built in
106 s, characterisation in 204 s and 213 s for the two corners side by side, and pytest in
852 s. On a clean clone of commit 40b57fc, with APX42_1 in the library, it took 3,481 s:
characterisation 1,377 s and 1,451 s (APX42_1 makes 448 of each corner's 616 transients),
and pytest 977 s, 586 s of it in one test. Commit ccf130c runs pytest beside the own checks
and signoff and shortens that test to 6 s, and its run under ``taskset -c 2,3`` took
2,617 s, with pytest 397 s and characterisation 1,583 s and 1,627 s while another run held
two more cores.

PA1_1 joins the library with commit 74f271b. Its figures come from ``make solve-report``
of the build in the whole ``.ci/run`` of that commit on a clean clone under ``taskset -c
0,1`` (two cell jobs at a time, one core each), and the fault row from ``python -m
detrak.build`` of the patched copy of the same commit on one core:

.. list-table::
   :header-rows: 1

   * - cell or fault build
     - sites
     - placement
     - pin access
     - shortest wiring
     - whole build
     - nets across the channel in met1
     - met1 obstructions
   * - ``detrak__pa1_1``
     - 13
     - OPTIMAL, 1.6 units (7.6 s)
     - OPTIMAL, 0.024 units (router, 18 rounds, 0.5 s)
     - FEASIBLE, 10 units
     - 38 s
     - 4
     - 57
   * - fault ``pa1_schematic_swap`` (PA1_1 rebuilt from the swapped schematic)
     - 13
     - OPTIMAL, 1.7 units
     - OPTIMAL (router, 18 rounds)
     - FEASIBLE
     - 45 s
     - 4
     - 57
   * - fault ``pa1_layout_swap`` (labels swapped in the built GDS)
     - 13
     - no solve
     - no solve
     - no solve
     - no build
     - 4
     - 57

PA1_1 meets the 2-minute goal. The other cells' builds in the same run took 3.6 s (INV_1),
45 s (HA_1), 104 s (PA2_1), 33 s (STINV_1) and 122 s (APX42_1), which is over the goal by
2 s. Both corners are characterised side by side, each in one ngspice session, and the
characteriser prints each cell's transients and the time of its runs (a run is charged
from the end of the run before it, so the time of loading a cell's circuit falls on its
first run):

.. list-table:: Characterisation in the run of commit 74f271b
   :header-rows: 1

   * - cell
     - transients a corner
     - tt_025C_0v60
     - ss_n40C_0v60
   * - ``detrak__inv_1``
     - 14
     - 1.3 s
     - 1.3 s
   * - ``detrak__ha_1``
     - 56
     - 34.9 s
     - 36.6 s
   * - ``detrak__pa2_1``
     - 84
     - 78.6 s
     - 95.7 s
   * - ``detrak__pa1_1``
     - 112
     - 64.1 s
     - 71.0 s
   * - ``detrak__apx42_1``
     - 448
     - 931.8 s
     - 933.2 s
   * - ``detrak__stinv_1``
     - 14
     - 6.3 s
     - 6.2 s
   * - session
     - 728
     - 1,128.9 s
     - 1,154.5 s

The session's time beyond the sum of its cells is the leakage runs and the reading of the
deck. The whole ``.ci/run`` took 2,467 s, with pytest 560 s beside the own checks and
``signoff run`` (faults 214 s).

MFA_1 joins the library with commit 7cf317d. Its row comes from ``make solve-report`` of
the build in the whole ``.ci/run`` of that commit on a clean clone under ``taskset -c
0,1`` (two cell jobs at a time, one core each):

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - placement
     - pin access
     - shortest wiring
     - whole build
     - nets across the channel in met1
     - met1 obstructions
   * - ``detrak__mfa_1``
     - 18
     - FEASIBLE, 20 units (82.2 s), paired gates in the schematic order
     - OPTIMAL, 0.044 units (router, 15 rounds, 0.8 s)
     - FEASIBLE, 10 units (42.1 s), wire cost 768 to 764
     - 147.9 s
     - 3
     - 45

MFA_1 misses the 2-minute goal by 28 s (design review, case 116), and APX42_1 took
163.6 s in the same build.

From commit e742c05 the side states of every arc are screened at the middle and the
longest slew, and only those with the largest delay or slew of their group at some load
are run at the other five slews (design review, cases 118 and 121). ``make screencheck``
of commit f3d6830 ran every side state of the seven logic cells at every slew, 896 runs a
corner in 2,035 s (tt_025C_0v60) and 2,140 s (ss_n40C_0v60) on the shared eight-core
machine. Its tables, compared entry by entry with the screened Liberty of commit 7cf317d
by the screencheck's own comparison, differ at most as below, so no cell is over 1%. The
netlists of the two commits come from layouts that are the same byte for byte, and the
full tables do not depend on the screening. The first screening, by delay alone, left the
slews of MFA_1 10.42% and of APX42_1 27.25% low at tt_025C_0v60 in the same comparison.

.. list-table:: Screened against every side state (largest difference of any entry)
   :header-rows: 1

   * - cell
     - delay, tt_025C_0v60
     - slew, tt_025C_0v60
     - delay, ss_n40C_0v60
     - slew, ss_n40C_0v60
   * - ``detrak__inv_1``
     - 0
     - 0
     - 0
     - 0
   * - ``detrak__ha_1``
     - 0
     - 0
     - 0
     - 0
   * - ``detrak__pa2_1``
     - 0
     - 0.002% (1.7 ps)
     - 0
     - 0.002% (40 ps)
   * - ``detrak__pa1_1``
     - 0
     - 0
     - 0
     - 0
   * - ``detrak__mfa_1``
     - 0
     - 0
     - 0
     - 0
   * - ``detrak__stinv_1``
     - 0
     - 0
     - 0
     - 0
   * - ``detrak__apx42_1``
     - 0
     - 0.06% (13.7 ps)
     - 0
     - 0

The characterisation budget has a row a cell, from the ``.ci/run`` of commit 7cf317d on a
clean clone under ``taskset -c 0,1``, where the two corners run side by side, each in one
ngspice session. The characteriser prints each cell's screening and table runs and the
seconds from sourcing its circuit to its last leakage point, so a cell's time holds the
reading of its deck and its leakage runs. The figures before screening come from the
``.ci/run`` of commit 0c584fd (the same characteriser without screening and without
MFA_1); in that of commit 9299f01, before PA1_1, each corner ran 616 transients, in
1,400 s (tt_025C_0v60) and 1,506 s (ss_n40C_0v60).

.. list-table:: Characterisation a corner, before and after screening
   :header-rows: 1

   * - cell
     - runs before (0c584fd)
     - seconds before, tt / ss
     - screening and table runs, tt / ss
     - seconds a run, tt / ss
     - seconds a corner, tt / ss
   * - ``detrak__inv_1``
     - 14
     - 0.9 / 0.9
     - 4 + 10 / 4 + 10
     - 0.18 / 0.11
     - 2.5 / 1.5
   * - ``detrak__ha_1``
     - 56
     - 26.2 / 29.0
     - 16 + 40 / 16 + 40
     - 1.36 / 0.75
     - 76.4 / 42.0
   * - ``detrak__pa2_1``
     - 84
     - 72.4 / 82.8
     - 24 + 55 / 24 + 50
     - 1.11 / 1.22
     - 87.5 / 90.2
   * - ``detrak__pa1_1``
     - 112
     - 55.7 / 60.7
     - 32 + 75 / 32 + 75
     - 0.68 / 0.80
     - 73.0 / 85.5
   * - ``detrak__mfa_1``
     - not built
     - 
     - 48 + 90 / 48 + 90
     - 1.49 / 1.45
     - 205.1 / 200.2
   * - ``detrak__stinv_1``
     - 14
     - 5.1 / 4.6
     - 4 + 10 / 4 + 10
     - 0.33 / 0.35
     - 4.6 / 4.9
   * - ``detrak__apx42_1``
     - 448
     - 1,176.0 / 1,236.9
     - 128 + 235 / 128 + 240
     - 2.46 / 2.52
     - 893.3 / 928.9
   * - corner
     - 728
     - 1,334.1 / 1,413.2
     - 256 + 515 / 256 + 515
     - 
     - 1,342.4 / 1,353.3

The rows add up to the session's time at each corner within 0.1 s. HA_1 took 76 s at
tt_025C_0v60 where it takes about 40 s alone, because the template structures were still
being solved on the same two cores when its runs began. Screening cuts APX42_1 from 448
runs a corner to 363 and 368, because 47 and 48 of its 64 side states are the slowest in
delay or slew somewhere on the two screening rows. MFA_1 adds 138 runs, so the corners take
as long as before. The goal of 12 minutes a corner is missed by 622 s and 633 s, and the
miss stands on the pending list as ``budget:characterisation``. The small cells' seconds a run vary with
what else the two cores run.

The sign-off's spec group runs the project's benches, one ngspice session a bench and
corner for each vmin bench (a DC sweep of the supply from 0.6 V in 10 mV steps that stops
after its first failing step, design review case 122) and five to seven short runs for
the Schmitt-trigger bench. The rows come from ``signoff run signoff/detrak.toml --only
spec -v -j 2`` of commit 218d1eb on the shared eight-core machine without ``taskset``,
each bench timed from its run folder, before MFA_1 was added:

.. list-table:: The spec group in the run of commit 218d1eb
   :header-rows: 1

   * - bench
     - supply steps run, tt / ss
     - seconds, tt / ss
   * - ``vmin_inv_1``
     - 46 / 54
     - 0.5 / 0.6
   * - ``vmin_ha_1``
     - 45 / 53
     - 1.9 / 3.4
   * - ``vmin_pa2_1``
     - 45 / 53
     - 6.7 / 11.3
   * - ``vmin_pa1_1``
     - 46 / 53
     - 2.3 / 5.8
   * - ``vmin_stinv_1``
     - 47 / 56
     - 0.9 / 1.0
   * - ``vmin_apx42_1``
     - 40 / 50
     - 24.6 / 112.1
   * - ``stinv`` (5 and 7 runs)
     - 
     - 4.6 / 5.3

The group took 131 s with two benches at a time, against 547 s for the code of commit
0c584fd in the same kind of run, where ``vmin_apx42_1`` alone took 510 s at
ss_n40C_0v60, most of it in supply steps below its first failing step. Every printed
figure of the group stayed the same. At ss_n40C_0v60 ``vmin_apx42_1`` still spends most of
its time in gmin stepping (33 of its 50 steps) and 29 s on its failing step. In the
``.ci/run`` of commit 7cf317d, with MFA_1 in and pytest beside it on the same two cores,
the group took 320 s, against 703 s in that of commit 0c584fd.

The whole ``.ci/run`` of commit 7cf317d took 2,787 s: characterisation 1,342 s and
1,353 s side by side, pytest 732 s beside the own checks and ``signoff run`` (faults 313
s, arcs 376 s). That is 87 s over the goal of 45 minutes. The ``.ci/run`` of commit 2e470a1, which
changes only how the pipe session ends, took 2,641 s: characterisation 1,246 s and 1,336 s
(APX42_1 865 s and 947 s, MFA_1 173 s and 167 s) and pytest 608 s. The goal is met by 59 s
there, less than the spread between the two runs, so the row ``budget:ci_run`` stays on
the pending list with both figures.

AND2_1, INV_4, BUF_2 and TIE_1 join the library with commit c258a46, and the rows below
come from ``make solve-report`` of the build in the whole ``.ci/run`` of commit 3cbdaa9 on
a clean clone under ``taskset -c 0,1`` (two cell jobs at a time, one core each):

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - placement
     - pin access
     - shortest wiring
     - whole build
     - nets across the channel in met1
     - met1 obstructions
   * - ``detrak__and2_1``
     - 5
     - OPTIMAL, 0.034 units, 3 columns
     - OPTIMAL, 0.008 units (router, 3 rounds)
     - FEASIBLE, 10 units, wire cost 79 to 68
     - 27.8 s
     - 0
     - 0
   * - ``detrak__inv_4``
     - 6
     - OPTIMAL, 0.044 units, 4 columns
     - OPTIMAL, 0.008 units (router, 3 rounds)
     - FEASIBLE, 10 units
     - 24.5 s
     - 0
     - 0
   * - ``detrak__buf_2``
     - 5
     - OPTIMAL, 0.032 units, 3 columns
     - OPTIMAL, 0.005 units (router, 2 rounds)
     - FEASIBLE, 10 units
     - 20.4 s
     - 0
     - 0
   * - ``detrak__tie_1``
     - 5
     - OPTIMAL, 0.023 units, 3 columns
     - OPTIMAL, 0.005 units (router, 2 rounds)
     - FEASIBLE, 10 units
     - 21.8 s
     - 0
     - 0

The four cells meet the 2-minute goal. In the same build MFA_1 took 110.1 s and APX42_1
133.1 s, over the goal by 13 s. The characterisation of the same run:

.. list-table:: Characterisation in the run of commit 3cbdaa9
   :header-rows: 1

   * - cell
     - screening and table runs, tt / ss
     - seconds a corner, tt / ss
   * - ``detrak__inv_1``
     - 4 + 10 / 4 + 10
     - 2.1 / 2.2
   * - ``detrak__ha_1``
     - 16 + 40 / 16 + 40
     - 86.8 / 95.5
   * - ``detrak__pa2_1``
     - 24 + 55 / 24 + 50
     - 80.9 / 79.7
   * - ``detrak__pa1_1``
     - 32 + 75 / 32 + 75
     - 62.3 / 64.5
   * - ``detrak__mfa_1``
     - 48 + 90 / 48 + 90
     - 163.6 / 173.8
   * - ``detrak__stinv_1``
     - 4 + 10 / 4 + 10
     - 5.2 / 6.8
   * - ``detrak__apx42_1``
     - 128 + 235 / 128 + 240
     - 1,000.2 / 1,045.5
   * - ``detrak__and2_1``
     - 8 + 20 / 8 + 20
     - 6.0 / 6.4
   * - ``detrak__inv_4``
     - 4 + 10 / 4 + 10
     - 3.8 / 4.1
   * - ``detrak__buf_2``
     - 4 + 10 / 4 + 10
     - 3.7 / 3.9
   * - ``detrak__tie_1``
     - no runs, leakage only
     - 1.2 / 1.1
   * - corner
     - 272 + 555 / 272 + 555
     - 1,415.9 / 1,483.8

The four cells add 15 s and 16 s a corner. APX42_1 took 1,000 s and 1,046 s where it took
865 s and 947 s in the run of commit 2e470a1, with the same runs and the same netlist, so
the corners are 170 s and 148 s slower than then, most of it outside the new cells. The
whole ``.ci/run`` took 2,755 s, 55 s over the goal of 45 minutes, with pytest 634 s beside
the own checks and ``signoff run`` (faults 248 s, arcs 366 s). Both budget rows stay on the
pending list with these figures. An earlier clean-clone run of commit 0177628 took 3,320 s
while other sign-off and pytest runs shared its two cores, and is not used here.

With the 4x4 multipliers in the block and the row test cut to the cells they leave out
(commit 3f5b481), the whole ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took
2,492 s, within the goal of 45 minutes, so ``budget:ci_run`` left the pending list:
characterisation 1,305 s and 1,344 s side by side (the same runs as in the run of commit
3cbdaa9, whose corners took 1,416 s and 1,484 s), pytest 666 s beside the own checks and
``signoff run`` (routed 78 s, faults 244 s). ``make -o lib -o extract block`` in the same
clone under ``taskset -c 0,1`` took 72 s, where the block with 704 row-test instances took
4 min 35 s with the code of commit 628146d on the shared machine, and the error tables of
the multipliers and the block took 2 s.

In the ``.ci/run`` of three commits on a clean clone under ``taskset -c 0,1`` the corners
ran side by side with the same 272 screening and 555 table runs each:

.. list-table:: Characterisation a corner, tt_025C_0v60 / ss_n40C_0v60
   :header-rows: 1

   * - commit
     - corner, s
     - APX42_1, s
     - whole ``.ci/run``, s
   * - 03e3168
     - 537.5 / 552.7
     - 331.4 / 338.8
     - 1,112
   * - ddfd6cb
     - 638.3 / 783.6
     - 421.9 / 427.3
     - 1,567
   * - 7429a49
     - 632.3 / 661.3
     - 347.4 / 378.3
     - 1,358

The run of ddfd6cb misses the goal of 12 minutes a corner by 64 s at ss_n40C_0v60, so
``budget:characterisation`` stays on the pending list with the three runs' figures.
APX42_1 ran the same transients in the run of commit 3cbdaa9 and took 1,000 s and
1,046 s there, so the spread is the machine's.
