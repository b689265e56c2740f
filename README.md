# cuecell

cuecell draws matched analog layout primitives on SKY130 (sky130A) and builds a tunable, fully differential transconductor (`gm_cell`) for the channel filter of a duty-cycled receiver. Every device is drawn by the kit's own Magic generators, and every dummy, tap and guard ring comes from code.

## Set-up

    make
    make test

`make` netlists the xschem schematics and draws every layout into `build/`. `make test` runs pytest, the project's own layout checks and then `signoff run` on each configuration in `signoff/`. The layout checks are `make check-geometry` (matched centroids and closed guard rings, read from each built GDS) and `make check-units` (the unit W, L and count of every extracted device against the schematic). `make study` runs the half-circuit study (sizing and every core testbench at every corner, with 40 mismatch samples) and rewrites `doc/half_circuit_figures.rst`.

`make test` and `make study` run Python in their own virtual environment, `build/venv`, which holds the project and its test extras (`pip install -e '.[test]'`). It is created on first use from the `python3` on the path (or `make PYTHON=...`) and made again when `pyproject.toml` changes. Creating it installs pytest and the `klayout` Python package from the package index. `make` alone uses `python3` directly and does not need pytest.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows. Only a last line of `SIGNOFF PASS` is signed off. |
| Magic, netgen, xschem, ngspice | layout, LVS, netlisting and simulation |
| sky130A under `$PDK_ROOT` | the process kit |
| Python 3.11 or later with the venv module | the library, and the virtual environment of the tests |

`.ci/run` installs make and python3-venv, checks that the tools and the kit are present, runs `make` and `make test` with an empty home folder, and prints `signoff/pending`, the list of every row, cell, view and fault that is not built or not met yet.

## Layout

| Path | Contents |
|---|---|
| `cuecell/layout/` | the kit's device table and rules (`kit.py`), the Magic Tcl writer and runner (`magic.py`), pattern and routing helpers, the primitives (`pair.py`, `mirror.py`, `resistor.py`, `mim.py`, `pnp.py`, `guard_ring.py`) and the cells built from them (`cells.py`) |
| `cuecell/checks/` | matched-set declarations, the geometry check (`geometry.py`), the unit-size check (`units.py`) and the `match` post-processing |
| `cuecell/analysis/` | the ngspice runner (`spice.py`), the sizing model (`sizing.py`), the loop and wake-up measurements and the half-circuit study (`study.py`) |
| `cuecell/netlist.py` | xschem netlisting and the netlist reader that all three parts share |
| `design/gm_cell/` | xschem schematics and symbols, `params.spice` with the operating values (VCM, Io, VCON_MIN, VCON_MAX, cascode biases), and `layout.py`, which places the primitives of each cell |
| `benches/` | ngspice testbenches: `match.sp`, which signoff runs, and `core/`, the half-circuit study's |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `doc/` | reference manual and design review |
| `tests/` | pytest tests, with project-written inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |

The schematic is the one source of every device size. The layout script reads each device's unit W, L and unit count from the xschem netlist by instance name, so layout and schematic cannot drift apart.
