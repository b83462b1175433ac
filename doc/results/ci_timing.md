# CI step times

Measured with `env HOME=<empty folder> CI=true taskset -c 0,1 .ci/run` on a fresh clone of commit bc194f6 with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 2 | 6 min with the build |
| build | 80 | |
| unit tests (152 in ctest) | 3 | 2 min |
| netlist extraction by `signoff extract` | 4 | |
| crosscheck of hd inv_2 at tt (3 ngspice decks) | 9 | |
| characterisation of the tt sample, hd and hdll inv_2 side by side | 13 | 12 min for 12 cells |
| sign-off of hd and hdll | 8 | 8 min |
| sign-off of the interconnect models: stack and xsection benches at tt, ss and ff | 104 | 18 min for every interconnect bench |
| the fault `slab_permittivity` (build 9 s with 18 of 19 ccache hits, stack bench at 3 corners) | 12 | 10 min for four faults |
| whole `.ci/run` | 239 | under 60 min |

An estimate, not a run: the six cells of a library have about 18 pairs of arc and side state, so the 12 cells at tt on grids of about 120 points come to roughly 4,300 transients. At 0.1 s a transient, more than the 12 s for 120 transients and the model load seen here, that is about 4 minutes on 2 cores, inside the 12 minutes of the budget.
