# CI step times

Measured with `env HOME=<empty folder> taskset -c 0,1 .ci/run` on a fresh clone of commit 3fbd60c with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. Other work ran on the machine's other cores during the run. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 3 | 6 min with the build |
| build | 210 | |
| unit tests (302 in ctest) | 18 | 2 min |
| netlist extraction by `signoff extract` (11 cells) | 6 | |
| crosscheck of hd inv_2 (10 s), hd ebufn_2 (18 s) and hdll ebufn_2 without leakage (15 s) at tt | 43 | |
| characterisation of the tt sample: 6 hd cells (199 s) and 5 hdll cells (119 s) side by side, 1,808 transients | 199 | 12 min for 12 cells |
| sign-off of hd (14 s) and hdll (11 s) | 25 | 8 min |
| sign-off of the interconnect models: stack, xsection (FEM, BEM and hybrid) and spef benches at tt, ss and ff, run side by side | 448 | 18 min for every interconnect bench |
| the faults `image_charge_spread` (build 18 s, xsection bench at 3 corners, 236 to 243 s each), `image_charge_stripline` (build of `esker_tests` 99 s, 45 of 55 ccache hits), `pi_exchange` (build 17 s, spef bench at 3 corners, 2 to 3 s each), `slab_permittivity` (build 11 s, stack bench 1 to 2 s a corner) and `transformer` (build 39 s, xsection bench at 3 corners, 243 to 278 s each) | 858 | 10 min for four faults |
| whole `.ci/run` | 1817 | under 60 min |

The characterisation step prints each cell's transients and the wall time of its decks:

| cell | hd transients | hd ngspice (s) | hdll transients | hdll ngspice (s) |
|---|---|---|---|---|
| inv_2 | 120 | 13.0 | 108 | 12.3 |
| clkbuf_8 | 49 | 14.7 | 49 | 15.3 |
| nand3_1 | 162 | 15.2 | 147 | 15.6 |
| a21oi_2 | 487 | 86.5 | not in the library | |
| xor2_1 | 196 | 32.6 | 196 | 36.1 |
| ebufn_2 | 147 | 36.0 | 147 | 38.1 |

The cross-section bench at 3 corners is the largest step, and the two faults that run it again take most of the faults' 14 minutes. Each fault entry runs the whole bench again, where the plan counted seconds for one cross-section, because sign-off runs a spec row's bench as it stands. The faults' time is over the plan's 10 minutes, and the whole run is within its 60, with 30 minutes left for the stage, path, readers and Magic benches still to come. The characterisation of 11 cells takes 3.3 minutes of the 12 budgeted, because most arcs keep the kit's 7 by 7 grid, and only inv_2, the A arc of hd nand3_1 and the arcs of a21oi_2 grew.
