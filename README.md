# relay-carry

relay-carry is a cell library for IHP SG13G2. It draws a ripple-carry chain that mixes Domino and transmission-gate full adders, twins it behind challenge crossovers and an arbiter, and so builds the race track of an arbiter PUF for a test die. Every cell sits on the kit's `CoreSite` rows, abuts the kit's own cells, and is judged by the machine's `signoff` command.

## What is built

| cell | function | status |
|---|---|---|
| relay_swap2 | one side of a challenge crossover, Y = C ? X : A | drawn, clean in drc, abutment, lvs, pex, lef, original and logic |
| relay_tap | NWell and substrate tie, one in every slice | drawn, clean in drc, abutment, lvs, pex and lef |
| relay_fa_tg | transmission-gate full adder on the complemented carry, CO = (A xor B) ? CI : A | drawn, clean in drc, abutment, lvs, pex, lef, original and logic |
| relay_fa_dom | footed n-Domino full adder with keepers, whose carry evaluates on CLK and brings its dynamic node out as CO_N, and whose sum evaluates on CLKS | drawn, clean in drc, abutment, lvs, pex, lef, original and logic |
| relay_arb | one side of the arbiter latch, G = !(R & GX), with a metastability filter and buffer to Q = !G & GX | drawn, clean in drc, abutment, lvs, pex, lef, original and logic |
| relay_srbit | challenge register bit, a positive-edge D flip-flop with Q and Q_N | drawn, clean in drc, abutment, lvs, pex, lef, original and logic |
| relay_end | end cap of a chain, a copy of relay_fa_dom's CI input that loads the last stage like one more slice | drawn, clean in drc, abutment, lvs, pex, lef and original, and characterised |

| array cell | contents | status |
|---|---|---|
| relay_arb_pair | the arbiter latch, two relay_arb turned about their shared VDD rail with a relay_tap at each row end | clean in drc, lvs, pex, lef and original, and in logic through the arbiter bench's binding rows; routed as a macro in the block |
| relay_chain{8,16,32}_mix | one chain of alternating relay_fa_dom and relay_fa_tg, each bit with a relay_swap2 on the straight path and a relay_tap, and relay_end after the last bit | clean in drc, lvs, pex, lef and original, and in logic through its sums bench's binding rows; the 8-bit chain is routed as a macro in the block |
| relay_chain{8,16,32}_dom | the same chain of relay_fa_dom alone | clean in drc, lvs, pex, lef and original, and in logic through its sums bench's binding rows |

Every signal pin of an array cell is a Metal4 pad, and its datasheet in `doc/cells/` gives the pads, the carry delay or resolution that a run measured, and how to place, power and wire it in a block.

Every row cell is characterised at tt and ss, and every one with an output passes sign-off's arcs check. The Liberty passes the liberty check, but for the completeness rule on relay_fa_dom's sum, which `signoff/pending` lists with its reason. relay_swap2, relay_fa_tg, relay_fa_dom, relay_arb and relay_end are `dont_use`, since only the tiler places them.

The other three cells of the specification, the twins and the die are still open. `relay race`, `relay sweep`, `relay study` and `relay die` are not built yet, and `relay tile` takes no `--twin` yet. `signoff/pending` lists every open item with its reason.

## Setting up and running

You need Python 3.11 as `python3`, the machine's IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and `signoff` on your path. The build installs the rest into `.venv` from PyPI, where the three layout packages of the specification are served: PDKMaster 0.12.1, c4m-pdk-ihpsg13g2 0.1.3 and c4m-flexcell 0.4.7. `make clean` removes `build/` and keeps `.venv`; after a change of Python or of the pinned packages, remove `.venv` too and run `make setup`.

Two commands do everything on a fresh machine.

| command | what it does |
|---|---|
| `make` | the main job on its defaults: `relay slice` of every built cell and `relay tile` of the arbiter pair and the chains, into `build/` |
| `make test` | the unit tests and the pin access check, then the cells, their extraction and characterisation, the routed block, `signoff run signoff/relay.toml`, the block's density run and the route on the kit's tracks |

`make` writes every layout as GDS into `build/`. GDS is never committed, so after a fresh clone or `make clean` you run `make` before anything reads a layout, be it sign-off, the routed block or a block of your own.

