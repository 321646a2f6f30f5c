Cell design
===========

The gate
--------

Every boost master has a Logic stage and a Boost stage (Energy-Efficient GHz-Class Charge-Recovery Logic, Section II-A). Each output rail of the Logic stage is a clocked static CMOS gate between vlh and vll. The header PMOS (gate on the master's own power-clock) and the footer NMOS (gate on the complement) sit next to the output, so that the Logic devices are cut off from the output while the Boost stage drives it. The Boost stage is a cross-coupled inverter pair on X and X_N, with its PMOS sources on the master's power-clock and its NMOS sources on the complement.

.. list-table:: bl_buf_a devices (cells/bl_buf/bl_buf_a.spice)
   :header-rows: 1

   * - Device
     - Role
     - Drain, gate, source
   * - XP1, XN1
     - Logic devices of rail X
     - N1 A_N VLH, M1 A_N VLL
   * - XP2, XN2
     - header and footer of rail X
     - X PHI N1, X PHIB M1
   * - XP4, XN4
     - Logic devices of rail X_N
     - N2 A VLH, M2 A VLL
   * - XP3, XN3
     - header and footer of rail X_N
     - X_N PHI N2, X_N PHIB M2
   * - XP5, XP6
     - Boost PMOS
     - X X_N PHI, X_N X PHI
   * - XN5, XN6
     - Boost NMOS
     - X X_N PHIB, X_N X PHIB

bl_buf_b has the same devices with PHI and PHIB exchanged. doc/sizing.rst gives the sizes and the benches behind them.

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
