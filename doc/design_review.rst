Design review findings
======================

The first review of the plan found an operating point with no power-clock frequency, Logic-supply tracks that the platform's power grid shorted to the rails, a block flow that broke the tracks with kit cells, and a library that lost to static CMOS on energy (R1 to R12). A second reading of the plan and its specification gave four more cases (S1 to S4). A second review round took the clocked Boost stage of the first bl_buf and found that it fails a bl_mux2 chain at ss, that a stage takes almost no wiring beyond the bench's own, and that the energy figure credited charge which a bias generator cannot return (R13 to R20). The review of the shared-bank stage found that it fails 10 percent of internal skew and recorded the Boost stage current away from tt (R21, R22). Each row gives the fix that the project carries and the test or run that covers it. Where that test belongs to a part that is not built yet, the row names the part, and signoff/pending holds the item until it lands.

Review findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Fix
     - Test or run
     - Part that brings it
   * - R1
     - high
     - One power-clock frequency for every binding row (250 MHz at tt and ss), stretch rows at 500 MHz and 1 GHz at tt, and a largest-frequency figure for each cell. `pairedrail vth` prints the threshold with and without body bias (Vsb = vll).
     - The bl_buf chain bench (benches/chain_buf.sp) with its largest-frequency row at tt and ss. The ring rows at 250 MHz, 500 MHz and 1 GHz come with the ring.
     - The bl_buf chain and vth came with step 1. The ring comes with the ring bench, after bl_mux2 and bl_entry.
   * - R2
     - high
     - All four Metal2 tracks inside the row and clear of the rails (vll, phib, phi, vlh), a 1.26 um pin band with two Metal3 escape tracks.
     - `make template` keeps each Metal2 track at least 0.25 um from the landing that pdngen's followpin via stacks put on the VSS and VDD rails (0.145 um either side of the rail's centre line, from the via1Array and via2Array cut and Metal2 enclosure), in the row and in the rows mirrored above and below it. It also keeps every track inside the row, the pin band between PHIB and PHI with both Metal3 escape tracks inside it, and the Metal4 strap pitch a whole number of sites. tests/test_template.py holds a case just past each of these limits and one at it. Track spacing within and across abutted rows, track width, the grid and the Via1 landing between the rails are judged by the kit's DRC and signoff's abutment check on every drawn cell in every flip. The post-PDN check and routed LVS come with the block.
     - The template checks came with step 1. The post-PDN check and routed LVS come with demo_busmux.
   * - R3
     - high
     - DONT_BUFFER_PORTS, FILL_CELLS of bl_fill cells, bl_tap placed by the tap step, dont_touch on every boost net, and a check after placement and filling.
     - The placement check on demo_busmux, with a case that forces a kit buffer into a boost row and must fail it.
     - demo_busmux.
   * - R4
     - high
     - SYNTH_NETLIST_FILES set to the structural netlist, so that Yosys never sees the multi-driver bus.
     - `make block` in CI and signoff's routed check.
     - demo_busmux.
   * - R5
     - high
     - One thread per ngspice run (`set num_threads=1` in .spiceinit and in the signoff configuration), scalar setup and hold by secant search, `.ic` initial states, workers under `make -j`, a transient count computed before any run, a CI budget of 50 minutes.
     - .ci/run prints the wall time of each step. The transient-count test comes with characterisation.
     - The thread setting and the step times came with step 1. The transient count comes with characterisation.
   * - R6
     - medium
     - A limit of 100 nA per cell at tt on the Boost pair's static current, a bias bench, Liberty leakage with `when` on PHI. Longer Boost channels do not serve, because the kit's lv NMOS leaks more as its channel grows, so each cross-coupled device reaches its clock through a series device gated by the other clock (doc/sizing.rst).
     - benches/bias.sp as a signoff bench on the extracted bl_buf_a and bl_buf_b, binding at tt and printed at ss. signoff's arcs check judges the leakage once Liberty exists.
     - The bias bench came with step 1. The leakage states come with characterisation.
   * - R7
     - medium
     - Power-up order (VDD and VSS, then vlh and vll, then the clock) and a clock that starts from and rests at VDD/2, stated in the datasheet.
     - The start-up bench with current limits, and a negative case with the clock before VDD that the bench must flag.
     - The start-up bench.
   * - R8
     - high
     - The ring closes through a bl_mux2 that loads a seed from a bl_entry, fill cycles are skipped, and a bit needs 0.8 VDD of swing at its Boost peak.
     - The ring run twice with opposite `.ic` and with two mismatch seeds, giving the same judged sequence.
     - The ring bench.
   * - R9
     - medium
     - Setup and hold judged by a fanout stage with 0.8 VDD of swing, a smallest-swing row, the long seeded ring.
     - The bl_buf chain bench judges every stage at its Boost peak with 0.8 VDD. A characterisation test at one grid point of bl_buf_a judged by the fanout, and a case with a decaying sizing that the ring must fail, come later.
     - The chain came with step 1. Fanout judging comes with characterisation, and the decaying case with the ring bench.
   * - R10
     - medium
     - One `lane` port, decoded inside demo_busmux by a pr_inv_3 into complementary TE_B.
     - An Icarus test of demo_busmux that changes lane every few cycles and fails on X or Z after the fill, and a lane-change bench of two bl_ebufn at tt and ss with an overlap-charge limit.
     - bl_ebufn and demo_busmux.
   * - R11
     - medium
     - Id re-simulated at the reported Vth must equal 100 nA x W/L within 5 percent, with each device's polarity checked.
     - `pairedrail vth` runs the re-simulation at every corner it is given. tests/test_vth.py holds a doubled current criterion and a PMOS bench with NMOS polarity, which must both fail.
     - Step 1.
   * - R12
     - high
     - A binding row on energy per stage and cycle against the kit chain at tt, with a stretch row at half.
     - The energy bench and its two spec rows.
     - The energy bench.

