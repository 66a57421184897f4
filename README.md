# pairloom

pairloom is a typed Python generator of RF and analog cells for IHP SG13G2. Every primitive is a frozen
dataclass with unit-checked parameters, and it writes its SPICE subcircuit, its GDS and its LEF from that one
description. Its first user is a programmable inductively degenerated common-source LNA for 2.405 to
2.480 GHz.

## Set-up and use

On a fresh machine of our kind, two commands do all the set-up:

```
make          # builds every view into build/ (SPICE, GDS, LEF), creating .venv first
make test     # unit tests, the layout check, the kit-LVS stand-in, extraction, then `signoff run` on every configuration
```

Other targets: `make extracted` writes the KLayout-PEX netlists into build/extracted (creating .venv-pex first),
`make check-layout` runs `pairloom check-layout` on every cell, `make kit-lvs` runs the kit's own LVS on the
cells that hold an isolbox, and `make commit-views` copies the built LEF views into views/lef.

CI runs `.ci/run`, which installs what the project uses, runs `make test` with an empty HOME, prints
`signoff/pending` and fails when a test or a signoff run fails. `make doc` renders the layout pictures of the
design notes.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` (installed on the machine) | sign-off of every cell: the kit's DRC, LVS, extraction, LEF and the benches over corners |
| KLayout (`klayout` on PATH) | the SG13_dev PCells in batch mode, and layout pictures |
| ngspice, Magic and Netgen | called by `signoff` |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | layers, rules, PCells and models |
| Python 3.11 with pint, klayout, numpy, scipy, pandas, matplotlib and pytest | the generator and its tests, installed from PyPI into .venv |
| KLayout-PEX 0.11.1 (klayout-pex) in Python 3.12 | our own extraction of the cells that Magic can't extract, installed from PyPI into .venv-pex |

Sign-off is the `signoff` command alone, and only its last line `SIGNOFF PASS` counts as signed off. What is not
met or not built yet stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| pairloom/ | units, technology data read from the kit, the Primitive base, the writers, the PCell runner, the primitives and the cells, the spiral model, extraction, the layout check and the kit-LVS stand-in |
| models/ | the spiral's SPICE model, written for the description's formulas |
| benches/ | ngspice decks that signoff runs on the extracted cells |
| signoff/ | the configurations, the copy of the locked specification and the pending list |
| doc/ | design notes and the design review table |
| tests/ | unit tests; tests/cases holds inputs we write, tests/fixtures files taken from elsewhere, tests/faults planted bugs |

The specification lives in `signoff/lna.limits.toml`, an equal copy of the locked one.
