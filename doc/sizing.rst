Sizing of the Boost Logic stages
================================

The stage
---------

bl_buf, bl_nand2 and bl_mux2 share one Logic stage and one Boost stage, drawn in the schematic class that the layout generator reads. Each output rail R has its own Logic network between vlh and vll.

- The pull-up is one PMOS chain per term of the rail's function, VLH, then the data devices in series, then a header on the boost clock B next to R. Each term is repeated as three equal chains in parallel, each with its own header and its own internal nodes.
- The pull-down is one NMOS chain per term, R, then a footer on the complement clock C, then the data devices, then VLL.
- In bl_mux2 the data device next to the header (and next to the footer) is the data input (A0 or A1 in either polarity), and the select device sits next to the supply.

The Boost stage is a plain PMOS pair at L = 0.14 um with its sources on B, and an NMOS pair whose devices reach C through a series NMOS gated by B. The NMOS side is repeated as three equal copies per rail, each with its own internal node. Every PMOS bulk is on VDD and every NMOS bulk on VSS.

.. list-table:: Devices of the chosen stage, variant b2 (cells/FUNCTION/MASTER.spice)
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
     - Per rail
   * - Logic PMOS data devices
     - one per term input, in three parallel chains per term
     - 0.60 / 0.13
     - bl_mux2 12, bl_nand2 (Y) 6 and (Y_N) 6, bl_buf 3
   * - headers
     - gate on B, next to R, one per chain
     - 0.60 / 0.13
     - bl_mux2 6, bl_nand2 (Y) 6 and (Y_N) 3, bl_buf 3
   * - footers
     - gate on C, next to R, one per chain
     - 0.50 / 0.30
     - bl_mux2 2, bl_nand2 (Y) 1 and (Y_N) 2, bl_buf 1
   * - Logic NMOS data devices
     - one per term input
     - 0.50 / 0.25
     - bl_mux2 4, bl_nand2 (Y) 2 and (Y_N) 2, bl_buf 1
   * - Boost PMOS
     - drain R, gate the other rail, source B
     - 0.15 / 0.14
     - 1
   * - Boost NMOS
     - drain R, gate the other rail, source the copy's internal node
     - 0.15 / 0.13
     - 3
   * - Boost series NMOS
     - gate B, between the copy's internal node and C
     - 0.50 / 0.13
     - 3

The _a master has B = PHI and C = PHIB, and the _b master is the same with the two clocks exchanged. bl_mux2 has 62 devices of 31.8 um total width, bl_nand2 42 devices of 20.3 um and bl_buf 30 devices of 13.4 um (per master, counted from the schematics).

The stage meets the static current limit and the energy row, and it misses the frequency target by a wide margin. The eight-stage bl_mux2 chain is correct to 200 MHz at ss with 4 fF of wiring per rail and stage, and to 225 MHz with 2 fF, so it fails the binding row fmax_bl_mux2 (250 MHz at ss with 2 fF) on the schematic already. No variant of the class that we tried does better than about 25 MHz above it on the stress deck below, and none reaches 250 MHz at ss with 4 fF. A stage outside the class, with a bank of headers and a bank of footers shared by each rail's Logic chains, meets all three targets on the schematic (Stages outside the class), but it fails 10 percent of internal skew (doc/design_review.rst, R21) and the generator does not yet draw it well, so cells/ holds this stage.

Figures of the chosen stage
---------------------------

Every figure in this document comes from `.venv/bin/python benches/sizing/variants.py NAME --bench BENCH --corner CORNER [--wire FF] [--start MHZ --step MHZ]`, which runs `signoff sim` on a copy of signoff/pairedrail.toml that points at the variant's schematics (NAME final is cells/) and at a copy of the bench's deck. --wire sets the deck's wiring per rail and stage, and --start and --step set the first frequency and the step of a chain deck's sweep. The corners are those of the specification (vlh 0.826 V and vll 0.374 V at tt, vlh 0.7637 V and vll 0.3163 V at ss and 125 C). pairedrail/chain.py rewrote benches/chain_mux2.sp once while the study ran, with the same seeds and judging, and each figure comes from the deck as it stood when it ran. The chain_buf rows of the next table are the one-chain bl_buf of b2, run while cells/ held it. cells/bl_buf now holds the three-chain bl_buf (variant b2_buf_p3), whose figures are in the table of bl_buf with more PMOS chains.

.. list-table:: The six masters of cells/ (variant b2) on the schematic
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - Command (NAME final, add --corner tt or ss)
   * - chain_mux2, 2 fF: errors at 250 MHz, min_swing_frac, fmax_mhz
     - 0, 0.974, 400
     - 2, -0.649, none (fails 250 MHz)
     - --bench chain_mux2
   * - chain_mux2, largest correct frequency at ss (MHz), 2 fF and 4 fF
     - 
     - 225 and 200
     - NAME b2, --bench chain_mux2 --wire 2 --start 150 --step 25, and --wire 4 --start 100 --step 25
   * - chain_mux2, 4 fF, fmax_mhz at tt
     - 350
     - 
     - NAME b2, --bench chain_mux2 --wire 4
   * - chain_nand2, 2 fF: errors at 250 MHz, min_swing_frac, fmax_mhz
     - 0, 0.982, 450
     - 0, 0.922, 250
     - --bench chain_nand2
   * - chain_nand2, 4 fF: errors at 250 MHz, min_swing_frac, and largest correct frequency at ss (MHz)
     - 
     - 5, 0.361, and 225
     - --bench chain_nand2 --wire 4, and --wire 4 --start 150 --step 25
   * - chain_buf, 2 fF: errors at 250 MHz, min_swing_frac, fmax_mhz
     - 0, 0.992, 450
     - 0, 0.963, 250
     - --bench chain_buf
   * - chain_buf, 4 fF: errors at 250 MHz, min_swing_frac, and largest correct frequency at ss (MHz)
     - 
     - 75, -0.958, and 225
     - --bench chain_buf --wire 4, and --wire 4 --start 150 --step 25
   * - bias: boost_na, worst master and state (nA)
     - 91.9
     - 79.9
     - --bench bias
   * - energy_mux2 at 250 MHz, 2 fF: energy_fj, energy_no_credit_fj, vll_sink_ua
     - 4.24 fJ, 5.57 fJ, 0.89 uA
     - 
     - NAME b2, --bench energy_mux2


After extraction
----------------

