Sizing of bl_buf
================

The sized cell
--------------

bl_buf keeps the Logic stage of doc/design.rst. Each output rail is a clocked CMOS inverter between vlh and vll, with the header and the footer next to the output. The Boost stage differs from the plain cross-coupled pair of the paper (Energy-Efficient GHz-Class Charge-Recovery Logic, Section II-A). Each of its four cross-coupled devices reaches its power-clock through a series device whose gate is on the complement clock. In a held Logic phase that series device has its gate on the wrong side of its source by about vll (0.37 V at tt), so the Boost stage draws about 20 pA where a plain pair draws hundreds of nA. A plain pair cannot meet the limit with any single lv NMOS, as the section on the Boost stage shows.

.. list-table:: bl_buf_a devices and sizes (cells/bl_buf/bl_buf_a.spice)
   :header-rows: 1

   * - Device
     - Role
     - Drain, gate, source
     - W / L (um)
   * - XP1, XP4
     - Logic PMOS of rails X and X_N
     - N1 A_N VLH, N2 A VLH
     - 1.00 / 0.13
   * - XP2, XP3
     - headers
     - X PHI N1, X_N PHI N2
     - 1.00 / 0.13
   * - XN2, XN3
     - footers
     - X PHIB M1, X_N PHIB M2
     - 0.60 / 0.30
   * - XN1, XN4
     - Logic NMOS of rails X and X_N
     - M1 A_N VLL, M2 A VLL
     - 0.40 / 0.25
   * - XP5, XP6
     - Boost PMOS, cross-coupled
     - X X_N P5, X_N X P6
     - 0.15 / 0.13
   * - XP7, XP8
     - series PMOS to the boost clock
     - P5 PHIB PHI, P6 PHIB PHI
     - 1.00 / 0.13
   * - XN5, XN6
     - Boost NMOS, cross-coupled
     - X X_N N5, X_N X N6
     - 0.15 / 0.13
   * - XN7, XN8
     - series NMOS to the complement clock
     - N5 PHI PHIB, N6 PHI PHIB
     - 0.36 / 0.13

bl_buf_b has the same devices and sizes with PHI and PHIB exchanged. Every device has one finger, every size lies on the 5 nm grid, and no NMOS is wider than 0.8 um or PMOS wider than 1.0 um. The PMOS strip reads XP1, XP2, XP5, XP7, XP8, XP6, XP3, XP4 from left to right, with the two series devices sharing the boost clock's diffusion, and the NMOS strip is the same with N in place of P. `pairedrail layout bl_buf --gds-dir build/sizing/gds --lef-dir build/sizing/lef` draws both masters 6.72 um wide (14 sites).

The footers and the Logic NMOS have longer channels on purpose. The lv NMOS of the kit has a strong reverse short-channel effect, so its threshold falls as the channel grows (the device table below shows the current at one bias rising from L = 0.13 um to 0.5 um). A footer of 0.30 um stays on a little longer as its clock falls, and a Logic NMOS of 0.25 um already conducts while its input is still at a Logic level and not yet boosted. The PMOS has no such effect and keeps the shortest channel.

Figures
-------

Every figure in this table comes from a signoff run on the schematics with the corner parameters of template.yaml (vlh 0.826 V and vll 0.374 V at tt, vlh 0.7637 V and vll 0.3163 V at ss). The runs used `signoff sim COPY BENCH --schematic --corner CORNER`, where COPY is signoff/pairedrail.toml under a name of its own, which is the copy that `.venv/bin/python benches/sizing/variants.py final --bench BENCH --corner CORNER` writes and runs.

