# kusrfcells

kusrfcells is a Python library of RF layout primitives for the IHP SG13G2 kit, drawn on klayout.db with its own common-centroid placement and router, and the blocks built from it: a 28 GHz differential cascode Doherty power amplifier (`doherty_pa`) and a low-noise class-A cascode driver (`driver`).

Each cell is described once in Python. Its layout is drawn inside `klayout -zz -r` from the kit's SG13_dev PCells, and its schematic netlist is rendered with jinja2 from the same parameters, so LVS holds the drawn layout to the designed circuit.

## Commands

| command | what it does |
|---|---|
| `make pa` | builds the layouts and netlists, then runs the Doherty PA's sign-off, `signoff run signoff/doherty_pa.toml` |
| `make test` | builds every layout and netlist and the own extractions, then runs pytest |
| `make widespace` | builds the layouts, then checks the width-dependent metal spacing rules of each (`scripts/wide_space.py`; see Known issues) |
| `make extracted` | writes `build/extracted/CELL.spice` for every cell that holds inductors: Magic's netlist of its cut view (`signoff extract signoff/cut.toml`) with the inductor2 instances put back |

Both create the virtual environment `.venv` when it is missing. `.ci/run` is what CI runs: `make test`, then `signoff run` on each of the four configurations (`primitives`, `cascode`, `driver`, `doherty_pa`), and it prints `signoff/pending` at the end.

## Tools

The project needs the machine's `signoff` command, KLayout 0.30, ngspice 45, Magic and Netgen, and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off and none of its checks is repeated here. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which names every row, cell and fault that is not built or not met yet, each with its reason.

Every package that the specification names is served by PyPI and is used as named: numpy, scipy, scikit-rf, gdstk, jinja2, matplotlib and pytest.

## Layout of the repository

| path | contents |
|---|---|
| `kusrfcells/tech.py` | layer numbers from the kit's layer properties, rule values from the kit's DRC rule table, 5 nm grid |
| `kusrfcells/kit.py` | SG13_dev PCell variants, with pins, rings and emitter windows read from their own shapes |
| `kusrfcells/place.py` | cross-quad patterns and centroid arithmetic |
| `kusrfcells/primitives/` | `hbt_array`: differential npn13G2 pair in cross-quads with rppd emitter ballast and base resistors; `strip`: a row of kit devices wired through one track per net; `bias`: the cascode cells' bias networks as strips; `mim_array`: two ratioed cap_cmim capacitors in a common-centroid grid inside a ring of dummies; `spiral`: one kit inductor2 in a substrate ring; `section`: the quarter-wave CLC cells `qw_t1` and `qw_t2`; `line`: the TopMetal2 line of the model's resistance check |
| `kusrfcells/blocks/` | `cascode`: differential cascode on a ballasted quad array, with its stabilisation and bias networks (`cascode_main` in class AB, `cascode_aux` in class C) |
| `kusrfcells/cut.py`, `kusrfcells/extracted.py` | cut views of the cells that hold inductors, and the composer of their own extraction |
| `kusrfcells/centroids.py` | centroid check of the quads and of the MIM arrays in a built GDS |
| `kusrfcells/widespace.py`, `scripts/wide_space.py` | the check of the width-dependent metal spacing rules M1.e, M1.f, Mn.e and Mn.f in a built GDS, and its KLayout entry point |
| `kusrfcells/rf/` | bench post-processing and command benches: S-parameters and mixed mode (`sparams`), ideal bench matching (`tuning`), the power bench (`power`, `power_bench`), the DC spread bench (`dc_bench`), the loop inductance stand-ins and their bench (`loops`, `loop_bench`), the MIM array's capacitance bench (`mim_bench`), the inductor2 model and coil sizing (`spiral`), the quarter-wave sizing and load modulation (`doherty`) |
| `models/` | `inductor2.lib`, the project's lumped model of the kit's inductor2 (`doc/datasheets/inductor2.rst`), whose sheet resistance `signoff/models.toml` holds to Magic's extraction |
| `benches/` | ngspice decks, bench circuits and drive plans (`doc/benches.rst` describes them) |
| `scripts/build_gds.py` | the KLayout entry point that writes `build/gds/CELL.gds` |
| `netlist/` | committed schematics, held equal to `build/netlist/` by signoff's `[[rebuilt]]` check |
| `signoff/` | configurations, the copied lock (`*.limits.toml`, never edited) and `pending` |
| `doc/` | design review, bench manual, primitives, design studies, reports and runs |

Code that runs inside KLayout uses only klayout.db, pya, numpy and the standard library, because KLayout runs the system Python and not the virtual environment.

## Lock

The specification's corners and rows are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and committed unchanged. `signoff lock` compares the copies.

## Known issues

The kit's KLayout deck, which signoff's drc check runs, misses faults of the width-dependent spacing rules (M1.e, M1.f, Mn.e and Mn.f: a larger space beside a line wider than 0.3, 0.39 or 10 um over a parallel run of more than 1 or 10 um) between two lines that are both wider than the rule's width. signoff's drc check passed `bias_main`, `bias_aux`, their tiles and both cascode cells while each held M2.e faults, a 0.49 um base pad 0.235 um from a 1.55 um emitter plate over 1.03 um, and while the cascode cells each held an M5.f fault, two output RC plates wider than 10 um 0.4 um apart. The kit's `run_drc.py`, run here on `bias_main` in deep and in flat mode, found no M2.e either. The deck separates each metal from its own part wider than the width; in KLayout's Python the same separation of `bias_main`'s Metal2 gave no pair where a plain space check with the same run gave two.

The project's own check of these eight rules stands in: `make widespace`, `kusrfcells/widespace.py`. `make test` runs it on every layout in `build/gds` and fails on any fault (`tests/test_widespace.py`). Its tests hold drawn cases at and just past each rule's width, space and run, and two planted patches, one for each kind of fault that it found in the cells. It does not check the recommended rule TM2.bR.

No cell has a known miss of these rules now.