Cases from the second reading
-----------------------------

These four cases came from reading the plan and its specification, with nothing simulated. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - Id
     - Case
     - Rule the project now keeps
     - Where it is judged
   * - S1
     - Static timing passes a boost stage whose routed load is too large to settle before its Boost phase, because the scalar setup ignores output load and the stage's output is its own storage node.
     - Each boost output carries a max_capacitance taken from 250 MHz sinusoidal cascades of extracted cells at tt and ss, setup is measured at that load, and the block fails if a routed rail exceeds it.
     - Characterisation writes max_capacitance and the block check reads it. Both stand in signoff/pending. The bl_buf chain showed how little load a stage can take at ss. Its first layout passed 250 MHz on the schematic and failed it after extraction, and the present layout and sizes pass with less than one 50 MHz step to spare (doc/sizing.rst, The extracted cell).
   * - S2
     - Only the ring judges 250 MHz, so a cell other than bl_buf and bl_mux2 could ship that works only at a lower frequency, and the ring never changes the mux select once it circulates.
     - Every boost function has a binding largest-frequency row of at least 250 MHz at tt and ss, measured with every input, selects included, changing the output in the judged cycles.
     - bl_buf's row runs on benches/chain_buf.sp with the extracted cells and passes at tt (450 MHz) and ss (250 MHz). The rows of the other functions stand in signoff/pending until their benches exist.
   * - S3
     - The phase suffix of bl_ebufn could be read as the boost masters' (open while PHI is low) or as its driver's (open while the driver boosts), and the two readings pass every listed check when mixed.
     - bl_ebufn_a takes an _a driver and its latch is open while PHI is high (enable PHI); bl_ebufn_b likewise with PHIB. A netlist check of driver and receiver phases comes with the block.
     - doc/design.rst states the rule. bl_ebufn and the phase check stand in signoff/pending.
   * - S4
     - The energy row did not fix the data activity, so a busier pattern raises the kit chain's switching energy and lets a losing boost chain pass.
     - Both chains get the same seeded random sequence with data toggling in half of the cycles, a stated select activity and a stated cycle count.
     - doc/design.rst states the stimulus. The energy bench stands in signoff/pending. A probe of eight sg13g2_mux2_1 cells on the kit's schematic netlist at tt and 250 MHz (benches/probes/s4_kit_mux2_activity.py writes the deck, run with ngspice in build/probe_s4) drew 4.67 fJ per stage and cycle with a seeded random sequence toggling in 14 of 32 cycles and 10.64 fJ with 0101, the same 10.6 fJ per toggle in both, so the case holds.