.. list-table:: bl_buf figures on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Command (add --corner tt or --corner ss)
   * - chain at 250 MHz, wrong or weak bits
     - 0
     - 0
     - signoff sim COPY chain_buf --schematic
   * - chain at 250 MHz, smallest swing at a Boost peak (VDD)
     - 0.986
     - 0.953
     - the same run
   * - chain, largest frequency (MHz)
     - 550
     - 300
     - the same run
   * - Boost stage current in a held Logic phase, worst master and state (nA)
     - 0.021
     - 0.209
     - signoff sim COPY bias --schematic
   * - of which from vlh into the low clock (nA)
     - 0.0074
     - 0.204
     - the same run
   * - of which from the high clock into vll (nA)
     - 0.0135
     - 0.0046
     - the same run

The specification's limits are 0.8 VDD of swing at every judged Boost peak at 250 MHz (tt and ss) and 100 nA of Boost current at tt. On the schematic the chain at ss fails first at 350 MHz. The extracted cells below keep 250 MHz at ss but lose that step.

The extracted cell
------------------

signoff runs the chain and bias benches on the netlists that `signoff extract` writes, with the devices as drawn and every wiring capacitor. The first sizes (Logic PMOS 0.65 um, footers 0.45 um, Logic NMOS 0.15 um, series devices 0.65 um and 0.50 um) passed the chain on the schematic at 300 MHz at ss, but the first layout of them failed 250 MHz at ss after extraction. Two changes recover it.

- The NMOS strip now sits only as high as its widest device, the clocked NMOS gates' contact under it and one contact row in each output wall require (pairedrail/cells/bl_buf.py, levels). The X link to the Boost gates on X runs just above that strip, so it drops from y 1.42 um to 1.24 um, and the space to the X_N link at y 1.76 um grows from 0.18 um to 0.36 um. The two links run in parallel across the middle of the cell, and their capacitor is now 0.31 fF in each master (`signoff extract signoff/pairedrail.toml bl_buf_a bl_buf_b`, then the capacitor between X and X_N in build/extracted/bl_buf_a.spice and bl_buf_b.spice). The pins start at y 1.385 um, clear of the Via1 metal on the phib track. The second via of the Boost NMOS sources to the complement clock (bl_buf_a only) is left out where it would crowd the X link, and the bottom bar and lane h carry that clock.
- The Logic devices are stronger (Logic PMOS 1.00 um, footers 0.60 um, Logic NMOS 0.40 um), and so are the series PMOS of the Boost stage (1.00 um). The series NMOS are 0.36 um wide, so that their gate contact under the strip holds it only 20 nm above the height that the 0.60 um footers need.

The coupling between X and X_N counts double, because the two rails always move in opposite directions. bl_buf_a carries 11.4 fF of wiring capacitance in all and bl_buf_b 11.9 fF (the pex figures CELL.wiring_fF of the signoff run below), of which the X to X_N capacitor is 0.31 fF. Trials that edited the extracted netlists, removing that capacitor or all of the wiring, were not kept as scripts, so their figures are not given. We expect more frequency margin to need less wiring on X and X_N in total, not only less between them.

.. list-table:: bl_buf figures on the extracted cells
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - chain at 250 MHz, wrong or weak bits
     - 0
     - 0
   * - chain at 250 MHz, smallest swing at a Boost peak (VDD)
     - 0.980
     - 0.908
   * - chain, largest frequency (MHz)
     - 450
     - 250
   * - Boost stage current in a held Logic phase, worst master and state (nA)
     - 0.018
     - 0.207

The figures come from `signoff run signoff/pairedrail.toml -v` after `make build`, the run that .ci/run makes. drc, lvs, pex, lef, original, abutment and rebuilt pass for both masters, and so do the rows boost_static_current and fmax_bl_buf. The chain at ss fails at 300 MHz, the next step of its sweep, so the binding frequency at ss has less than one 50 MHz step of margin after extraction. Its margin is in swing, 0.908 VDD against the limit of 0.8 VDD.

A review of the library after its first step measured the extracted cells again with decks of its own, which the project does not hold (eight stages on alternating phases, seeded data, every stage judged at its own Boost peak). Its figures agree with the bench at 2 fF and show how fast the margin goes with load.

