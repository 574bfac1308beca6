# swdraft

Self-timed ring slices for the IHP SG13G2 kit, and the macro sw_ring17, a
17-stage ring holding three tokens that is tiled from them. The slices are row
cells 3.78 um high with Metal1 rails, so they abut the kit's sg13g2_stdcell
cells and place and route like them. The plan is the project's architecture
document and its design review; doc/design_review.rst keeps the review table
in this project's terms.

## Cells

| Cell | What it is | Width | State |
|---|---|---|---|
| sw_cstage | C-element stage: static C-element with keeper, and the inverter on R | 13.44 um, the ring-stage width | drawn, signed off for the drawn checks |
| sw_norl | NOR stage, Left configuration: K decays during a wait | 13.44 um | drawn, signed off for the drawn checks |
| sw_norr | NOR stage, Right configuration: K held at VDD | 13.44 um | drawn, signed off for the drawn checks |
| sw_tapcap | tap and end cap | 0.96 um | drawn, signed off for the drawn checks |

Everything else the plan names is listed in signoff/pending until it is built.
Datasheets are in doc/cells.

## Tools

The build needs the IHP SG13G2 kit under $PDK_ROOT, xschem, Magic, netgen,
ngspice, KLayout, tclsh with tcllib, and `signoff`, the project's sign-off
command. signoff judges what the build made and builds nothing; its last line
is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything still failing is on the pending list, signoff/pending.

## Commands

On a fresh machine, from the repository root:

    make ring17     # build every slice that exists, run signoff, print the pending list
    make check      # unit tests, then signoff run signoff/swdraft.toml

`make check` is the test command; CI runs it through `.ci/run`, which first
installs what is missing. `make test` runs the unit tests alone, `make lef`
copies freshly written LEF into lef/ for commit, and `make reports` rewrites
the generated pages in doc/reports from their benches.

## Layout of the repository

| Path | Contents |
|---|---|
| template/ | the slice template, and its check |
| xschem/ | schematics and symbols, the source of truth |
| magic/ | one layout script per slice, and the drawing helpers |
| bench/ | benches and their Tcl drivers |
| tools/ | cross-check helpers |
| lef/, verilog/ | committed views; lef/ is rebuilt and compared in CI |
| signoff/ | swdraft.limits.toml (the locked specification), swdraft.toml, pending |
| tests/ | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere), faults/ |
| doc/ | datasheets, design review, reports |
