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
| sw_cstage | C-element stage: static C-element with keeper, and the inverter on R | 12.96 um, the ring-stage width | Signed off for the drawn and model checks, characterised, and routed in the block. Its Charlie rows pass at tt and ss. |
| sw_norl | NOR stage, Left configuration: K decays during a wait | 12.96 um | Signed off for the drawn and model checks, characterised, and routed in the block. |
| sw_norr | NOR stage, Right configuration: K held at VDD | 12.96 um | Signed off for the drawn and model checks, characterised, and routed in the block. |
| sw_rstage | reset-loadable stage, the macro's: the sw_norl core with RST and LD | 12.96 um; it sets the ring-stage width | Signed off for the drawn and model checks, characterised with its RST and LD arcs, and routed in the block. Its reset and held-K rows pass at tt and ss. |
| sw_tapcap | tap and end cap | 0.96 um | Signed off for the drawn checks, and the block's end cap. Its Liberty gives area only. |
| sw_ring17c, sw_ring17l, sw_ring17r | study rings of 17 sw_cstage, sw_norl or sw_norr, folded into rows of 9 and 8; blocks with pins Y0, VDD and VSS | 119.04 um, two rows | Tiled by magic/tile.tcl and signed off for drc, lvs, pex and lef. Their ring benches pass at tt and ss. |

Everything else the plan names is listed in signoff/pending until it is built.
Datasheets are in doc/cells; doc/cells/study_rings.rst describes the three
rings, doc/reports/rings.rst gives the 400-lap study of their intervals, and
doc/reports/charlie.rst the Charlie diagram of sw_cstage. Liberty for the
specification's corners is in lib/tt and lib/ss, on the kit's grid and in its
units, and the Verilog models in verilog/ carry the typical corner's delays.
doc/block.rst describes the routed block, sw_block, in which the stages share
rows with the kit's cells.

## Set-up

A new machine needs these before the first command:

| What | Where it comes from |
|---|---|
| IHP SG13G2 kit | `PDK_ROOT` names the folder that holds ihp-sg13g2 (its models, Magic, netgen, KLayout and xschem set-up) |
| OpenROAD flow | `FLOW_HOME` names the flow folder of OpenROAD-flow-scripts with its ihp-sg13g2 platform; `openroad` and `yosys` on PATH |
| `signoff` | the project's sign-off command, on PATH; it comes with the machine, not from this repository or a package |
| Python with klayout and numpy | `PYTHON_EXE`, or python3, for the kit's cell reader and the numpy cross-checks |
| xschem, Magic, netgen, ngspice, KLayout, iverilog, tclsh with tcllib | Debian packages |

`.ci/run` installs what it can: the Debian packages of any of tclsh, make,
patch, rsync, coreutils, git, time, magic, netgen, xschem, ngspice, klayout,
iverilog and tcllib that it does not find, and klayout and numpy with pip
for `PYTHON_EXE` if that Python lacks them. It stops with a message when
signoff, openroad, yosys, the flow's ihp-sg13g2 platform or the kit is
missing, since no package holds them. xschem writes no netlist without a
writable HOME holding .xschem, so the Makefile makes that folder.

signoff judges what the build made and builds nothing. Its last line is its
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything still failing is on the pending list, signoff/pending.

## Commands

On a fresh machine, from the repository root:

    make ring17     # build every slice and ring, run the rings at tt, print their intervals and the pending list
    make check      # unit tests, then signoff run signoff/swdraft.toml

`make ring17` needs no earlier step: it builds the slices and the three study
rings, extracts the rings with `signoff extract`, runs each ring for ten laps
at tt with bench/ring.tcl and prints their intervals, lap times and drift side
by side, then the pending list. `make check` is the test command; CI runs it
through `.ci/run`, which first installs what is missing. The unit tests print
their known failures under Misses: tests/misses lists them, a test and its
reason a line, and they do not fail the run; a listed test that starts to
pass is reported, so that its line can go. `make study` runs the
400-lap study of the rings at both corners outside CI and rewrites
doc/reports/rings.rst and its plots; its run at commit 0219e53 took 51
minutes, six ngspice runs side by side on eight cores. `make charlie` runs
the Charlie bench of sw_cstage at both corners and rewrites
doc/reports/charlie.rst and its plot, two ngspice runs at a time; a timed run
at commit c17664f took 1 min 42 s. `make test` runs the unit tests alone, `make lef`
and `make cdl` copy freshly written LEF and CDL into lef/ and cdl/ for commit,
`make pictures` renders the layout pictures of the datasheets from the built
GDS (tools/cell_picture.py), `make kit_stage` measures the kit reference stage
of bench/kit_stage.sp beside sw_rstage and rewrites doc/reports/kit_stage.rst,
`make rstage` runs sw_rstage's reset, nor and held-K benches at both corners
and rewrites doc/reports/rstage.rst, and `make reports`
rewrites the generated pages in doc/reports from their benches.

