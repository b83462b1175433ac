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

You normally run it through ``make``. ``make lib`` rebuilds the tt sample, every cell of both libraries, on the grid that the committed libraries in ``lib/`` hold, which is what CI does. A cell that the committed library lacks is left out of the rebuild and listed, so a cell that growth left out can't come back on the kit's grid. ``make models`` starts from the kit's index values for each cell, grows the grid at every corner, and copies the libraries to ``lib/`` and their grid reports to ``doc/results/``. By hand::

    build/cmake/esker-pi characterise --library hd --corner tt --cells inv_2 \
        --grid-from lib/esker_hd__tt_025C_1v80.lib --output build/lib/esker_hd__tt_025C_1v80.lib

Cells and arcs
--------------

The hdll library holds no ``a21oi_2``. The hdll kit ships its schematics only as CDL, which writes the A1 and A2 nfets of ``a21oi_2`` as one ``m=2`` stack with a shared middle node, while its layout has two stacks with a middle node each. ``signoff extract`` matches the layout against that CDL and refuses it (5 nfets against 3, 11 nets against 10), so there is no extracted netlist to characterise that sign-off would simulate again. The hd twin has the same two stacks in its layout and extracts, because the hd kit's SPICE netlist draws them the same way. The cell stands on ``signoff/pending``.

The libraries, corners and the cells' functions are in ``config/characterise.toml``, with ``three_state`` naming the condition that turns an output off (``TE_B`` for ``ebufn_2``). A cell's arcs and side states follow from its function. Every input that can switch an output gives an arc, and every state of the other inputs that lets it switch is a side state. An input that can move the output either way gives two arcs, one for each timing sense, as the kit writes ``xor2_1``. An input of the three-state condition gives an enable arc (``three_state_enable``) and a disable arc, and the side states of the other arcs are those in which the output is on.

=============== ============================================ ========================
cell            arcs                                         side states simulated
=============== ============================================ ========================
``inv_2``       A                                            1
``clkbuf_8``    A                                            1
``nand3_1``     A, B, C, each with the other two high        3
``a21oi_2``     A1, A2, and B1 with every state of A1 and A2 5
                that keeps Y free to switch
``xor2_1``      A and B, each positive and negative unate    4
``ebufn_2``     A with TE_B low, the TE_B enable with A low  3
                and with A high
=============== ============================================ ========================

Decks
-----

One ngspice deck is written for each cell and round, in a run folder of its own under ``build/char/LIBRARY/CORNER/CELL/``, from the templates in ``decks/``. The decks of a round run through ``xargs -P``, one thread each. The models are loaded once per deck, and each point is a block that sets the ramp, the load and the input levels with ``alterparam`` and runs one transient for each input edge.

========================== ============================================================
template                   holds
========================== ============================================================
``cell.sp``                models, netlist, supplies, input sources, loads, the hold of a three-state output
``leakage.sp``             one operating point per input state
``transient.sp``           one point: a run with the input rising and a run with it falling
``enable.sp``              one point of an enable arc: a run turning the output on from the other rail, and a run turning it off
``output_cell.sp``         a three-state output swung by a source of its own, with the driver off
``output_capacitance.sp``  one state of the inputs that keeps the output off
========================== ============================================================

Each edge starts from a settled cell. The input source holds the edge's first level until the ramp, and the run starts from the operating point of the input levels before the edge, so every inner node of the cell is at its DC level. A cell on a chip that has been idle switches this way. An edge that closely follows the opposite edge can find some inner nodes still charged. Its delay can then be shorter than the table's while its output slew is longer, as in ``a21oi_2`` with Y rising at a large input slew. In ``a21oi_2`` the node between the A1 and A2 pfets and the B1 pfets is such a node, and in ``xor2_1`` the node in the series pull-up.

An enable arc needs its output to start at the other rail with the driver off. The enabling run therefore holds each three-state output at a rail through a conductance of 1 S that falls to zero over 1 ps at the start of the input ramp, so the driver turns on into an output still at the other rail and nothing is left across the output afterwards. The disabling run starts with the driver on and the output driven, and turns the driver off. Its measure of an output crossing after that edge must fail. If the output does cross, something other than the driver moved it, and the cell stops with an error.

