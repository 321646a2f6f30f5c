Adding a boost function
=======================

One generator draws every boost function. It reads the function's definition and the two masters'
schematics, lays the Logic and Boost chains out in the two strips of the row, and routes the channel between
them. A new function therefore costs a definition file, two schematics and its rows in the sign-off
configuration. The registry (pairedrail/cells) finds every cells/FUNCTION/definition.json, and the tests in
tests/test_cells.py and tests/test_layout.py run over it, so no test is edited for a new function.

Files, in order
---------------

1. **cells/FUNCTION/definition.json.** The function's name (equal to the folder), a one-line description,
   the Boolean function of each output rail, the pins and the two masters with their power-clock.

   .. list-table::
      :header-rows: 1

      * - Key
        - Holds
      * - ``name``
        - bl_FUNCTION, the folder's name
      * - ``description``
        - one line for the datasheet
      * - ``function``
        - each output rail's expression of the true input rails, with ``!``, ``&``, ``|`` and parentheses
      * - ``pins``
        - each signal pin in port order with ``direction`` (input or output), ``use`` (signal) and its
          ``complement``; inputs come in pairs (A, A_N) and there are two complementary outputs
      * - ``masters``
        - FUNCTION_a with ``"clock": "PHI"`` and FUNCTION_b with ``"clock": "PHIB"``

   The characteriser and the Verilog writer read the same file when they come.

2. **cells/FUNCTION/FUNCTION_a.spice and FUNCTION_b.spice.** Written as SPICE, never derived from the
   layout, and sized on the schematic benches first (doc/sizing.rst). The ports are the definition's pins followed by PHI PHIB VLH VLL VDD VSS.
   The _b master is the _a master with PHI and PHIB exchanged. The generator draws this class of circuit:

   - each output rail's pull-up is one or more PMOS chains from VLH through the data devices to a header on
     the master's clock, which sits next to the rail, and its pull-down one or more NMOS chains from the rail
     through a footer on the other clock and the data devices to VLL;
   - instead, a rail's Logic chains may hang from banks, a node shared by parallel headers from VLH on the
     master's clock and another shared by parallel footers from VLL on the other clock, with only data
     devices between each bank and the rail; a bank feeds one rail (the reader takes this stage of
     doc/sizing.rst, Stages outside the class, but the router does not yet fit its cells reliably);
   - the Boost stage is, for each rail, a PMOS gated by the other rail to the master's clock (directly or
     through a series PMOS on the other clock) and an NMOS gated by the other rail that reaches the other
     clock through a series NMOS on the master's clock;
   - chains meet only at their ends and banks, every device has one finger, PMOS are 0.15 to 0.60 um wide and NMOS
     0.15 to 0.50 um, and a wider device is drawn as equal chains in parallel;
   - PMOS bulks are on VDD and NMOS bulks on VSS.

3. **The layout.** ``pairedrail layout FUNCTION`` draws both masters into build/gds and writes their LEF
   into lef/. Add the function to ``CELLS`` in the Makefile so that ``make build`` draws it and the bias bench
   takes its masters, and commit lef/FUNCTION_a.lef and lef/FUNCTION_b.lef. The generator stops with a
   one-line error and writes nothing when a device is wider than its strip ("does not fit the row") or when
   the nets do not fit the channel between the strips.

4. **The benches.** ``make benches`` writes benches/chain_FUNCTION.sp and benches/load_FUNCTION.sp from the
   definition (the first input is chained, the others get seeded sources of their own) and benches/bias.sp
   with the new masters. Commit them; the rebuilt check compares them with the ones that ``make build``
   writes.

5. **signoff/pairedrail.toml.** A ``[[cell]]`` entry for each master with ``legal`` (every input pair and PHI
   with PHIB differ), ``levels`` for both output rails and ``bias`` for VLH and VLL, a ``[[bench]]`` entry for
   the chain and load decks, and the function's load row (``min = 4``, unit fF). The largest-frequency rows
   of the plan's functions are in the locked limits file.

What to take off signoff/pending
--------------------------------

Once the function is drawn and signoff passes its items, remove its rows for drc, abutment, lvs, pex, lef
and original, its largest-frequency row and its load row (a row that is not met stays, with its measured
figure). Its logic row stays until its Verilog model is written from Liberty in the characterisation step.
