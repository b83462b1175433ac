Effective capacitance and stage delay
=====================================

esker-pi times a stage, a driver cell on one net into one receiver, from the driver's NLDM tables and the net's RC ladder. The driver's tables were characterised into lumped loads, so the net is first reduced to the one capacitance that the driver would see as a lumped load, its effective capacitance (Ceff). The driver's waveform at that Ceff then drives the full ladder, and the receiver's input follows exactly. The same computation runs on the project's own Liberty and on the kit's, and the stage bench holds the own result against ngspice of driver, full ladder and receiver.

The Ceff pi
-----------

The net's ladder (``doc/interconnect.rst``) is loaded with the receivers' pin capacitance of the edge on its far node and with the driver's own output pin capacitance on its near node, and reduced by its moments to a pi (C_near, R_pi, C_far). Both capacitances come from the same Liberty as the driver's tables. An output pin without a capacitance (inv_2 Y) adds nothing; ebufn_2 Z adds the capacitance measured with the driver off (4.696 fF in the hd tt library, 2.754 fF in the kit's). A net without resistance, such as a zero-length net, is one lumped capacitor, and its Ceff is that capacitor.

The driver
----------

The driver follows Qian, Pullela and Pillage. Its output, over a swing normalised to 0 to 1 with time measured from the input's 50% crossing, is a ramp followed by an exponential tail:

=================== ================================================================================
part                definition
=================== ================================================================================
ramp                crosses the delay threshold (50%) at the table's delay at the delay Ceff, as steep as the table's output slew at the slew Ceff (0 to 100% in the slew over 0.6)
tail                from that crossing, 1 - 0.5 exp(-(t - t50) / (R_d Ceff)), the driver resistance into the delay Ceff
driver resistance   R_d, the delay table's slope in load at the delay Ceff over ln 2, because a step through R into a lumped C crosses 50% at R C ln 2
=================== ================================================================================

Both Ceffs start at C_near + C_far. Each step looks the tables up at both, builds the waveform, and drives the pi with it. The delay Ceff becomes the charge delivered into the pi by the 50% time over half the swing, and the slew Ceff the charge delivered between the 20% and 80% times over 0.6 of the swing. The iteration stops when neither changes by 0.01% or more, and it fails after 50 steps with both values in the message. Tables are looked up bilinearly inside the grid and linearly outside it, and a lookup outside the grid is flagged with ``(x)`` in every table that esker-pi prints.

The slope of a bilinear table in load jumps at every grid point, and a driver resistance that jumps made the iteration cycle between two pairs of values on hd inv_2 over 50 um of li. The slope is therefore made continuous: each load interval's slope is placed at the interval's midpoint and interpolated linearly between midpoints. This is exact for a table that is linear in load.

On a pi without resistance both Ceffs are the total, the driver's delay and slew and the receiver's slew are the table's, and the delay's tail is the driver resistance into that total. As R_pi grows the delay Ceff falls towards C_near. The slew Ceff can exceed the total, because the far capacitor, which lags at the 20% point, moves by more than 0.6 of the swing between the two slew thresholds.

The far end
-----------

The driver's waveform is applied as a voltage to the near node of the full ladder, with the receivers' pin capacitance on its far node. The far node's response is exact for the linear network: the nodal system of the other nodes is brought to symmetric form by C^-1/2, and each eigenmode follows the ramp and the exponential tail in closed form. The stage delay is the far node's 50% crossing, which is the driver's delay at Ceff plus the wire delay between the driver output's and the receiver input's 50% crossings. A net without resistance has no wire delay, and its receiver sees the driver's output.

The receiver's input slew is the far node's 20% to 80% time, as a real slew, under a second waveform. The delay waveform's own 20% to 80% time is 0.3 of the ramp plus R_d Ceff ln 2.5, which is not the table's slew, so a lumped load would see the wrong slew (ebufn_2 on 10 um of met1 came out 81% slow in the fresh review's scratch model, row Q1). The slew waveform keeps the ramp and takes a tail that reaches 80% exactly one table slew (at the slew Ceff) after the ramp reaches 20%. The delay keeps its own tail, which the stage bench holds, and the receiver slew is reported beside ngspice's.

``esker-pi ceff`` prints, for every driver and stage net below and each edge and input slew, the load, both Ceffs, the driver resistance, the driver's delay and slew, the wire delay, the stage delay and the receiver's slew, from the own tables and from the kit's:

.. code-block:: sh

   build/cmake/esker-pi ceff --corner tt

The stage bench
---------------

The bench that sign-off runs at each corner times every driver of both libraries on the stage nets, into an inv_2 of the same library, and simulates the same stages in ngspice. It reads the committed libraries in ``lib/`` at every corner, which at tt sign-off's ``rebuilt`` check holds to the library just characterised. The nets are single wires of study cross-sections with their neighbours grounded, and their ladders are built on the corner's own stack, as in the spef bench. No net's load is a grid point of the tables.

=============== ======================================== ========= ============================================
net             cross-section and wire                   length    drivers
=============== ======================================== ========= ============================================
``met1_500um``  ``met1_single_w1x``, ``wire``            500 um    every driver
``met1_1mm``    ``met1_single_w1x``, ``wire``            1 mm      every driver
``met1_2mm``    ``met1_single_w1x``, ``wire``            2 mm      every driver
``li_50um``     ``li_three``, ``middle``                 50 um     every driver
``met3_1mm``    ``met3_single_w1x``, ``wire``            1 mm      every driver
``met1_10um``   ``met1_single_w1x``, ``wire``            10 um     ebufn_2, where Z's own capacitance weighs most
=============== ======================================== ========= ============================================

=========== =========== ===================================
driver      input       other inputs
=========== =========== ===================================
inv_2       A
clkbuf_8    A
nand3_1     A           B and C high
a21oi_2     A1          A2 high, B1 low
xor2_1      A           B low
ebufn_2     A           TE_B low
=========== =========== ===================================

The input slews are 0.075 and 0.4 ns (real 20 to 80% times), which are grid points of no driver's tables. The timing arc is the one whose sense the other inputs give, found by evaluating the cell's function, so xor2_1 with B low is timed by its positive-unate arc. The drivers, nets, slews and receiver are set in the ``[stage]`` table of ``config/interconnect.toml``, and the deck templates are ``decks/stage.sp`` and ``decks/stage_edge.sp``.

One ngspice deck is written for each library and driver, in a run folder of its own under ``$SIGNOFF_DIR`` (or ``build/stage/CORNER``), and the decks run through ``xargs -P``, one thread each. A deck holds every net of its driver side by side, each a copy of the driver's netlist from ``signoff extract``, the wire-only ladder as a subcircuit, and a receiver from the same extraction whose output is loaded by one more inv_2 pin capacitance. One ramp feeds every driver input, and the deck runs one transient for each input slew and input edge, each from the operating point of its first level, so every edge starts from a settled cell. Each run's length and time step come from the own tables at the net's whole load and from the ladder's Elmore delay, never from the pi. A measure that fails stops the bench. A deck's ngspice log is kept under ``build/stage/cache`` by a key made of the deck's text with the project root taken out, the text of the netlists it includes and the kit's spinit, and a later deck with the same key takes the kept log instead of a run. The decks never depend on the pi, so sign-off's fault run on a copy of the project, whose ``build`` folder is copied with it, simulates nothing again and times its patched reduction against the same ngspice values. A log is kept only once every measure of it has been read.

OpenSTA times the same stages with its own delay calculator, from one Verilog netlist and one SPEF file of ``*D_NET`` ladders per library, on the same Liberty (``tcl/stage_timing.tcl``). OpenSTA 3.1.0 takes the value of ``set_input_transition`` as the table's slew index and reports slews in index units, so for hdll, whose ``slew_derate_from_library`` is 0.75, the bench gives it the real slew over 0.75 and multiplies the slews it reports by 0.75.

================================ ==================================================================================== ============
figure                           meaning                                                                              limit
================================ ==================================================================================== ============
``stage.own_bound_ratio``        largest difference of the own Ceff stage delay from ngspice's, over the stage bound    1
                                 (5% of ngspice's value or 2 ps, whichever is larger), listed cases left out
``stage.own_error_pct``          largest difference of the own stage delay from ngspice's over every point, percent     report only
``stage.own_slew_error_pct``     the same for the receiver's input slew                                                  report only
``stage.kit_error_pct``          the same with the kit's tables                                                          report only
``stage.opensta_error_pct``      the same for OpenSTA's delay calculator                                                 report only
``stage.points``                 points timed (library, driver, net, slew and edge)                                      report only
``stage.extrapolated_points``    points whose own Ceff lookup lies outside a table                                       report only
``stage.ngspice_runs``           ngspice decks run                                                                        report only
``stage.cached_decks``           decks whose log came from the cache                                                     report only
``stage.sta_messages``           OpenSTA's warning and error lines                                                        report only
================================ ==================================================================================== ============

The row ``stage_delay`` of ``signoff/interconnect.toml`` holds the first figure at every corner. A point that misses the bound stands on ``signoff/pending`` as ``esker:stage:LIBRARY/DRIVER/NET/EDGE/SLEW/CORNER`` (for example ``esker:stage:hd/nand3_1/li_50um/fall/0.075/tt``, the edge being the driver output's and the slew in ns) with its measured error first, and the bench leaves that point alone out of the figure while it still misses within 0.2 points of that error. If it passes, or drifts further, it counts again and the bench says so. The other points of its driver and net stay in. A driver that a library lacks stands as ``esker:stage:LIBRARY/DRIVER`` and is left out of that library. The fault ``pi_exchange_stage`` plants ``tests/faults/pi_exchange.patch``, which exchanges the pi's near and far capacitors, and sign-off must see ``stage_delay`` fail under it.

``make ceff`` runs the bench at tt, ss and ff on the committed libraries and writes ``doc/results/ceff_CORNER.md``: the worst error of each driver and net beside OpenSTA's, each hd driver beside its hdll twin, and every figure of every point.

Checks
------

================================== ===================================================================================
figure                             test
================================== ===================================================================================
delay Ceff                         ``Ceff.RampIntoOneRcByHand``: a ramp of fixed length into C_near and one RC, against C_near + C_far (1 - 2 tau / T (1 - exp(-T / (2 tau)))), within 1e-6
Ceff limits                        ``Ceff.NoResistanceGivesTheTotal``, ``Ceff.FallsBetweenNearAndTotalAsResistanceGrows``, ``Ceff.ZeroLengthNetGivesThePinCapacitances``
iteration limit                    ``Ceff.OscillatingTableFailsAfterFiftySteps``
tail                               ``Ceff.TailThroughTheResistanceByHand``
table lookup                       ``DriverTables.OffTheGridAndInTheLastIntervalByHand``, on a table whose corners all differ, with hdll's derate; extrapolation flagged
driver resistance                  ``SlopeInLoad.ContinuousAndExactOnALine``
far-end response                   ``FarEnd.OneSectionAgainstClosedForm``: one RC section under a ramp and under decays, one at the section's own rate
receiver slew                      ``Ceff.ReceiverSlewOfALumpedLoadIsTheTables``
worst stage error                  ``StageGate.WorstPickedInBothOrders``, ``StageGate.JustPastEachBound``
listed misses                      ``StageGate.ListedMissStaysOutOnlyWhileItMisses``, ``StageListed.ReadsDriversAndPointsOfTheCorner``
deck cache                         ``DeckCache.KeyFollowsTheTextNotTheRoot``, ``DeckCache.KeptRunIsReusedAndAnEmptyCacheNeverHits``
OpenSTA's slews on hdll            ``OpenStaDerate.SetTransitionIsTheIndexAndSlewsAreTableValues``, ``OpenStaDerate.RcStageMatchesTheSameCellWithoutDerate``
stage delay                        the stage bench itself, against ngspice at every corner
================================== ===================================================================================

Results
-------

The reports ``doc/results/ceff_tt.md``, ``ceff_ss.md`` and ``ceff_ff.md`` were written by ``make ceff`` on revision 8735261. Each bench timed 228 points (6 hd and 5 hdll drivers, 2 slews and 2 edges, on 5 nets and the short ebufn_2 net) in 11 ngspice decks of 4 transients. The worst stage delay error of every point, in percent of ngspice:

======= ================== ================== ================== ================== ================== ==================
corner  hd own             hd kit             hd OpenSTA         hdll own           hdll kit           hdll OpenSTA
======= ================== ================== ================== ================== ================== ==================
tt      +5.38              -14.02             +6.21              +6.07              -14.05             +6.91
ss      +4.22              +31.33             +4.22              +4.32              +27.94             +4.42
ff      +4.36              -36.83             +6.05              +5.79              -29.21             +9.40
======= ================== ================== ================== ================== ================== ==================

The figure that the ``stage_delay`` row holds, with the listed cases left out, is 4.21% at tt (a bound ratio of 0.842), 4.32% at ss (0.864) and 4.36% at ff (0.873). The own misses are all on ``li_50um`` with the output falling, where a weak driver meets a short resistive net: hd nand3_1 and hdll nand3_1 at tt, and hdll nand3_1 and hdll inv_2 at ff. There the receiver's pin capacitance, which Liberty takes over a whole swing with its Miller charge, overstates what the receiver has drawn by the driver's 50% point (design review K4), and OpenSTA misses the same points by more. Each stands on ``signoff/pending`` with its error. The kit's tables are 14% fast at tt, up to 31% slow at ss and up to 37% fast at ff against ngspice of the extracted layouts, in the direction of the kit's own differences from ngspice (``doc/results/corners.md``), so the kit columns are reported and not held. The receiver's slew, which is reported and not held, lies within 17.21% of ngspice at tt (hd clkbuf_8 on ``met1_2mm``, rising), 9.10% at ss and 20.41% at ff (hdll inv_2 on ``li_50um``, rising).