.. list-table:: Largest correct frequency of the extracted bl_buf chain, second simulation by the review after the first step
   :header-rows: 1

   * - Wiring per rail and stage
     - tt (MHz)
     - ss (MHz)
   * - 2 fF
     - 450
     - 250
   * - 6 fF
     - 300
     - 175

The same decks at 250 MHz and ss gave wrong bits at all four points of plus and minus 10 percent internal and external clock skew. At tt all four points pass with a least swing of 0.81 VDD. The specification sets the skew target at tt, so neither figure fails a row, but both are open margins. The limit on load comes with characterisation as each output's max_capacitance.

Benches
-------

benches/bias.sp holds four instances, bl_buf_a and bl_buf_b each in both data states, and every instance has its own vlh, vll, PHI and PHIB sources. bl_buf_a sits with PHI at 0 and PHIB at VDD (its Logic phase held), bl_buf_b with the clocks exchanged, and the inputs are at 0 and VDD. An operating point settles them, which is exact because nothing in the bench moves. For each instance the bench adds the current flowing into the low clock (from vlh through X) and the current flowing out of the high clock (towards vll through X_N). It prints the worst sum as boost_na, the worst of each master, and the worst of each path. Every current keeps its sign, so a current that flows the other way shows as a negative figure and fails the row.

benches/chain_buf.sp is written by `pairedrail benches` (pairedrail/chain.py), and signoff's rebuilt check compares it with the deck that `make build` writes into build/benches. It holds eight stages on alternating phases (bl_buf_a first), a ninth stage that loads the eighth, and 2 fF on every output rail for the wiring to a routed neighbour. The power-clocks are sinusoids between 0 and VDD with phib = VDD - phi. An ideal full-rail pair drives the first stage with 32 cycles of seeded pseudo-random data (seed 20250, 16 toggles in 31 cycle boundaries). The pair changes in 20 ps, centred T/8 before the minimum of phi, which is inside the first stage's Logic window and while a notional stage on phib would be boosting.

Datum m reaches stage k at that stage's Boost peak, m T + k T/2. The bench skips every peak of the first four cycles and judges every later peak of every stage, 240 bits in all. A bit is right only when X - X_N has the sign of the datum and at least 0.8 VDD. The transient runs with a largest step of T/200 and is then sampled on a grid of T/40 on which every peak falls. The figures errors and min_swing_frac belong to 250 MHz. The bench then raises the frequency in steps of 50 MHz, at most 36 times, and stops at the first frequency with a wrong or weak bit. fmax_mhz is the last frequency at which every bit was right. A sweep that passes all 36 steps has found no largest frequency, so it prints its ceiling as sweep_ceiling_mhz and no fmax_mhz, and the row fails on the missing figure.

Checks of the judging
---------------------

Both benches were run on a case that must fail.

.. list-table:: Cases that must fail
   :header-rows: 1

   * - Case
     - Result
     - Command
   * - chain with stage 4 on swapped phases (tests/faults/chain_buf_phases_swapped.patch)
     - 81 wrong bits at ss and 103 at tt, smallest swing -0.969 VDD at ss and -0.992 VDD at tt, fmax_mhz 0
     - in a copy of the project with the patch applied (patch -p1), signoff sim signoff/pairedrail.toml chain_buf --schematic --corner CORNER
   * - bias bench on a plain Boost pair of minimum length (variant plain_min)
     - 263 nA at tt, over the 100 nA limit
     - .venv/bin/python benches/sizing/variants.py plain_min --bench bias

tests/test_benches.py runs both benches on stand-in cells made of ideal delays and behavioural sources, without the kit's devices. It checks a swing just over and just under 0.8 VDD, currents of 99.9 nA and 100.1 nA read to within 0.01 percent, the worst value in either order of masters, states and stages, a stage that inverts, a stage a cycle late, a missing stage, a cell with a port short, and a chain that passes every step of the sweep. signoff's faults check applies the swapped-phase patch to a copy of the project on every run, and the row fmax_bl_buf must fail there.