The generator draws bl_buf and bl_nand2 and does not fit bl_mux2 yet. On the netlists that ``signoff
extract`` writes, ``signoff run signoff/pairedrail.toml --only drc,lvs,abutment,lef,pex,original,spec``
gave the figures of the first two columns, and ``.venv/bin/python benches/sizing/variants.py final --bench
BENCH --corner ss --start 150 --step 25 --extracted`` the largest correct frequency at ss. Extraction costs
more than the 50 MHz step that the first bl_buf lost. The generator's cells are long (19.68 um for bl_buf,
24.96 um for bl_nand2), each output carries about 5.5 fF of its own wiring (doc/design.rst, Layout
variants), and a master carries 26.6 to 39.1 fF of wiring in all, tracks included, against 11.4 fF for the
first bl_buf.

.. list-table:: Extracted cells
   :header-rows: 1

   * - Row
     - tt
     - ss, 250 MHz
     - ss, largest correct (MHz)
   * - fmax_bl_buf, 2 fF (MHz)
     - 350
     - wrong (86 wrong bits)
     - 225
   * - fmax_bl_nand2, 2 fF (MHz)
     - 300
     - wrong (69 wrong bits)
     - 175
   * - load_bl_buf, largest wiring at 250 MHz (fF)
     - 11
     - wrong at 2
     -
   * - load_bl_nand2, largest wiring at 250 MHz (fF)
     - 6
     - wrong at 2
     -
   * - boost_static_current (nA)
     - 91.9
     - 79.9
     -

Points the study built on
-------------------------

The specification's limits are 250 MHz at tt and ss with 2 fF for fmax_bl_buf, fmax_bl_nand2 and fmax_bl_mux2, 100 nA of Boost stage current at tt, and the energy of the kit chain of eight sg13g2_mux2_1 with 2 fF on every output at 250 MHz and tt, on the same seeded data as the bl_mux2 chain. The study's own targets were 300 MHz at ss with 4 fF on the bl_mux2 chain (or 250 MHz with 6 fF) as a margin for extraction.

.. list-table:: The three points that the study built on, bl_mux2 on the schematic
   :header-rows: 1

   * - Variant
     - chain_mux2, ss, 250 MHz, 4 fF: errors, min_swing_frac
     - fmax_mhz, tt, 2 fF
     - fmax_mhz, tt, 4 fF
     - fmax_mhz, ss, 2 fF
     - fmax_mhz, ss, 4 fF
     - bias, tt, boost_na (nA)
     - energy_mux2, tt, 2 fF: energy_fj / energy_no_credit_fj, vll_sink_ua
   * - r19
     - 58, -0.95
     - 300
     - 300
     - 200
     - 175
     - 91.7
     - 3.80 / 4.95, 0.77
   * - p3w60
     - 54, -0.95
     - not run
     - 300
     - 200
     - 175
     - 91.9
     - 4.25 / 5.62, 0.91
   * - b2
     - 35, -0.96
     - 400
     - 350
     - 225
     - 200
     - 91.9
     - 4.24 / 5.57, 0.89

The chain figures at tt come from `--bench chain_mux2 --corner tt --wire 2` (or 4), which sweeps up from 250 MHz in 50 MHz steps. Those at ss come from `--bench chain_mux2 --corner ss --wire 2 --start 150 --step 25` and `--wire 4 --start 100 --step 25`, and the first column from `--wire 4` alone. The current comes from `--bench bias --corner tt` and the energy from `--bench energy_mux2 --corner tt`. r19 is the first set of schematics (the point of the second design review, R19, drawn in the class), p3w60 widens its Logic PMOS data devices to 0.60 um, and b2 in addition takes the Boost NMOS side as three copies of a 0.15 um pair behind a 0.50 um series device. b2 is 62 devices and 31.8 um of total width per bl_mux2 master, against 58 devices and 26.1 um for r19.

What limits the frequency
-------------------------

The binding case is a stage whose output must flip because its chained input (A0) changed. The previous stage boosts on this stage's complement clock, so its output becomes a full-rail level only while this stage's own clock falls through its Logic window, and reaches it at the window's centre. Until then the input sits near vlh and vll, where a Logic device has about its threshold between gate and source and passes little current. The Logic PMOS is the slow side. Its source is at vlh, its well at VDD, so body effect raises its threshold to about 0.50 V (0.4987 V at ss with Vsb = vll, from `pairedrail vth --corner ss`) against a gate drive of at most vlh (0.7637 V at ss, template.yaml), and every pull-up chain of bl_mux2 holds three such devices in series. The header's gate follows the clock, which at ss falls below the header's source by one body-affected threshold only for about a third of the period.

The stage also starts each Logic window at the levels that its Boost stage leaves behind, not at vlh and vll. As the clocks return, the plain PMOS pair lets the high rail follow B down until the pair turns off near vlh. The NMOS side's series device turns off as B falls to about C plus a threshold, and the low rail, which lags C, is left below vll. A flip therefore has to move both rails past each other in the part of the window in which the input is already boosted, and then leave enough difference for the Boost stage to start at vlh. When the difference is small the Boost pair starts late, so the output reaches the next stage later still, and the delay grows along the chain.

Sizing moves this only a little. A wider Logic network passes more current, but its gates load the previous stage's rails and its drains its own, and every term's headers load the rail even when the select has turned that term off. A stronger Boost stage starts sooner but loads the rails as well. The study below found the speed flat within about 10 MHz around three PMOS chains of 0.60 um per term, and slower for both more and fewer chains, for every wider Boost variant, and for more Logic NMOS.

Benches
-------

.. list-table:: Benches of the study
   :header-rows: 1

   * - Bench
     - Deck
     - What it prints
   * - chain_mux2
     - benches/chain_mux2.sp, written by pairedrail/chain.py
     - eight bl_mux2 stages on alternating phases with a ninth as load, A0 chained from seeded data (seed 20250), A1 and S of every stage on their own dual-rail sources (seed 20251) that change T/8 after the stage's previous Boost peak, every stage judged at its own Boost peak with 0.8 VDD. errors and min_swing_frac belong to the first frequency of the sweep, fmax_mhz is the last frequency before the first wrong or weak bit.
   * - flip_mux2
     - benches/sizing/flip_mux2.sp
     - four bl_mux2 stages whose datum flips in every cycle, stage 0 from ideal data changed T/8 after its Boost peak, stages 1 and 2 through A0 with S held, stage 3 as load, 4 fF per rail. flip_fmax_mhz is the last frequency of a sweep from 125 MHz in 12.5 MHz steps at which stages 0 to 2 keep 0.8 VDD at their Boost peaks of cycles 3 to 5.
   * - energy_mux2
     - written by benches/sizing/variants.py from pairedrail/chain.py and pairedrail/energy.py into build/sizing/variants
     - the chain_mux2 stimulus at 250 MHz, with the load stage on sources of its own. energy_fj is the energy of every source over cycles 4 to 31 per stage and cycle with returned charge counted, energy_no_credit_fj counts a DC source's negative energy as zero, and vll_sink_ua is the net current into vll per stage. The window is that of the kit chain (benches/sizing/kit_mux2_energy.sp). The runner reads the energy of each source and the vll level from the log and makes the three figures through pairedrail/energy.py, the accounting that tests/test_energy.py checks against hand calculations.
   * - bias
     - benches/bias.sp for cells/, and for a variant the same deck (pairedrail/bias.py) over the masters in its folder
     - boost_na, the Boost stage current in a held Logic phase of the worst master and data state, with each master's worst and each path's worst

