Driver characterisation
=======================

``esker-pi characterise`` writes NLDM Liberty for the driver cells of one library at one corner. It simulates the netlist that ``signoff extract`` writes from the kit's own layout (capacitance only), the same netlist that sign-off simulates again, with the kit's ``libs.tech/combined`` models and the kit's ngspice start-up settings (``ngbehavior=hsa``). Each library keeps the conventions of the kit library it twins, so its tables compare with the kit's entry for entry:

============ ================== =============== ============================
library      kit library        slew thresholds ``slew_derate_from_library``
============ ================== =============== ============================
esker_hd     sky130_fd_sc_hd    20 to 80%       1.0
esker_hdll   sky130_fd_sc_hdll  20 to 80%       0.75
============ ================== =============== ============================

A table's slew index is the real 20 to 80% time divided by the derate, and a transition value times the derate is the real slew again. The input is a straight ramp whose 0 to 100% time is the real slew over 0.6.

Running it
----------

You normally run it through ``make``. ``make lib`` rebuilds the tt sample on the grid that the committed libraries in ``lib/`` hold, which is what CI does. A cell that the committed library lacks is left out of the rebuild and listed, so a cell that growth left out can't come back on the kit's grid. ``make models`` starts from the kit's index values for each cell, grows the grid at every corner, and copies the libraries to ``lib/`` and their grid reports to ``doc/results/``. By hand::

    build/cmake/esker-pi characterise --library hd --corner tt --cells inv_2 \
        --grid-from lib/esker_hd__tt_025C_1v80.lib --output build/lib/esker_hd__tt_025C_1v80.lib

The libraries, corners and the cells' functions are in ``config/characterise.toml``. A cell's arcs and side states follow from its function: every input that can switch an output is an arc, and every state of the other inputs that lets it switch is a side state.

Decks
-----

One ngspice deck is written for each cell and round, in a run folder of its own under ``build/char/LIBRARY/CORNER/CELL/``, from the templates in ``decks/``. The decks of a round run through ``xargs -P``, one thread each. The models are loaded once per deck, and each point is a block that sets the ramp, the load and the input levels with ``alterparam`` and runs one transient.

================ ============================================================
template         holds
================ ============================================================
``cell.sp``      models, netlist, supplies, input sources, loads
``leakage.sp``   one operating point per input state
``transient.sp`` one point: the input rises and falls back, both edges measured
================ ============================================================

Each transient measures both output edges, so a point costs one run. That scheme can't give a three-state enable arc, whose output must start at the other rail with the driver off; ebufn_2 needs a block of its own that holds Z at the other rail until TE_B falls. The step and the stop time of a point follow from the kit's delay and slew at that point, so the long points at large slew and load don't set the length of every run. A measure that fails, is missing or holds no number stops the cell with an error that names the deck and the measure, and the cell is left out of the library.

Measurements
------------

========================= ==================================================================
quantity                  definition
========================= ==================================================================
delay                     input 50% to output 50%
slew                      output 20% to 80%, divided by the library's derate
side state                every state is simulated and the slowest delay and slew are written
input capacitance         charge drawn from the input's source over a full swing, divided by the swing; the median over the grid
leakage                   power from VPWR at each input state, at gmin 1e-21, checked against 1e-24
internal energy           energy from VPWR over the edge, less leakage; the output-rising edge also less the load's C·V²
load index                the total net capacitance, an output pin's own capacitance included
========================= ==================================================================

Leakage is taken at gmin 1e-21 because ngspice's default of 1e-12 on every junction draws more current than the cell leaks. For hd ``inv_2`` with A low, sign-off's leakage items report 6.9 pW at tt at the default gmin, where the committed library holds the converged 0.408 pW, and at ss sign-off reads 4.3 fW at gmin 1e-15 against the 0.11 fW of the committed library (``make study``, listed in ``doc/results/corners.md``). Each state is solved again at 1e-24, and a difference of more than 2% stops the cell. Sign-off's own leakage figure is taken at 1e-15, which is close enough at tt and ff but not at ss.

Internal energy per edge can be negative: with the input rising, charge is pushed back into VPWR through the pull-up's gate capacitance, and it is drawn again when the input falls. OpenSTA adds the load's switching energy itself, so the tables hold only what the cell spends.

Grid growth
-----------

``--grow`` simulates the midpoint of every interval in both axes and at every cell centre, and compares ngspice with bilinear interpolation of the tables there. Where a midpoint misses 5% or 2 ps, the intervals around it are split at that midpoint and the new grid points are simulated. This repeats for at most four rounds and 14 indices an axis. A cell whose midpoints still miss is left out of the library and its worst miss is listed. Two limits are known: a split that would pass 14 indices is not made at all, even where some of the intervals could still be split, and a miss on one arc leaves the whole cell out, where leaving out only that arc would do. Neither bears on ``inv_2``, which has one arc and grows to at most 10 by 12. The reports in ``doc/results/`` give each table's worst midpoint after growth.

Second simulation
-----------------

Sign-off compares pin capacitance, leakage and energy with its own ngspice runs only within a factor of 1.35, so ``esker-pi crosscheck`` compares each with a second simulation at one point, within 20%. Pin capacitance is compared with an AC small-signal run across the input swing, leakage with an operating point of the kit's schematic netlist, and energy with a periodic input over several cycles. ``make check`` runs it on ``inv_2`` of hd at tt.

Corners
-------

The ss and ff libraries are generated by ``make models`` and committed as inputs for the stage and path benches, whatever their kit median. While an ss or ff library misses the 10% kit median it stays out of ``signoff/hd.toml`` and ``signoff/hdll.toml`` and stands on ``signoff/pending``. The tt corner is never dropped: if tt misses the median, the cells that drive the miss are left out and listed by name, and the cause is studied. CI doesn't re-simulate or read the ss and ff libraries; the readers bench, which is not built yet, must read them with the other files written. ``make study`` runs sign-off's reference and arcs checks on all three corners in a configuration of its own and writes ``doc/results/corners.md``.
