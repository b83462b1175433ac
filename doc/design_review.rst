Design review
=============

The plan was reviewed before design work by three reviewers who were given only the requirements and the plan, and the plan was fixed after it (rows 1 to 11). A second review of the plan by reading found four more cases (rows R1 to R4, rows 12 to 15 of the shared design review), and a third review, in which one fresh reviewer worked the field-solver chain through a scratch model, found four more (rows 16 to 19). Rows C1 to C3 were found while the drivers were characterised, and row C4 when the written libraries were timed from a settled cell. The characterisation plan as changed by that work (kit start-up settings, leakage gmin, ss and ff libraries kept whatever their median, grid growth, the CI rebuild) was then reviewed by one fresh reviewer who saw only the requirements and the plan (rows V1 to V7). Rows S1 and S2 were found while the stack and the FEM solver were built, and the plan for those parts as built (``doc/field_solvers.rst``) was then reviewed by one fresh reviewer who saw only the requirements and that plan (rows F1 to F7). Rows S3 to S6 were found while the layered Green's function and the BEM were built, and the plan for those parts as built was reviewed in the same way by another fresh reviewer (rows B1 to B6). After the changes of rows S6 and B1, one more fresh reviewer read the changed plan (rows B7 to B10). Rows H1 to H5 were found while the hybrid solver was built, and row H6 after its review, and the plan for it as built (``doc/field_solvers.rst``) was then reviewed by one fresh reviewer who saw only the requirements and that plan, and worked its cases through a scratch model of its own (rows W1 to W9). Rows P1 to P4 were found while the ladders, the pi and SPEF were built, and the plan for them as built (``doc/interconnect.rst``) was then reviewed by one fresh reviewer who saw only the requirements and that plan, and worked its cases through scratch runs of its own with the kit's Liberty, OpenSTA and ngspice (rows N1 to N7). Rows D1 to D7 were found while the other five driver pairs and the three-state buffer were built, and the characterisation plan as changed by that work (``doc/characterisation.rst``) was then reviewed by one fresh reviewer who saw only the requirements and that plan, and worked its cases through scratch runs of ngspice, Magic and OpenSTA (rows E1 to E6). The plan for case files with their own stack, the hybrid's zero-thickness strips and the documents' examples (``doc/field_solvers.rst``) was reviewed by one fresh reviewer who saw only the requirements, that plan, the examples file, its report and the two documents' text copies, and checked the documents' values and the closed form with scratch computations of its own (rows G1 to G12). Rows K1 to K5 were found while the effective capacitance and the stage bench were built, and the plan for them as built (``doc/ceff.rst``) was then reviewed by one fresh reviewer who saw only the requirements and that plan, and worked its cases through a scratch model of its own and scratch ngspice and OpenSTA runs on the project's libraries and the extracted cells (rows Q1 to Q4). Where the part that carries a row is not built yet, the row names that part, and ``signoff/pending`` holds the part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - 1
     - The default hybrid window between two minimum met1 wires spans z = 1.3761 to 1.7361 um, so its horizontal edges lie on slab interfaces and its sides are conductor faces.
     - high
     - One default window per group of facing wires, from mid-slab below to mid-slab above the plane (met1 nominal: 1.2061 to 1.8711 um). Edges on conductor faces are Dirichlet edges; no panels on edges shared by two windows.
     - ``Window.DefaultWindowsForMet1Groups``, ``Window.DefaultWindowOnEveryPlane``, ``Window.EdgeNearInterface``; the xsection bench's three-way spread on ``met1_pair_s1x`` at every corner.
   * - 2
     - The stack equations as first written can't be solved on the installed tech file: diff has no area lines and touches poly, and the level-slab rule left out the gap above the plane (li 0.96, met1 2.22 instead of 3.77 and 3.74).
     - high
     - Cut at poly, li and met1 to met5. Bottom slab from poly's area line, gap slabs from adjacent overlaps, level slabs as the remainder after the slabs below and the gap above. The met5 level and the space above take the met4 to met5 gap's value (row 17).
     - ``StackKit.NominalSlabs`` and ``StackKit.CornerSlabs`` on the kit's file for (), (hrhc) and (lrlc), with met1 at 3.736 and every line used reproduced within 0.1%; ``StackErrors.MissingPolyArea`` names the missing line.
   * - 3
     - hdll's Liberty has a slew derate of 0.75. A real 0.5 ns input slew looked up at index 0.5 instead of 0.667 reads hdll inv_2 rising at 29.7 fF as 0.291 ns instead of 0.346 ns.
     - medium
     - The Liberty reader applies derate and thresholds on both axes, and each written library keeps the conventions of the kit library it twins.
     - ``LibertyKit.HdllInv2RiseAtRealSlew`` reads 0.346 ns by hand calculation on the kit's file; ``LibertyKit.HdllTransitionComesBackAsRealSlew``.
   * - 4
     - The Ceff pi held the wire only, so inv_2 driving 50 um of met1 into an inv_2 reads 59 ps instead of about 73 ps.
     - high
     - The Ceff pi is reduced from the ladder with the receivers' pin capacitance on the far node and the driver's output pin capacitance on the near node. The SPEF ``*D_NET`` stays wire-only.
     - ``Ceff.ZeroLengthNetGivesThePinCapacitances`` (the receiver's 4.46 fF, and ebufn_2's 4.701 fF receiver plus its own 4.696 fF Z); the stage bench with inv_2 into inv_2 on ``li_50um`` and the met1 nets at every corner (``doc/results/ceff_CORNER.md``).
   * - 5
     - The kit indexes ebufn_2's tables by total load including Z's own 2.754 fF, and OpenSTA adds Z's capacitance to the net. With the external load as the index, the lookup reads 140 ps or 88 ps where the stage is about 114 ps.
     - high
     - The load index is the total net capacitance including the output pin's own. The deck attaches the index less the pin's capacitance, and an index that doesn't exceed it is an error. Sign-off's arcs check attaches the whole index (row D5), so its ebufn_2 items stand on a 'tool:' row and ``esker-pi crosscheck`` times both ebufn_2 arcs itself.
     - ``LoadIndex.OutputPinCapacitanceIsPartOfTheIndex`` (3.2537 fF less 2.754 fF, and indices at and below the pin's capacitance rejected); ``TotalLoad.AgreesWithOpenStaOnAnEbufnNet`` (esker-pi's total load of an ebufn_2 net against the load OpenSTA reports for the driver, within 0.01 fF on each edge, and off by Z's own capacitance without it); the stage bench points of hd and hdll ebufn_2 on ``met1_10um`` at every corner, within 4.22% of ngspice (``doc/results/ceff_CORNER.md``, ``make ceff`` on revision 8735261).
   * - 6
     - three_state_disable has no output crossing, since nothing moves Z once the driver is off, so the rule that a failed measure stops the cell would remove ebufn_2 at every corner.
     - high
     - Disable arcs are not written and are listed as left out. The enable block measures a crossing after the disabling edge, which must fail; if it succeeds, the cell stops. Any other failed measure still stops the cell.
     - ``ThreeState.FailedDisableMeasureListsTheArcAndWritesTheCell``, ``ThreeState.OutputThatMovesAfterDisableStopsTheCell``, ``ThreeState.FailedMeasureElsewhereLeavesTheCellOut``; ``make models`` writes ebufn_2 at ss and ff in both libraries.
   * - 7
     - Every cell at three corners with midpoints in CI is about 17,000 transients, past an hour on 2 cores with grid growth.
     - high
     - Step and stop time per point from the expected delay and slew. CI rebuilds the tt sample on the committed grid; grid growth and ss and ff run in ``make models``.
     - ``.ci/run`` prints each step's time; see the CI timing in ``doc/results/ci_timing.md``.
   * - 8
     - A fault planted in a copy can't reuse a CMake build tree tied to absolute paths, and four fresh compiles and bench reruns take 25 to 35 minutes.
     - high
     - Each fault configures and builds only the esker-pi target in a new folder of the copy through ccache, with its base at the project root, and runs one case at tt.
     - The fault ``slab_permittivity``: ``tests/faults/build_esker`` configures ``build/fault`` in the copy and builds only ``esker-pi`` through the copied ccache. ``make check`` prints each fault's build and bench times (13 s with 22 of 23 ccache hits, and 1 to 2 s a corner, in the 2-core CI timing run of commit 21b4b3e).
   * - 9
     - A saturated-ramp driver is 9.4% low for clkbuf_8 into 1 mm of minimum met1 and 23.5% low at 2 mm.
     - high
     - The driver of Qian, Pullela and Pillage, a ramp to 50% and an exponential tail, with a second Ceff for slew.
     - The stage bench: clkbuf_8 and inv_2 of both libraries on minimum met1 at 0.5, 1 and 2 mm and li at 50 um, at tt, ss and ff; clkbuf_8 within 3.91% everywhere and inv_2 within 4.21%, but for hdll inv_2 on ``li_50um`` at ff, 5.07% (row K4; ``make ceff`` on revision 8735261).
   * - 10
     - The kit's tables differ from ngspice on the extracted layouts by 8 to 9% at tt, 13.5% at ss and 15 to 16% at ff, so libraries that match ngspice miss 10% at ss and ff.
     - medium
     - No change to the bound. A library that misses is left out of sign-off and listed as ``NAME:liberty:CORNER/present`` with its median.
     - Sign-off's reference check in ``make check`` (tt) and ``make study``, which wrote ``doc/results/corners.md`` on revision 8735261: hd 7.60, 11.66 and 17.33%, hdll 9.34, 13.10 and 17.26% at tt, ss and ff.
   * - 11
     - The layered Green's function removed images of the source's slab for every field point, leaving a log singularity in the remainder where an image falls inside another slab.
     - medium
     - The subtracted terms are chosen by the slab pair of z and z'. The table builder fails if the spectral tail exceeds 1e-9 at any node.
     - ``Green.KitStackAgainstDirectQuadrature`` (dx = 0, z = 1.700 um, z' = 2.3122 um within 1e-11 of direct quadrature of the whole spectral integral, both ways round), ``Green.SpectralForm`` (the remainder there falls below 1e-12 at the last k), ``Green.TailLimit``.
   * - R1
     - The layered G fills the window interiors with dielectric, and the FEM network of the same region is added on top, so a dielectric-only window over the middle third between wide plates gives 1.2 ε/d instead of ε/d.
     - high
     - Replaced by row 16: joining H - H0 leaves the alternating boundary mode without stiffness. The outside region takes the direct boundary formulation on window panels and the window joins as H.
     - ``Hybrid.DielectricOnlyWindow``, ``Hybrid.OwnDielectricWindowReproducesBem``.
   * - R2
     - The ``*R_NET`` pi is written wire-only, but OpenSTA adds pin capacitance only to ``*D_NET``. A short net with 1 fF of wire and a 4.3 fF receiver is timed at 1 fF from ``*R_NET``.
     - high
     - ``*R_NET`` pi and ``*RC`` values come from the ladder with the pins' capacitance; ``*D_NET`` stays wire-only.
     - The spef bench's ``spef_pin_dominated`` row (1%) on ``met1_10um`` in both libraries at every corner, and ``spef_pi`` on every sample net.
   * - R3
     - The stage and path benches run at three corners but own driver tables exist only where a library passes the kit median, which ss and ff are expected to miss.
     - high
     - ``make models`` generates and commits the ss and ff libraries whatever their median, and only the libraries in sign-off are held to the kit bound. The inv_2 libraries of both kits at ss and ff are in ``lib/``.
     - ``make models``; the stage bench at tt, ss and ff on the committed libraries of each corner; the path bench comes with that bench (pending).
   * - R4
     - The solver-spread and refinement rows compare entries of Cs, but ground capacitance is a row sum. Two minimum met1 wires can pass 2% spread with ground capacitances 11% apart.
     - high
     - Each conductor's ground capacitance is compared too, by the same entry rule, in the refinement and spread figures.
     - ``Capacitance.GroundDifferenceOutweighsEntries`` reports 11.04% for that pair of matrices and ``Capacitance.SpreadIsTheLargerOfBothOrders`` the same in either order; the xsection bench's refinement and spread figures.
   * - 16
     - Joining H - H0 leaves the alternating boundary mode of a window (+1, -1 around it) without stiffness, so the minimum met1 pair in its default window gave unequal ground capacitances and no convergence in a scratch model.
     - high
     - The outside region uses C_out = sym(G^-1 (I/2 + Gn)) on window panels and the window joins as H. Touching windows are merged.
     - ``Hybrid.Met1PairEqualGrounds`` (equal ground capacitances at every step, eigenvalue ratio above 1e-3 at every step, row H2), ``Hybrid.OwnDielectricWindowReproducesBem``; the xsection bench's hybrid refinement and spread rows.
   * - 17
     - The met5 level slab and the space above it have no area line to be solved from.
     - medium
     - They take the met4 to met5 gap's permittivity of the same variant, printed as an assumption.
     - ``StackKit.CornerSlabs`` (3.897 at (), 6.559 at (hrhc), 2.778 at (lrlc)) and ``StackKit.AssumptionInReport``; the met5 cases of the xsection bench solve by FEM, BEM and the hybrid at every corner.
   * - 18
     - Plates on adjacent planes fill the level slabs, so a wrong level permittivity leaves every pair's error unchanged.
     - medium
     - The stack bench also solves a wide plate on each plane over the substrate against its ``defaultareacap``.
     - The ``plate_error`` row of ``signoff/interconnect.toml``; under the fault ``slab_permittivity`` on the met1 level the met2 plate over the substrate reads 2.90% high at tt, 17.77% at ss and 5.59% at ff, and the row fails.
   * - 19
     - The Green's function remainder jumps at a slab interface, where every horizontal conductor face lies, so interpolating across it is wrong by about half its value.
     - medium
     - The remainder is tabulated per slab pair with one-sided nodes on both interfaces.
     - ``Green.KitStackAgainstDirectQuadrature`` (z = z' = 1.3761 um, dx = 0.14 um from either side of the interface, within 1e-11 of direct quadrature), ``Green.TableOffGrid``.
   * - S1
     - The plate bench as planned differences the total capacitance of a plate at two widths. The plate's top face sees open space and carries a charge that grows with the logarithm of the width, so on a correct stack the difference reads 0.14% high for poly, 1.15% for met3 and 2.16% for met5, past the 1% limit (a one-off FEM run of the nominal stack with 100 and 200 um plates).
     - high
     - The bench takes the charge on the plate's lower face only, from the elements below it, and differences that. Every plate then lies within 0.017% of its line at every corner.
     - ``Fem.SeriesSlabsUseLowerFace`` (lower face within 0.002% of the series formula, total charge 0.67% off); the stack bench.
   * - S2
     - The grid was graded by marching a quadrature from the left end of each interval, so a mirror-symmetric pair got a grid whose nodes missed their mirror images by up to 5e-4 um, and ground capacitances 6.8e-8 apart.
     - low
     - The grading is worked out in closed form on each piece between corners, so mirrored sections grid alike.
     - ``Fem.SymmetricPair`` (equal ground capacitances within 1e-9).
   * - S3
     - BEM panels were graded towards their own face's ends only, so the face of the 64 um met4 plate under the met5 wire of ``met5_over_met4_plate`` had panels about 10 um long. The case changed 20.3% over the last BEM step and read 6.4% off FEM (a one-off tt run of the bench while the BEM was built).
     - high
     - Panels are graded towards every conductor corner's x on a horizontal face and z on a vertical one, as the FEM grid is. The case then changes 0.008% over the last step and lies 0.08% from FEM.
     - The xsection bench's ``bem_refinement`` and ``solver_spread`` rows; ``doc/results/xsection_tt.md``.
   * - S4
     - Within one slab pair the remainder's spectral terms depend on z and z' only through abs(z - z') (z - z' across two slabs) and z + z', so a table in (dx, z, z') repeats each value along a diagonal and interpolates in three axes, at about 27 M entries on a 0.01 um step.
     - low
     - Each slab pair is tabulated as two tables in (dx, t), one for each t, and a column in dx. Each table's own 1/k pole at k = 0 is handed to the column under the weight exp(-(ks)^2), because the poles cancel only in the sum. The k integral is taken by Filon's method. Nodes lie on both interfaces of each slab and a table is never used outside its pair, so row 19 holds.
     - ``Green.TableOffGrid`` (within 1e-11 um/aF of the remainder integrated without a table, off the grid and in the last interval); the table size of each ``make reports`` run in ``doc/results/xsection_CORNER.md``.
   * - S5
     - The planned image set of one slab (source, substrate image, first image in each interface) has weights that don't sum to zero where an interface reflects, so its spectral form keeps a 1/k pole at k = 0 and the sum of its logarithms is not its transform.
     - medium
     - The image in the upper interface has a partner mirrored a further 2b above, and the image in the lower interface takes the substrate image as its partner (weight -(1 + reflection)). Across two slabs the transmitted source takes its substrate image. Every set then sums to zero.
     - ``Green.ImageTerms`` (every set sums to zero), ``Green.TwoSlabImageSeries``.
   * - S6
     - The cross-section bench stopped on the first matrix that failed the checks of Section 2.4.2. Under the image_charge fault the BEM of ``li_between_poly_met1_plates`` at ff gave a negative ground capacitance, so the bench printed nothing at ff and sign-off could not count the fault as caught (the CI run of 0bc8802). The stripline half of the fault ran its test from ``build/fault``, which the clean copy does not have.
     - medium
     - Each step that fails the checks, or whose P is not positive definite (then solved by LU), is listed with its case and counted in the bench figure ``unphysical_steps``, held to 0 by the project's row ``physical``. ``esker-pi solve`` still exits with an error on such a step. The fault build copies what it builds over ``build/cmake``, where the test command looks in both copies.
     - The ``physical`` row of ``signoff/interconnect.toml``; sign-off's fault runs of ``image_charge_spread`` and ``image_charge_stripline``.
   * - C1
     - Without the kit's ngspice setting ``ngbehavior=hsa``, the hdll inv_2 library at ss gave a rise delay of 276 ps at slew index 0.4268 ns and 2.756 fF, where sign-off's arcs item, in a sign-off run of that library, gave 290.8 ps, so the ss arcs failed. The same point run by hand with ``ngbehavior=hsa`` gave 290.9 ps.
     - high
     - Every run folder gets the kit's ``libs.tech/combined/spinit`` as its ``.spiceinit``.
     - Sign-off's arcs check at tt in ``make check``, and at ss and ff in ``make study``, all passing.
   * - C2
     - At ngspice's default gmin of 1e-12 the leakage of hd inv_2 with A low reads 6.9 pW, where the cell leaks 0.41 pW (both from sign-off's leakage item at tt in ``make check``). The Liberty would hold mostly gmin current.
     - medium
     - Leakage is taken at gmin 1e-15 and the transients keep the default.
     - ``esker-pi crosscheck`` against the kit's schematic netlist, and sign-off's leakage items.
   * - C3
     - OpenSTA 3.1.0 uses an hdll input slew as the table index without the 0.75 derate, and reports the table's transition as it is, so its slews are 0.75 of the real 20 to 80% time.
     - medium
     - Slews from OpenSTA are converted by the library's derate before they are compared with ngspice or with esker-pi's own lookups.
     - Stage bench, not built (pending row of effective capacitance).
   * - C4
     - Both edges were timed in one pulse, so negative-unate rising outputs of a21oi_2 and xor2_1 were up to 6% fast for a settled cell.
     - high
     - Each input edge runs from its own operating point.
     - ``make settled``
   * - V1
     - Growth leaves a cell out of the committed tt library, but ``make lib`` passes every cell and the rebuild fell back to the kit's grid, so the built library held a cell with no midpoint check that the committed one lacks.
     - high
     - With ``--grid-from``, a cell that the committed library lacks is left out and listed, not an error; only ``--grow`` starts from the kit's grid. A failed run still fails the command.
     - ``Rebuild.CellAbsentFromTheCommittedLibraryStaysOut``.
   * - V2
     - At ss, gmin 1e-15 still gives mostly gmin current: hd inv_2 with A low reads 4.28 fW at 1e-15 (sign-off's leakage item in ``make study``) and 0.111 fW converged (the committed ss library), so the ss library taken at 1e-15 held 38 times the leakage.
     - medium
     - Leakage at gmin 1e-21 and again at 1e-24; a difference of more than 2% stops the cell. Sign-off takes leakage at 1e-15, so if ss joins sign-off its leakage items will disagree at ss for that reason.
     - ``Leakage.TwoGminsMustAgree``; ``esker-pi crosscheck`` at 1e-21 against the schematic netlist.
   * - V3
     - The rule that drops a corner that misses the kit median, applied to tt, would leave a configuration with no corner to judge and an OPEN verdict.
     - medium
     - tt is never dropped. A tt miss leaves out the cells that drive it, listed by name, and is studied.
     - ``doc/characterisation.rst``, section Corners; sign-off's reference check at tt in ``make check``.
   * - V4
     - The committed ss and ff libraries feed the stage and path benches but no CI step reads or re-simulates them.
     - medium
     - The readers bench must read them with every other file written; ``make study`` re-simulates their arcs by sign-off.
     - Readers bench, not built (pending row ``esker:spec:reader_warnings``); ``make study``.
   * - V5
     - The two-edge transient can't give ebufn_2's enable arcs: TE_B rising first is a disable with no crossing, and when TE_B falls Z is already at its rail.
     - medium
     - Built: the deck holds Z at the other rail through a conductance of 1 S that falls to zero over 1 ps at the start of the TE_B ramp. Z's capacitance is taken with TE_B high in a deck of its own, the disable arcs are listed as left out.
     - ``ThreeState.EnableBlockHoldsTheOutputAtTheOtherRail``, ``Arcs.ThreeStateBufferHasEnableAndDisableArcs``.
   * - V6
     - Growth is all or nothing: a split that would pass 14 indices is not made at all, and a miss on one arc leaves out the whole cell.
     - low
     - Built: each arc has a grid of its own, and when the misses ask for more splits than the 14 indices allow, the worst intervals are split first. An arc that still misses takes its cell out with it (row E1), where the issue asked for the arc alone.
     - ``Growth.SplitsTheWorstIntervalsWithinTheIndexCount``, ``ThreeState.ArcThatMissesTakesItsCellOut``.
   * - V7
     - ``make models`` and ``make lib`` shared run folders, and each empties its round folder first, so running both at once deleted the other's runs.
     - low
     - ``make models`` works in ``build/char-models``.
     - Makefile.
   * - F1
     - A fault built one folder deeper than the main build misses ccache on every file, so each fault compiles from scratch.
     - medium
     - None needed: ``build/fault`` lies as deep as ``build/cmake`` and the build is Release without ``-g``, so paths relative to the project root match. The CI timing run got 22 of 23 hits in 13 to 19 s for ``esker-pi`` (18 of 19 in 9 s at bc194f6). The fault build prints its time and its ccache hits.
     - ``make check`` prints the fault's build and bench times.
   * - F2
     - A case cut 5 um from a met5 wire changes 0.09% over the last grid step and passes the refinement row, yet reads 34% low. The domain check was computed and never gated.
     - medium
     - The refinement figure is the larger of the grid change and the domain change at twice the distance. Fewer than three steps is an error.
     - ``Fem.SmallDomainShowsInTheFigure`` (domain change 28.8%), ``Fem.RefinementNeedsThreeSteps``; the xsection bench's figure.
   * - F3
     - The plate bench compares the FEM with lines of the variant it parsed, so a corner that read the wrong variant would still pass (the met1 to met2 gap is 9.545 at ss and 4.082 at tt).
     - medium
     - Each corner's values are pinned by hand in a unit test, the benches print the variant they solved and each plate's tech line (at ss the met2 over met1 plate names line 5670), and a corner on the command line wins over a case's own variant.
     - ``StackKit.CornerGapsByHand`` (gap by hand from each variant's overlap line, met1 level 3.736, 3.583 and 4.286 against a second solve).
   * - F4
     - The extract section holds 73 ``device`` lines with backslash continuations and many sidewall and perimeter lines, which a reader of four keywords would stop on or drop.
     - medium
     - Continuation lines are joined, the four keywords are parsed strictly and every other line is kept with its line number. The stack report counts the kept lines by keyword.
     - ``StackKit.PlateLines`` (every line read is accounted for), ``StackErrors.GarbledLine``; the stack reports in ``doc/results/``.
   * - F5
     - Two wires that touch: of two nets they short through a shared node column, and a zero gap could give a zero cell size.
     - medium
     - Two nets that touch on one plane are an error. Wires of one net may abut, and a zero gap is not a feature, so the smallest cell stays positive.
     - ``Section.TouchingNetsFail``, ``Section.AbuttingWiresOfOneNet``.
   * - F6
     - The plan did not say that the configuration states ``no_liberty``, that the other interconnect rows are pending, or that the reports name their command.
     - low
     - All three hold and are now written in the user guide and the pending list.
     - ``signoff/interconnect.toml``, ``signoff/pending``, the first line of each report in ``doc/results/``.
   * - F7
     - The met3 over met1 residual at ff is -0.74%, written as 0.7%.
     - low
     - Corrected in ``doc/field_solvers.rst``.
     - ``doc/results/stack_ff.md``.
   * - B1
     - A case listed as a spread miss was left out of the figure for good. Listed at 2.3%, mended to 1.5% with its row kept, it could later drift to 9% and the figure would still pass.
     - medium
     - A listed case is left out only while its spread is above 2% and within 0.2 points of its listed spread (read from its row), either way. Back within 2% it counts and is named so the row can go, and moved further from its listed spread it counts and fails the row (a second fresh reviewer found that the first form of the rule left out a case listed at 9% that measured 2.3%). A row without its spread or without a case and corner, a listed name that is not a study case, and a corner with every case left out stop the bench.
     - ``Study.WorstSpreadSkipsListedMisses`` (a 3% spread listed at 3%, 2.8%, 2.7%, 9% and either side of 3.2%, and a mended case), ``Study.ListedSpreadMisses`` (garbled rows fail).
   * - B2
     - h0 is 1/16 of the smallest width, thickness or gap, which is zero for a zero-thickness strip or two abutting wires of one net, so grading from a corner would never leave it.
     - medium
     - None needed: h0 is taken from the widths, thicknesses and gaps that are not zero, as built for the FEM. The plan now says so.
     - ``Bem.CentredStripline`` and ``Fem.CentredStripline`` (zero-thickness strip), ``Bem.AbuttingRectanglesOfOneNet``, ``Section.AbuttingWiresOfOneNet``.
   * - B3
     - The solver reads one triangle of P, so Cs comes out symmetric whatever the other triangle would hold, and the symmetry check of Section 2.4.2 cannot see a lookup that breaks reciprocity.
     - low
     - None needed in the solver: G is symmetric by construction (images and tables are keyed on the unordered slab pair and swap z and z' to one order), so P is assembled from one triangle. The sign of z - z' across two slabs is held by direct quadrature both ways round, and a lookup outside a table is an error.
     - ``Green.KitStackAgainstDirectQuadrature`` (the met1 and met2 point both ways round), ``Green.TableOffGrid`` (lookups past the reach or outside a slab fail), ``Bem.SymmetricAndDominant`` (garbled matrices fail).
   * - B4
     - ``Bem.FaceOnInterface`` stated no tolerance, and the 1e-6 of the Green's function tests had no unit.
     - low
     - The test holds the pair within 0.1% of the same pair with the interface 1 nm higher and lower (measured 0.050% and 0.048%) and within 0.5% of FEM, where the wrong side would move the face's self term by about 9%. The 1e-6 is relative to the value.
     - ``Bem.FaceOnInterface``, ``doc/field_solvers.rst``.
   * - B5
     - Under a grounded ceiling each table's integrand has a 1/k² pole, which handing over only the 1/k pole would leave in place.
     - low
     - None needed in the method: each table hands its whole integrand at its lowest t to the common column, and the poles of both orders are the same at every t. The new test found a table resolution of 48 nodes per scale too coarse out at dx = 5 um under a ceiling, where G has fallen to 2e-6 um/aF and the table was 7.5e-12 um/aF off (3.6e-6 of the value). The resolution is now 96 (6.3e-13 um/aF).
     - ``Green.CeilingAgainstDirectQuadrature``, ``Bem.CentredStripline``.
   * - B6
     - The plan did not say that the image_charge patch opens with lines that call it a deliberate test bug.
     - low
     - The patch opens so, as every fault patch does, and the plan says it.
     - ``tests/faults/image_charge.patch``.
   * - B7
     - The image_charge fault's stripline entry catches nothing if the ceiling's image is kept like the substrate's, since the stripline's one dielectric has no other image.
     - medium
     - None needed: the patch drops the ceiling's image with the interface images, and the plan now says so with the figures each entry gives (39% off the closed form, spreads of 397% to 29,859%).
     - Sign-off's fault runs of ``image_charge_stripline`` and ``image_charge_spread``.
   * - B8
     - P is assembled from one triangle, so a reciprocity slip in its assembly cannot show in the symmetry check of Cs.
     - low
     - None needed, as in row B3: both triangles come from one G, which is symmetric by construction.
     - ``Green.KitStackAgainstDirectQuadrature``, ``Bem.SymmetricAndDominant``.
   * - B9
     - The plan did not say what happens to a Cs that is not finite, and whether ``esker-pi solve`` fails on a P that is not positive definite.
     - low
     - A Cs that is not finite stops the solve and the bench, a check that can't run. ``esker-pi solve`` exits with an error on every step the bench would count, a P that is not positive definite among them. The plan now says both.
     - ``doc/field_solvers.rst``.
   * - B10
     - A committed report named only its command, which reads the same on any tree.
     - low
     - ``make reports`` passes the revision (``git describe --always --dirty``) and every report names it in its first line.
     - The first lines of ``doc/results/*.md``.
   * - H1
     - The direct formulation's free term is 1/2 only where the boundary runs inside one slab. Every horizontal conductor face of the kit's stack lies on an interface, where the layered G's double layer jumps by ε_in / (ε_in + ε_out), so with 1/2 on every panel a met1 wire outside a dielectric-only window came out 1.27% below the BEM.
     - high
     - The free term of each panel is ε_out / (ε_in + ε_out), with ε_in on the side its normal points to, which is 1/2 inside a slab and off every interface, so on every window panel. The plan's I/2 is replaced by this diagonal.
     - ``DoubleLayer.ClosesInKitStack`` (row sums over a closed conductor of 1 minus that term, within 4e-9 at step 2), ``Hybrid.DielectricOnlyWindow`` (1e-6 from the BEM).
   * - H2
     - The joined block's smallest eigenvalue over its largest halves with each refinement step in every healthy case, because the smallest eigenvalue of a nodal block falls with the number of boundary nodes. For the minimum met1 pair it is 1.10e-2, 4.65e-3 and 2.11e-3 over three steps at 16 cells across the smallest feature, so the 1e-3 of row 16 holds over the sequence but is not a property of the method.
     - low
     - The unit test holds the ratio above 1e-3 at every step of its sequence as row 16 asks, and also holds the smallest eigenvalue times the number of boundary nodes steady within 2% per step (534, 530 and 529 aF/um), which a mode without stiffness would break. The bench reports the least ratio of each case's steps and does not gate it.
     - ``Hybrid.Met1PairEqualGrounds``; the cost table of ``doc/results/xsection_CORNER.md``.
   * - H3
     - The technology LEF gives no minimum spacing for poly, so a poly wire has no default window.
     - low
     - A plane without a spacing gets no default window and its wires stay outside as BEM conductors, which the direct formulation handles (the poly plate of ``li_over_poly_plate`` and ``li_between_poly_met1_plates``).
     - ``Window.PolyHasNoWindow``; the two li plate cases of the xsection bench.
   * - H4
     - The hybrid's outside block is dense in the window panels, so its finest step costs more than FEM's in two dimensions. In a one-off ``esker-pi solve --method hybrid`` of ``met1_between_li_met2_plates`` on one core while the solver was built, the finest of three steps from 16 cells across the smallest feature had 1,848 window panels and took 36 s, and a CI run runs the bench at three corners three times.
     - medium
     - The hybrid starts at 8 cells across the smallest feature (``[hybrid] divisions``), one halving coarser than FEM and BEM. The region's inner nodes are solved 64 right-hand sides at a time, and the panel map is sparse. The refinement and spread rows hold it to the same limits as the other solvers.
     - The xsection bench's ``hybrid_refinement_pct`` and ``solver_spread_pct``; the cost table of ``doc/results/xsection_CORNER.md``; the 2-core CI timing run of commit fdd43b5 (1788 s, of which the faults took 957 s against the plan's 10 minutes, listed as ``esker:budget:faults``); ``doc/results/ci_timing.md`` holds the latest such run.
   * - H5
     - A zero-thickness strip has no inside, so the direct formulation has no normal to take on it.
     - low
     - The hybrid takes a zero-thickness strip only inside one window, where the window's FEM holds it as a line of Dirichlet nodes and the direct formulation never sees it, and rejects one outside every window with the case's name. (As first built it rejected every zero-thickness conductor and the centred stripline was a test of FEM and BEM only; the documents' report, whose first row the stripline is, asked for all three solvers.)
     - ``Hybrid.CentredStripline`` (0.26% from the closed form at its fourth step), ``Hybrid.RejectsWhatItCannotSolve``, ``DoubleLayer.RejectsBadInput``; the stripline row of ``doc/results/documents.md``.
   * - H6
     - The check of a window's horizontal edge near an interface exempted the parts where any other window had an edge at the same height, so two windows side by side with their tops within 1 nm of an interface passed as if each lay across the other's edge. Found by reading the window checks after the review.
     - low
     - Only a window on the other side of the edge, below a bottom edge or above a top one, exempts it.
     - ``Window.SharedEdgeIsExempt`` (side by side, in both orders, now fails).
   * - W1
     - A window whose edge lies on a face of the wire inside it passes every window check, but the face borders the outside region. Its panels were dropped as covered by the window, and the FEM gives it no window panel, so its charge went missing: a scratch model of the reviewer's put Cs 54% low with the window's bottom on the wire's bottom face and 11% low with its side on the wire's side.
     - high
     - A conductor face loses its panels only where its dielectric side lies in a window. A face on a window's edge that looks out of the window keeps them, with the free term of its interface.
     - ``Hybrid.WindowEdgeOnAnInsideWiresFace`` (both windows within 0.02% of the BEM).
   * - W2
     - The plan did not say that FEM cuts its grid at the edges of a window of its own permittivity, and said that windows matter to the hybrid only. A jump inside cells would put FEM, the reference of the disturbed cases, 0.8% off at the finest step in the reviewer's scratch model.
     - medium
     - None needed in the method: the FEM grid has lines at the four edges of such a window. The plan now says so.
     - ``Fem.WindowPermittivity``, ``Hybrid.WindowSeriesPlates``.
   * - W3
     - ``Hybrid.DielectricOnlyWindow`` placed its window two spacings from the wire. Further out a window's dielectric barely moves Cs, so the test could pass with the window counted twice (row R1).
     - medium
     - The window now lies one spacing beside the wire, and the test shows by FEM that twice the permittivity there raises Cs by 3.5%.
     - ``Hybrid.DielectricOnlyWindow``.
   * - W4
     - The disturbed cases compare FEM with the hybrid only, and both take the window's box and permittivity from one place, so a fault there would pass both.
     - medium
     - A closed form for both solvers: plates under a grounded ceiling with a window in their gap, two widths differenced, against the series formula of the gap's layers. The ceiling takes the upper plate's top-face charge, which without it reached the lower plate's margins and read 0.5% high in both solvers alike.
     - ``Hybrid.WindowSeriesPlates`` (within 2e-6 by both solvers).
   * - W5
     - An outside elastance or joined block that is not positive definite stopped the hybrid, so under the image_charge fault the bench stopped before it printed its spread, and sign-off's fault run read no value.
     - low
     - Solved by LU, flagged, and counted in ``unphysical_steps``, as the BEM's elastance is. Found by sign-off's fault run at the same time as by the review.
     - Sign-off's ``image_charge_spread`` fault run; a patched copy's bench on ``met1_between_li_met2_plates`` and ``met1_pair_s1x`` read a spread of 405% with 5 unphysical steps.
   * - W6
     - The plan did not say that a window with no area, one that reaches below the substrate and one above a ceiling are rejected.
     - low
     - None needed in the method; the plan now says so.
     - ``Window.WindowWithoutAreaFails``, ``Window.GroundPlaneAndCeiling``.
   * - W7
     - The cost at the same accuracy was measured against the finest BEM step, which the disturbed cases do not have, and a case with no step within the target printed a dash.
     - low
     - For a disturbed case the reference is the finest step of whichever of FEM and the hybrid changed less over its last refinement. A solver that never reaches the target reads "not reached".
     - The cost columns of the disturbed table in ``doc/results/xsection_CORNER.md``; ``Study.CostAtTheSameAccuracy``.
   * - W8
     - The plan did not name the unit test of row 15's pair of matrices.
     - low
     - None needed: ``Capacitance.GroundDifferenceOutweighsEntries`` reports 11.04% for them (row R4). The plan now names it.
     - ``Capacitance.GroundDifferenceOutweighsEntries``.
   * - W9
     - ``--steps 2`` was taken by ``esker-pi solve`` and failed only inside the first solver that refused it.
     - low
     - The command rejects fewer than three steps before it solves anything.
     - ``esker-pi solve --steps 2`` exits with "--steps must be at least 3".
   * - P1
     - OpenSTA 3.1.0 keeps an ``*R_NET`` pi under the rising output transition only, so it times the falling edge from an ``*R_NET`` file at the receiver pin load alone. This is the scratch run of the plan in which one edge had no pi model and a 31 ps delay. On the sample nets the file's falling wire delay reads 0 ps.
     - high
     - The cause is in OpenSTA's reader, and SPEF carries one pi per driver, so the writer is unchanged. The ``spef_pi`` row takes the rising edge from the file and the falling edge from the falling pi given by ``set_pi_model`` and ``set_elmore``. The file's own falling edge is reported as ``spef.rnet_file_fall_ratio`` and listed in ``signoff/pending``.
     - The spef bench at every corner; ``report_dcalc -from [get_pins driver/A] -to [get_pins driver/Y]`` on an ``*R_NET`` prints no ``Pi model`` line for the falling output edge.
   * - P2
     - The issue's list of what must be shown gives the uniform line's pi as C_near = 5C/6 and C_far = C/6. The moments give C_far = y2^2/y3 = 5C/6 and C_near = C/6, as the plan and the sound-on-review line of the first review have it. A test written to the issue's line would hold the exchanged pi, which is the planted fault.
     - medium
     - The test holds the closed form: C_near = C/6, R = 12R/25, C_far = 5C/6.
     - ``Pi.UniformLineAgainstClosedForm`` (1,024 segments, within 1e-5).
   * - P3
     - The design review's row 13 asks that delay and slew from both files agree within 1% on a short net where pin capacitance dominates, and the issue's spef row holds the two at the stage bound only.
     - medium
     - A second row, ``spef_pin_dominated``, holds the driver's delay and slew on every net whose receiver pin capacitance exceeds its wire's at 1%. The bench fails when no sample net qualifies.
     - ``spef_pin_dominated`` at every corner.
   * - P4
     - A net of zero length has no resistance, its moments give y2 = 0, and the pi formula divides by it. Row 4 asks that such a net give Ceff equal to the receiver's pin capacitance.
     - low
     - ``build_net`` rejects a length that is not positive. The Ceff work must take such a net as a lumped load, and its pending row says so.
     - ``Net.RejectsEmptyNets``; effective capacitance, not built.
   * - N1
     - Row P2, found by the reviewer independently. At 16 segments the ladder's C_near is 0.98% above the closed form, so a closed-form test at the bench's N would need a loose tolerance.
     - medium
     - The closed-form test runs at 1,024 segments with a tolerance of 1e-5.
     - ``Pi.UniformLineAgainstClosedForm``.
   * - N2
     - The segment rule can't show "just past 0.1%" on a real net: from 8 to 16 segments every sample net changes by 0.005 to 0.022%, so N is always 16 and the doubling limit is never reached.
     - medium
     - The search takes its first count and tolerance as arguments. A bare line behind a 1 ohm driver under a step, started at 2 segments, changes by 0.107% from 4 to 8, and the search stops at 8 or 16 with the tolerance 1% either side of that change. The plan says that N is 16 on the sample nets.
     - ``Segments.BareLineJustEitherSideOfTheTolerance``, ``Segments.StopsOnlyBelowTheTolerance``, ``Segments.FailsAtTheDoublingLimit``.
   * - N3
     - OpenSTA adds a load pin's rise_capacitance to a ``*D_NET`` on the rising edge and its fall_capacitance on the falling one. With the kit's inv_2 (4.642 and 4.276 fF) one pi can't match both edges: with the rise value, the falling edge by ``set_pi_model`` reached 0.87 of the stage bound on li_50um, and with the plain capacitance both edges were 0.9 to 2.1% off.
     - medium
     - The ladder is loaded and reduced once for each edge. The ``*R_NET`` file holds the rising edge's pi, which is the edge OpenSTA reads it on, and ``set_pi_model`` gives the falling edge's. On the project's own Liberty the two capacitances differ by 0.02%.
     - ``PinCapacitance.EdgeValueElsePinValueInFarads``, ``Net.LadderIsWireOnlyAndThePiHoldsTheReceiver``; the spef bench.
   * - N4
     - ``set_pi_model`` and ``set_elmore`` take the Liberty's units; the SPEF's fF, ohm and ps given unchanged timed met1_1mm at 41,606 ps. Given in the same run as the file's rising edge, they would replace the file's pi.
     - low
     - The bench converts to pF, kohm and ns and runs the commands in an OpenSTA run of their own. The plan now says so.
     - The spef bench's commanded runs, which agree with the ``*D_NET`` within 0.0001 of the bound at every corner (``doc/results/nets_CORNER.md``, revision 4e2d00e).
   * - N5
     - The plan's list of ``*R_NET`` sections left out ``*LOADS``, without which OpenSTA 3.1.0 stops with a syntax error.
     - low
     - None needed in the writer, which writes it, and the reader, which requires it. The plan now lists it.
     - ``Spef.MissingSectionsFail``.
   * - N6
     - A ``*D_NET`` that spells a pi out with its far capacitor on the load pin gets that pin's capacitance added, so it can't match the ``*R_NET`` of the same pi unless the pin's capacitance is taken off.
     - low
     - None needed: the order test takes the rise capacitance off the ``*D_NET``'s far capacitor.
     - ``Spef.OpenStaReadsTheNearCapacitorFirst``.
   * - N7
     - Row P4, reasoned by the reviewer: a zero-length net would be rejected where row 4 asks for a lumped Ceff.
     - low
     - As row P4.
     - As row P4.
   * - D1
     - ebufn_2's Z measures 4.70 fF at tt with TE_B high (hd; 5.00 fF in hdll), against the 2.754 fF of the kit's Liberty, because the inner transistors of the output stack join their internal nodes to Z. The kit's first load index, 3.2537 fF, lies below it, so a grid taken from the kit left ebufn_2 out at every corner.
     - high
     - A kit grid of an output with its own capacitance is moved by the measured capacitance less the kit's, so the attached loads are the kit's own (0.5 fF first).
     - ``ThreeState.FailedDisableMeasureListsTheArcAndWritesTheCell`` (first index 3.2537 less 2.754 plus the measured 5 fF); ``esker-pi crosscheck`` by an AC run over the swing and both states of A (row E5).
   * - D2
     - ``signoff extract`` refuses the kit's hdll a21oi_2: the hdll kit ships its schematics only as CDL, which writes the A1 and A2 nfets as one m=2 stack with a shared middle node, where the layout has two stacks (5 nfets against 3, 11 nets against 10). The hd kit's SPICE netlist draws the two stacks, so hd extracts.
     - high
     - None in the project: a schematic written for a kit cell would not be the kit's. hdll a21oi_2 is left out of the hdll library, and ``signoff/pending`` holds it with a reason that starts with 'tool:'.
     - ``make extract`` extracts five hdll cells; the pending row ``hdll:liberty:sky130_fd_sc_hdll__a21oi_2/tt/present``.
   * - D3
     - At ss the leakage solves did not agree: hdll xor2_1 with both inputs high settled at 30 nW at gmin 1e-21 (a weakly held node in a crowbar state) against 13 fW at 1e-24, and hdll nand3_1 read -4.0e-17 W against 0 W, because ngspice gives the supply's branch current in steps of 8.7e-19 A. Either stopped the cell, and the ss libraries lost inv_2, nand3_1 and xor2_1.
     - high
     - The leakage solves use abstol 1e-20 and up to 1,000 iterations, and two gmins agree within 2% or 1e-16 W. The gmin current that row V2 guards against (4.28 fW at gmin 1e-15 against 0.11 fW) still fails.
     - ``Leakage.TwoGminsMustAgree`` (the floor just met and just missed in both orders, and the row V2 pair still rejected); ``make models`` at ss.
   * - D4
     - A split lands on midpoints that the round before already ran, so a grown grid needed no new simulation, and the growth loop took that as nothing left to do: every arc that missed on its first round was left out with its first-round error.
     - high
     - Growth goes on whenever a grid grew, whether or not it needs new runs.
     - ``ThreeState.ArcThatMissesTakesItsCellOut`` (the enable arc grows from 7 to 13 and then 14 indices in two rounds).
   * - D5
     - Sign-off's arcs check attaches the whole load index to ebufn_2's Z, ignoring the pin's own capacitance, so it reads every ebufn_2 point about 5 fF heavier. hdll A->Z rise at slew 10 ps and index 11.53 fF: the table gives 154.4 ps, sign-off's ngspice 201.7 ps with 11.53 fF attached, and the table at 16.53 fF (the same 11.53 fF attached plus Z's 5.0 fF) gives 201.2 ps. Its energy item counts Z's own C·V² as the cell's.
     - high
     - Measured here at one point, as row 5 asks. The ebufn_2 items of the arcs check stand on 'tool:' rows of ``signoff/pending``, and ``esker-pi crosscheck`` times both ebufn_2 arcs on both edges at a grid point and between grid points, with the index less Z's capacitance attached, within 5% or 2 ps.
     - ``make crosscheck`` on hd and hdll ebufn_2 at tt; the 'tool:' rows ``hd:arcs:sky130_fd_sc_hd__ebufn_2/*`` and ``hdll:arcs:sky130_fd_sc_hdll__ebufn_2/*``.
   * - D6
     - Sign-off's leakage item on hd nand3_1 with every input low reads 1.372e-14 W at gmin 1e-15 against the 1.010e-14 W written, 1.36 times and past its factor of 1.35. The characteriser's deck gives 1.358e-14 W at 1e-15, 1.004e-14 W at 1e-18 and 1.009817e-14 W at 1e-21 and 1e-24, so a third of sign-off's figure is gmin current. ``esker-pi crosscheck`` can't stand in: against the kit's schematic netlist nand3_1 leaks 1.3 to 5.5 times more in every state with an input low, which is the other netlist's junctions, not an error of either solve.
     - medium
     - The item stands on a 'tool:' row, and the characteriser's two-gmin solve stands in. ``make crosscheck`` stays on inv_2 and ebufn_2, whose states agree with the schematic within 9%.
     - ``Leakage.TwoGminsMustAgree``; the 'tool:' row ``hd:arcs:sky130_fd_sc_hd__nand3_1/tt/leakage/!A&!B&!C``.
   * - D7
     - Sign-off's rebuilt check found three ebufn_2 internal-power entries of each tt library 1.1 to 86% off the committed ones (hd -0.0006728 against -0.0006079 pJ). Growth had run the points at the exact grid values, the kit's shifted by Z's capacitance and the midpoints of splits, and the rebuild ran them as the Liberty prints them with seven digits. The step and stop times follow the load, so energies near zero, which are small differences of the supply energy and the C·V², moved by 0.06 fJ.
     - medium
     - Every grid value and midpoint is taken as the writer prints it before it is run, so a rebuild simulates the very points that growth did.
     - ``LibertyWriter.WrittenValueIsWhatTheReaderGetsBack``; sign-off's rebuilt check in ``make check`` (a scratch growth and rebuild of hd ebufn_2 agreed in all 898 numbers within 1%).
   * - E1
     - A cell written without one of its arcs loses every path through that input in OpenSTA, with no warning: a two-input AND with an arc from A only reports no path from B, and its worst path is the 0.19 ns one through A where B arrives at 5 ns. So the issue's rule that a miss leaves out the arc and not the cell would let xor2_1 without its negative-unate A arc time optimistically.
     - high
     - An arc that misses after growth is listed with its worst miss, and its cell is left out with it. Only the disable arcs, which have no crossing, are left out of a written cell.
     - ``ThreeState.ArcThatMissesTakesItsCellOut``.
   * - E2
     - Row D2 first gave the split nfet stacks as the reason hdll a21oi_2 fails to extract, which the hd cell, with the same stacks in its layout, disproves. A Magic run found A1 unlabelled as a port in the hdll GDS, but labelling it leaves the same counts.
     - medium
     - The reason is now the CDL schematic's shared middle node, confirmed by netgen: the layout with A1 labelled matches a schematic with the two stacks drawn apart and does not match the kit's CDL.
     - Row D2; ``doc/characterisation.rst``.
   * - E3
     - ebufn_2's energy counted Z's own capacitance twice: OpenSTA adds the driver pin's capacitance to the net's switching power, and the rising edges were taken less the attached load's C·V² only. At hd tt, slew 0.01 ns, 0.5 fF attached, OpenSTA would read 48.3 fJ a cycle where the supply gives 33.05 fJ.
     - medium
     - A rising output's energy is taken less the C·V² of the whole index, Z's own capacitance included. The crosscheck's energy comparison does the same.
     - ``ThreeState.FailedDisableMeasureListsTheArcAndWritesTheCell`` (rise less fall power is the index's C·V², not the attached load's); ``make crosscheck`` energy on hd ebufn_2.
   * - E4
     - CI neither reads nor re-simulates the ss and ff libraries, a tt miss can leave cells out to pass the median, and a rebuild on the committed grid can't bring back a cell that the committed library lacks.
     - medium
     - None beyond what stands: sign-off's liberty check fails on any configured cell missing from a signed library unless ``signoff/pending`` lists it, the ss and ff libraries are bench inputs with their medians on the list (row V4 holds their reading), and the kit median is reported over every cell written.
     - Sign-off's liberty items in ``make check``; ``doc/results/corners.md``.
   * - E5
     - The issue asks for Z's capacitance with the driver off against a second simulation. An AC run at one bias reads anywhere from 2.15 to 7.83 fF, so a single-point check could miss by 23% or pass by chance.
     - medium
     - ``esker-pi crosscheck`` averages an AC run over the swing and over both states of A with TE_B high.
     - ``make crosscheck`` on hd and hdll ebufn_2 (in the CI run of 3fbd60c, 4.910 fF by AC against the 4.696 fF written in hd, +4.56%, and 5.237 against 5.000 fF in hdll, +4.74%).
   * - E6
     - The committed grid grows past the kit's (inv_2 10 by 12, a21oi_2 B1 9 by 13 in a scratch run), and transients of a21oi_2 and clkbuf_8 cost 0.40 to 0.45 s, so the tt rebuild could take 10 to 12.5 minutes of the 12 budgeted.
     - medium
     - Measured rather than capped: ``.ci/run`` on 2 cores prints each cell's transients and ngspice time. The CI run of 3fbd60c rebuilt the 11 cells, 1,808 transients, in 199 s with the two libraries side by side.
     - ``doc/results/ci_timing.md``.
   * - G1
     - A zero-thickness strip on a slab interface, as in a microstrip and in the second document's examples, had no rule and no test.
     - high
     - A strip in the plane of an interface is accepted. The centred stripline on the interface of 3.9 below and 1 above has the closed form 2 ε0 (3.9 + 1) K(k') / K(k) = 81.370 aF/um, because the one-dielectric field has no normal component off the strip in its plane, and it is the second row of the documents' report.
     - ``Documents.StriplineOnInterfaceClosedFormByHand``, ``Documents.RunAndReport`` (each solver within 1% at three steps); the interface row of ``doc/results/documents.md``.
   * - G2
     - A closed form that passed k where the elliptic integral takes m = k² would read 128.519 aF/um, 0.78% low, inside the 1% that the three-step solvers are held to.
     - medium
     - None needed in the solvers' bound. The closed form itself is held within 1e-5 of the value worked by hand from K(k') = 1.798966 and K(k) = 1.918344.
     - ``Documents.StriplineClosedFormByHand``.
   * - G3
     - The 1 nm rule refuses a window whose edge rests on the ground plane or on an interface, where the thesis's Example 6 puts its inside region against the interface (Section 6.2.6).
     - low
     - No change: the rule keeps the window's boundary off a permittivity jump (thesis Section 4.2). Example 6 gives its geometry only in a figure and is not solved, so no case needs it.
     - ``Window.EdgeNearInterface``.
   * - G4
     - A zero-thickness strip on a window's edge has triangles on one side only, and one across two touching windows lies in neither.
     - medium
     - The hybrid takes a strip only inside one window's box, strictly between its top and bottom edges, and stops with the case's name otherwise.
     - ``Hybrid.RejectsWhatItCannotSolve`` (a strip outside every window and one on a window's top edge).
   * - G5
     - Two zero-thickness strips of one net along one line, or a strip on a face of a wire of its own net, would lay the same charge twice.
     - medium
     - The build refuses any two wires of one net whose areas overlap or that share a length of a zero-thickness strip, with file and line. Strips that meet end to end form one conductor.
     - ``Section.OwnStackCollinearStripsFail``, ``OwnStackStripOnFaceFails``, ``OwnStackAbuttingStripsBuild``.
   * - G6
     - A thick wire across a slab interface had no stated rule.
     - medium
     - It is accepted. The BEM cuts its side faces at the interface, as for the kit's stack.
     - ``Documents.OwnStackSolves`` (the three solvers within the 2% spread limit, 0.67% in the run of the test).
   * - G7
     - The reader's checks for a top slab ending short of the ceiling, a slab past the ceiling, overlapping slabs, a slab whose top lies below its bottom and a ceiling in a kit case had no tests.
     - medium
     - One case file each, failing with file and line.
     - ``Section.OwnStackTopShortOfCeilingFails``, ``OwnStackSlabPastCeilingFails``, ``OwnStackOverlappingSlabsFail``, ``OwnStackUpsideDownSlabFails``, ``KitCaseWithCeilingFails``.
   * - G8
     - Refusing an own-stack case without a window when it is read also stopped FEM and BEM, which need none.
     - low
     - Such a case reads and builds, and the hybrid stops with the case's name.
     - ``Section.OwnStackWithoutWindowBuilds``, ``Documents.OwnStackSolves``.
   * - G9
     - The second document's text copy drops minus signs (its equations 11, 25 and 29), so its reference coupling 53.7 pF/m is likely -53.7, and its 2 by 2 matrix is over the middle and right conductors, the left one being grounded. Its outer walls are Neumann boundaries, which a case file can't state.
     - low
     - The value is listed as printed, and the example's note says all three. The example is not solved.
     - ``doc/results/documents.md``, Section 5.1 row.
   * - G10
     - Readings of the thesis's tables that the text supports were missing: the delta column of Table 6.1 is relative to 26.019, not the printed 26.028; N_n = 2 (n_x + n_y) resolves the rows of Table 6.4; the delta columns of Table 6.8 stand two rows above their values; the FEM row of Table 6.5 at k_2 = 4 is not confirmed by the text's ratio (1.343 against 1.37).
     - low
     - Each is stated in its example's note. The second document's Table 1 matrices stay unread.
     - ``tests/cases/documents/examples.toml``; ``doc/results/documents.md``.
   * - G11
     - The plan wrote the conversion as "1e-12 F/m = 1e18 aF / 1e6 um", which equals 1e12 aF/um, and a by-hand test at a factor of 1 can't see a missing conversion.
     - low
     - The conversion is written as 1 F/m = 1e18 aF / 1e6 um = 1e12 aF/um, and F/m is converted and tested.
     - ``Documents.PicofaradPerMetreByHand``.
   * - G12
     - The report said every value was as printed, where rows of Tables 6.6 and 6.8 are read into other conditions, and its summary gave Example 1 as having its geometry only in a figure, where the text gives the conductor's height.
     - low
     - The report says the values are as read and points to each example's note, states ε0, and gives each example's own short reason in the summary.
     - ``Documents.RunAndReport`` checks the summary reason.
   * - K1
     - The first tail of the driver was the rail through the driver resistance into the pi, from the state the ramp left. Behind a resistive net the near node then dips after its 50% crossing, because the far capacitor draws more than the driver resistance gives, and the near node of hd inv_2 on 50 um of li rose far slower than in ngspice. The first stage bench run at tt, on that form and before the change was committed, read a worst own error of 21.9% (hdll inv_2 on ``li_50um``, 80.3 against 65.9 ps).
     - high
     - The tail is Qian, Pullela and Pillage's single exponential, 1 - 0.5 exp(-(t - t50) / (R_d Ceff)), the driver resistance into the delay Ceff.
     - ``Ceff.TailThroughTheResistanceByHand``; the stage bench's ``stage_delay`` row at every corner.
   * - K2
     - With the ramp as steep as the table's slew at the delay Ceff, the ramp into 2 mm of met1 was too fast, the far capacitor too shielded and the delay Ceff too small: hd clkbuf_8 on ``met1_2mm`` came out 7.9% fast and hd inv_2 7.2% fast at tt (driver 164 against 191 ps), in a bench run on that form before the change was committed.
     - high
     - The ramp is as steep as the output slew that the second Ceff gives, so both Ceffs are iterated together.
     - The stage bench: clkbuf_8 and inv_2 of both libraries on the met1 nets within 3.55% at every corner (``doc/results/ceff_CORNER.md``, ``make ceff`` on revision 8735261).
   * - K3
     - A bilinear table's slope in load jumps at every grid point. With both Ceffs iterated, the driver resistance jumped as the delay Ceff crossed a load index, and hd inv_2 on ``li_50um`` at the 0.4 ns slew cycled between two pairs of values (8.60 and 11.77 fF, 8.64 and 12.23 fF) for all 50 steps.
     - high
     - The slope is made continuous: each interval's slope stands at its midpoint and is interpolated linearly between midpoints.
     - ``SlopeInLoad.ContinuousAndExactOnALine``; every point of the stage bench settles at every corner.
   * - K4
     - The receivers' pin capacitance is Liberty's charge of a whole swing, Miller charge included, but by the driver's 50% point a receiver has drawn less. In scratch ngspice runs of the bench's hd nand3_1 deck at tt with the li wire lumped onto the real inv_2 receiver, the delay was 136.6 ps where the table at the wire plus the pin capacitance (11.87 fF) reads 143.7 ps, while into a plain 9.78 fF capacitor ngspice and the table agree (127.65 and 127.68 ps). A weak driver behind a short resistive net is therefore timed slow: hd nand3_1 on ``li_50um`` 5.38% and hdll 6.07% at tt, hdll nand3_1 5.79% and hdll inv_2 5.07% at ff (``make ceff`` on revision 8735261). OpenSTA misses the same points by more.
     - medium
     - No fix within NLDM. Each point stands on ``signoff/pending`` as a stage miss with its error and is left out of the figure while it misses within 0.2 points of it.
     - ``StageGate.ListedMissStaysOutOnlyWhileItMisses``; the stage bench's notes at every corner.
   * - K5
     - OpenSTA 3.1.0 takes the value of ``set_input_transition`` as the table's slew index and reports slews in index units, so on hdll, whose derate is 0.75, a real slew given as it is would be timed 20% off.
     - medium
     - The bench gives OpenSTA the real slew over the derate and multiplies the slews it reports by the derate.
     - ``OpenStaDerate.SetTransitionIsTheIndexAndSlewsAreTableValues`` (lumped load, the lookup at the given value within 0.1% and every other reading more than 5% away); ``OpenStaDerate.RcStageMatchesTheSameCellWithoutDerate`` (a resistive net against the same cell written in real slews).
   * - Q1
     - The receiver's slew was the far node's 20 to 80% time under the delay waveform, whose own 20 to 80% time is 0.3 of the ramp plus R_d Ceff ln 2.5 rather than the table's slew. In the reviewer's scratch model hd ebufn_2 on 10 um of met1 read 76.9 ps against 42.5 ps in ngspice (+81%), and no figure or test looked at the receiver slew.
     - medium
     - The receiver slew comes from a second waveform, the same ramp with a tail that reaches 80% one table slew after 20%, so a lumped load sees the table's slew. The delay keeps its own tail, because the slew tail moved the reviewer's worst stage error from +4.2% to -4.8%. The bench reports the receiver slew's worst error.
     - ``Ceff.ReceiverSlewOfALumpedLoadIsTheTables``; ``stage.own_slew_error_pct`` at every corner (report only), 17.21% at tt, 9.10% at ss and 20.41% at ff (``make ceff`` on revision 8735261).
   * - Q2
     - A listed miss named a library, driver and net at a corner and left all four of its points out while tracking the worst, so another edge or slew of the same case could rise to the listed error unseen.
     - low
     - A listed miss names one point by its output edge and input slew (``esker:stage:hd/nand3_1/li_50um/fall/0.075/tt``), and the case's other points stay in the figure.
     - ``StageGate.ListedMissStaysOutOnlyWhileItMisses`` (another point of a listed case past the bound fails the figure); ``StageListed.ReadsDriversAndPointsOfTheCorner``.
   * - Q3
     - The plan lumped a net without resistance for the Ceff but gave the far end no such path, and the zero-length test held only a driver without output capacitance (ebufn_2 into inv_2 is 4.701 plus 4.696 fF at hd tt).
     - low
     - A ladder without resistance is the driver's output itself at the far end, and the test holds ebufn_2's case too.
     - ``Ceff.ZeroLengthNetGivesThePinCapacitances``.
   * - Q4
     - The plan's checks did not list the worst-of test in both orders, and gave no place for the bench's time on 2 cores. The reviewer also proposed that the fault run reuse the ngspice results, which do not depend on the pi.
     - low
     - The checks list the tests. The bench prints its ngspice decks, transients and time, and ``make check`` prints them for every corner. Each deck's log is kept by a key of its root-free text and included files, and the fault run on a copy of the project takes the kept logs.
     - ``StageGate.WorstPickedInBothOrders``; ``DeckCache.KeyFollowsTheTextNotTheRoot``; the fault run's ``cached_decks`` in the CI log; ``doc/results/ci_timing.md``.