Variants
--------

Every variant is a folder benches/sizing/variants/NAME with its masters' schematics. The variants of this section hold bl_mux2 only, except r19, p3w60 and b2, which hold all six masters. The b2_buf variants and those of the first bl_buf hold bl_buf only, and the stages outside the class hold all six. benches/sizing/write_variants.py writes every folder's schematics from a table that gives each variant's base and what it changes, with `.venv/bin/python benches/sizing/write_variants.py [NAME ...]` (every variant when no NAME is given), and its `--check` writes nothing and lists each file that differs from what it would write. `make build` writes every folder into build/variants, and signoff's rebuilt check compares them with the committed ones. Each row names the variant it changes. The first figure comes from `.venv/bin/python benches/sizing/variants.py NAME --bench chain_mux2 --corner ss --wire 4`, which stops at the first wrong frequency, so it is the figure at 250 MHz. The second comes from `.venv/bin/python benches/sizing/variants.py NAME --bench flip_mux2 --corner ss`. The flip deck judges only flips through the chained input, the case that fails first in chain_mux2, and its largest frequency runs about 25 MHz above that of chain_mux2 (b2: 225 MHz against 200 MHz, r19: 187.5 MHz against 175 MHz). The static current comes from `--bench bias --corner tt` over the variant's bl_mux2 masters. Variants over 100 nA (a Boost PMOS pair at L = 0.13 um or wider, a plain Boost NMOS pair) are references for speed only.

.. list-table:: Variants of the bl_mux2 stage at ss with 4 fF per rail, on the schematic
   :header-rows: 1

   * - Variant
     - Change from the row it follows (base)
     - chain_mux2, ss, 250 MHz, 4 fF: wrong bits, least swing (VDD)
     - flip_mux2, ss, 4 fF: flip_fmax_mhz
     - bias, tt: boost_na (nA)
   * - r19
     - R19 point in the class (first set)
     - 58, -0.95
     - 187.5
     - 91.7
   * - r19_n2
     - r19: two NMOS chains per term
     - not run
     - 175
     - 90.2
   * - r19_nl13
     - r19: Logic NMOS and footers at L = 0.13 um
     - not run
     - 175
     - 90.1
   * - r19_selout
     - r19: select device next to the header and footer
     - not run
     - 187.5
     - 90.2
   * - r19_bpp30
     - r19: Boost PMOS plain pair 0.30 / 0.13
     - not run
     - 200
     - 162.0
   * - r19_bpc30
     - r19: Boost PMOS clocked stack, pair 0.30, series 0.60
     - not run
     - 187.5
     - 0.0
   * - r19_bpc30x2
     - r19: the same in two copies
     - not run
     - 187.5
     - 0.0
   * - p1w60
     - r19: one PMOS chain per term, data 0.60
     - not run
     - 162.5
     - 87.5
   * - p2w40
     - r19: two PMOS chains per term, data 0.40
     - not run
     - 175
     - 89.1
   * - p2w60
     - r19: two PMOS chains per term, data 0.60
     - not run
     - 187.5
     - 89.9
   * - p3w60
     - r19: three PMOS chains per term, data 0.60
     - 54, -0.95
     - 200
     - 91.9
   * - p4w40
     - r19: four PMOS chains per term, data 0.40
     - not run
     - 200
     - 90.7
   * - p4w60
     - r19: four PMOS chains per term, data 0.60
     - not run
     - 212.5
     - 91.2
   * - p3w60_pselout
     - p3w60: PMOS select device next to the header
     - not run
     - 200
     - 90.7
   * - p3w60_nselout
     - p3w60: NMOS select device next to the footer
     - not run
     - 200
     - 90.7
   * - p3w60_selout
     - p3w60: both select devices next to R
     - not run
     - 200
     - 90.7
   * - p3w60_lnl13
     - p3w60: Logic NMOS L = 0.13
     - not run
     - 200
     - 90.7
   * - p3w60_lnl20
     - p3w60: Logic NMOS L = 0.20
     - not run
     - 200
     - 90.7
   * - p3w60_lnl30
     - p3w60: Logic NMOS L = 0.30
     - not run
     - 200
     - 90.7
   * - p3w60_lnl40
     - p3w60: Logic NMOS L = 0.40
     - not run
     - 200
     - 90.7
   * - p3w60_fnl13
     - p3w60: footer L = 0.13
     - not run
     - 187.5
     - 90.7
   * - p3w60_fnl25
     - p3w60: footer L = 0.25
     - not run
     - 200
     - 90.7
   * - p3w60_fnl40
     - p3w60: footer L = 0.40
     - not run
     - 200
     - 90.7
   * - p3w60_fnl50
     - p3w60: footer L = 0.50
     - not run
     - 200
     - 90.7
   * - p3w60_lnw30
     - p3w60: Logic NMOS W = 0.30
     - not run
     - 200
     - 90.7
   * - p3w60_fnw30
     - p3w60: footer W = 0.30
     - not run
     - 200
     - 90.7
   * - p3w60_hpw50
     - p3w60: header W = 0.50
     - not run
     - 200
     - 90.6
   * - p3w60_p2n2
     - p3w60: two PMOS and two NMOS chains per term
     - not run
     - 187.5
     - 89.9
   * - p3w60_bpl13
     - p3w60: Boost PMOS plain pair at L = 0.13
     - not run
     - 212.5
     - 104.1
   * - p3w60_bnx1
     - p3w60: Boost NMOS stack in one copy
     - not run
     - 187.5
     - 90.7
   * - p3w60_bnx3
     - p3w60: Boost NMOS stack in three copies
     - not run
     - 212.5
     - 90.7
   * - p3w60_bn50x1
     - p3w60: Boost NMOS pair 0.50, series 0.50, one copy
     - not run
     - 200
     - 90.7
   * - p3w60_bns30
     - p3w60: Boost NMOS series W = 0.30
     - not run
     - 200
     - 90.7
   * - p3w60_bnl20
     - p3w60: Boost NMOS pair L = 0.20
     - not run
     - 212.5
     - 90.7
   * - p3w60_bnl25
     - p3w60: Boost NMOS pair L = 0.25
     - not run
     - 212.5
     - not run
   * - p3w60_bnsl30
     - p3w60: Boost NMOS series L = 0.30
     - not run
     - 200
     - not run
   * - p3w60_bnsl50
     - p3w60: Boost NMOS series L = 0.50
     - not run
     - 187.5
     - not run
   * - p3w60_bnl30
     - p3w60: Boost NMOS pair and series L = 0.30
     - not run
     - 200
     - not run
   * - p3w60_nl30
     - p3w60: every NMOS at L = 0.30
     - not run
     - 200
     - not run
   * - p3w60_bpc30
     - p3w60: Boost PMOS clocked stack, pair 0.30, series 0.60
     - not run
     - 200
     - not run
   * - p3w60_bwide
     - p3w60: both Boost sides clocked and wide
     - not run
     - 200
     - not run
   * - p3w60_bn50x3
     - p3w60: Boost NMOS pair 0.50, series 0.50, three copies
     - not run
     - 187.5
     - not run
   * - b1
     - p3w60: Boost NMOS pair 0.15, series 0.50, two copies
     - not run
     - 212.5
     - not run
   * - b1_bnx1
     - b1: one copy
     - not run
     - 187.5
     - not run
   * - b1_bns30
     - b1: series W = 0.30
     - not run
     - 212.5
     - not run
   * - b1_bns30x1
     - b1: series W = 0.30, one copy
     - not run
     - 187.5
     - not run
   * - b1_bpc15
     - b1: Boost PMOS clocked stack, pair and series 0.15
     - not run
     - 200
     - not run
   * - b1_bpc30
     - b1: Boost PMOS clocked stack, pair 0.15, series 0.30
     - not run
     - 200
     - not run
   * - b1_fnw40
     - b1: footer W = 0.40
     - not run
     - 212.5
     - not run
   * - b1_lnw40
     - b1: Logic NMOS W = 0.40
     - not run
     - 212.5
     - not run
   * - b1_fnl25
     - b1: footer L = 0.25
     - not run
     - 212.5
     - not run
   * - b1_lnl20
     - b1: Logic NMOS L = 0.20
     - not run
     - 212.5
     - not run
   * - b1_bnl20
     - b1: Boost NMOS pair L = 0.20
     - not run
     - 212.5
     - not run
   * - b1_bnplain
     - b1: Boost NMOS plain pair, no series device
     - not run
     - 250
     - not run
   * - b2
     - b1: Boost NMOS pair 0.15, series 0.50, three copies
     - 35, -0.96
     - 225
     - 91.9
   * - b2_bnx4
     - b2: four copies
     - not run
     - 225
     - not run
   * - b2_bns40
     - b2: series W = 0.40
     - not run
     - 225
     - not run
   * - b2_lpw50
     - b2: Logic PMOS data W = 0.50
     - not run
     - 225
     - not run
   * - b2_nw40
     - b2: footer and Logic NMOS W = 0.40
     - not run
     - 225
     - not run
   * - b2_bnl18
     - b2: Boost NMOS pair L = 0.18
     - not run
     - 225
     - not run
   * - b2_bnsl20
     - b2: Boost NMOS series L = 0.20
     - not run
     - 225
     - not run