Second round: the clocked Boost stage
-------------------------------------

The cases come from the review's decks and probes (Design review of the architecture, Second round: the clocked Boost stage), and the figures in them are the review's own. Where a row says a run is not made yet, signoff/pending holds the named item until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 6 24 24 24 18

   * - Id
     - Severity
     - Case
     - Fix
     - Test or run
     - Part that brings it
   * - R13
     - high
     - An eight-stage bl_mux2 chain with bl_buf's clocked Boost stage gave 38 of 240 bits wrong or weak at 250 MHz and ss with 2 fF per rail, where the same Logic stage on a plain pair gave none. The series devices cut off with the outputs beyond vll and vlh, and the Logic stage starts from there.
     - The Logic and Boost stages are designed again on bl_mux2 before more cells are drawn, with bl_mux2's chain at 250 MHz at ss with 4 fF per rail as the target, and the new stage is reviewed again. One generator draws every boost function from its schematic and its definition file (cells/FUNCTION/definition.json). pairedrail/schematic.py reads the chains, pairedrail/boost.py places them and pairedrail/route.py routes the channel between the strips.
     - The sizing bench is the eight-stage bl_mux2 chain of benches/chain_mux2.sp, written by pairedrail/chain.py and run on the schematic. doc/sizing.rst records the chosen stage and its figures. The row fmax_bl_mux2 at tt and ss and the 4 fF load rows on extracted cells are not run yet.
     - bl_mux2 (pairedrail:spec:fmax_bl_mux2, the load rows and the bl_mux2 cell rows in signoff/pending). The review of the new stage is recorded under Stage review.
   * - R14
     - high
     - The extracted bl_buf passed 250 MHz at ss with 2 fF per rail and failed it with 6 fF (175 MHz), which leaves almost no wiring beyond the bench's own. A second receiver's input pin is of the order of 2 fF, so a fanout of two or a shared select fails.
     - A design target of 4 fF of wiring per rail at 250 MHz at tt and ss for every boost output, max_capacitance in Liberty from 250 MHz cascades, and drivers of its own for each shared select in the block.
     - A load row per function gives the largest wiring per rail at 250 MHz, swept in 1 fF steps from 2 fF, and must reach 4 fF. benches/load_buf.sp, load_nand2.sp and load_mux2.sp are written by pairedrail/chain.py. signoff's Liberty checks and the block's max_capacitance check are not run yet.
     - The load rows stand in signoff/pending. max_capacitance and the Liberty checks come with characterisation and demo_busmux (pairedrail:liberty:run, project:block:max_capacitance, pairedrail:routed:run).
   * - R15
     - high
     - The energy figure credited the charge that the cells push into vll. bl_buf sinks 1.95 fC per stage and cycle into vll at 250 MHz and tt, and a trial bl_mux2 counted 3.25 fJ with that credit and 4.35 fJ without it against 4.4 fJ for the kit chain, although a DC bias generator cannot return that energy.
     - The energy row keeps the specification's definition, with returned charge counted on every source. Beside it the bench prints the figure with no credit for a net DC sink as a row of its own, and the vll sink current per stage as a requirement on the bias generator. The kit chain carries the same load on every stage.
     - pairedrail/energy.py prints the credited figure, the figure with no credit for a DC sink and the vll sink current. tests/test_energy.py includes a DC source that charges a capacitor through a resistor, judged against C V^2, and checks that the kit chain's deck carries the bl_mux2 chain's stimulus and 2 fF on every stage. The energy rows are not run yet.
     - The energy bench of step 4 (pairedrail:spec:energy_vs_kit, pairedrail:spec:energy_vs_kit_half, project:command:energy).
   * - R16
     - medium
     - The extracted bl_buf chain gave wrong bits at 250 MHz and ss at all four points of plus and minus 10 percent internal and external skew. At tt all four points passed with a least swing of 0.81 VDD, judged at the stage's own power-clock peak.
     - The skew target stays at tt, as the specification states. Every bench judges a stage at its own power-clock's peak, and the skew figure at ss is printed.
     - The chain benches judge every stage at its Boost peak. The shmoo at tt (binding) and at ss (printed) is not run yet.
     - The ring (pairedrail:spec:skew_10pct, project:command:shmoo).
   * - R17
     - medium
     - signoff judges setup and hold on the cell's own outputs and fails a table that is looser than its own point, so a setup judged by a fanout stage (R9) would fail the arcs check.
     - Liberty setup and hold follow signoff's definition. A project bench applies the data at the Liberty's setup with a fanout stage on the other phase and must see 0.8 VDD of correct swing.
     - signoff's arcs check and the fanout setup bench. Neither is run yet.
     - Characterisation (pairedrail:arcs:run, project:test:fanout_setup).
   * - R18
     - high
     - In a block of 48 bl_buf cells at 55 percent utilisation, unfilled gaps split each track into 30 segments and let 21 Metal2 routes cross a track band, and pdngen reached only 5 to 14 of the 30 segments. X pins 0.21 um wide lay on a 0.42 um Metal2 track in only some placements.
     - The boost rows are filled after detailed placement, bl_tap is FIXED and at least 8 sites wide with a pdngen instance grid on the taps, and signal pins are at least 0.63 um wide.
     - The generator draws every signal pin at least 0.68 um wide along the row inside the pin band (PIN in pairedrail/boost.py). No test reads the width back from a drawn cell yet. The block's placement check and routed check are not run yet.
     - The pin width came with the generator. The fill, the taps and both checks come with demo_busmux (project:block:placement_check, pairedrail:routed:run, the bl_tap and bl_fill rows).
   * - R19
     - high
     - In about 40 variants of bl_mux2 with the Logic PMOS wells on VDD, no Logic-stage change on the clocked Boost stack met 250 MHz at ss with 4 fF per rail, and a well on vlh breaks the rule that wells and substrate sit on VDD and VSS. One point met all three targets with no margin, and a fanout of two fit at 4 fF in no variant.
     - Step 2 starts from that point and keeps the wells on VDD and VSS. A function whose output feeds two inputs uses a second stage or a stronger buffer.
     - benches/chain_mux2.sp on the schematic, with the chosen stage and its figures in doc/sizing.rst. The chain and load rows on extracted cells are not run yet. The block's max_capacitance check will judge an output that feeds two inputs.
     - bl_mux2 (pairedrail:spec:fmax_bl_mux2, the load rows and the bl_mux2 cell rows). The max_capacitance check comes with characterisation and demo_busmux (project:block:max_capacitance).
   * - R20
     - medium
     - The pseudo-NMOS variant met 250 MHz at ss with 4 fF on bl_mux2 only because its clocked PMOS header fights the conducting NMOS tree through the whole Logic phase. The review gives 18 uA per cell at tt and 13.9 fJ per stage and cycle without credit, against 5.96 fJ for a kit chain whose select and A1 are held (Design review, second round, R20). On the stimulus of the energy row, select and data toggling, the kit chain takes 9.54 fJ (doc/sizing.rst, Figures).
     - The pseudo-NMOS variant stays later work and is no fallback for the central cells. It will be judged by the same energy row and by its Logic stage's static current.
     - None yet.
     - The later pseudo-NMOS study (project:study:pseudo_nmos).

