# pairedrail

pairedrail is a library of Boost Logic cells for IHP SG13G2. Each boost cell is a dual-rail static CMOS Logic stage on the DC supplies vlh and vll, followed by a Boost stage, a cross-coupled pair on the sinusoidal power-clocks PHI and PHIB (Energy-Efficient GHz-Class Charge-Recovery Logic, Section II). The cells sit in the kit's 3.78 um CoreSite rows beside sg13g2_stdcell, keep its VDD and VSS rails, and carry four Metal2 tracks (VLL, PHIB, PHI, VLH) that join by abutment. Every layout is generated from Python, checked by `signoff`, and characterised on the netlists that `signoff extract` writes.

## Setting up a fresh machine

Two commands, from a clone of this repository:

```
make build    # Python environment, template.yaml, bench decks, every cell's GDS and LEF, the sizing variants' schematics, into build/
make check    # every test, then `signoff run signoff/pairedrail.toml`
```

`make build` will also run the demo_busmux block once it exists (signoff/pending lists it as not built).

The `chip` machine image has every tool we need. These are `signoff`, ngspice with the kit's OSDI models, KLayout, Magic, Netgen, and IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk). The Python environment (.venv) is made from Python 3.12. `make venv` takes python3.12 from PATH if there is one, and otherwise the first build under `$PYENV_ROOT/versions/3.12*` (PYENV_ROOT defaults to /root/.pyenv, where the machine image has 3.12.1), and `make PY312=/path/to/python3.12` names another. Debian's own python3 refuses pip installs, so the Makefile makes a venv of the chosen Python in build/tools, installs uv 0.13.15 into it with pip, and builds .venv with that uv. The environment holds gdsfactory 9.51, gplugins, pdk-schema, scikit-rf and ihp-gdsfactory 2.0.1 (installed with --no-deps). `.ci/run` installs what is missing and runs both commands, and passes with the image's PATH alone and an empty HOME.

## Sign-off

`signoff` is the project's sign-off tool. The last line of `signoff run signoff/pairedrail.toml` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. That list holds every cell, row, figure and fault of the plan that is not built or not met yet, and no release is cut while it holds a row.

The specification's part of the configuration (kind, kit, both corners with their vlh and vll, and every operating-point row) is locked. signoff/pairedrail.limits.toml is an unedited copy of the locked file, and signoff/pairedrail.toml includes it and adds the project's own rows. template.yaml, the generated bench decks (the kit chain's energy deck among them) and the schematics of the sizing variants are committed, and signoff's rebuilt check compares them with the ones that `make build` writes into build/, as it does for the LEF.

## Status

One generator draws every boost function from its definition and schematics (doc/adding_a_function.rst). bl_buf_a and bl_buf_b (19.68 um, 41 sites) and bl_nand2_a and bl_nand2_b (24.96 um, 52 sites) are drawn, extracted and judged by `signoff run signoff/pairedrail.toml`, and drc, lvs, pex, lef, original, abutment and rebuilt pass for all four. bl_mux2 has its schematics and benches, but no placement or router setting tried so far fits its nets (doc/design.rst, Layout variants). The Logic and Boost stage was designed again on bl_mux2 (doc/sizing.rst). On the extracted cells (doc/sizing.rst, After extraction, which names the runs) the Boost stage draws 91.9 nA in a held Logic phase at tt (limit 100 nA), and the chains reach 350 MHz (bl_buf) and 300 MHz (bl_nand2) at tt but only 225 MHz and 175 MHz at ss, against 250 MHz. A stage with shared header and footer banks meets the frequency, current and energy targets on the schematic, but its review found it fails 10 percent of internal skew (doc/design_review.rst, R21), and the generator does not yet draw it well. The drawn bl_buf and bl_nand2 chains fail the 10 percent skew points at tt as well. signoff/pending lists these figures, bl_mux2, Liberty, Verilog, the other cells, the ring, shmoo and energy benches and demo_busmux.

## Commands

| Command | What it does |
|---|---|
| `make template` | writes template.yaml (row height, site, rails, the four tracks, pin band, escape tracks, strap, corners) from the kit's technology and cell LEF, after checking the track stack |
| `pairedrail vth --corner tt` | measures Vth of sg13_lv_nmos and sg13_lv_pmos with and without body bias, cross-checks it, and writes vlh and vll of that corner into template.yaml |
| `pairedrail layout CELL...` | draws both masters of each function (or the masters named) with the one generator of every boost function, into build/gds, and writes their LEF into lef/ |
| `pairedrail benches` (`make benches`) | writes the generated bench decks: the chain and load decks of every function, the bias deck of the functions built and the kit chain's energy deck (benches/chain_*.sp, load_*.sp, bias.sp, sizing/kit_mux2_energy.sp) |
| `pairedrail char`, `shmoo`, `energy` | not built yet, and signoff/pending lists them |

## Where we differ from the specification

- The Boost stage is not the paper's plain cross-coupled pair. Its PMOS side is a plain pair, and each NMOS reaches the complement clock through a series device gated by the master's own clock, which holds the static current of a held Logic phase under the 100 nA limit. Longer Boost channels, which the plan allows for this, raise the current of the kit's lv NMOS instead of lowering it (doc/sizing.rst).
- Straps run vertically on Metal4, landing through Metal3 pads in bl_tap. The specification names Metal3, which is horizontal in SG13G2 and would cut both pin-escape tracks of every row it crosses. template.yaml keeps both the strap layer and the specification's layer.
- Characterisation runs one ngspice session per corner in each worker, with the cells shared among the workers, rather than one session per corner.
- The specification defines the Logic supplies from "the" threshold of sg13_lv_nmos and sg13_lv_pmos. We take the mean of the two no-bias thresholds, so vlh and vll stay symmetric about VDD/2.
- The limit on the Boost pair's static current (100 nA per cell at tt) is judged on the sum of its two paths (vlh through X into the low clock, and the high clock through X_N into vll), in the worse master and data state.
- Every boost function has a binding largest-frequency row of at least 250 MHz at tt and ss. The plan records that figure without a limit.
- CI is budgeted at 50 minutes, within the specification's 60.
