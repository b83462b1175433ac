# CI step times

Measured with `env HOME=<empty folder> taskset -c 0,1 .ci/run` on a fresh clone of commit dd262f1 with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. Other work ran on the machine's other cores during the run. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 3 | 6 min with the build |
| build | 243 | |
| unit tests (279 in ctest) | 21 | 2 min |
| netlist extraction by `signoff extract` | 5 | |
| crosscheck of hd inv_2 at tt (3 ngspice decks) | 15 | |
| characterisation of the tt sample, hd and hdll inv_2 side by side | 15 | 12 min for 12 cells |
| sign-off of hd and hdll | 12 | 8 min |
| sign-off of the interconnect models: stack, xsection (FEM, BEM and hybrid) and spef benches at tt, ss and ff, run side by side | 509 | 18 min for every interconnect bench |
| the faults `slab_permittivity` (build 13 s), `image_charge_spread` (build 18 s, xsection bench at 3 corners, 227 to 248 s each), `image_charge_stripline` (build of `esker_tests` 76 s, 44 of 53 ccache hits), `transformer` (build 43 s, xsection bench at 3 corners, 232 to 241 s each) and `pi_exchange` (build 20 s, spef bench at 3 corners, 2 to 3 s each) | 806 | 10 min for four faults |
| whole `.ci/run` | 1636 | under 60 min |

The cross-section bench at 3 corners is the largest step, and the two faults that run it again take most of the faults' 13 minutes. Each fault entry runs the whole bench again, where the plan counted seconds for one cross-section, because sign-off runs a spec row's bench as it stands. The faults' time is over the plan's 10 minutes, and the whole run is within its 60. The spef bench and its fault add under a minute.

An estimate, not a run: the six cells of a library have about 18 pairs of arc and side state, so the 12 cells at tt on grids of about 120 points come to roughly 4,300 transients. At 0.1 s a transient, more than the 12 s for 120 transients and the model load seen here, that is about 4 minutes on 2 cores, inside the 12 minutes of the budget. With the characterisation grown to 12 cells, the whole run would come to about 32 minutes on 2 cores.
