Cell design
===========

The gate
--------

Every boost master has a Logic stage and a Boost stage (Energy-Efficient GHz-Class Charge-Recovery Logic, Section II-A). Each output rail of the Logic stage is a clocked static CMOS gate between vlh and vll. The header PMOS (gate on the master's own power-clock) and the footer NMOS (gate on the complement) sit next to the output, so that the Logic devices are cut off from the output while the Boost stage drives it.

Each output rail's pull-up is one or more PMOS chains, one per term of the rail's function and more for width, each with a header of its own, and its pull-down one or more NMOS chains, each with a footer of its own.

The Boost stage is a cross-coupled pair on the two output rails. Its PMOS side is a plain pair whose sources sit on the master's power-clock. Each of its NMOS reaches the complement clock through a series device gated by the master's own clock, in three parallel copies per rail. With vlh - vll equal to the threshold, a plain NMOS pair conducts at threshold through every held Logic phase, and the kit's lv NMOS leaks more as its channel grows, so the NMOS side keeps its clocked stack. The PMOS side is a plain pair because the first bl_buf's clocked PMOS stack handed the outputs to the Logic stage beyond vlh and vll and cost a bl_mux2 chain its 250 MHz at ss (design review, second round, R13). doc/sizing.rst gives the devices, their sizes, the variants that were tried and what the stage still misses.

Every _b master has the same devices as its _a master with PHI and PHIB exchanged.

Layout
------

One generator draws every boost master (pairedrail/boost.py). It reads the master's schematic
(pairedrail/schematic.py), which must be in the class that doc/adding_a_function.rst describes, and finds
each chain from its output rail: the Logic pull-ups and pull-downs and the Boost devices. The row holds two
strips of shared diffusion and a channel between them.

.. list-table::
   :header-rows: 1

   * - Item
     - y in the cell (um)
   * - PMOS strip, standing on its lower edge
     - 2.48 up to 3.08 (devices up to 0.60 um)
   * - NWell
     - from 2.17
   * - Channel: Metal1 and poly routes, poly contacts
     - 0.98 to 2.48 (contacts 1.21 to 2.23, pins 1.21 to 2.47)
   * - NMOS strip, hanging from its upper edge
     - 0.48 up to 0.98 (devices up to 0.50 um)

The chains of the first output rail sit on the left, the Boost stage in the middle and the chains of the
other rail on the right. Two chains that meet at a supply or at their output share that contact. Every
supply contact reaches its track (VLH or VLL) through a via on its own column. A clock contact under its
own track (a Boost PMOS source on PHI in an _a master) does the same. Every other connection is routed: a
negotiated maze router (pairedrail/route.py) on an 85 nm grid lays Metal1 mostly along the row and poly
across it, joins them with contacts, and makes every node that comes closer to another net than the kit's
spacing cost more in each round until no net crowds another. Poly and the poly contacts stay in the channel.
Metal1 may also run over either strip wherever the strip holds no contact, from 0.18 um above the VSS rail
to 0.18 um below the VDD rail, which gives long nets such as a select room to pass the Boost stage over the
nearly empty PMOS strip there. A clock net that has no contact under its track ends at a via on that track,
at a place where the strip below leaves room, and the via's pad is part of its route, so that other nets
keep clear of it. A pin is taller than a wire, so a wire can crowd a pin while it keeps its space from the
pin's nodes. The wire is then made to pay, and after 100 rounds the pin's nodes pay as well, so that a pin
that no wire can get round moves instead. The cells of cells/ route in fewer rounds, so this leaves them as
they were, and the planted cut of a Boost gate (tests/faults/cut_boost_gate.patch) needs it to route.

The two rails of a pair (X and X_N, A and A_N) load the stage that drives them through their coupling twice
over, because it opposes the difference that the Logic stage builds. The router therefore charges a net
for each step near the route of its complement, 4 units right beside it and falling to 0.44 units nine grid
steps (0.77 um) away, against 1 unit for a step of Metal1 along the row. The contacts of both strips keep their
rows 0.18 um clear of the channel's two outermost Metal1 rows on each side, so that routes run under them,
and a contact's Activ pad grows past narrow devices to hold its row. Gates sit 0.68 um apart across an
uncontacted node and 0.34 um (0.51 um where the channel routes the contact's net) from a contact, which
leaves room for each gate's poly contact in the channel. Signal pins are Metal1 rectangles of at least 0.68
by 0.21 um inside the pin band, so that a Metal2 track on the platform's 0.42 um pitch always crosses them
and a Via1 fits on them.

Each boost master replaces a gate and a latch, so its area is set beside the kit's sg13g2_mux2_1 and
sg13g2_dlhq_1 together (48.99 um2). The widths below come from the LEF that ``make build`` writes.

.. list-table::
   :header-rows: 1

   * - Master
     - Width (um)
     - Sites
     - Area (um2)
     - Against 48.99 um2
   * - bl_buf_a, bl_buf_b
     - 19.68
     - 41
     - 74.39
     - 1.52
   * - bl_nand2_a, bl_nand2_b
     - 24.96
     - 52
     - 94.35
     - 1.93
   * - bl_mux2_a, bl_mux2_b
     - not drawn
     -
     -
     -

The masters are large because the stage needs three PMOS chains per term, the Boost stage three clocked
NMOS copies per rail, and the channel router room around every routed contact. The first bl_buf, drawn by a
generator of its own, took 6.72 um (25.40 um2).

Layout variants
---------------

Extraction costs the generator's cells more than the schematic's wiring allows for (doc/sizing.rst, After
extraction), and bl_mux2 does not route. Each variant below was placed and routed with
``.venv/bin/python benches/layout/route_master.py MASTER [--rounds N] [--schematic FILE] [--set MODULE.NAME=VALUE]``,
which prints the cell's width, whether the router finished, and the routed length of each output. The
extracted capacitances come from ``signoff run signoff/pairedrail.toml --only pex`` on the cells that
``pairedrail layout bl_buf --gds-dir build/gds --lef-dir build/lef`` drew with the router as it stood.

.. list-table:: bl_buf_a, extracted capacitance of X (fF)
   :header-rows: 1

   * - Router
     - X, all
     - X to X_N
     - X to PHI
     - X to VDD
   * - channel only, no cost beside the complement (the first generator of this step)
     - 5.46
     - 2.14
     - 0.95
     - below 0.73
   * - cost beside the complement, Metal1 over the strips at the cost of the channel
     - 5.97
     - 0.75
     - 1.87
     - 1.28
   * - the same, Metal1 over the strips costing as much as under a clock track (the generator now)
     - 5.42
     - 1.44
     - 1.30
     - 0.63

Keeping the two rails apart cuts their coupling by a third to two thirds, but the router then pays for it
with longer runs, partly over the PMOS strip's well, and the output's total stays near 5.5 fF. That total
follows from the placement. The Boost NMOS copies alternate X and X_N along 9.7 um of the NMOS strip, and
each output must reach its own Logic stage on one side and the gates of the opposite rail's Boost devices
on the other, so each output spans about 12.5 um of the 19.68 um cell.

We tried to shorten the cell by joining each strip's stacks end to end, the first rail's Logic and Boost
stacks, then the second's, so that the outputs meet in the middle (benches/layout/joined_strips.patch,
applied to a copy of the project, with ``--set boost.JOIN_GROUPS=1`` for one island per strip and without
it for a gap between the four groups). bl_buf_a shrank to 11.52 um (groups joined), which did not route in
400 rounds, and to 13.44 um (gaps), which routed in 158 rounds. bl_buf_b, whose headers must reach the PHIB track across the channel and
whose Boost NMOS clock contacts must reach the PHI track, did not route in 200 rounds at 11.52 to 14.40 um
(gate pitch 0.51 to 0.68 um, ``--set boost.GATE_PITCH=...``) nor in 400 rounds at 13.44 um, and bl_nand2_a
and bl_nand2_b did not route in 200 rounds at 15.84 to 19.20 um. A joined strip leaves no free column
opposite those crossings, which the separate Logic and Boost regions leave under each other. At 13.44 um
the routed bl_buf_a still carried 13.7 um of Metal1 on X, so the joined strips were not kept. The tries of
200 rounds ran before the router could use Metal1 over the strips and before a crowded pin paid for its
place, and the others with the router as it stands.

Joining each strip's Boost stacks into one island instead of one island per pair of stacks
(benches/layout/one_boost_island.patch) saves 1.44 um. bl_buf_a and bl_buf_b (18.24 um) and bl_nand2_a
(23.52 um) routed in 26, 56 and 27 rounds, but bl_nand2_b did not route in 400 rounds, so it was not kept
either.

bl_mux2 needs four nets (X, X_N, S and S_N) through its Boost region beside the clock connections, and no
variant routed within 400 rounds:

.. list-table:: bl_mux2_a, routing tries (all not routed)
   :header-rows: 1

   * - Variant
     - Width (um)
     - Command options
   * - the generator now (separate regions, Metal1 over the strips)
     - 33.60
     - ``--rounds 400``
   * - wider gate pitch (0.595 um) and contact reach (0.51 um)
     - 37.92
     - ``--rounds 400 --set boost.GATE_PITCH=595 --set boost.ROUTED_REACH=510``
   * - no cost beside the complement
     - 33.60
     - ``--rounds 400 --set route.PAIR_COST=0``
   * - one PMOS chain per term (sizing variant p1w60)
     - 15.84
     - ``--rounds 300 --schematic benches/sizing/variants/p1w60/bl_mux2_a.spice``
   * - joined strips
     - 25.92
     - ``--rounds 400`` on the patched copy

The generator also reads the shared-bank stage of doc/sizing.rst (Stages outside the class), in which
each rail's Logic chains hang from a bank of parallel headers and a bank of parallel footers, and places
each bank with its rail's Logic stacks. Its cells are long, because every header and footer is a device of
its own with its own contacts, and the bank nodes are two more routed nets per rail. With the schematics of
variant o_fam12 (``--schematic benches/sizing/variants/o_fam12/MASTER.spice --rounds 400``) bl_buf_a and
bl_buf_b (30.72 um) routed in 116 and 85 rounds with 18.3 and 27.1 um of Metal1 on X, and bl_nand2_b
(36.48 um) in 125 rounds, while bl_nand2_a (36.48 um) did not route, so cells/ keeps the stage of the class. A cell
with banks of two (tests/cases/layout/chain/bl_buf_bank_a.spice) does not route in 500 rounds either, and
its test is a listed miss.

Slower growth of the crowding penalty, a cap on it and a heavier history were also tried on bl_mux2_a,
in a copy of the router that the repository does not keep, so this note gives no figure of them. None of
them routed the cell. The next step for bl_mux2 is therefore a floorplan with more room for its long nets,
not more negotiation.

Phases
------

Cascaded boost gates alternate between the two phases (Section II-B of the same paper). An _a master boosts while PHI is high, and its Logic stage is connected while PHI is low. A _b master is the same with PHIB. Its outputs are full-rail only while it boosts, and sit near vlh and vll while its Logic stage drives them.

bl_ebufn turns a boosted pair into a static level, so its latch must be open while its driver boosts. Its phase suffix therefore names its driver: bl_ebufn_a takes an _a driver and is open while PHI is high (Liberty enable PHI), and bl_ebufn_b takes a _b driver and is open while PHIB is high. The boost masters' enable (!PHI for _a) does not apply to it. A netlist check of driver and receiver phases comes with demo_busmux.

Output load
-----------

A boost output is its own storage node, and the Boost stage restores whatever level it finds when the header turns off. A stage whose routed load keeps it from settling inside its Logic phase stores the old value, while a scalar setup in Liberty would pass it. Each boost output therefore carries a max_capacitance taken from 250 MHz sinusoidal cascades of extracted cells at tt and ss, setup is measured at that load, and the block fails if a routed rail exceeds it. Characterisation and the block bring these, and signoff/pending holds them until then.

Energy bench stimulus
---------------------

The energy row compares a bl_mux2 chain with a sg13g2_mux2_1 chain at the same throughput. Both chains get the same seeded random data sequence, with the data toggling in half of the cycles, a stated select activity and a stated cycle count, so that a busier pattern cannot raise the kit chain's switching energy and pass a losing design.