Stage review
------------

The shared-bank stage (doc/sizing.rst, Stages outside the class) met all three targets on the schematic, so
it went to a reviewer who had no part in it, with the requirements and a design note only. The review ran
on the schematics of variants o_shh12p2sf6 (bl_mux2) and o_fam12 (bl_buf, bl_nand2) and on b2 wherever a
failure showed. b2's bl_mux2 and bl_nand2 masters are those of cells/, and its bl_buf has one PMOS chain
where cells/ has three. Nothing was extracted. The review found two faults.

The review's own decks were not kept, so we wrote the two decks behind its faults again and give here the
figures that they make. The skew deck is written by pairedrail/chain.py and run through
benches/sizing/variants.py as the benches skew_buf, skew_nand2 and skew_mux2. The Boost stage current away
from tt comes from the bias bench, run at tt and 125 C by the same runner and at ff by
benches/review/bias_ff.py. Where a figure differs from the review's, the row gives both.

.. list-table::
   :header-rows: 1
   :widths: 4 6 24 24 24 18

   * - Id
     - Severity
     - Case
     - Fix
     - Test or run
     - Part that brings it
   * - R21
     - high
     - Internal skew of 10 percent of the period breaks the shared-bank stage at tt, 250 MHz and 2 fF, judged
       at each stage's own Boost peak. With PHIB leading or lagging PHI by 10 percent at every stage, bl_mux2
       gives 48 wrong bits at +10 percent (least swing 0.743) and 25 at -10 percent (0.766), and all six
       points with 10 percent of internal skew fail. The review gave 51 wrong bits and 0.750 at +10 percent.
       The o_fam12 chains fail too, bl_buf at two of those six points and bl_nand2 at five. b2 passes
       internal skew alone but fails the two points where internal and external skew have the same sign (9
       wrong bits at +10/+10 percent and 17 at -10/-10 percent, least swing 0.694, where the review gave 19
       and 0.669). Plus and minus 5 percent pass on every chain (bl_mux2 0.858 and 0.877).
     - None yet. cells/ keeps b2, and the shared-bank stage is not taken until it passes the skew points.
       Neither stage meets the skew target of the specification on this evidence.
     - The skew deck (table Skew points), written by pairedrail/chain.py and covered by tests/test_chain.py.
       The shmoo of the ring will judge the drawn cells.
     - The ring and pairedrail shmoo (pairedrail:spec:skew_10pct, project:command:shmoo).
   * - R22
     - medium
     - The Boost stage current in a held Logic phase, worst master bl_nand2, per cell, is 406 nA at tt and
       125 C. At ff and 1.32 V on the Logic supplies that pairedrail vth's method gives at 25 C (vlh 0.853 V
       and vll 0.467 V) it is 150 nA at 25 C and 551 nA at 125 C. b2 gives the same figures within 0.4
       percent, because the Boost stage is the same. The review gave 667 nA and 1397 nA at ff on vlh 0.885 V
       and vll 0.435 V, which our runner does not reproduce on those supplies (table Boost stage current
       away from tt).
     - None. The specification states the limit at tt, where both stages draw 92 nA, and ff is not one of
       its corners. The figures are recorded here for the bias generator and the block's leakage.
     - The bias bench at tt (binding, 91.9 nA) and at ss (printed, 79.9 nA) in signoff run. The figures
       away from tt come from the commands of the table Boost stage current away from tt, and
       tests/test_review.py covers the ff runner.
     - None.

