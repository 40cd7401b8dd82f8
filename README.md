# sedge-forge

sedge-forge is a cell-layout synthesiser for the IHP SG13G2 process and the standard-cell library
that it builds. Each cell starts as a CDL schematic with a generator source that states the
function of every output. OR-Tools CP-SAT places and routes the transistors on a 3.36 um row of
eight 0.42 um tracks (site `sedge_core`, 0.48 um), klayout.db draws the layout on the kit's layers,
and the LEF abstract is written from the GDS. ngspice runs on the extracted layout give the Liberty
files of the typical (tt, 1.2 V, 25 C) and slow (ss, 1.08 V, 125 C) corners, and the Verilog models
take their delays from the typical one. The first family is the arithmetic cells of a multiplier's
partial-product tree.

## Cells

| cell | function | sites |
|---|---|---|
| `sedge_inv_1` | Y = !A | 3 |
| `sedge_buf_2` | X = A | 5 |
| `sedge_tie_1` | HI = 1, LO = 0 | 4 |
| `sedge_xor2_1` | X = A ^ B | 8 |
| `sedge_mux2_1` | X = S ? A1 : A0 | 10 |
| `sedge_tap_1` | well and substrate ties | 3 |
| `sedge_fill_1` | row fill | 1 |

The widths are those of the committed `lef/` files. The committed views are `lef/`, `lib/` and
`verilog/`, each written by the build. `doc/manual.rst` describes the row template,
the synthesiser and the characterisation, and `doc/design_review.rst` lists the known faults of the design and what
covers each.

## Use

    make         # installs missing Python packages, builds the library views and the block
    make test    # pytest, then the sign-off run
    make bench   # the build benchmark: every cell built again from scratch, one at a time

The build needs Python 3.11 (`make` installs the packages of `requirements.txt` where they are
missing), the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, and the `signoff` command, whose
`signoff extract` writes the netlists that are characterised. The block `central_cells` is placed
and routed by OpenROAD-flow-scripts from `$FLOW_HOME` on the library's own platform, which the
build writes into `build/platform/sedge`. `make test` also calls OpenROAD, KLayout, Magic, Netgen
and Icarus Verilog.
`make rules` rewrites the committed rule table `tech/sg13g2_rules.json` from the kit's DRC deck.

## Sign-off

The project needs the `signoff` command, which judges every view: `signoff run signoff/sedge.toml`
runs the kit's DRC, abutment, LVS, extraction, LEF, originality and the other checks of the
configuration. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failures that all stand on the pending list `signoff/pending`, which names
every cell, view and study row not built yet. `signoff/sedge.limits.toml` and the pending list
are locked specification files: the pending list may only lose or narrow rows.