r19, p3w60 and b2 hold all six masters, so their static current is the worst of six. Rows with "not run" were queued and stopped when the study ended.

.. list-table:: bl_buf with more PMOS chains (bl_buf masters only, from b2)
   :header-rows: 1

   * - Variant
     - PMOS chains per network
     - chain_buf, ss, 4 fF: errors at 250 MHz, min_swing_frac, fmax_mhz
   * - b2 (cells/)
     - 1
     - 75, -0.958, none (225 MHz with --start 150 --step 25)
   * - b2_buf_p2
     - 2
     - 0, 0.939, 250
   * - b2_buf_p2n2
     - 2, and two NMOS chains
     - 0, 0.901, 250
   * - b2_buf_p3
     - 3
     - 0, 0.932, 300

The figures come from `.venv/bin/python benches/sizing/variants.py NAME --bench chain_buf --corner ss --wire 4`. bl_buf with three PMOS chains (30 devices, 13.4 um) meets 300 MHz at ss with 4 fF, and cells/bl_buf holds it.

Probes outside the class and the operating point
------------------------------------------------

These probes show where the missing speed could come from, and none of them is in cells/. Each figure is the flip search of b2 or of a probe variant at ss with 4 fF, from `.venv/bin/python benches/sizing/flip_search.py NAME [--at vlh=0.8137 --at vll=0.2663]`. The search runs the flip deck (benches/sizing/flip_mux2.sp) at one frequency per run and bisects between 150 and 400 MHz on a 2 MHz grid (Stages outside the class, Variants). The two probe variants hold bl_mux2 only. Each is b2 with one change in the table of benches/sizing/write_variants.py, which writes them like every other variant (`.venv/bin/python benches/sizing/write_variants.py b2_hdrain b2_bnplain`).

