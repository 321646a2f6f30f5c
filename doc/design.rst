Cell design
===========

The gate
--------

Every boost master has a Logic stage and a Boost stage (Energy-Efficient GHz-Class Charge-Recovery Logic, Section II-A). Each output rail of the Logic stage is a clocked static CMOS gate between vlh and vll. The header PMOS (gate on the master's own power-clock) and the footer NMOS (gate on the complement) sit next to the output, so that the Logic devices are cut off from the output while the Boost stage drives it.

The Boost stage is a cross-coupled pair on X and X_N whose PMOS reach the master's power-clock and whose NMOS reach the complement. Unlike the paper's pair, each cross-coupled device reaches its clock through a series device gated by the other clock. With vlh - vll equal to the threshold, a plain pair conducts at threshold through every held Logic phase, and the kit's lv NMOS leaks more as its channel grows, so no single NMOS meets the limit of 100 nA per cell. The series device turns on as its clock passes vlh, where a plain pair starts to boost, and is firmly off while the Logic stage holds the outputs. doc/sizing.rst gives the devices, their sizes and the variants that were tried.

bl_buf_b has the same devices with PHI and PHIB exchanged.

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