The skew deck is the chain of pairedrail/chain.py (eight stages on alternating phases and a load stage, the
same seeded data) at 250 MHz and 2 fF per rail, with clocks of its own for every stage. Skew is a share of
the period. A positive internal skew delays PHIB against PHI at every stage, and a positive external skew
delays both clocks of every even stage. The other inputs of a stage move with its Boost clock, because they
stand for a driver on the same clocks. Each stage is judged at the peak of its own Boost clock (PHI for the
_a master, PHIB for the _b) and must reach 0.8 VDD of correct swing. One ngspice run covers every point of
the table below and prints the wrong bits and least swing of each point, then their sum (skew_errors) and
least (skew_min_swing_frac). The point with no skew gives exactly the runner's chain_mux2 figures at tt and
250 MHz on the same variant (`variants.py NAME --bench chain_mux2 --corner tt`), 0 wrong bits and
min_swing_frac 0.911389 on o_shh12p2sf6 and 0.974194 on b2.

.. list-table:: Skew points at tt, 250 MHz and 2 fF on the schematic: wrong bits and least swing (share of VDD)
   :header-rows: 1

   * - Internal, external skew (percent of the period)
     - o_shh12p2sf6, bl_mux2
     - b2, bl_mux2
     - o_fam12, bl_buf
     - o_fam12, bl_nand2
   * - 0, 0
     - 0, 0.9114
     - 0, 0.9742
     - 0, 0.9619
     - 0, 0.9480
   * - +10, 0
     - 48, 0.7433
     - 0, 0.8283
     - 14, 0.7984
     - 5, 0.7909
   * - -10, 0
     - 25, 0.7663
     - 0, 0.8273
     - 0, 0.8064
     - 5, 0.7903
   * - 0, +10
     - 0, 0.9096
     - 0, 0.9794
     - 0, 0.9489
     - 0, 0.9411
   * - 0, -10
     - 0, 0.9157
     - 0, 0.9788
     - 0, 0.9501
     - 0, 0.9396
   * - +10, +10
     - 32, 0.7776
     - 9, 0.7339
     - 0, 0.8047
     - 0, 0.8022
   * - +10, -10
     - 64, 0.6454
     - 0, 0.8268
     - 0, 0.8002
     - 6, 0.7850
   * - -10, +10
     - 52, 0.6847
     - 0, 0.8288
     - 4, 0.7999
     - 10, 0.7621
   * - -10, -10
     - 18, 0.7859
     - 17, 0.6944
     - 0, 0.8116
     - 1, 0.7999
   * - +5, 0
     - 0, 0.8575
     - 0, 0.9353
     - 0, 0.9099
     - 0, 0.8968
   * - -5, 0
     - 0, 0.8774
     - 0, 0.9347
     - 0, 0.9116
     - 0, 0.8942
   * - skew_errors, skew_min_swing_frac
     - 239, 0.6454
     - 26, 0.6944
     - 18, 0.7984
     - 27, 0.7621