The Boost stage
---------------

The operating point sets vlh - vll to the threshold. In a held Logic phase every conducting device of a plain Boost pair therefore sits exactly at threshold, with about 0.8 V across it, and the current it passes is the same current with which it starts to boost. benches/sizing/boost_leak.sp gives that current for single devices 0.15 um wide at tt.

.. list-table:: Current at the held Logic phase bias, tt (ngspice -b benches/sizing/boost_leak.sp, from the repository's root)
   :header-rows: 1

   * - Channel
     - NMOS (nA)
     - PMOS (nA)
   * - L = 0.13 um
     - 185
     - 106
   * - L = 0.20 um
     - 704
     - 67
   * - L = 0.30 um
     - 1117
     - 58
   * - L = 0.50 um
     - 1167
     - 50
   * - L = 1.00 um
     - 849
     - 36
   * - two devices of 0.13 um in series
     - 59
     - 32
   * - the device of 0.13 um behind a series device on the complement clock
     - 0.0006
     - 0.0005

A longer channel cuts the PMOS current but raises the NMOS current, so no single lv NMOS can hold a cell under 100 nA. The smallest one alone passes 185 nA. Stacks of minimum-length devices do meet the limit, but only at the cost of the boost, because the current that starts the boost is the held current again.

.. list-table:: Variants of the Boost stage (benches/sizing/variants/NAME)
   :header-rows: 1

   * - Variant
     - Boost stage
     - Current at tt (nA)
     - Chain at ss: wrong bits, smallest swing (VDD), largest frequency (MHz)
   * - first_guess
     - plain pair, 0.15 / 0.50
     - 994
     - 238, -0.814, 0
   * - plain_min
     - plain pair, 0.15 / 0.13
     - 263
     - 0, 0.988, 350
   * - stack2
     - every device two of 0.15 / 0.13 in series
     - 88.0
     - 0, 0.877, 250
   * - stack3n
     - PMOS two and NMOS three of 0.20 / 0.13 in series
     - 58.7
     - 237, -0.817, 0
   * - final
     - cross-coupled devices with series devices on the complement clock
     - 0.021
     - 0, 0.953, 300

The current comes from `.venv/bin/python benches/sizing/variants.py NAME --bench bias --corner tt` and the chain from `.venv/bin/python benches/sizing/variants.py NAME --bench chain_buf --corner ss`. The Logic sizes of each variant are in its files. stack2 meets both limits, but at 88 nA it is within 12 percent of the current limit and it has no frequency margin at ss. stack3n stays well under the limit and fails the chain.

The series device on the complement clock removes the trade. Its gate sees PHI - PHIB, so it turns on as PHI passes (VDD + Vth)/2, which is vlh, the point at which a plain pair starts to boost as well. It turns off at the same point as the phase falls, when the outputs have followed the clocks back to about vlh and vll. While the Logic stage holds the outputs, its gate sits about vll beyond its source on the off side. The cross-coupled device can therefore keep the shortest channel and its full speed. The cost is one more device in each of the four Boost paths, a wider cell and more gate load on the power-clocks. Against plain_min the chain at ss loses one 50 MHz step.

Open points
-----------

- At ss the extracted chain passes 250 MHz and fails the next step, 300 MHz, with 2 fF per rail. The review's decks put its limit at 175 MHz with 6 fF, so a second receiver's pin already fails 250 MHz at ss.
- The benches use ideal sinusoidal sources without skew. At ss plus and minus 10 percent skew gives wrong bits at 250 MHz in the review's decks, and the shmoo bench will judge the target at tt and print ss.
- The series devices add gate load on the power-clocks, and the wider Logic devices add input capacitance, so both count in the binding energy row against the kit's mux2 chain. The energy bench will measure them with returned charge counted.