.. list-table:: Probes on b2, flip search at ss with 4 fF
   :header-rows: 1

   * - Probe
     - NAME and options
     - Largest correct frequency (MHz)
   * - b2 as it is
     - b2
     - 232
   * - two headers sharing one drain (each header's drain has the area and perimeter of half a two-finger device, 0.114 um2 and 0.98 um against 0.204 um2 and 1.88 um)
     - b2_hdrain
     - 242
   * - Boost NMOS pair with no series device (b2's three copies of the pair with their sources on the complement clock)
     - b2_bnplain
     - 266
   * - vlh 50 mV higher and vll 50 mV lower than the ss corner (0.8137 V and 0.2663 V)
     - b2 --at vlh=0.8137 --at vll=0.2663
     - 314

The wider Logic supply gives the most, 82 MHz. The plain Boost NMOS pair gives 34 MHz, but its Boost stage current is 538 nA at tt (`.venv/bin/python benches/sizing/variants.py b2_bnplain --bench bias --corner tt`), over five times the limit. A shared header drain gives 10 MHz, which layout could take (Open points). The equaliser between X and X_N and a series device between the Boost pair's drains and the output were tried later on the shared-bank stage (Stages outside the class, Ideas that did not help), and the equaliser also on b2 (o_b2eqc).

The first bl_buf
----------------

The first bl_buf had Logic PMOS of 1.00 um, footers of 0.60 / 0.30 um and a Boost stage in which each of the four cross-coupled devices reached its clock through a series device on the other clock. It held the Boost stage current to about 0.02 nA at tt and passed the bl_buf chain at 250 MHz at tt and ss with 2 fF, on the schematic and after extraction (450 MHz at tt and 250 MHz at ss extracted, with less than one 50 MHz step of margin at ss). The second design review (R13) showed that the same Boost stage under a bl_mux2 Logic stage fails 250 MHz at ss, because the series devices hand the outputs to the Logic stage beyond vlh and vll. Its variants stay in benches/sizing/variants with bl_buf masters only, and variants.py still runs them on the bias bench (over their own masters) and on chain_buf.

.. list-table:: Variants of the first bl_buf (bl_buf masters only)
   :header-rows: 1

   * - Variant
     - Boost stage
     - bias at tt, boost_na (nA)
     - chain_buf at ss, 2 fF: errors, min_swing_frac, fmax_mhz
   * - first_guess
     - plain pair, 0.15 / 0.50
     - 993.9
     - 238, -0.814, 0
   * - plain_min
     - plain pair, 0.15 / 0.13
     - 262.7
     - 0, 0.988, 350
   * - stack2
     - every device two of 0.15 / 0.13 in series
     - 88.0
     - 0, 0.877, 250
   * - stack3n
     - PMOS two and NMOS three of 0.20 / 0.13 in series
     - 58.7
     - 237, -0.817, 0

The current comes from `.venv/bin/python benches/sizing/variants.py NAME --bench bias --corner tt` and the chain from `.venv/bin/python benches/sizing/variants.py NAME --bench chain_buf --corner ss`, on the chain_buf deck that pairedrail/chain.py writes now.

The kit's lv NMOS has a strong reverse short-channel effect, so its threshold falls as the channel grows. benches/sizing/boost_leak.sp gives the current of single devices 0.15 um wide at the held Logic phase bias at tt (`ngspice -b benches/sizing/boost_leak.sp` from the repository's root). A plain NMOS of 0.15 / 0.13 um alone passes 185 nA, and longer channels pass more (704 nA at 0.20 um, 1117 nA at 0.30 um), while a plain PMOS passes 106 nA at 0.13 um and 67 nA at 0.20 um. The chosen stage therefore keeps the series device on the NMOS side only, and the plain PMOS pair at L = 0.14 um sets the static current.

Stages outside the class
------------------------

The shared header and footer stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fastest Logic stage that we found keeps every fixed point of the plan and leaves the generator's class in one respect. Each output rail has one bank of parallel headers between VLH and a node H of its own, and one bank of parallel footers between VLL and a node F of its own. The data chains hang from H and F, so every chain of the rail shares every header and every footer.

- The header bank is twelve PMOS of 0.60 / 0.13 um with the gate on the boost clock B, sources on VLH and drains on H.
- The pull-up of each term is two equal chains from H to the rail, the select device next to H and the data device next to the rail.
- The footer bank is six NMOS of 0.50 / 0.30 um with the gate on the complement clock C, sources on VLL and drains on F.
- The pull-down of each term is one chain from F to the rail, the select device next to F and the data device next to the rail.
- The Boost stage is that of b2, unchanged.

Every PMOS bulk is on VDD and every NMOS bulk on VSS, every device is sg13_lv with one finger, and no device is wider than its strip. Between a stage's Logic devices and its output there is now no clocked device. The Logic stage is still cut off from the supplies while the Boost stage drives the rails, because the headers and footers are off, but the chains that conduct are joined to the rail during the Boost phase. The paper's clocked devices decouple the Logic stage from the output nodes while Boost drives them (Energy-efficient GHz-class charge-recovery logic, Section II-A), so this stage departs from the paper's structure, though not from the plan's clocked cut-off from vlh and vll. cells/ keeps b2 until the generator draws the new stage well (doc/design.rst, Layout variants) and the stage passes 10 percent of internal skew, which the stage review found it fails (doc/design_review.rst, R21).

.. list-table:: Devices of variant o_shh12p2sf6 (bl_mux2), per rail
   :header-rows: 1

   * - Device
     - Between
     - Gate
     - W / L (um)
     - Count
   * - header
     - VLH and H
     - B
     - 0.60 / 0.13
     - 12
   * - Logic PMOS select
     - H and the chain's node
     - S or S_N
     - 0.60 / 0.13
     - 4 (two chains per term)
   * - Logic PMOS data
     - the chain's node and the rail
     - the data input
     - 0.60 / 0.13
     - 4
   * - footer
     - VLL and F
     - C
     - 0.50 / 0.30
     - 6
   * - Logic NMOS select
     - F and the chain's node
     - S or S_N
     - 0.50 / 0.25
     - 2 (one chain per term)
   * - Logic NMOS data
     - the chain's node and the rail
     - the data input
     - 0.50 / 0.25
     - 2
   * - Boost stage
     - as in b2
     - 
     - 
     - 7

bl_mux2 has 74 devices of 38.2 um total width per master, against 62 devices and 31.8 um for b2. The clock loads grow with the banks. Per master B drives 24 header gates of 0.60 um (b2 had 12) and C drives 12 footer gates of 0.50 um (b2 had 4). Variant o_fam12 holds all six masters built the same way: bl_mux2 as o_shh12p2sf6, bl_nand2 with twelve headers, six footers and two PMOS chains per term (62 devices, 31.4 um), and bl_buf with eight headers, four footers and three PMOS chains (46 devices, 22.4 um).

Figures
~~~~~~~

Every figure comes from `.venv/bin/python benches/sizing/variants.py NAME --bench BENCH --corner CORNER [--wire FF] [--start MHZ --step MHZ]` on the schematics, with the decks as they stood on this day. chain_mux2 gives errors and min_swing_frac at the first frequency of its sweep and fmax_mhz as the last correct one.

.. list-table:: o_shh12p2sf6 against b2 on the schematic
   :header-rows: 1

   * - Bench and figure
     - o_shh12p2sf6
     - b2
     - Command (NAME o_shh12p2sf6)
   * - chain_mux2, ss, 4 fF: errors and min_swing_frac at 150 MHz, fmax_mhz
     - 0, 0.902, 300
     - 200 (from 100 MHz)
     - --bench chain_mux2 --corner ss --wire 4 --start 150 --step 25
   * - chain_mux2, ss, 2 fF: errors and min_swing_frac at 150 MHz, fmax_mhz
     - 0, 0.905, 375
     - 225
     - --bench chain_mux2 --corner ss --wire 2 --start 150 --step 25
   * - chain_mux2, ss, 6 fF: errors and min_swing_frac at 200 MHz, fmax_mhz
     - 0, 0.865, 275
     - not run
     - --bench chain_mux2 --corner ss --wire 6 --start 200 --step 25
   * - chain_mux2, tt, 2 fF: errors and min_swing_frac at 250 MHz, fmax_mhz
     - 0, 0.911, 650
     - 0, 0.974, 400
     - --bench chain_mux2 --corner tt
   * - chain_mux2, tt, 4 fF: errors and min_swing_frac at 250 MHz, fmax_mhz
     - 0, 0.904, 500
     - 350
     - --bench chain_mux2 --corner tt --wire 4
   * - flip_mux2, ss, 4 fF: flip_fmax_mhz
     - 325
     - 225
     - --bench flip_mux2 --corner ss
   * - bias, tt: boost_na, worst of the six masters (nA)
     - 91.9
     - 91.9
     - --bench bias --corner tt
   * - energy_mux2, tt, 250 MHz, 2 fF: energy_fj, energy_no_credit_fj, vll_sink_ua
     - 6.12 fJ, 7.33 fJ, 0.81 uA
     - 4.24 fJ, 5.57 fJ, 0.89 uA
     - --bench energy_mux2 --corner tt

The b2 column repeats the figures of the study of the class. The stage meets all three targets on the schematic. The chain is correct to 300 MHz at ss with 4 fF per rail, the margin that was asked for, to 375 MHz with 2 fF and to 275 MHz with 6 fF. The Boost stage current is that of b2, because the Boost stage is unchanged and the banks add no path to a clock in a held Logic phase. The energy is 1.9 fJ above that of b2 (1.8 fJ without credit) and below the kit chain on both figures. The energy row compares the bl_mux2 chain with the kit chain on the same stimulus, select and data toggling. The kit chain's deck (benches/sizing/kit_mux2_energy.sp, written by `pairedrail benches`) gives 9.54 fJ per stage and cycle with `ngspice -b benches/sizing/kit_mux2_energy.sp` from the repository's root, and that is the figure to meet.

.. list-table:: The other variants with runner figures
   :header-rows: 1

   * - Variant
     - chain_mux2, ss, 4 fF (errors, min_swing_frac at 150 MHz, fmax_mhz)
     - energy_mux2, tt (energy_fj, energy_no_credit_fj, vll_sink_ua)
     - bias, tt, boost_na (nA)
   * - o_shh12p2sf4 (four footers)
     - 0, 0.904, 300
     - 5.91 fJ, 6.97 fJ, 0.71 uA
     - 91.9
   * - o_shh16p2sf8 (sixteen headers, eight footers)
     - 0, 0.901, 325
     - 6.71 fJ, 8.08 fJ, 0.91 uA
     - 91.9
   * - o_fam12 (all six masters in the new stage)
     - the same bl_mux2 files as o_shh12p2sf6, not run again
     - the same bl_mux2 files as o_shh12p2sf6, not run again
     - 92.0 (bl_nand2)

The commands are those of the first table with the variant's name. o_shh12p2sf4 is also correct to 375 MHz at ss with 2 fF (0 errors and min_swing_frac 0.863 at 250 MHz, from `--bench chain_mux2 --corner ss --wire 2 --start 250 --step 25`). It is as fast as o_shh12p2sf6 at both loads on the chain, with four fewer devices and 0.2 fJ less energy, so it is the leaner choice. Its tt chain was not run. For o_fam12 the bl_nand2 and bl_buf chains gave these figures.

.. list-table:: o_fam12, bl_nand2 and bl_buf chains at ss with 4 fF
   :header-rows: 1

   * - Bench
     - errors and min_swing_frac at 150 MHz, fmax_mhz
     - Command
   * - chain_nand2
     - 0, 0.936, 400
     - .venv/bin/python benches/sizing/variants.py o_fam12 --bench chain_nand2 --corner ss --wire 4 --start 150 --step 25
   * - chain_buf
     - 0, 0.948, 525
     - .venv/bin/python benches/sizing/variants.py o_fam12 --bench chain_buf --corner ss --wire 4 --start 150 --step 25

bl_nand2 of o_fam12 is correct to 400 MHz and bl_buf to 525 MHz at ss with 4 fF, against 225 MHz for b2's bl_nand2 and 300 MHz for the three-chain bl_buf in cells/ (doc/sizing.rst). Both have more speed than they need, so their banks can shrink, which we have not tried.

Why the shared banks are faster
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In b2 each chain has its own header next to the rail, and only the three chains of the selected term conduct, so a flipping rail is fed through three headers whose sources sit on the chains' internal nodes, below vlh. The header's gate must fall a body-affected threshold below that lower node before it conducts. Moving the header to VLH alone does not help (o_hvlh, 226 MHz on the flip search against 232 MHz for b2). Sharing it does: with six headers shared by the six chains (o_shh6) the flip search gives 260 MHz, and with twelve 294 MHz, because the headers of the idle term now feed the active one and every header's source is held at vlh.

The data device, which still waits for its input to be boosted near the window's centre, now has the bank behind it instead of a header in series. Once the headers no longer limit, two PMOS chains per term are as fast as three and one chain is slower (o_shh12p2 296 MHz, o_shh12 294 MHz, o_shh12p1 266 MHz). A footer bank adds 30 MHz to o_shh12p2 with four footers and 38 MHz with six (326 MHz and 334 MHz against 296 MHz), and less with three PMOS chains per term (o_shh12sf4 310 MHz against o_shh12 294 MHz, o_shh6sf4 272 MHz against o_shh6 260 MHz).

The shared nodes have a cost. During the Boost phase H and F are joined to the rail through whatever chain conducts, so the Boost stage charges H with the high rail, and the chains with it. Extra capacitance on H and F therefore slows the stage. A MOS capacitor of 0.50 x 1.00 um on H and 0.60 x 1.00 um on F (o_res12c1) took 18 MHz off the flip search, and 2.00 um long ones (o_res12c2) took 34 MHz, so the banks help by their conductance and not as a charge reservoir. The energy rises by about 1.9 fJ per stage and cycle, which we have not split between this charge and the larger clock load. The wiring of H and F after extraction is expected to cost speed in the same way as these capacitors.

Ideas that did not help
~~~~~~~~~~~~~~~~~~~~~~~

- Idea 1, complementary clocked devices. An NMOS on C beside each header (o_hn, o_hn30) makes the stage much slower (162 to 164 MHz). The NMOS joins the rail to its chain's internal node whenever C is a threshold above the rail, and these nodes are charged above vlh in the Boost phase. In a flip the old high rail is therefore held up at the start of the Logic window instead of following B down, so the two rails meet late and the Boost stage starts with little difference. The pull-up's data PMOS, not the header, limited b2 in any case. A PMOS on B beside each footer (o_fp) costs 14 MHz. Whole complementary chains are slower too: an NMOS pull-up chain per term (o_nup, o_nup25, o_nup2, 178 to 206 MHz) can lift the rail only to a threshold below its gate and adds its drains to the rail and its gates to the inputs, and a PMOS pull-down chain per term (o_pdn) costs 16 MHz.
- Idea 2, other orders of the chain. With a header of its own per chain, moving the header to VLH (o_hvlh) or the data device to VLH (o_dsel) makes the stage 6 MHz slower (226 MHz against 232 MHz). With shared banks, the data device next to the rail is faster than next to the bank (o_shh6ds 248 MHz against o_shh6 260 MHz, o_shh12p2sf6ds 322 MHz against 334 MHz).
- Sharing one header bank and one footer bank between both rails (o_sr12p2sf6, o_sr6p2sf3) works, because only one rail's chains conduct in a settled state, and it needs fewer devices. With twelve headers and six footers for both rails it gives 310 MHz, against 334 MHz for the same banks on each rail.
- Idea 3, an equaliser. With sinusoidal clocks B + C = VDD, so two series NMOS on B and C are both on only near the clocks' crossing, and only while one rail is low. That pair (o_eqpair, 0.50 / 0.13) takes 30 MHz off the new stage. A single NMOS on C between the rails (o_eqc 0.15 / 1.00, o_eqc05 0.15 / 0.50, o_eqc20 0.15 / 2.00) is faster, 348 to 382 MHz on the new stage and 254 MHz on b2 (o_b2eqc), because it pulls both rails towards the middle from the start of the Logic window. It also conducts between the rails through the whole Logic phase. In a held Logic phase at tt the 0.15 / 1.00 device draws 5.2 uA from vlh per bl_mux2 master (against 91 nA without it), the fight of the pseudo-NMOS variant (design review, second round, R20), so we take it no further.
- Idea 4, a series device between the Boost pair's drains and the rail. A transmission gate (NMOS 0.50 / 0.13 on B, PMOS 0.60 / 0.13 on C, o_bser) takes the flip search from 334 MHz to 226 MHz. The pair reaches the rail only once B and C are a threshold past the rail's level, so the Boost stage starts late and the next stage's input is boosted later still.

Variants
~~~~~~~~

Every variant is a folder benches/sizing/variants/NAME with all six masters. Those whose name does not start with o_fam hold b2's bl_buf and bl_nand2 and a bl_mux2 of their own. The speed figure in the next table is the flip search of `.venv/bin/python benches/sizing/flip_search.py NAME`. It runs the flip deck (benches/sizing/flip_mux2.sp) at ss with 4 fF through the runner at one frequency per run, as `.venv/bin/python benches/sizing/variants.py NAME --bench flip_mux2 --corner ss --start MHZ --steps 1`, where --steps sets the number of frequencies of the deck's sweep. A run that passes prints flip_ceiling_mhz and one that fails prints flip_fmax_mhz = 0. The search bisects between 150 and 400 MHz on a 2 MHz grid and prints the largest frequency that passes (flip_search_mhz) and the next one, which fails. It stops with an error, and gives no figure, when a run prints neither verdict, when 150 MHz fails or when 400 MHz passes. The bisection assumes that every frequency below the first failing one passes, as the runner's sweep does. --corner, --wire and --at go to the runner, and --low and --high move the bounds. The search gives 232 MHz for b2, where the runner's 12.5 MHz sweep gives 225 MHz, and 334 MHz for o_shh12p2sf6 against the runner's 325 MHz. Unless a row says otherwise, header and footer banks have the widths and lengths of b2's headers (0.60 / 0.13 um) and footers (0.50 / 0.30 um), and the data chains those of b2.

.. list-table:: Variants of bl_mux2 outside the class, flip search at ss with 4 fF
   :header-rows: 1

   * - Variant
     - Change (base)
     - Flip search (MHz)
   * - b2
     - the chosen stage of the class
     - 232
   * - o_hn
     - b2: NMOS 0.50 / 0.13 on C beside each header
     - 164
   * - o_hn30
     - b2: the same at L = 0.30
     - 162
   * - o_fp
     - b2: PMOS 0.60 / 0.13 on B beside each footer
     - 218
   * - o_hnfp
     - b2: both of the above
     - 164
   * - o_nup
     - b2: one NMOS pull-up chain per term (complement gates, NMOS on C next to the rail), 0.50 / 0.13
     - 204
   * - o_nup25
     - o_nup at L = 0.25
     - 206
   * - o_nup2
     - o_nup with two chains per term
     - 178
   * - o_pdn
     - b2: one PMOS pull-down chain per term (complement gates, PMOS on B next to the rail), 0.60 / 0.13
     - 216
   * - o_hvlh
     - b2: each chain's header next to VLH
     - 226
   * - o_dsel
     - b2: data device next to VLH, select in the middle
     - 226
   * - o_shh3
     - b2's chains from a bank of 3 headers at VLH per rail, data next to the rail, footers as b2
     - 226
   * - o_shh6
     - the same with 6 headers
     - 260
   * - o_shh6ds
     - o_shh6 with the data device next to the bank
     - 248
   * - o_shh9
     - 9 headers
     - 280
   * - o_shh12
     - 12 headers
     - 294
   * - o_shh6p2
     - 6 headers, two PMOS chains per term
     - 264
   * - o_shh6p4
     - 6 headers, four PMOS chains per term
     - 244
   * - o_shh4p2
     - 4 headers, two chains
     - 246
   * - o_shh12p1
     - 12 headers, one chain
     - 266
   * - o_shh12p2
     - 12 headers, two chains
     - 296
   * - o_shh16p2
     - 16 headers, two chains
     - 310
   * - o_shh20p2
     - 20 headers, two chains
     - 318
   * - o_shh6sf2
     - o_shh6 with a bank of 2 footers at VLL per rail
     - 262
   * - o_shh6sf4
     - o_shh6 with 4 footers
     - 272
   * - o_shh12sf4
     - o_shh12 with 4 footers
     - 310
   * - o_shh12p2sf4
     - 12 headers, two chains, 4 footers
     - 326
   * - o_shh12p2sf4l13
     - the same with the footers at L = 0.13
     - 316
   * - o_shh12p2sf6
     - 12 headers, two chains, 6 footers
     - 334
   * - o_shh12p2sf6ds
     - o_shh12p2sf6 with both data devices next to their banks
     - 322
   * - o_shh16p2sf8
     - 16 headers, two chains, 8 footers
     - 360
   * - o_shh20p2sf10
     - 20 headers, two chains, 10 footers
     - 376
   * - o_shh20p2sf10l13
     - o_shh20p2sf10 with the Logic NMOS select and data at L = 0.13
     - 366
   * - o_shh20p2sf10n2
     - o_shh20p2sf10 with two NMOS chains per term
     - 314
   * - o_shh20p1sf10
     - o_shh20p2sf10 with one PMOS chain per term
     - 324
   * - o_shh20p3sf10
     - o_shh20p2sf10 with three PMOS chains per term
     - 360
   * - o_shh24p2sf12
     - 24 headers, two chains, 12 footers
     - 366
   * - o_sr6p2sf3
     - one bank of 6 headers and one of 3 footers shared by both rails, two chains
     - 270
   * - o_sr12p2sf6
     - the same with 12 headers and 6 footers
     - 310
   * - o_res12c1
     - o_shh12p2sf6 with NMOS 0.50 / 1.00 as a capacitor on H (gate on H) and PMOS 0.60 / 1.00 on F
     - 316
   * - o_res12c2
     - the same at L = 2.00
     - 300
   * - o_eqpair
     - o_shh12p2sf6 with series NMOS 0.50 / 0.13 on B and on C between X and X_N
     - 304
   * - o_eqc
     - o_shh12p2sf6 with NMOS 0.15 / 1.00 on C between X and X_N (static path, reference only)
     - 368
   * - o_eqc05
     - the same at L = 0.50 (reference only)
     - 382
   * - o_eqc20
     - the same at L = 2.00 (reference only)
     - 348
   * - o_b2eqc
     - b2 with NMOS 0.15 / 1.00 on C between X and X_N (reference only)
     - 254
   * - o_bser
     - o_shh12p2sf6 with the Boost pair's drains on nodes of their own, joined to the rail by NMOS 0.50 / 0.13 on B and PMOS 0.60 / 0.13 on C
     - 226
   * - o_fam12
     - o_shh12p2sf6's bl_mux2, and bl_nand2 and bl_buf in the same style
     - the same bl_mux2 as o_shh12p2sf6

The held Logic phase current of the equaliser variants comes from `.venv/bin/python benches/sizing/logic_current.py NAME`. It runs the bias bench's instances of the variant's two bl_mux2 masters in every data state at tt, with PHI and PHIB held as the bias bench holds them, through the runner's configuration, and prints the current out of VLH in the worst state of each master and of both (logic_na). logic_na is 5224 nA for o_eqc, 90.6 nA for o_shh12p2sf6 and 90.7 nA for b2.

What the generator would need
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class that doc/adding_a_function.rst describes has a header and a footer on every chain, next to the rail, and chains that meet only at their ends. The new stage needs these changes.

- A bank of parallel clocked devices per rail and supply, between VLH (or VLL) and a node shared by all the rail's chains. In the PMOS strip the bank is a run of alternating VLH and H contacts with the gates on B between them, so that neighbours share a contact, and likewise for the footers in the NMOS strip.
- Chains that start at H or F instead of at a supply, with no clocked device of their own. The schematic reader must accept chains that meet at H and F, a tree rooted at the supply, instead of chains that meet only at their ends.
- Two more routed nets per rail (H and F), each joining its bank to the first device of every chain of the rail. Their wiring adds to the capacitance that the Boost stage charges through the conducting chains, which the capacitor probes above show costs speed, so the banks should sit next to their chains.
- More clock load: 24 header gates on B and 12 footer gates on C per bl_mux2 master instead of 12 and 4. The clock tracks must reach more gates along the row.

What was not run
~~~~~~~~~~~~~~~~

- bl_nand2 and bl_buf exist in the new stage only in o_fam12, and no variant of their bank sizes was tried. The chain_nand2 and chain_buf figures at ss with 4 fF are their only figures. Their 2 fF chains, their tt chains and the load benches were not run.
- energy_mux2 was not run on o_fam12, whose bl_mux2 files are those of o_shh12p2sf6.
- chain_mux2 at tt and the runner's flip_mux2 sweep were run on o_shh12p2sf6 only. o_shh16p2sf8 has only the figures of the table above.
- The load_mux2 and shmoo benches and every figure after extraction were not run on any of these variants. Skew was run at tt only, on o_shh12p2sf6 and the o_fam12 bl_buf and bl_nand2 chains (doc/design_review.rst, R21).
- The variants of the table other than those of the runner tables ran only on the flip search.

Open points
-----------

- The chosen stage of the class misses the frequency target. On the schematic its bl_mux2 chain at ss is correct to 225 MHz with 2 fF and 200 MHz with 4 fF, against 300 MHz with 4 fF that was asked for margin and 250 MHz with 2 fF in the row fmax_bl_mux2. The shared-bank stage (Stages outside the class) meets all three targets on the schematic, but it fails 10 percent of internal skew (doc/design_review.rst, R21) and the generator does not yet draw it well, so cells/ keeps b2 for now.
- The second design review (R19) reports a point of the same description that was correct at 250 MHz at ss with 4 fF. Drawn in this class (variant r19, single-finger devices with their own diffusion, wider devices as parallel chains) and judged on chain_mux2, it gives 58 wrong bits there and is correct to 175 MHz. The two figures come from different decks and device descriptions, and we have not reproduced the review's deck.
- Layout can share a drain between two headers that sit side by side, which the schematic does not show. Extraction will tell whether that gain outweighs the wiring.
