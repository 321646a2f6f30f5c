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

The stage meets the static current limit and the energy row, and it misses the frequency target by a wide margin. The eight-stage bl_mux2 chain is correct to 200 MHz at ss with 4 fF of wiring per rail and stage, and to 225 MHz with 2 fF, so it fails the binding row fmax_bl_mux2 (250 MHz at ss with 2 fF) on the schematic already. No variant of the class that we tried does better than about 25 MHz above it on the stress deck below, and none reaches 250 MHz at ss with 4 fF.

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

The specification's limits are 250 MHz at tt and ss with 2 fF for fmax_bl_buf, fmax_bl_nand2 and fmax_bl_mux2, 100 nA of Boost stage current at tt, and the energy of the kit chain of eight sg13g2_mux2_1 with 2 fF on every output (5.96 fJ per stage and cycle at 250 MHz and tt). The study's own targets were 300 MHz at ss with 4 fF on the bl_mux2 chain (or 250 MHz with 6 fF) as a margin for extraction.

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

The binding case is a stage whose output must flip because its chained input (A0) changed. The previous stage boosts on this stage's complement clock, so its output becomes a full-rail level only while this stage's own clock falls through its Logic window, and reaches it at the window's centre. Until then the input sits near vlh and vll, where a Logic device has about its threshold between gate and source and passes little current. The Logic PMOS is the slow side. Its source is at vlh, its well at VDD, so body effect raises its threshold to about 0.50 V against a gate drive of at most vlh (0.76 V at ss), and every pull-up chain of bl_mux2 holds three such devices in series. The header's gate follows the clock, which at ss falls below the header's source by one body-affected threshold only for about a third of the period.

The stage also starts each Logic window at the levels that its Boost stage leaves behind, not at vlh and vll. As the clocks return, the plain PMOS pair lets the high rail follow B down until the pair turns off near vlh. The NMOS side's series device turns off as B falls to about C plus a threshold, and the low rail, which lags C, is left about 0.1 V below vll at ss. A flip therefore has to move both rails past each other, about 0.3 V each, in the part of the window in which the input is already boosted, and then leave enough difference for the Boost stage to start at vlh. When the difference is small the Boost pair starts late, so the output reaches the next stage later still, and the delay grows along the chain.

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
     - the chain_mux2 stimulus at 250 MHz, with the load stage on sources of its own. energy_fj is the energy of every source over cycles 4 to 31 per stage and cycle with returned charge counted, energy_no_credit_fj counts a DC source's negative energy as zero, and vll_sink_ua is the net current into vll per stage. The window is that of the kit chain (benches/sizing/kit_mux2_energy.sp, 5.96 fJ per stage and cycle).
   * - bias
     - benches/bias.sp for cells/, and for a variant the same deck (pairedrail/bias.py) over the masters in its folder
     - boost_na, the Boost stage current in a held Logic phase of the worst master and data state, with each master's worst and each path's worst

Variants
--------

Every variant is a folder benches/sizing/variants/NAME with its masters' schematics (bl_mux2 only, except r19, p3w60 and b2, which hold all six masters). Each row names the variant it changes. The first figure comes from `.venv/bin/python benches/sizing/variants.py NAME --bench chain_mux2 --corner ss --wire 4`, which stops at the first wrong frequency, so it is the figure at 250 MHz. The second comes from `.venv/bin/python benches/sizing/variants.py NAME --bench flip_mux2 --corner ss`. The flip deck judges only flips through the chained input, the case that fails first in chain_mux2, and its largest frequency runs about 25 MHz above that of chain_mux2 (b2: 225 MHz against 200 MHz, r19: 187.5 MHz against 175 MHz). The static current comes from `--bench bias --corner tt` over the variant's bl_mux2 masters. Variants over 100 nA (a Boost PMOS pair at L = 0.13 um or wider, a plain Boost NMOS pair) are references for speed only.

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

These ran in a scratch copy of the flip deck (four stages flipping through A0, judged the same way, bisected to about 6 MHz) in build/h2, which the repository does not keep, on b2 at ss with 4 fF. They show where the missing speed could come from, and none of them is in cells/.

.. list-table:: Scratch probes on b2, flip stress at ss with 4 fF (build/h2/fsearch.py)
   :header-rows: 1

   * - Probe
     - Largest correct frequency (MHz)
   * - b2 as it is
     - 230
   * - two headers sharing one drain (drain area and perimeter of half a two-finger device)
     - 241
   * - Boost NMOS pair with no series device (a plain pair, several hundred nA of static current)
     - 252
   * - vlh 50 mV higher and vll 50 mV lower than the ss corner
     - 315

The equaliser between X and X_N and a series device between the Boost pair's drain and the output were not tried.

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

Open points
-----------

- The chosen stage misses the frequency target. Only a wider operating point (vlh - vll above the threshold) came near it in the probes, at the cost of a Boost stage current that only series devices on both sides could hold under the limit. On the schematic the bl_mux2 chain at ss is correct to 225 MHz with 2 fF and 200 MHz with 4 fF, against 300 MHz with 4 fF that was asked for margin and 250 MHz with 2 fF in the row fmax_bl_mux2. Extraction will take more. The class of schematics holds no variant that we found to be much faster, so the next step lies outside it or in the operating point, which the project must decide.
- The second design review (R19) reports a point of the same description that was correct at 250 MHz at ss with 4 fF. Drawn in this class (variant r19, single-finger devices with their own diffusion, wider devices as parallel chains) and judged on chain_mux2, it gives 58 wrong bits there and is correct to 175 MHz. The two figures come from different decks and device descriptions, and we have not reproduced the review's deck.
- Layout can share a drain between two headers that sit side by side, which the schematic does not show. Extraction will tell whether that gain outweighs the wiring.
- doc/design.rst still describes the series devices on both sides of the Boost stage.
