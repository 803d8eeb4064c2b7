# ursa-lane

ursa-lane is a SKY130 standard-cell library for supplies of 0.5 V and below, and a bus macro
built from it. The library's central cell is a bootstrapped repeater (bsrep) that drives long
shielded wires with gate drive above the supply. The plan of the library is kept in
doc/ and the open items in signoff/pending.

## Requirements

The project runs on a machine with the sky130A process kit under `$PDK_ROOT` and these tools
on the path: Magic, Netgen, KLayout, ngspice, Python 3.11 and GNU make. Python packages are
pinned in requirements.txt and installed into build/venv by make.

The sign-off command `signoff` must also be on the path. It judges what the project builds
and prints a verdict as its last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that every failing item is listed in signoff/pending with its reason.

The drc check of `signoff` runs the kit's sky130A_mr.drc and Magic's rules, and neither holds
the kit's poly.7 (diffusion at least 0.25 um past a gate). The pytest suite runs that rule from
the kit's sky130A.lydrc on every cell with layout/poly7.py, and signoff/pending keeps the item
open.

## Commands

| command | what it does |
|---|---|
| `make` | installs what is missing into build/venv and builds the cell layouts, LEF, SITE LEF, the island junction netlists that the bsrep benches include, the shielded segment models, the merged netlists, the Liberty of both corners and the Verilog models |
| `make segments` | draws the 500 um and 1 mm shielded met3 segments, extracts them with Magic and writes their RC models to build/segment |
| `make merged` | extracts bsrep_1, bsrep_4 and rep_inv_4 with `signoff extract` and merges their parallel fingers into the netlists that the configuration signs off on |
| `make liberty` | characterises every cell at tt_025C_0v50 and ss_n40C_0v50 with char/ and writes one Liberty file a corner to build/lib |
| `make verilog` | writes the Verilog models, with specify delays from the typical Liberty, to build/verilog |
| `make check` | runs the pytest suite and `signoff run signoff/ursa_sc.toml` on what was just built |
| `make views` | copies the built LEF, Liberty and Verilog into lib/ and the SITE LEF into template/, for committing |

Everything generated goes to build/, which is never committed. `.ci/run` runs `make check`
from a clean clone.

## Layout

| path | contents |
|---|---|
| template/ | the cell template (rules.toml), its reader and the SITE LEF |
| layout/ | Magic Tcl procedures shared by the generators, and poly7.py, which runs the kit's poly.7 rule on each cell |
| cells/NAME/ | schematic, Verilog model and layout generator of each cell |
| benches/ | SPICE benches and their scripts |
| char/ | the characteriser, which writes Liberty and the Verilog specify delays |
| lib/ | committed LEF, Liberty and Verilog views |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest suite, test cases and planted faults |
| doc/ | datasheet, studies and the design review table |