Every column comes from `.venv/bin/python benches/sizing/variants.py NAME --bench skew_FUNCTION --corner tt`
with the variant and function of its head, for example `o_shh12p2sf6 --bench skew_mux2`.

.. list-table:: Boost stage current away from tt, worst master and data state (bl_nand2 in every case), per cell
   :header-rows: 1

   * - Corner, VDD, vlh and vll
     - Temperature
     - o_fam12
     - b2
     - Command
   * - tt, 1.2 V, 0.826 V and 0.374 V
     - 125 C
     - 406.2 nA
     - 406.0 nA
     - .venv/bin/python benches/sizing/variants.py NAME --bench bias --corner tt --at temp=125.0
   * - ff, 1.32 V, 0.853 V and 0.467 V
     - 25 C
     - 150.3 nA
     - 149.8 nA
     - .venv/bin/python benches/review/bias_ff.py o_fam12 b2
   * - ff, 1.32 V, 0.853 V and 0.467 V
     - 125 C
     - 551.4 nA
     - 550.4 nA
     - .venv/bin/python benches/review/bias_ff.py o_fam12 b2
   * - ff, 1.32 V, 0.885 V and 0.435 V (the review's supplies)
     - 25 C
     - 589.6 nA
     - 589.0 nA
     - .venv/bin/python benches/review/bias_ff.py o_fam12 b2 --vlh 0.885 --vll 0.435
   * - ff, 1.32 V, 0.885 V and 0.435 V (the review's supplies)
     - 125 C
     - 1283.8 nA
     - 1282.6 nA
     - .venv/bin/python benches/review/bias_ff.py o_fam12 b2 --vlh 0.885 --vll 0.435

ff is not a corner of the project, so bias_ff.py holds it (the kit's mos_ff models at 1.32 V) and measures
its Logic supplies with the functions of pairedrail vth at 25 C. The thresholds without body bias are
0.3925 V (NMOS) and 0.3795 V (PMOS), so Vth is 0.386 V, and both temperatures use the supplies from it.
The review's threshold of 0.45 V lies near the thresholds at Vsb = vll that the runner also prints (0.4494 V
and 0.4525 V). On the review's supplies the runner gives 590 nA and 1284 nA, below the review's 667 nA and
1397 nA. The review's deck is not kept, so the cause of the difference is not known.

What the review ran without a failure:

- External skew of plus and minus 10 percent alone, on every chain of the table Skew points.
- Start-up from parked clocks, the select path at ss with 4 fF and a capture latch on VDD and VSS as
  bl_ebufn will need. These points were run on decks that are not kept, so no figure of them is given.

Not run: skew at ss or with 4 fF, bl_entry (no design yet), a chain at ff, and the exact internal skew at
which the new stage starts to fail (between 5 and 10 percent for bl_mux2).
