Stack and field solvers
=======================

esker-pi computes the capacitance of a wire cross-section from the dielectric stack of the kit's Magic tech file and the wires' positions. The stack is a set of planar slabs over a grounded substrate. Wires are infinitely long rectangles, so every capacitance is per unit length, in aF/um. Two of the three solvers are built: finite elements (FEM) and boundary elements on the layered Green's function of the stack (BEM). The hybrid method of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits" (Sections 4.5 to 4.8) will join them. ``esker-pi solve CASE`` solves a case with both, prints each refinement step and the spread between the two, and ``--method fem`` or ``--method bem`` runs one of them.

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

The cell size grows with the distance d from the nearest conductor edge as h = h0 + 0.3 d, where h0 is 1/16 of the smallest wire width, thickness or gap that is not zero (a zero-thickness strip and two abutting wires of one net add none). The grading is worked out in closed form, so a mirror-symmetric section gets a mirror-symmetric grid and a symmetric pair gets equal ground capacitances. Each refinement step halves every cell of the one before, so the grids are nested. Three steps are solved (``fem.steps`` in ``config/interconnect.toml``). The truncation is checked by solving the step before the finest again at twice the distance, because the far field is equally coarse at every step.

The refinement figure of a case is the larger of two changes: the finest step against the one before (the grid change), and the step before the finest at twice the truncation distance against the same step (the domain change). A domain cut too close to the wires converges on its grid and is still wrong, so it must show in the figure. In the unit test ``Fem.SmallDomainShowsInTheFigure``, a met5 wire in a domain cut 5 um from it changes 0.09% over the grid and 28.8% with the domain.

Two figures compare matrices, the change over the last refinement and the spread between solvers. Both take the worst of every entry of Cs and every conductor's ground capacitance (the row sum). A figure whose magnitude is at least 1% of its row's diagonal is taken relative to itself, and a smaller one relative to the diagonal. The ground capacitance is compared because it is a small difference of large entries: a second solver can move every entry of a minimum met1 pair by less than 2% and its ground capacitance by 11%.

Layered Green's function
------------------------

The BEM needs the potential G of a unit line charge in the slab stack over the grounded substrate (and under a grounded ceiling in closed test geometries). G is built in the spectral domain. For each wavenumber k, one solution of the layered equation vanishes at the substrate and one decays at the top (or vanishes at the ceiling), and the two are joined through their Wronskian. Both are carried as reflection coefficients at each interface, which stay between -1 and 1 at every k, so any number of slabs is handled without overflow.

G is split into image terms, which hold its logarithmic singularities and are integrated over the panels in closed form, and a smooth remainder, which is tabulated. The image terms are chosen by the pair of slabs that hold the field point z and the source point z':

=============== ===================================================================================
slab pair       image terms
=============== ===================================================================================
same slab       the source in the slab's permittivity, its image in the substrate, and its first image in each bounding interface with the large-k reflection (ε - ε')/(ε + ε'); the image in the upper interface has a partner mirrored a further 2b above (b the slab's top), and the lower one's partner is the substrate image
two slabs       the source transmitted through the interfaces between, weighted by the product of 2ε/(ε + ε') over them, and its substrate image
=============== ===================================================================================

The weights of each set sum to zero, so the sum of logarithms is exactly the transform of the subtracted spectral terms. An image of one slab is never subtracted for a point in another, because its singularity would then sit inside the other slab's remainder (for a source on a met2 sidewall at z' = 2.3122 um, the met2 bottom image lies at 1.700 um, inside the met1 slab).