The step and the stop time of a point follow from the kit's delay and slew at that point, so the long points at large slew and load don't set the length of every run. A measure that fails, is missing or holds no number stops the cell with an error that names the deck and the measure, and the cell is left out of the library. The disabling edge's crossing is the only measure allowed to fail.

The command prints each cell's transient count and the wall time its decks spent in ngspice, and the grid report gives both per cell.

Measurements
------------

========================= ==================================================================
quantity                  definition
========================= ==================================================================
delay                     input 50% to output 50%, the cell settled at the input levels before the edge
slew                      output 20% to 80%, divided by the library's derate
side state                every state is simulated and the slowest delay and slew are written
input capacitance         charge drawn from the input's source over a full swing, divided by the swing; the median over the grid
leakage                   power from VPWR at each input state, at gmin 1e-21, checked against 1e-24
internal energy           energy from VPWR from the start of the input ramp to the end of the run, less leakage; the output-rising edge also less the C·V² of the load index
three-state output        charge drawn from a source on the output over a full swing, divided by the swing, with the driver off; the mean over both edges and every state that keeps it off
load index                the total net capacitance, an output pin's own capacitance included; the deck attaches the index less the pin's capacitance
three-state enable        from the enabling edge of TE_B to the output's 50%, the output starting at the other rail
three-state disable       not written, and listed as left out: once the driver is off nothing moves the output, so there is no crossing to time
========================= ==================================================================

For ``ebufn_2`` the index starts above Z's own capacitance. Z measures 4.70 fF at tt with TE_B high, against the 2.754 fF of the kit's Liberty, because the inner transistors of the output stack, which A drives, join their internal nodes to Z. A grid that starts from the kit's index values is moved onto the measured capacitance, so the attached loads are the kit's own (0.5 fF first). OpenSTA adds Z's capacitance from the written Liberty to the net, so a lookup by total load gives the attached load the tables were run at.

The energy of an enable arc is written for each state of A by its ``when``. The enabling edge goes under the output edge it makes, and the disabling edge goes under the other edge, as the kit writes it. Where Z rises, the energy is taken less the C·V² of the whole index, Z's own capacitance included, because OpenSTA counts the driver's pin capacitance in the net's switching power.

Leakage is taken at gmin 1e-21 because ngspice's default of 1e-12 on every junction draws more current than the cell leaks. For hd ``inv_2`` with A low, sign-off's leakage items report 6.9 pW at tt at the default gmin, where the committed library holds the converged 0.408 pW, and at ss sign-off reads 4.3 fW at gmin 1e-15 against the 0.11 fW of the committed library (``make study``, listed in ``doc/results/corners.md``). Each state is solved again at 1e-24, and a difference of more than 2% stops the cell, unless the two lie within 1e-16 W of each other. At ss a cell draws a few 1e-17 A from VPWR, and the supply's branch current comes out of ngspice in steps of 8.7e-19 A, so the two solves of one state differ by a few such steps (hdll ``nand3_1`` read -4.0e-17 W and 0 W). The value at 1e-21 is written as solved, so some ss states hold a leakage a little below zero. The leakage solves also use an ``abstol`` of 1e-20 and up to 1,000 iterations, because with the defaults hdll ``xor2_1`` at ss with both inputs high settled in a state that drew 30 nW where the converged solve gives 13 fW. Sign-off's own leakage figure is taken at 1e-15, which is close enough at tt and ff but not at ss.

Internal energy per edge can be negative: with the input rising, charge is pushed back into VPWR through the pull-up's gate capacitance, and it is drawn again when the input falls. OpenSTA adds the load's switching energy itself, so the tables hold only what the cell spends.

Grid growth
-----------

Each arc has a grid of its own. ``--grow`` simulates the midpoint of every interval in both axes and at every cell centre, and compares ngspice with bilinear interpolation of the arc's tables there. Where a midpoint misses 5% or 2 ps, the intervals around it are split at that midpoint and the new grid points are simulated. This repeats for at most four rounds. An axis holds at most 14 indices, so when the misses ask for more splits than there is room for, the intervals whose midpoints miss by the most are split first. An arc whose midpoints still miss is left out of the library with its worst miss, and the rest of the cell is written. The reports in ``doc/results/`` give each arc's grid and each table's worst midpoint after growth.

