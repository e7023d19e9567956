# Opwor

Opwor is a library of pitch-matched cells, called slices, for a pixel read-out column on IHP SG13G2. Every slice is one array pitch wide (13.44 um) and one or two rows tall (7.56 um or 15.12 um), carries the column buses on Metal2 straight through, and shares its Metal1 rails with the rows above and below. The frame of every slice is set by `template/slice.toml`.

The slices drawn so far:

| Cell | Function |
|---|---|
| `opwor_tap_1` | Substrate and NWell ties, VDD and VSS spines on Metal3, pass-through of rails and buses |
| `opwor_domino_or8_1` | Footed domino OR of A0 to A7 with keeper, evaluating while PCLK is high. The precharged node is labelled X |
| `opwor_pseudo_nor8_1` | Pseudo-NMOS NOR of A0 to A7 and EN_N, buffered to full swing. The pull-up is off while EN_N is high. The ratioed node is labelled RATIO |
| `opwor_hit_latch_1` | Set-reset latch. HIT high sets Q, HCLR_N low clears Q and wins over HIT |
| `opwor_count_bit_1` | Counter bit, two rows tall. On the rising edge of CK, Q takes SI while RD is high and Q xor T while RD is low. RST_N low clears Q at once. TO = T and Q |

What is not built yet is listed in `signoff/pending`, one row each.

## Commands

| Command | What it does |
|---|---|
| `make` | Sets up build/venv, then builds every layout, LEF view, extracted netlist, characterisation, Liberty library and Verilog model, and the routed column block |
| `make check` | Runs `make`, the pytest suite and `signoff run signoff/opwor.toml`, then prints signoff/pending after the verdict |

Before the first run, set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, set `FLOW_HOME` to the OpenROAD flow scripts' `flow` folder (the block takes the platform's RC rules and GDS layer map from `platforms/ihp-sg13g2`), and set `PYTHON_EXE` to a Python 3.11 that has the `klayout` module (the default is `python3`). The first `make` creates build/venv from `PYTHON_EXE` and installs the pinned packages of requirements.txt, so it needs the package index. The venv is made again when requirements.txt or `PYTHON_EXE` changes.

The verdict is the last line that `signoff run` prints. SIGNOFF OPEN exits 0, so `make check` succeeds while rows are open in signoff/pending. The library is signed off only on SIGNOFF PASS.

Smaller targets are `make gds`, `make lef`, `make extract`, `make char`, `make lib`, `make verilog`, `make block`, `make test`, `make signoff`, `make views` and `make study`. Only `make gds`, `make lef` and `make extract` take `CELL=NAME` (one or more names that signoff/opwor.toml lists). Every later target works on all listed cells whatever `CELL` says, because a Liberty library and the sign-off cover the whole library. `make views` copies the LEF, Liberty and Verilog views just built of the cells and corners that signoff/opwor.toml lists over the committed ones in lef/, lib/ and verilog/, which `signoff run` then compares with each rebuild. It copies nothing unless every one of them is built. The characteriser is described in doc/characterisation.rst, and the routed block, which `make block` places, routes, checks and times, in doc/block.rst. `make study` compares the two wide gates with the kit-cell trees that a row flow would build, after `signoff extract` of both sides, and writes doc/study/wide_gates.rst. Like every target that builds on `make extract`, it removes the characterisation and the block, which the next `make` builds again.

Each stage first removes what it writes and everything that later stages make from it, and removes them again if it fails. A failed `make` therefore leaves no older output in build/ that a later step or `signoff run` could take for current. build/stages.tsv holds the wall and core time of each stage of the last `make` run, which `.ci/run` prints after `make check`.

`.ci/run` installs the system packages that it needs, runs `make check` with an empty HOME, and prints the stage times and signoff/pending.

## Tools

| Tool | Version used | Used for |
|---|---|---|
| `signoff` | 1.6c | Sign-off of the library. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| IHP SG13G2 process kit | in `$PDK_ROOT/ihp-sg13g2` | Layers, rules, device models, the kit's DRC deck and cells for comparison |
| KLayout Python module (`klayout.db`) | 0.30 | Layout generator |
| Magic | 8.3 | LEF views, and extraction inside `signoff extract` |
| Netgen | 1.5 | LVS inside `signoff run` |
| ngspice | 45 | Characterisation and benches |
| OpenROAD | 26Q2, with OpenSTA | Placement, routing, parasitic extraction and timing of the column block |
| OpenROAD flow scripts | in `$FLOW_HOME` | The ihp-sg13g2 platform's RC rules and GDS layer map, read where they lie |
| Python | 3.11 with `klayout` and `numpy`, from `$PYTHON_EXE` | Generator, characteriser and tests. build/venv adds the pinned `jinja2` and `pytest` of requirements.txt |
| Icarus Verilog | 13 | Tests of the generated Verilog models |

The plan names klayout-pex for extraction, which needs Python 3.12. Extraction is therefore `signoff extract` (Magic), which writes build/extracted/NAME.spice.

## Layout

| Path | Contents |
|---|---|
| `template/` | The slice template |
| `opwor/layout/` | The generator: skeleton, device rows, wires and vias |
| `opwor/views/` | The LEF writer (a Magic Tcl script and its driver), the Liberty reader and the Verilog writer |
| `opwor/char/` | The characteriser, its deck templates and the Liberty writer |
| `opwor/block/` | The block driver that `make block` runs, the block's own checks and the ngspice comparison of its worst path |
| `opwor/proof/` | The ratio, static and skewed-corner benches of the pseudo-NMOS NOR, which `signoff run` calls as commands |
| `opwor/study.py` | The wide-gate study: decks, measurements, the `wide_gates` bench that `signoff run` calls, and the writer of doc/study/wide_gates.rst |
| `opwor/sizing.py` | Runs a wide gate's sizing deck, `cells/NAME/sizing.sp`, at tt and ss (`python -m opwor.sizing NAME`, after `make study`) |
| `cells/NAME/` | `layout.py`, the schematic `NAME.spice`, the behavioural model `model.v`, the characterisation description `char.toml`, and a wide gate's sizing deck `sizing.sp` |
| `blocks/` | The column block's hand-written netlist and its timing constraints |
| `flow/` | The OpenROAD scripts of the block (place and route, timing) and the KLayout script that streams its GDS |
| `benches/` | ngspice benches that `signoff run` runs at every corner, directly or through `opwor/proof/` |
| `lef/` | Committed LEF views, generated by `make lef` and copied by `make views` |
| `lib/` | Committed Liberty libraries, one for each corner, generated by `make lib` and copied by `make views` |
| `verilog/` | Committed Verilog models with specify blocks, generated by `make verilog` and copied by `make views` |
| `signoff/` | `opwor.toml`, the locked `opwor.limits.toml`, and `pending` |
| `tests/` | pytest tests, with their own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and fault patches in `tests/faults/` |
| `doc/` | User guide, design review, CI budget, and the wide-gate study in `doc/study/` |
