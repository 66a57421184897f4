# pairloom

pairloom is a typed Python generator of RF and analog cells for IHP SG13G2. Every primitive is a frozen
dataclass with unit-checked parameters, and it writes its SPICE subcircuit, its GDS and its LEF from that one
description. Its first user is a programmable inductively degenerated common-source LNA for 2.405 to
2.480 GHz.

## Set-up and use

On a fresh machine of our kind, two commands do all the set-up:

```
make          # creates .venv and .venv-pex, builds every view into build/ (SPICE, GDS, LEF, KLayout-PEX netlists),
              # sizes the LNA and writes its sensitivity table
make test     # the sizing, unit tests, the layout check, the kit-LVS stand-in, then `signoff run` on every configuration
```

After `make`, `signoff run signoff/primitives.toml` and `signoff run signoff/lna.toml` find every file they
read. make looks for Python 3.11 (.venv) and Python 3.12 (.venv-pex, for KLayout-PEX) as python3.11 and
python3.12 on PATH and then among the pyenv versions, and stops with a message when one is missing. Either can
be named on the command line, for example `make PYTHON312=/path/to/python3.12`.

make runs NumPy and OpenBLAS with their AVX2 kernels on every CPU (NPY_DISABLE_CPU_FEATURES and
OPENBLAS_CORETYPE in the Makefile), because the sizing's result moves with their last-bit rounding, and at that
level it gives the committed description. `make sizing` stops with a message on a CPU without AVX2 and FMA. The
result also depends on the pinned NumPy and SciPy and on the C library's maths functions: `make sizing`
reproduced it on Debian 13 with glibc 2.41 on 2026-12-25, and no other C library has been tried. A
`python -m lna.sizing` run outside make uses the CPU's own kernels.

Both environments are installed from PyPI with the pins in constraints.txt, every package and its dependencies
included. The one file serves both Pythons, so a package that needs another version on 3.12 has two pins with
environment markers. To move a pin, install into fresh environments without the file, take `pip freeze` of both
and merge it in.

The klayout module is pinned to 0.30.8 in .venv, the release of the klayout binary, because the generator, the
PCell runner and the kit's LVS script pass layouts between the module and the binary. In .venv-pex it is pinned
to 0.30.14, because KLayout-PEX 0.11.1 needs at least 0.30.12 of the module, which runs its 2.5D engine and
resistance extraction, and recommends the fixes of 0.30.13, a release that PyPI doesn't serve here. KLayout-PEX
calls the binary only for the LVS deck, so its warning that the executable 0.30.8 is older than 0.30.13 is expected.

Other targets: `make views` builds the views alone, `make extracted` writes the KLayout-PEX netlists into
build/extracted, `make check-layout` runs `pairloom check-layout` on every cell, `make kit-lvs` runs the kit's own
LVS on the cells that hold an isolbox, and `make sizing` sizes the LNA for its worst corner into build/sizing,
`make sensitivity` writes the sensitivity table into build/sensitivity, and `make commit-views` copies the built
LEF views into views/lef, writes models/spiral.lib for the library's spirals, and copies the sizing's description
and tables and the sensitivity table to lna/ and doc/, writes the bias cell's copy-current window (its rows in
signoff/primitives.toml and doc/bias_window.inc) with `python -m lna.window`, and writes the MIM cells' bench
and rows with `python -m pairloom.mim_bench`, RFIN's load in the start-up bench with `python -m lna.rfin_load`
and the board's parts in the lna's sp and noise benches with `python -m lna.board`.
Two studies run outside `make`, each writing a table that doc/ includes: `python -m lna.feeds --out
doc/feeds.inc` compares gate feeds for Rb, and `python -m lna.startup_blocks --out doc/startup_blocks.inc --work
DIR` gives the bias cell's start-up time against the DC block at RFIN. `make mim-hand`, the last step of `make test`, holds one
decoupling array's capacitance by hand against the bench's figure in the last signoff run, and `make skrf-check`,
after it, recomputes the lna's S21 and S11 at tt through scikit-rf and holds them against the sp bench's figures
in the last run of signoff/lna.toml. `python -m lna.rows_table --run "..." --out doc/lna_rows.inc` writes the
table of every lna row at every corner beside the sizing's model, from that run.

CI runs `.ci/run`, which installs what the project uses, runs `make test` with an empty HOME, prints
`signoff/pending` and fails when a test or a signoff run fails. `make doc` renders the layout pictures of the
design notes.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` (installed on the machine) | sign-off of every cell: the kit's DRC, LVS, extraction, LEF and the benches over corners |
| KLayout 0.30.8 (`klayout` on PATH) | the SG13_dev PCells in batch mode, and layout pictures |
| ngspice, Magic and Netgen | called by `signoff` |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | layers, rules, PCells and models |
| Python 3.11 with pint, klayout, numpy, scipy, pandas, matplotlib, scikit-rf and pytest | the generator and its tests, installed from PyPI into .venv |
| KLayout-PEX 0.11.1 (klayout-pex) in Python 3.12 | our own extraction of the cells that Magic can't extract (the isolated pair, the spirals and the mirror), installed from PyPI into .venv-pex; the rppd, bias and MIM cells are signed off on signoff's Magic extraction, and KLayout-PEX skips the MIM cells, whose cap_cmim devices it doesn't know |

Sign-off is the `signoff` command alone, and only its last line `SIGNOFF PASS` counts as signed off. What is not
met or not built yet stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| pairloom/ | the library (library.py), which lists every cell that the build writes with its parameters, and what reads that list: the command line (cli.py) and the MIM cells' bench (mim_bench.py) |
| pairloom/cells/ | the cells that are signed off, each a primitive or the bias in its guard ring, and their PCell twins, and the lna's schematic (lna_cell.py), which the build writes into build/spice/lna.spice |
| pairloom/checks/ | the layout check, the spiral model's check against a measured spiral, the kit-LVS stand-in, the hand check of a decoupling array, and the KLayout-PEX extraction |
| pairloom/primitives/ | the Primitive base, the primitives (pair, mirror, rppd resistor, guard ring, spiral, MIM array) and the spiral model |
| pairloom/base/ | units, technology data read from the kit, the PCell runner, and the writers of the SPICE, GDS and LEF views |
| lna/ | the LNA's description, its small-signal model, the steering gates' and VDD's study of tolerated impedance, the device data and bias laws it reads, the pad and ESD capacitance, the sizing, the gate-feed and sensitivity studies, the bias cell's copy-current window, RFIN's load in its start-up bench, the reading of that bench and its start-up time against the DC block, the hand calculation of its reference, the board's parts and the post scripts of the lna's sp and noise benches, the scikit-rf check and the table of the lna's rows |
| models/ | the spiral's SPICE model for the library's spirals, written by `pairloom spiral-model` |
| benches/ | ngspice decks that signoff runs on the extracted cells and on the lna's schematic |
| signoff/ | the configurations, the copy of the locked specification and the pending list |
| doc/ | design notes (the primitives, the sizing, the lna at schematic level) and the design review table |
| tests/ | unit tests; tests/cases holds inputs we write, tests/fixtures files taken from elsewhere (the measured SG13G2 spiral among them), tests/faults planted bugs |

The four rooms of pairloom/ are layered in the order of the table: a module imports only from its own room and
the rooms below it, so that no module in a room imports library.py or cli.py. tests/test_imports.py holds that
order and fails on any import circle inside the package.

The specification lives in `signoff/lna.limits.toml`, an equal copy of the locked one.
