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
own track (a Boost PMOS source on PHI in an _a master) does the same. Every other connection runs in the
channel: a negotiated maze router (pairedrail/route.py) on an 85 nm grid lays Metal1 mostly along the row
and poly across it, joins them with contacts, and makes every node that comes closer to another net than
the kit's spacing cost more in each round until no net crowds another. A clock net that has no contact under
its track ends at a via site, a place where the other strip leaves room for a via to that track. The
contacts of both strips keep their rows 0.18 um clear of the channel's two outermost Metal1 rows on each
side, so that routes run under them, and a contact's Activ pad grows past narrow devices to hold its row.
Gates sit 0.68 um apart across an uncontacted node and 0.34 um (0.51 um where the channel routes the
contact's net) from a contact, which leaves room for each gate's poly contact in the channel. Signal pins
are Metal1 rectangles of at least 0.68 by 0.21 um inside the pin band, so that a Metal2 track on the
platform's 0.42 um pitch always crosses them and a Via1 fits on them.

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
