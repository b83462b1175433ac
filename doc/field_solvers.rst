Stack and field solvers
=======================

esker-pi computes the capacitance of a wire cross-section from the dielectric stack of the kit's Magic tech file and the wires' positions. The stack is a set of planar slabs over a grounded substrate. Wires are infinitely long rectangles, so every capacitance is per unit length, in aF/um. The finite element solver described here is the first of the three solvers. The layered boundary element solver and the hybrid method of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits" (Sections 4.5 to 4.8) will stand beside it.

The dielectric stack
--------------------

``esker-pi stack`` reads the ``extract`` section (style ``ngspice``) of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` for one extract variant and solves the permittivity of every slab. The tech file gives each plane's height and thickness, its sheet resistance and its parallel-plate capacitances (``defaultareacap`` to the substrate, ``defaultoverlap`` between two planes) in aF/um², but no permittivity. The stack is cut at the bottom and top faces of poly, li and met1 to met5, and the slabs are solved from the bottom up with ε0 = 8.854 aF/um:

========================================= ===============================================================
slab                                      solved from
========================================= ===============================================================
substrate to poly                         poly's ``defaultareacap``
gap between two adjacent planes           their ``defaultoverlap``
level slab of plane k                     what the ``defaultareacap`` of plane k+1 leaves after every slab below plane k and the gap above it
met5 level and the space above met5       the met4 to met5 gap of the same variant, printed as an assumption because no area line covers them
========================================= ===============================================================

The corners take the variants of the sign-off configuration: tt the nominal ``()``, ss ``(hrhc)`` and ff ``(lrlc)``. Heights are the same in every variant, and permittivities and sheet resistances are not. The solved stack of each corner is in ``doc/results/stack_tt.md``, ``stack_ss.md`` and ``stack_ff.md``, written by ``make reports``. At tt the met1 level solves to 3.736 and the li to met1 gap to 4.385. The met4 to met5 gap gives 3.897 at tt, 6.559 at ss and 2.778 at ff.

The lines used in the solve are reproduced exactly. Every other area and overlap line between the seven planes is recomputed from the solved stack and printed as a residual, because the tech file is not exactly a planar stack. In the ``make reports`` run the largest residual is met3 over met1, at -7.1% at tt, 0.6% at ss and -0.7% at ff. Residuals are reported and not gated. The report also counts, by keyword, the extract lines of the variant that the stack does not use (248 at ss, 73 of them ``device`` lines), since none is dropped unread.

A tech line that does not parse, a missing line and a permittivity outside 1 to 15 stop the command with the file and line number. Layers can be named by any of Magic's names for them (``met1``, ``m1``, ``metal1`` and the alias ``allm1`` are one plane).

Case files
----------

A case file describes one cross-section in TOML:

.. code-block:: toml

   name = "met1_pair_s1x"
   description = "two minimum met1 wires 0.14 um apart"

   [[wire]]
   net = "left"
   layer = "met1"
   x = 0.0        # left edge, um
   width = 0.14   # um

==================== ==========================================================================
key                  meaning
==================== ==========================================================================
``name``             the case's name, used in figures and reports
``description``      one line for reports
``variant``          optional stack variant when the case is solved without a corner
``truncation``       optional distance from the wires to the domain's sides and top, in um
``[[wire]]``         ``net``, ``layer`` (a Magic layer), ``x`` of the left edge and ``width``
``[[window]]``       ``x0``, ``x1``, ``z0``, ``z1`` and an optional ``permittivity``
==================== ==========================================================================

A wire's vertical extent is its plane's. Wires with one net name form one conductor, and two of them may abut. Two wires of one plane that overlap, two nets that touch on one plane, an unknown layer and a width that is not positive are errors that name the file and the wire. A corner or ``--variant`` on the command line wins over the case's own ``variant``, which serves only when ``esker-pi solve`` is given neither.

The study cases in ``tests/cases/xsection/`` are written by ``scripts/study_cases.py`` (``make cases``) from the minimum width and spacing of each routing layer in the kit's technology LEF, ``sky130_fd_sc_hd__nom.tlef``. ``ctest`` runs the generator with ``--check`` and fails when a committed case differs from what it writes. For li and met1 to met5 there are 53 cases:

======================================= ===================================================
case                                    geometry
======================================= ===================================================
``LAYER_single_w1x``, ``w2x``, ``w4x``  one wire at 1, 2 and 4 times minimum width
``LAYER_pair_s1x``, ``s2x``, ``s4x``    two minimum wires at 1, 2 and 4 times minimum spacing
``LAYER_three``                         three minimum wires at minimum spacing
``LAYER_over_BELOW_plate``              a minimum wire centred over a plate on the plane below, 20 pitches wide
``LAYER_between_BELOW_ABOVE_plates``    the same wire between plates below and above (not met5)
======================================= ===================================================

Finite elements
---------------

``esker-pi solve --method fem CASE`` lays a rectilinear grid through every conductor edge and every slab interface, splits each cell into two linear triangles and assembles the element capacitance network of Appendix A of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits". Conductor nodes and the substrate (z = 0) are Dirichlet nodes. The sides and the top of the domain are zero-flux boundaries, placed at 40 times the largest of the widest wire, the outermost spacing and the stack height (6.63 um, the top of met5) from the wires. The sparse system is factored once with Eigen's ``SimplicialLDLT`` and solved for each conductor at 1 V, and the charges give the short-circuit matrix Cs. The network form (ground capacitance on the diagonal, coupling as -Cs(i, j)) is printed beside it.

The cell size grows with the distance d from the nearest conductor edge as h = h0 + 0.3 d, where h0 is 1/16 of the smallest wire width, thickness or gap. The grading is worked out in closed form, so a mirror-symmetric section gets a mirror-symmetric grid and a symmetric pair gets equal ground capacitances. Each refinement step halves every cell of the one before, so the grids are nested. Three steps are solved (``fem.steps`` in ``config/interconnect.toml``). The truncation is checked by solving the step before the finest again at twice the distance, because the far field is equally coarse at every step.

The refinement figure of a case is the larger of two changes: the finest step against the one before (the grid change), and the step before the finest at twice the truncation distance against the same step (the domain change). A domain cut too close to the wires converges on its grid and is still wrong, so it must show in the figure. In the unit test ``Fem.SmallDomainShowsInTheFigure``, a met5 wire in a domain cut 5 um from it changes 0.09% over the grid and 28.8% with the domain.

Two figures compare matrices, the change over the last refinement and later the spread between solvers. Both take the worst of every entry of Cs and every conductor's ground capacitance (the row sum). A figure whose magnitude is at least 1% of its row's diagonal is taken relative to itself, and a smaller one relative to the diagonal. The ground capacitance is compared because it is a small difference of large entries: a second solver can move every entry of a minimum met1 pair by less than 2% and its ground capacitance by 11%.

Benches and limits
------------------

``signoff run signoff/interconnect.toml`` runs both benches at tt, ss and ff. Each is a script in ``benches/`` that calls ``esker-pi bench`` with sign-off's corner and prints its figures as ``name = number``. The configuration states ``no_liberty``, because these models are capacitance matrices and stacks, and sign-off's Liberty checks have nothing to judge in it. The specification's other interconnect rows (solver spread, Magic median, stage and path delay, reader warnings) enter with their benches and stand on ``signoff/pending`` until then. Every report in ``doc/results/`` names the command that wrote it in its first line.

============= ================================== ===== ==========================================================
spec row      figure                             limit what is solved
============= ================================== ===== ==========================================================
plate_error   ``stack.plate_error_pct``          1%    a wide plate on each plane over the substrate, and on each adjacent pair, against the tech file's line
refinement    ``xsection.fem_refinement_pct``    1%    every study case, the larger of its grid and domain changes
============= ================================== ===== ==========================================================

The plate bench prints the variant it solved and, for each plate, the tech line it compares with. It solves each plate at 100 and 200 um (the lower plate of a pair 20 um wider on each side) and takes the charge on the upper plate's lower face, from the elements below it, so the difference of the two widths is the area term alone. The total charge can't be used: the top face of a plate over open space carries a charge that grows with the logarithm of the width, so on a correct stack the difference of total charges reads 0.14% high for poly and 2.16% high for met5 (a one-off FEM run of the nominal stack at the bench's widths, with the total charge in place of the lower-face charge). The area plates reach every level slab below met5, which plates on adjacent planes fill and never test.

The fault ``slab_permittivity`` (``tests/faults/slab_permittivity.patch``) gives the met1 level slab the li to met1 gap's permittivity. The met2 plate over the substrate then reads 2.90% high at tt in sign-off's fault run, and the plate_error row fails. Sign-off applies the patch to a copy, where ``tests/faults/build_esker`` builds only the ``esker-pi`` target in ``build/fault`` through the copied ccache and puts it where the benches look. ``build/fault`` lies as deep as ``build/cmake``, so ccache's paths relative to the project root match, and the script prints its time and ccache hits (18 of 19 compiles and 9 s in the CI timing run of ``doc/results/ci_timing.md``). ``make check`` prints the fault's build and bench times.

In the ``make reports`` run every plate is within 0.017% of its line at every corner. The largest refinement figure is 0.29% at tt (met3_over_met2_plate), 0.40% at ss (li_three) and 0.29% at ff (met5_three), and the largest domain change is 0.13%. The tables of every case, with the node count and solve time of the finest step, are in ``doc/results/plates_CORNER.md`` and ``doc/results/xsection_fem_CORNER.md``.