`make block` runs the OpenROAD flow on the routed block into build/block,
where signoff's routed check reads it, and `make block_picture` renders the
picture in doc/block.png from it.

`make lib` regenerates the Liberty: it extracts the cells with signoff
extract, characterises them with char/char.tcl into build/lib, copies the
result into lib/, writes the Verilog models from lib/tt into verilog/, and
rewrites the generated timing sections of the datasheets in doc/cells (between
the markers that char/datasheet.tcl owns). Commit all three after it. `make liberty` does the first two steps only; CI runs it and
signoff's rebuilt check compares build/lib with lib/.

## CI time

char/char.tcl runs one ngspice process a core (`nproc`), each on its own run
folder and one slew of the grid, and prints its CPU and wall time by corner.
`.ci/run` prints the wall time of each step. These are from
`CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 083a7bc
with an empty HOME, while a second clean clone ran the same on cores 2 and 3
and a third ran `make ring17` and `make check` on cores 4 and 5 of the same
eight-core machine:

| Step | Wall | CPU |
|---|---|---|
| install and build | 12 s | |
| characterisation, with extraction | 1547 s | tt 1359 s in 32 ngspice runs (763 s wall), ss 1387 s in 32 (780 s wall) |
| routed block, the OpenROAD flow | 113 s | |
| unit tests | 220 s | |
| signoff run, with the ring, Charlie and sw_rstage benches | 716 s | |
| end to end | 43 min 28 s | not measured |

The second clone, of commit 5f8a504, ended green as well, after 58 min 54 s:
its characterisation took 2203 s and its signoff run 1054 s, with the same
CPU within 16 %, so the three jobs slowed one another on the shared host.
sw_rstage is most of the growth since the last release: its characterisation
deck has 47 input edges against 8 for the other ring stages, and the
characterisation's CPU grew from about 370 s a corner to about 1370 s; its
reset, nor and held-K benches add to the signoff run. The whole run is over the plan's 30 minutes.

The Charlie bench takes about 63 s of CPU at tt and 76 s at ss
(doc/reports/charlie.rst).

## Budget

The plan budgets 30 minutes of CI on two cores, with the ring transients the
largest part. CPU a lap is the ring's ngspice CPU over the simulated time,
times the mean lap; it counts ngspice's start and operating point, which
weigh most in short runs.

| Ring, corner | Two-lap run | CI run, 10 laps | Study, 400 laps |
|---|---|---|---|
| sw_ring17c, tt | 2.53 s | 1.40 s | 1.55 s |
| sw_ring17c, ss | 4.73 s | 2.11 s | 2.19 s |
| sw_ring17l, tt | 7.60 s | 5.39 s | 5.27 s |
| sw_ring17l, ss | 12.80 s | 7.10 s | 7.51 s |
| sw_ring17r, tt | 7.80 s | 5.16 s | 5.05 s |
| sw_ring17r, ss | 8.12 s | 6.98 s | 7.08 s |

The two-lap runs are `taskset -c 0,1 tclsh bench/study.tcl -laps 2` at commit
b154499, two runs side by side; a repeat on two other cores gave from 33 % less
to 53 % more a ring, so on this shared host the figure is good to about a
half. The CI-run column is the ring benches' cpu_per_lap_s from
`CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit fd6b930,
where the six ring runs took 309 s of CPU in all, 5.1 minutes against the
plan's 8. The study is
doc/reports/rings.rst, six runs side by side on eight cores.

## Layout of the repository

| Path | Contents |
|---|---|
| template/ | the slice template, and its check |
| xschem/ | schematics and symbols, the source of truth |
| magic/ | one layout script per slice and ring, the drawing helpers and the tiler |
| bench/ | benches and their Tcl drivers |
| block/ | the routed block: Verilog, flow configuration, constraints and hooks |
| char/ | the characteriser, the Liberty reader and the Verilog and datasheet writers |
| tools/ | the ring interval extractor and the Charlie fitter (Tcl), the plots, and the numpy cross-checks |
| lef/, lib/, verilog/, cdl/ | committed views, rebuilt and compared in CI; cdl/ also holds the script that writes the CDL from xschem's netlists |
| lib/swdraft_openroad.tcl | padding and do-not-touch of the ring stages, by cell name, for any OpenROAD flow |
| signoff/ | swdraft.limits.toml (the locked specification), swdraft.toml, pending |
| tests/ | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere), faults/ |
| doc/ | datasheets, design review, reports |
