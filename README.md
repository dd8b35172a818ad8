# Cadmux

Cadmux is a 7-track standard-cell library for IHP SG13G2 with 1.2 V sg13_lv devices, on
a row height of 2.94 um. It is built around a static single-phase clocked dual-edge
flip-flop (SSPC DET-FF), which is measured after extraction beside the kit's own
sg13g2_dfrbp_1. Every cell is a KLayout PCell written in Python and drawn from one table
of rule values (`tech/sg13g2_rules.toml`). The first cells are INV_X1, EINV_X1, TAP,
FILL1 and FILL2.

## Set-up and use

On a fresh machine, two commands do all the set-up:

    make
    make test

`make` builds everything that exists so far, which is the GDS of each cell, the LEF and
the extraction. `make test` runs pytest and then the whole sign-off run
(`signoff run signoff/cadmux.toml`), printing the time of each step. Both create the
Python environment in `.venv` on first use and install the package into it. The kit is
read from `$PDK_ROOT/ihp-sg13g2`, and the row template is described in `doc/template.rst`.

The following tools must be on PATH: KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA
(`sta`), Yosys, `pdftotext` from poppler, and `signoff`. `signoff` is the project's
sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything which failed is on the pending list.

Other targets are used while working on the library:

| Target | Does |
|---|---|
| `make gds` | writes the layouts to `build/gds/` (`make gds CELLS=INV_X1` for one cell) and the library's LEF to `build/lef/` |
| `make lef` | copies the built LEF to `views/lef/cadmux7t.lef`, the committed view that `signoff` checks against a fresh build |
| `make extract` | extracts the cells' layouts with `signoff extract` |
| `make rules` | rewrites `tech/sg13g2_rules.toml` from the kit's documents |
| `make template-drc` | builds the template test cell in abutted rows and checks it with the kit's DRC deck |

`signoff/pending` lists every item that is still open, one row each with its reason.
CI (`.ci/run`) installs the Debian packages it needs, checks that the tools and the kit
are present, runs `make test` and prints the pending list at the end of every run.

## Repository layout

| Path | Holds |
|---|---|
| `tech/` | the rule table, its reader and the template values |
| `cadmux/` | the Python package with the PCells and the project's checks |
| `cells/` | hand-written CDL schematics, one file per cell |
| `views/` | committed generated views |
| `benches/` | SPICE decks for the project's own benches |
| `block/` | the routed test block |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the project's documents |
| `tests/` | pytest tests, their inputs and planted-fault patches |
| `build/` | everything built, never committed |
