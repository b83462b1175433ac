# CI step times

Measured with `taskset -c 0,1 .ci/run`, with an empty HOME and `LANG=C.UTF-8`, on a fresh clone of commit 644bd90 with a copy of the shared folder beside it, on 2 cores of an 8-core machine, with the Debian packages already installed and an empty ccache. Sign-off runs of hd and hdll took the other cores for about 2 minutes during the build. The budget column is the plan's, for the whole project on 2 cores.

| step | time (s) | budget |
|---|---|---|
| apt-get update and install | 1 | 6 min with the build |
| build | 148 | |
| unit tests (381 in ctest) | 13 | 2 min |
| netlist extraction by `signoff extract` (11 cells) | 4 | |
| crosscheck of hd inv_2 (7 s), hd ebufn_2 (15 s) and hdll ebufn_2 without leakage (9 s) at tt | 31 | |
| settled arc points of hd (5 s) and hdll (5 s) at tt | 10 | |
| characterisation of the tt sample: 6 hd cells (161 s) and 5 hdll cells (96 s) side by side | 161 | 12 min for 12 cells |
| sign-off of hd (7 s) and hdll (6 s) | 13 | 8 min |
| sign-off of the interconnect models: stack, xsection (FEM, BEM and hybrid), spef and stage benches at tt, ss and ff, run side by side | 325 | 18 min for every interconnect bench |
| the faults `image_charge_spread` (340 s), `image_charge_stripline` (74 s, the build of `esker_tests` with 51 of 65 ccache hits), `pi_exchange` (23 s), `pi_exchange_stage` (17 s), `slab_permittivity` (9 s) and `transformer` (376 s), run side by side | 427 | 10 min for four faults |
| whole `.ci/run` | 1138 | under 60 min |

The times of single faults are read from the file times of their folders under `build/signoff/interconnect/faults/`, from the patch to the last file written. The stage bench took 43 s at tt, 53 s at ss and 53 s at ff, each corner running 11 ngspice decks of 4 transients beside the other benches. Its fault run took 1 s a corner, because every deck found its log in the cache that the main run had filled. The cross-section bench took 105 to 126 s a corner in the main run and in each of the two spread faults, which take most of the faults' time.

The same steps took 2,939 s on 2 cores of a slower machine in the timing run of commit 17a3daf, where the cross-section bench took 313 to 352 s a corner and the faults 1,177 s, past their 10 minutes.
