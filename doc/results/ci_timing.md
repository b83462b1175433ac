# CI step times

Measured with `env HOME=<empty folder> CI=true taskset -c 0,1 .ci/run` on a fresh clone of commit fdd43b5 with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. No other job ran on the machine during the run. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 3 | 6 min with the build |
| build | 200 | |
| unit tests (238 in ctest) | 21 | 2 min |
| netlist extraction by `signoff extract` | 4 | |
| crosscheck of hd inv_2 at tt (3 ngspice decks) | 11 | |
| characterisation of the tt sample, hd and hdll inv_2 side by side | 18 | 12 min for 12 cells |
| sign-off of hd and hdll | 10 | 8 min |
| sign-off of the interconnect models: stack and xsection benches (FEM, BEM and hybrid) at tt, ss and ff, run side by side | 560 | 18 min for every interconnect bench |
| the faults `slab_permittivity` (build 11 s), `image_charge_spread` (build 20 s, xsection bench at 3 corners, 265 to 310 s each), `image_charge_stripline` (build of `esker_tests` 63 s, 37 of 44 ccache hits) and `transformer` (build 43 s, xsection bench at 3 corners, 282 to 327 s each) | 957 | 10 min for four faults |
| whole `.ci/run` | 1788 | under 60 min |

The cross-section bench at 3 corners is the largest step. The hybrid took it from 205 s in the run of commit 21b4b3e to 560 s, and the two faults that run it again take 16 of the 30 minutes. Each fault entry runs the whole bench again, where the plan counted seconds for one cross-section, because sign-off runs a spec row's bench as it stands. The faults' time is over the plan's 10 minutes, and the whole run is within its 60.

An estimate, not a run: the six cells of a library have about 18 pairs of arc and side state, so the 12 cells at tt on grids of about 120 points come to roughly 4,300 transients. At 0.1 s a transient, more than the 12 s for 120 transients and the model load seen here, that is about 4 minutes on 2 cores, inside the 12 minutes of the budget. With the characterisation grown to 12 cells, the whole run would come to about 34 minutes on 2 cores.