Within a slab pair the remainder depends on z and z' only through |z - z'| (z - z' across two slabs) and z + z', so each pair is tabulated as two tables in (Δx, t), one for each t, and a column in Δx alone. A table's integrand has a pole at small k (1/k in an open stack, 1/k² under a ceiling), and the pole is the same at every t, because the two tables' poles cancel in their sum for every z and z'. Each table therefore gives its integrand at its lowest t, times exp(-(ks)²), to the common column, and every integrand is finite at k = 0. Δx is tabulated as s sinh(ξ) on a uniform ξ grid of step 1/96, and t on a uniform grid of step s/96, where s is the pair's scale: the thinnest bounded slab from the one below the pair to the one above it, plus the gap between the two slabs. A table spans its slabs from interface to interface and holds the one-sided values there, and lookups interpolate with four-point Lagrange weights in each axis, so the remainder is never interpolated across an interface. The k integral is taken on panels of 8 Gauss nodes, with the interpolant times the cosine integrated exactly (Filon's method), up to k = 40/s. The panels are 1.5/L wide near k = 0 (L the longest decay length of the pair's terms) and grow to a tenth of k. The builder fails when the spectral tail past the last k, |integrand| / (π s ε0), exceeds 1e-9 um/aF at any node.

Tables are built on first use for each slab pair a case needs, and cover the widest case of the run. In the ``make reports`` run of revision 155ec0e the tables for all 53 cases hold 3.1 M entries over 18 slab pairs at each corner and are built in 1.5 to 2.1 s, and the largest tail is 5.1e-23 um/aF at tt, 2.0e-22 at ss and 1.1e-22 at ff.

=================================== ====================================================================================
unit test                           what it holds
=================================== ====================================================================================
``Green.TwoSlabImageSeries``        a layer over the substrate under a half space of another permittivity, both contrasts, against the image series of the thesis (Section 2.5.2) in two dimensions, to 1e-6 of the value
``Green.KitStackAgainstDirectQuadrature`` the kit's nominal stack against direct quadrature of the whole spectral integral to 1e-6 of the value, at Δx = 0, z = 1.700 um, z' = 2.3122 um both ways round, at z = z' = 1.3761 um, Δx = 0.14 um from either side of the interface, and at three other points
``Green.CeilingAgainstDirectQuadrature`` three slabs under a grounded ceiling against direct quadrature to 1e-6 of the value, out to Δx = 5 um, where G has fallen to 2e-6 um/aF
``Green.SpectralForm``              the spectral form against transfer matrices to 1e-10, and the remainder's decay at the met2 image point
``Green.TableOffGrid``              lookups off the grid in both axes and in the last interval, against the remainder integrated without a table, to 1e-8 um/aF
``Green.TailLimit``                 a tail limit just below a table's tail stops the build, and just above it passes
=================================== ====================================================================================

The reference values in these tests come from ``tests/unit/spectral_reference.h``, which shares no code with the solver: transfer matrices of (g, ε g'), adaptive Gauss-Kronrod quadrature, and half-period sums accelerated by Wynn's epsilon algorithm where the integrand falls only as cos(kΔx)/k.

Boundary elements
-----------------

``esker-pi solve --method bem CASE`` splits every conductor face into straight panels with a constant charge density (Section 2.3.4 of the thesis). A face loses the parts that touch another rectangle of the same net, and vertical faces are cut at slab interfaces, so every panel lies in one slab. A face that lies on an interface is taken on the conductor's side. G is continuous there, so either side gives the same value, and ``Green.KitStackAgainstDirectQuadrature`` shows both sides within 1e-11 of the reference on a met1 bottom face. A zero-thickness strip carries the charge of both its sides on one set of panels.

Panels are graded as the FEM grid is, h = h0 + 0.3 d, with d the distance to the nearest conductor corner's x on a horizontal face or z on a vertical one. A wire's corners therefore refine the plate face beneath it. Each refinement step halves every panel, and three steps are solved (``bem.steps`` in ``config/interconnect.toml``).

The Galerkin elastance P holds the mean potential over panel i of a unit charge spread on panel j. Image terms are integrated in closed form over each pair of axis-aligned panels, by the antiderivatives of the logarithm for parallel and for perpendicular panels, with Gauss-Legendre taking over where the panels' midpoints lie more than four lengths of the longer panel apart. The remainder is integrated by Gauss points, 2 to 8 on each panel by its length against the larger of the table's scale and the panels' distance. P is factored by Cholesky, which fails on a matrix that is not positive definite, and Cs = Aᵀ P⁻¹ A, with A the panel-to-conductor incidence (Section 2.3.5). The BEM takes the stack's own dielectric only, so a case with a window of its own permittivity, a conductor on the substrate and a conductor that reaches a ceiling are errors. A P that is not positive definite is solved by LU all the same and flagged, and every step's Cs of either solver is held to the checks of Section 2.4.2 (symmetry, positive diagonal, no positive coupling, no negative ground capacitance, each within 1e-6 of the largest diagonal). ``esker-pi solve`` prints each such step and exits with an error. A Cs that is not finite stops the solve, and with it the bench. The bench prints them and counts them in ``unphysical_steps``, so such a case still gives its spread and the row ``physical`` fails.

=================================== ====================================================================================
unit test                           what it holds
=================================== ====================================================================================
``Bem.CentredStripline``            a zero-thickness strip between two grounded planes against the conformal-map value, error falling at every step and below 0.1% at the fourth
``Bem.ParallelPlates``              the lower-face charge of a plate at two widths, differenced, against ε/d in one dielectric and in two slabs in series, to 1e-4
``Bem.FaceOnInterface``             a pair whose bottom faces lie on an interface, within 0.1% of the same pair with the interface 1 nm higher and lower (they differ by 0.050% and 0.048%, the worst entry or ground capacitance) and within 0.5% of FEM
``Bem.SymmetricAndDominant``        a symmetric pair gives equal ground capacitances, Cs passes the checks of Section 2.4.2, and three garbled copies fail them
``Bem.Met1PairAgainstFem``          the minimum met1 pair of the kit's stack against FEM within 0.5%, and a BEM change under 0.1%
=================================== ====================================================================================

Benches and limits
------------------

``signoff run signoff/interconnect.toml`` runs both benches at tt, ss and ff. Each is a script in ``benches/`` that calls ``esker-pi bench`` with sign-off's corner and prints its figures as ``name = number``. The configuration states ``no_liberty``, because these models are capacitance matrices and stacks, and sign-off's Liberty checks have nothing to judge in it. The row ``physical`` is the project's own, and the other rows are the specification's. The specification's other interconnect rows (Magic median, stage and path delay, reader warnings) and the hybrid's place in the refinement and spread rows enter with their parts and stand on ``signoff/pending`` until then. Every report in ``doc/results/`` names the command that wrote it, and the revision it ran on, in its first line.

================ ================================== ===== ==========================================================
spec row         figure                             limit what is solved
================ ================================== ===== ==========================================================
plate_error      ``stack.plate_error_pct``          1%    a wide plate on each plane over the substrate, and on each adjacent pair, against the tech file's line
refinement       ``xsection.fem_refinement_pct``    1%    every study case by FEM, the larger of its grid and domain changes
bem_refinement   ``xsection.bem_refinement_pct``    1%    every study case by BEM, the finest step against the one before
solver_spread    ``xsection.solver_spread_pct``     2%    every study case, BEM against FEM at their finest steps
physical         ``xsection.unphysical_steps``      0     every refinement step of both solvers passes the checks of Section 2.4.2, and every BEM elastance is positive definite
================ ================================== ===== ==========================================================

The plate bench prints the variant it solved and, for each plate, the tech line it compares with. It solves each plate at 100 and 200 um (the lower plate of a pair 20 um wider on each side) and takes the charge on the upper plate's lower face, from the elements below it, so the difference of the two widths is the area term alone. The total charge can't be used: the top face of a plate over open space carries a charge that grows with the logarithm of the width, so on a correct stack the difference of total charges reads 0.14% high for poly and 2.16% high for met5 (a one-off FEM run of the nominal stack at the bench's widths, with the total charge in place of the lower-face charge). The area plates reach every level slab below met5, which plates on adjacent planes fill and never test.

The cross-section bench builds one Green's function for the corner's stack, solves every study case by both solvers over their refinement steps, and prints each case's figures before the worst ones. The spread of a case compares the finest BEM and FEM matrices by the entry rule twice, each solver taken as the reference once, and keeps the larger. A case whose spread misses 2% stays in the bench and its report, and is listed on ``signoff/pending`` as ``esker:spread:CASE/CORNER`` with its measured spread first in the reason (for example ``2.3%``). The bench reads that list and leaves a listed case out of ``solver_spread_pct`` only while its spread is above 2% and within 0.2 points of its listed spread, either way. A listed case back within 2% counts again and is named so its row can go, and one that moves more than 0.2 points from its listed spread counts too, so the row fails until its listing is brought up to date. A listed row without its spread, a row that names no case or corner, a listed name that is not a study case, and a corner where every case is left out stop the bench. No case is listed now.

The fault ``slab_permittivity`` (``tests/faults/slab_permittivity.patch``) gives the met1 level slab the li to met1 gap's permittivity. The met2 plate over the substrate then reads 2.90% high at tt in sign-off's fault run, and the plate_error row fails. The fault ``image_charge`` (``tests/faults/image_charge.patch``) drops a source's images in the bounding interfaces of its own slab, a ceiling's image among them, from the terms integrated in closed form, while the tables still have them taken out, and keeps the substrate image. In sign-off's fault runs of the CI timing run in ``doc/results/ci_timing.md`` the bench read a spread of 397% at tt, 1,673% at ss and 29,859% at ff (with 39 unphysical steps at ff), and ``Bem.CentredStripline`` missed the closed form by 39% at its fourth step, because the stripline loses its ceiling image. Like every fault patch, its first lines say that it is a deliberate test bug. It is entered twice, once for the spread row and once for ``Bem.CentredStripline``, which must print its failure. Sign-off applies a patch to a copy, where ``tests/faults/build_esker`` builds the targets it is given (``esker-pi`` by default, ``esker_tests`` for the stripline) in ``build/fault`` through the copied ccache, and copies them over the ones in ``build/cmake``, where the benches and the fault's test command look. ``build/fault`` lies as deep as ``build/cmake``, so ccache's paths relative to the project root match, and the script prints its time and ccache hits (22 of 23 compiles and 13 to 19 s for ``esker-pi``, 32 of 38 and 56 s with ``esker_tests``, in the CI timing run of ``doc/results/ci_timing.md``). ``make check`` prints each fault's build and bench times.

In the ``make reports`` run of revision 155ec0e every plate is within 0.017% of its line at every corner. The largest FEM refinement figure is 0.29% at tt (met3_over_met2_plate), 0.40% at ss (li_three) and 0.29% at ff (met5_three), and the largest domain change is 0.13%. The largest BEM change is 0.024% at tt (met5_three), 0.055% at ss (met1_three) and 0.025% at ff (met5_three), and the largest spread between BEM and FEM is 0.21% at tt (met5_pair_s4x), 0.27% at ss (met1_three) and 0.21% at ff (met5_pair_s4x). At the finest steps a case takes 152 to 1,504 panels and 0.02 to 4.1 s by BEM, against 48,441 to 250,601 nodes and 0.2 to 3.6 s by FEM. The cross-section bench took 84 to 108 s a corner on one core in that run, while other jobs shared the machine. The plates are in ``doc/results/plates_CORNER.md``. ``doc/results/xsection_CORNER.md`` lists every case's FEM refinement, its FEM and BEM self and ground capacitance side by side with their spread and the BEM change, and the node and panel counts and solve times of the finest steps.
