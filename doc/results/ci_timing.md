# CI step times

Measured with `HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit 17a3daf with a copy of the shared folder beside it, on 2 cores of this machine, with the Debian packages already installed and an empty ccache. No other work ran on the machine during the run. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 2 | 6 min with the build |
| build | 338 | |
| unit tests (365 in ctest) | 34 | 2 min |
| netlist extraction by `signoff extract` (11 cells) | 11 | |
| crosscheck of hd inv_2 (18 s), hd ebufn_2 (31 s) and hdll ebufn_2 without leakage (25 s) at tt | 74 | |
| characterisation of the tt sample: 6 hd cells (325 s) and 5 hdll cells (194 s) side by side | 325 | 12 min for 12 cells |
| sign-off of hd (18 s) and hdll (15 s) | 33 | 8 min |
| sign-off of the interconnect models: stack, xsection (FEM, BEM and hybrid), spef and stage benches at tt, ss and ff, run side by side | 935 | 18 min for every interconnect bench |
| the faults `image_charge_spread` (999 s), `image_charge_stripline` (145 s, the build of `esker_tests` with 50 of 63 ccache hits), `pi_exchange` (42 s), `pi_exchange_stage` (26 s), `slab_permittivity` (24 s) and `transformer` (1,080 s), run side by side | 1177 | 10 min for four faults |
| whole `.ci/run` | 2939 | under 60 min |

The stage bench took 132 s at tt, 142 s at ss and 131 s at ff, each corner running 11 ngspice decks of 4 transients beside the other benches. Its fault run took 2 s a corner, because every deck found its log in the cache that the main run had filled (`cached_decks = 11` at each corner), so only the patched reduction ran again. The cross-section bench at 3 corners, run again by each of the two spread faults at 313 to 352 s a corner, takes most of the faults' 20 minutes, where the plan counted seconds for one cross-section. The whole run is within its 60 minutes, with 11 minutes left for the path, readers and Magic benches still to come.
