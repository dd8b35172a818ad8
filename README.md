# Cadmux

Cadmux is a 7-track standard-cell library for IHP SG13G2 with 1.2 V sg13_lv devices, on
a row height of 2.94 um. It is being built around a static single-phase clocked dual-edge
flip-flop (SSPC DET-FF), which is to be measured after extraction beside the kit's own
sg13g2_dfrbp_1. The flip-flop's topology is settled on its schematic, which is sized against
sg13g2_dfrbp_1 on clock-to-Q and energy per bit (`doc/detff_topology.rst`), and it is not
drawn yet. Every cell is a KLayout PCell written in
Python. Its dimensions come from the kit's rule values (`tech/sg13g2_rules.toml`) and the
row template (`tech/template.toml`), and its width in sites is set in its PCell. The cells
so far are INV_X1, EINV_X1, MUX2_X1, TAP, FILL1 and FILL2 (`doc/cells.rst`), with hand-written
Verilog models in `views/verilog/cadmux7t.v`.

## Set-up and use

On a fresh machine, two commands do all the set-up:

    make
    make test

`make` builds everything that exists so far, which is the GDS of each cell, the library's
LEF, the extraction and the routed block of the row cells (`doc/block.rst`). `make test`
places and routes that block, runs pytest, the sign-off run of the block
(`signoff run signoff/row_block.toml`), the whole sign-off run of the library
(`signoff run signoff/cadmux.toml`, whose benches are `benches/drive.sp`, the DETFF_X1
topology bench `benches/detff_topology.sp` and the benches beside sg13g2_dfrbp_1,
`benches/detff_vs_dfrbp.sp` and `benches/detff_energy.sp`, and whose fault run plants
`tests/faults/mux2_swap.patch` in a copy and expects the logic check to catch it), and then the
sweep (`signoff run signoff/sweep.toml`), printing the time of each step. Both create the
Python environment in `.venv` on first use and install the package into it. The kit is
read from `$PDK_ROOT/ihp-sg13g2`, and the row template is described in `doc/template.rst`.

The following tools must be on PATH: KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA
(`sta`), Yosys, `pdftotext` from poppler, and `signoff`. `signoff` is the project's
sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything which failed is on the pending list.

Other targets are used while working on the library:

| Target | Does |
|---|---|
| `make gds` | writes every layout to `build/gds/` and the library's LEF to `build/lef/` |
| `make gds CELLS=INV_X1` | writes only the named layouts, and leaves the LEF alone because it needs every cell |
| `make lef` | builds the whole library and copies its LEF to `views/lef/cadmux7t.lef`, the committed view that `signoff` checks against a fresh build |
| `make extract` | extracts the layouts with `signoff extract` (`CELLS=` as for `make gds`) |
| `make rules` | rewrites `tech/sg13g2_rules.toml` from the kit's documents (`python -m cadmux.rules`) |
| `make sweep` | builds variant cells at the ends and the middle of every PCell parameter range, with their CDL and LEF, under `build/sweep/` |
| `make sweep-config` | rewrites `signoff/sweep.toml`, the sign-off configuration of those variants, from the PCell ranges |
| `make switch` | runs the switch-level floating-node and contention check (`python -m cadmux.checks.switch`) on every cell schematic with transistors |
| `make block` | places and routes `block/row_block.v` and two empty cores of taps and fill with OpenROAD (`block/flow.tcl`), each in its own folder under `build/block/`, merges each block's GDS and reports its largest device-to-tie distance and its Via1 landings |
| `make detff-study` | reruns the DETFF_X1 topology study: its column plan, minimum CLK pulse widths, ideal-handover comparison and crossed-enable variant, with one ngspice process per run under `build/study/` |
| `make detff-sizing` | runs every DETFF_X1 sizing candidate through the clock-to-Q, energy and topology benches beside the extracted sg13g2_dfrbp_1 (`make kit-extract`), a pool of one ngspice process per run under `build/sizing/` (`JOBS=` sets the pool), and prints the candidate table |

`signoff/pending` lists every item that is still open, one row each with its reason.
CI (`.ci/run`) installs the Debian packages it needs, checks that the tools and the kit
are present, runs `make test` and prints the pending list at the end of every run.

## Repository layout

| Path | Holds |
|---|---|
| `tech/` | the rule table and the template values |
| `cadmux/` | the Python package with the column placer and the PCells, the LEF writer, the sweep, the pin access count, the switch-level check, the DETFF_X1 study and sizing runs, the rule reader, the template check, and the block's tie-distance and Via1 landing counts |
| `cells/` | hand-written CDL schematics, one file per cell |
| `views/` | committed views: the generated LEF and the hand-written Verilog models |
| `benches/` | SPICE decks of the project's own benches |
| `block/` | the routed block: its structural netlist, the OpenROAD flow and the GDS merge |
| `signoff/` | the sign-off configurations of the library, the routed block and the sweep, the locked limits and the pending list |
| `doc/` | the project's documents |
| `tests/` | pytest tests, with the inputs they use in `tests/cases/` and planted-fault patches in `tests/faults/` |
| `build/` | everything built, never committed |