`make test` is what CI runs. It runs up to four stages side by side (`TEST_JOBS=4`), marks each line of output with its stage, and prints the wall time of each stage. The characteriser takes one worker a core that it may run on, or `RELAY_WORKERS`.

| target | what it does |
|---|---|
| `make cells` | draws every built cell into `build/` |
| `make views` | copies the rebuilt CDL, LEF, Verilog and datasheets over the committed ones |
| `make extract` | extracts every built cell with `signoff extract` into `build/extracted/` |
| `make characterise` | writes Liberty at tt and ss into `build/lib/` from the extracted netlists |
| `make liberty` | copies the rebuilt Liberty over the committed one in `lib/`, then measures the driven-path rows against it into `doc/driven_path.csv` |
| `make unit` | the tests that need no build |
| `make models` | the tests that read the extracted netlists and the committed Liberty |
| `make block` | places and routes the block in `flow/block/` on the platform's tracks into `build/block/` |
| `make block-kit` | routes the same block on the kit tech LEF's tracks into `build/block_kit/` |
| `make pin-access` | places every row cell and array cell at every site and row offset and in every flip on both track sets, and finds each pin's access |
| `make driven-path` | measures the error of each pass-gate arc behind a kit inverter into `doc/driven_path.csv` |
| `make arbiter` | runs the arbiter resolution bench on the extracted pair at tt and ss into `doc/arbiter_resolution.csv` |
| `make spec-table` | copies sign-off's table of specification rows from the last sign-off run into `doc/signoff_spec.csv`, for the array cells' datasheets |
| `make carry-growth` | runs the carry bench on the extracted 8, 16 and 32-bit chains at tt and ss into `doc/carry_growth.csv`, outside CI |
| `make density` | runs the kit's density deck on the routed block and checks that it takes the die for the chip |

## The relay command

`make setup` installs the `relay` command into `.venv/bin`. `relay slice NAME` writes the layout (GDS), CDL, LEF, Verilog model and datasheet of one cell to `build/NAME/`. You may give the name with or without its `relay_` prefix, so `relay slice swap2` and `relay slice relay_swap2` do the same. `relay slice --all` builds every built cell. An unknown or not yet built name prints one line listing the cells there are and exits with status 2.

`relay characterise` writes the Liberty of every built cell at tt and ss into `build/lib/`; the characterisation guide in `doc/characterisation.rst` says how.

`relay tile --arbiter` writes the layout, CDL, LEF and datasheet of the arbiter pair to `build/relay_arb_pair/`, from the layouts of relay_arb and relay_tap.

`relay tile --bits N --mix dom,tg` writes the layout, CDL, LEF, Verilog netlist and datasheet of an N-bit mixed chain to `build/relay_chainN_mix/`, and `--mix dom` those of an all-Domino chain to `build/relay_chainN_dom/`. A chain takes 2 bits or more. Its ports are CI, A0 to AN-1, B0 to BN-1, CLK, CLKS, S0 to SN-1, CO, Y, VDD and VSS, in that order in every view. `make cells` builds the chains of 8, 16 and 32 bits of both mixes, and `make views` commits their CDL, LEF and datasheets. An array cell's datasheet quotes the committed tables of the runs that measured it: `doc/signoff_spec.csv` for sign-off's rows, which `make spec-table` copies from the last sign-off run, `doc/carry_growth.csv` for the 16 and 32-bit chains' carry delay, and `doc/arbiter_resolution.csv` for the pair.

`relay report carry` runs the carry bench on the extracted chains of 8, 16 and 32 bits at tt and ss, writes `doc/carry_growth.csv` and prints it. The carry delay guide in `doc/carry_delay.rst` describes the bench, its sign-off rows and its checks.

After you change a generator, `make views` copies the rebuilt CDL, LEF, Verilog and datasheets over the committed ones in `cdl/`, `lef/`, `verilog/` and `doc/cells/`. Sign-off compares the committed LEF, CDL and Verilog with the rebuilt ones, so a generator change that is not copied fails.

A datasheet gives the driven-path error of every input that reaches a pass gate, so `relay slice` stops on a characterised cell that has no rows in `doc/driven_path.csv`. `make liberty` writes those rows from the Liberty that it has just copied, so for a new cell you run `make liberty` and then `make views`. The driven-path bench measures the cells named in `SEARCHED` in `relay/characterise/driven.py`, so add a new pass-gate cell there first.