Second simulation
-----------------

Sign-off compares pin capacitance, leakage and energy with its own ngspice runs only within a factor of 1.35, so ``esker-pi crosscheck`` compares each with a second simulation at one point, within 20%. Pin capacitance is compared with an AC small-signal run across the input swing, leakage with an operating point of the kit's schematic netlist, and energy with a periodic input over several cycles, less the C·V² of the load index as the characteriser takes it. An input whose check needs a side state is swept with the three-state output enabled, so A of ``ebufn_2`` is swept with TE_B low, and TE_B itself is swept with A low. The capacitance of Z is checked with the driver off, from a source on Z with no load that is biased across the swing with TE_B at vdd, and C(v) is averaged over the swing and then over A low and A high before it is compared with the ``capacitance`` of Z.

For a cell whose output has a capacitance of its own, the crosscheck also times the arcs again. Sign-off's arcs check attaches the whole load index to the output, but the index of ``ebufn_2`` counts Z's own capacitance (4.7 fF in hd, 5.0 fF in hdll), so sign-off reads every point about 5 fF heavier and misses. Its delay, slew and energy items for ``ebufn_2`` are therefore listed as a ``tool:`` row, and this check stands in for them. The deck (``check_arcs.sp``) attaches the index less the ``capacitance`` of Z in the Liberty, as the characteriser does. It simulates A->Z and the TE_B->Z enable arc on both output edges, one input ramp per run. For the enable arc, Z is held at the other rail through 1 S that falls to zero over 1 ps as the TE_B ramp starts, as in ``enable.sp``. The delay (input 50% to output 50%) and the slew (the library's thresholds, divided by its derate) are compared with each arc's tables at two points of that arc's own grid:

=========== ============================================== ==============================================
point       slew index                                     load index
=========== ============================================== ==============================================
grid        the second                                     the fourth
between     midway between the second and the third        midway between the fourth and the fifth
=========== ============================================== ==============================================

The table is interpolated bilinearly at the point between. A comparison passes within the characteriser's own bound, 5% of the simulated value or 2 ps, whichever is larger, and its difference is reported over the simulated value. A grid with fewer than three slews or five loads, a failed measure or a Liberty without the capacitance of Z fails the check.

``make crosscheck`` (part of ``make check``) runs the crosscheck at tt on ``inv_2`` and ``ebufn_2`` of hd and on ``ebufn_2`` of hdll, and fails when any comparison misses. The hdll kit has no schematic netlist that ngspice reads, so the hdll run is given ``--no-leakage``, and its report says that leakage was not cross-checked. The schematic netlist is no stand-in for a stacked cell either: hd ``nand3_1`` leaks 1.3 to 5.5 times more on it than on the extracted layout in every state with an input low, from the other netlist's junctions. The characteriser's own solve at two gmins is what holds the leakage of such cells. Each run folder under ``--work`` holds its deck and ngspice log, and ``crosscheck.md`` there lists every comparison.

``make settled`` (also part of ``make check``) runs ``esker-pi settled`` on the committed tt libraries. It times the points of ``tests/cases/settled/tt.toml`` from a settled cell with ``check_arcs.sp``, one input ramp per side state, and compares the slowest state with the table's bilinear value within 5% or 2 ps. The points are off-grid output-rising edges of ``a21oi_2`` and ``xor2_1``. A point that misses must stand on ``signoff/pending`` with its measured error, and a listed point that passes fails the check until its row is removed.

Corners
-------

The ss and ff libraries are generated by ``make models`` and committed as inputs for the stage and path benches, whatever their kit median. While an ss or ff library misses the 10% kit median it stays out of ``signoff/hd.toml`` and ``signoff/hdll.toml`` and stands on ``signoff/pending``. The tt corner is never dropped: if tt misses the median, the cells that drive the miss are left out and listed by name, and the cause is studied. CI doesn't re-simulate or read the ss and ff libraries; the readers bench, which is not built yet, must read them with the other files written. ``make study`` runs sign-off's reference and arcs checks on all three corners in a configuration of its own and writes ``doc/results/corners.md``.
