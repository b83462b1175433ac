# CI step times

Measured with `env HOME=<empty folder> CI=true taskset -c 0,1 .ci/run` on a fresh clone of commit 21b4b3e with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. Two fresh-review helpers ran on other cores of the machine at the same time. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 3 | 6 min with the build |
| build | 154 | |
| unit tests (186 in ctest) | 5 | 2 min |
| netlist extraction by `signoff extract` | 4 | |
| crosscheck of hd inv_2 at tt (3 ngspice decks) | 12 | |
| characterisation of the tt sample, hd and hdll inv_2 side by side | 15 | 12 min for 12 cells |
| sign-off of hd and hdll | 10 | 8 min |
| sign-off of the interconnect models: stack and xsection benches (FEM and BEM) at tt, ss and ff | 205 | 18 min for every interconnect bench |
| the faults `slab_permittivity` (build 13 s), `image_charge_spread` (build 19 s, xsection bench at 3 corners, 105 to 126 s each) and `image_charge_stripline` (build of `esker_tests` 56 s, 32 of 38 ccache hits) | 365 | 10 min for four faults |
| whole `.ci/run` | 780 | under 60 min |

The cross-section bench at 3 corners is the largest step and grows with the hybrid solver. Its fault entry runs the whole bench again, where the plan counted seconds for one cross-section, because sign-off runs a spec row's bench as it stands.

An estimate, not a run: the six cells of a library have about 18 pairs of arc and side state, so the 12 cells at tt on grids of about 120 points come to roughly 4,300 transients. At 0.1 s a transient, more than the 12 s for 120 transients and the model load seen here, that is about 4 minutes on 2 cores, inside the 12 minutes of the budget.