The bench runners in `relay/benches/` run as modules. `env PYTHONPATH=. .venv/bin/python -m relay.benches.arbiter` runs the arbiter resolution bench on the extracted pair, as `make arbiter` does. `env PYTHONPATH=. .venv/bin/python -m relay.benches.carry --decks benches` writes the two 8-bit carry decks that sign-off runs, which you do after a change to the chains, and `env PYTHONPATH=. .venv/bin/python -m relay.benches.sums --decks benches` writes the sums decks of the six chains. The array bench guide in `doc/array_benches.rst` describes the sums benches and their rows.

## Using the cells in a block

The routed block in `flow/block/` is a worked example on the ihp-sg13g2 platform of OpenROAD-flow-scripts, and the routed block guide in `doc/routed_block.rst` describes it. A block of your own takes the relay cells through the flow variables below, set in its `config.mk`.

| variable | value |
|---|---|
| `ADDITIONAL_LEFS` | `lef/NAME.lef` of every relay cell that the block uses |
| `ADDITIONAL_GDS` | `build/NAME/NAME.gds` of the same cells, which `make` writes |
| `ADDITIONAL_LIBS` | `lib/relay_typ_1p20V_25C.lib`, so that synthesis keeps each relay cell as a black box |
| `ADDITIONAL_TYP_LIBS` | `lib/relay_typ_1p20V_25C.lib` as well |
| `ADDITIONAL_SLOW_LIBS` | `lib/relay_slow_1p08V_125C.lib` |
| `ADDITIONAL_FAST_LIBS` | `lib/relay_typ_1p20V_25C.lib`, since the library has no fast corner |
| `DONT_USE_CELLS` | the relay cells, so that synthesis and repair never use them for glue logic |

Set `ADDITIONAL_TYP_LIBS` beside `ADDITIONAL_LIBS`. On this platform Yosys and OpenROAD read the typical Liberty list, which takes `ADDITIONAL_TYP_LIBS` and not `ADDITIONAL_LIBS`, so with `ADDITIONAL_LIBS` alone the flow never reads the relay cells' timing.

The array cells have no Liberty and go into a block as macros. Add their LEF and GDS as above, leave them out of the Liberty lists and `DONT_USE_CELLS`, and follow the recipe in the routed block guide and in each array cell's datasheet: a black-box module for synthesis, placement on the rows with no halo, tapcell with no halo, and the platform's followpins joined across their rails.

## Sign-off

`signoff` is a tool that the project needs. It is the machine's sign-off command, and the project writes no check of its own for what it judges. `signoff run signoff/relay.toml` runs every check on the library. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While items stand on `signoff/pending`, the run ends in `SIGNOFF OPEN`, which CI accepts, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

The specification's corners and rows are in `signoff/relay.limits.toml`, a locked copy that `signoff` compares with the lock itself.

## Layout of the repository

| path | contents |
|---|---|
| relay/ | the Python package: command line, slice template, sizing rules, drawing, views, the builder of one cell and the ngspice runner |
| relay/cells/ | one generator module a cell, holding its circuit and its layout |
| relay/tile/ | the tiler: `pair.py` draws the arbiter pair, `chains.py` the chains, and `writers.py` holds the writers they share |
| relay/characterise/ | the characteriser and the driven-path bench |
| relay/benches/ | the bench runners, `carry.py` for the carry decks and the carry bench, `sums.py` for the chains' sums decks, `arbiter.py` for the arbiter resolution bench, and `figures.py`, which reads their tables for the array cells' datasheets |
| cdl/, lef/, verilog/ | committed views, generated by `relay slice` and, for the array cells, `relay tile` |
| lib/ | committed Liberty at tt and ss, generated by `relay characterise` |
| benches/ | ngspice decks that the sign-off configuration names |
| flow/block/ | the OpenROAD block that uses every row cell and, as macros, relay_chain8_mix and relay_arb_pair, with its pin access check and its density run |
| doc/ | the guides, the design review, one datasheet a cell and the tables of the benches |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests; `tests/models/` holds the tests that read built views, `tests/cases/` inputs written here and `tests/faults/` the planted faults |
| tools/ | the stage timer that CI's stages print through |

The package's layers import one way. The slice template, drawing, views and cell generators never import the tiler, the characteriser, the benches or the command line, which `tests/test_layers.py` checks.
