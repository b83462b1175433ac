# esker-pi

esker-pi solves sky130 wire cross-sections from first principles, turns their resistance and capacitance into RC ladders, pi models and SPEF, and checks how well a driver's effective capacitance on that pi predicts stage delay. The drivers are six cells of sky130_fd_sc_hd and their sky130_fd_sc_hdll twins, which esker-pi characterises itself with ngspice into NLDM Liberty. Every number in its models comes from its own field solves and ngspice runs. The kit supplies geometry, device models, cell layouts and the reference tables that results are compared with.

So far esker-pi characterises the six drivers, `inv_2`, `clkbuf_8`, `nand3_1`, `a21oi_2`, `xor2_1` and the three-state `ebufn_2`, at the tt, ss and ff corners, and signs off both tt libraries. The hdll library lacks `a21oi_2`, because `signoff extract` can't extract the kit's own layout of it, and sign-off's ebufn_2 arcs items and one leakage item of hd `nand3_1` stand on `signoff/pending` for reasons in sign-off itself. It infers the dielectric stack from the kit's Magic tech file and solves cross-sections with finite elements, with boundary elements on the stack's layered Green's function, and with the hybrid of the two, and signs off the stack, each solver's refinement and their spread at all three corners. It turns a wire of a study cross-section into an RC ladder and a moment-matched pi, writes both as SPEF, and signs off OpenSTA's timing of the pi against the ladder at all three corners. It reduces each net to the effective capacitance that its driver sees, times every driver of both libraries on a sample of nets from its own tables and from the kit's, and signs off its stage delay against ngspice of driver, full ladder and receiver at all three corners, with OpenSTA's own timing of the same stages beside it. Four points on 50 um of li, where a weak driver meets the receiver's Miller charge, miss the 5% and stand on `signoff/pending` with their errors. Timed paths and SDF are not built yet; `signoff/pending` lists what is missing.

## Getting started

On a fresh Debian machine with the sky130 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, OpenSTA, Yosys, Magic and `signoff` on the path, two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | installs missing Debian packages, builds `esker-pi`, and characterises the tt sample of both libraries into `build/lib/` |
| `make check` | the same, then the unit tests, the second-simulation checks and the sign-off runs of both libraries and of the interconnect models |

`.ci/run` calls `make check` and prints the time of each step and the pending list.

## Sign-off

The project needs `signoff`, the tested sign-off command of this machine. It simulates the written Liberty again against the kit's extracted layouts and compares it with the kit's own tables. For the interconnect models it runs the project's stack, cross-section, SPEF and stage benches at each corner and holds their figures to the specification's limits. The SPEF and stage benches need OpenSTA (`sta`) on the path, and the stage bench needs ngspice and the netlists of `make extract`. `make check` runs it whole on what was just built:

    signoff run signoff/hd.toml
    signoff run signoff/hdll.toml
    signoff run signoff/interconnect.toml

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason, and `SIGNOFF FAIL` fails `make check`.

## Other targets

| target | use |
|---|---|
| `make models` | grows the grid of every cell at every corner until each interval's midpoint is within 5% or 2 ps of ngspice, writes the libraries to `lib/` and their grid reports to `doc/results/` |
| `make lib` | rebuilds the tt sample on the grid that the committed libraries hold, as CI does |
| `make test` | unit tests only |
| `make crosscheck` | pin capacitance, leakage, energy and ebufn_2's arcs against a second simulation |
| `make settled` | times the arc points of `tests/cases/settled/tt.toml` from a settled cell in ngspice against the committed tt tables, within 5% or 2 ps. A point that misses stands on `signoff/pending` as `esker:settled:LIBRARY/CELL/INPUT-OUTPUT/SENSE/TABLE/SLEW/LOAD/CORNER`, its error first |
| `make pending` | prints the open items |
| `make cases` | writes the study cross-sections in `tests/cases/xsection/` and the disturbed windows in `tests/cases/disturbed/` from the technology LEF |
| `make reports` | writes the stack, plate, cross-section (FEM, BEM and hybrid refinement, their spread, their cost, the disturbed windows) and sample-net reports of every corner to `doc/results/` |
| `make ceff` | runs the stage bench at tt, ss and ff and writes the Ceff tables, each hd driver beside its hdll twin, to `doc/results/ceff_CORNER.md` |
| `make documents` | lists the reference documents' examples with their values beside the project's solves, the closed-form centred stripline first, in `doc/results/documents.md` (no figure of it is gated) |

The characteriser can also be run by hand, for example:

    build/cmake/esker-pi characterise --library hdll --corner ss --cells inv_2 --grow --output build/lib/test.lib

and the field solvers, for example:

    build/cmake/esker-pi stack --corner ss
    build/cmake/esker-pi solve --corner tt tests/cases/xsection/met1_pair_s1x.toml
    build/cmake/esker-pi solve --method hybrid --corner tt tests/cases/disturbed/met1_pair_air.toml
    build/cmake/esker-pi solve tests/cases/documents/centred_stripline.toml

a net, whose SPEF and subcircuit go into the folder named:

    build/cmake/esker-pi net --corner tt --case tests/cases/xsection/met1_single_w1x.toml --wire wire --length 1000 --output build/nets/met1_1mm

and the effective capacitance and stage delay of every stage net, from the own and the kit's tables:

    build/cmake/esker-pi ceff --corner tt

`doc/stack.rst` describes the stack and its plate bench, `doc/field_solvers.rst` the case files (the kit's stack or a case's own), the three solvers, the cross-section bench and the documents' examples, and `doc/interconnect.rst` the ladders, the pi, SPEF and the spef bench, and `doc/ceff.rst` the effective capacitance, the driver waveform, the stage delay and the stage bench.

## Layout

| path | holds |
|---|---|
| `src/` | the C++ sources, one folder a stage |
| `decks/` | SPICE deck templates |
| `config/characterise.toml` | corners, libraries and the cells' functions |
| `config/interconnect.toml` | tech file, technology LEF, case folders, the corners' extract variants, FEM, BEM and hybrid refinement, plate settings, the spef bench's sample nets and the stage bench's drivers and nets |
| `benches/` | the commands that sign-off runs for the interconnect models |
| `tcl/` | OpenSTA scripts |
| `lib/` | generated Liberty, committed |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, test inputs, deliberate test bugs |
| `doc/` | method, results and the design review |
