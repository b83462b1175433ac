Field solvers
=============

esker-pi computes the capacitance of a wire cross-section from the dielectric stack of the kit's Magic tech file (``doc/stack.rst``) and the wires' positions. Wires are infinitely long rectangles over a grounded substrate, so every capacitance is per unit length, in aF/um. Three solvers are built, and each returns the short-circuit matrix Cs with the substrate as reference, together with its network form (ground capacitance on the diagonal, coupling as -Cs(i, j)), as in Section 2.4.3 of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits":

=========== ============================================================ ===============================================
method      what it discretises                                          what it needs
=========== ============================================================ ===============================================
``fem``     the whole dielectric, truncated 40 stack heights out          nothing beyond the case
``bem``     the conductor faces, on the stack's layered Green's function  the stack's own dielectric everywhere
``hybrid``  windows around the wires by FEM, the rest by BEM              windows, by default one per group of wires
=========== ============================================================ ===============================================

You solve a case with ``esker-pi solve CASE``, which runs all three over their refinement steps, prints every step's matrix, the network form of the finest and each solver's change over its last refinement, and ends with the largest spread between any two of them:

.. code-block:: sh

   build/cmake/esker-pi solve --corner tt tests/cases/xsection/met1_pair_s1x.toml
   build/cmake/esker-pi solve --method hybrid --corner ss tests/cases/disturbed/met1_pair_air.toml

``--method fem``, ``bem`` or ``hybrid`` runs one solver, and ``--steps N`` sets the number of refinement steps of all three (at least 3). A case whose windows have a permittivity of their own is outside the BEM, so ``solve`` leaves it out and says so. The command exits with an error when any step fails the checks of Section 2.4.2 (see Boundary elements).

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

========================= ==========================================================================
key                       meaning
========================= ==========================================================================
``name``                  the case's name, used in figures and reports
``description``           one line for reports
``variant``               optional stack variant when the case is solved without a corner
``truncation``            optional distance from the wires to the domain's sides and top, in um
``[[wire]]``              ``net``, ``layer`` (a Magic layer), ``x`` of the left edge and ``width``
``[[window]]``            a hybrid window: ``x0``, ``x1``, ``z0``, ``z1`` in um and an optional ``permittivity`` (1 to 15)
``window_permittivity``   optional permittivity of the default windows, for a case that names no window
``[[slab]]``              the case's own stack: ``bottom``, ``top`` and ``permittivity`` (1 to 15) of each slab, bottom to top
``ceiling``               optional height of a grounded top plane, in um, for a case with its own stack
========================= ==========================================================================

A wire's vertical extent is its plane's. Wires with one net name form one conductor, and two of them may abut. Two wires of one plane that overlap, two nets that touch on one plane, an unknown layer and a width that is not positive are errors that name the file and the wire. A corner or ``--variant`` on the command line wins over the case's own ``variant``, which serves only when ``esker-pi solve`` is given neither.

A window without a permittivity holds the stack's own slabs and matters to the hybrid only. One with a permittivity fills its whole box with it, in FEM as in the hybrid, and the BEM can't solve it. When a case names no window, one default window is built for each group of wires on one plane whose facing edges are less than three minimum spacings apart, with the spacings read from the technology LEF named in ``config/interconnect.toml``. It covers the group's span plus one spacing on each side, from the middle of the slab below the plane to the middle of the slab above it, so at nominal a met1 window runs from z = 1.2061 to 1.8711 um. Above met5, where the slab is open, the top lies one spacing (1.6 um) above the plane. The LEF has no rule for poly, so poly wires get no default window and stay outside as BEM conductors. Every window, default or named, is checked before a solve, and the check names the case and the window:

- a window must have an area, and must lie above the substrate and below a ceiling;
- two windows may touch but must not overlap;
- a conductor rectangle must lie inside a window's closed box or clear of its interior, so no window edge cuts through a wire;
- any part of a window's top or bottom edge that does not lie on a conductor face, and is not shared with a touching window, must lie at least 1 nm from every slab interface, the substrate and a ceiling, so that the boundary never runs along a permittivity jump (thesis Section 4.2).

Windows that touch, even at a corner, are solved as one FEM region. A case that names both ``[[window]]`` and ``window_permittivity`` is an error.

A case whose cross-section is not the kit's, such as a document's example, carries its own stack in ``[[slab]]`` tables, and its wires give ``bottom`` and ``top`` in um in place of ``layer`` (``bottom`` equal to ``top`` is a zero-thickness strip). The ground plane is z = 0, so the first slab starts there and each one starts where the one below ends. Only the top slab may leave ``top`` out, for an open half-space; under a ``ceiling`` it ends at the ceiling. The reader fails with the file and line for a slab that leaves a gap or overlaps the one below, a slab whose top is not above its bottom, a top slab that ends with no ceiling above it or short of the ceiling, a slab that reaches the ceiling with slabs above it, a wire that reaches the ground plane, the ceiling or beyond (outside every slab), a wire that names a layer, and a ceiling in a case on the kit's stack. A case with its own stack has no ``variant`` and no ``window_permittivity``, and it gets no default windows, because they follow the kit's planes and spacings, so the hybrid needs its own ``[[window]]`` and stops without one. A strip may lie in the plane of a slab interface, and a thick wire may cross one. Wires of two nets that meet, and two wires of one net that overlap in area or share a length of a zero-thickness strip, fail the build with the file and line of the wire. Strips of one net that meet end to end form one conductor. ``esker-pi solve`` takes such a case as it takes a kit case and builds its Green's function from the case's slabs and ceiling. ``tests/cases/documents/centred_stripline.toml`` is one.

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

The same generator writes the disturbed-window cases in ``tests/cases/disturbed/``, in the spirit of the thesis's Section 6.2, where the window around a wire takes a permittivity other than the stack's. Each names ``window_permittivity`` and uses its default windows:

======================= ==========================================================
case                    geometry
======================= ==========================================================
``met1_single_air``     one minimum met1 wire in a window of permittivity 1
``met1_single_dense``   the same wire in a window of permittivity 7
``met1_pair_air``       two minimum met1 wires at minimum spacing, permittivity 1
``met3_pair_air``       the same on met3, permittivity 1
======================= ==========================================================

Finite elements
---------------

``esker-pi solve --method fem CASE`` lays a rectilinear grid through every conductor edge and every slab interface, splits each cell into two linear triangles and assembles the element capacitance network of Appendix A of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits". Conductor nodes and the substrate (z = 0) are Dirichlet nodes. The sides and the top of the domain are zero-flux boundaries, placed at 40 times the largest of the widest wire, the outermost spacing and the stack height (6.63 um, the top of met5) from the wires. The sparse system is factored once with Eigen's ``SimplicialLDLT`` and solved for each conductor at 1 V, and the charges give the short-circuit matrix Cs. The network form (ground capacitance on the diagonal, coupling as -Cs(i, j)) is printed beside it.

A window with a permittivity of its own adds grid lines at its four edges, so its permittivity jump falls on element edges, and its cells take its permittivity. The cell size grows with the distance d from the nearest conductor edge as h = h0 + 0.3 d, where h0 is 1/16 of the smallest wire width, thickness or gap that is not zero (a zero-thickness strip and two abutting wires of one net add none). The grading is worked out in closed form, so a mirror-symmetric section gets a mirror-symmetric grid and a symmetric pair gets equal ground capacitances. Each refinement step halves every cell of the one before, so the grids are nested. Three steps are solved (``fem.steps`` in ``config/interconnect.toml``). The truncation is checked by solving the step before the finest again at twice the distance, because the far field is equally coarse at every step.

The refinement figure of a case is the larger of two changes: the finest step against the one before (the grid change), and the step before the finest at twice the truncation distance against the same step (the domain change). A domain cut too close to the wires converges on its grid and is still wrong, so it must show in the figure. In the unit test ``Fem.SmallDomainShowsInTheFigure``, a met5 wire in a domain cut 5 um from it changes 0.09% over the grid and 28.8% with the domain.

Two figures compare matrices, the change over the last refinement and the spread between solvers. Both take the worst of every entry of Cs and every conductor's ground capacitance (the row sum). A figure whose magnitude is at least 1% of its row's diagonal is taken relative to itself, and a smaller one relative to the diagonal. The ground capacitance is compared because it is a small difference of large entries: a second solver can move every entry of a minimum met1 pair by less than 2% and its ground capacitance by 11% (``Capacitance.GroundDifferenceOutweighsEntries``). In ``Fem.WindowPermittivity`` a window of permittivity 1 and one of 4 filling the gap under a plate give area terms in the ratio 1/4 within 1e-3.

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

Within a slab pair the remainder depends on z and z' only through \|z - z'\| (z - z' across two slabs) and z + z', so each pair is tabulated as two tables in (Δx, t), one for each t, and a column in Δx alone. A table's integrand has a pole at small k (1/k in an open stack, 1/k² under a ceiling), and the pole is the same at every t, because the two tables' poles cancel in their sum for every z and z'. Each table therefore gives its integrand at its lowest t, times exp(-(ks)²), to the common column, and every integrand is finite at k = 0. Δx is tabulated as s sinh(ξ) on a uniform ξ grid of step 1/96, and t on a uniform grid of step s/96, where s is the pair's scale: the thinnest bounded slab from the one below the pair to the one above it, plus the gap between the two slabs. A table spans its slabs from interface to interface and holds the one-sided values there, and lookups interpolate with four-point Lagrange weights in each axis, so the remainder is never interpolated across an interface. The k integral is taken on panels of 8 Gauss nodes, with the interpolant times the cosine integrated exactly (Filon's method), up to k = 40/s. The panels are 1.5/L wide near k = 0 (L the longest decay length of the pair's terms) and grow to a tenth of k. The builder fails when the spectral tail past the last k, \|integrand\| / (π s ε0), exceeds 1e-9 um/aF at any node.

Tables are built on first use for each slab pair a case needs, and cover the widest case of the run and its windows. In the ``make reports`` run of revision 7eb63c1 the tables for all 57 cases hold 14.4 M entries over 73 slab pairs at each corner, since the window panels add the pairs of the gap slabs, and are built in 7.3 to 8.8 s. The largest tail is 5.1e-23 um/aF at tt, 2.0e-22 at ss and 1.9e-22 at ff.

========================================= ====================================================================================
unit test                                 what it holds
========================================= ====================================================================================
``Green.TwoSlabImageSeries``              a layer over the substrate under a half space of another permittivity, both contrasts, against the image series of the thesis (Section 2.5.2) in two dimensions, to 1e-6 of the value
``Green.KitStackAgainstDirectQuadrature`` the kit's nominal stack against direct quadrature of the whole spectral integral to 1e-6 of the value, at Δx = 0, z = 1.700 um, z' = 2.3122 um both ways round, at z = z' = 1.3761 um, Δx = 0.14 um from either side of the interface, and at three other points
``Green.CeilingAgainstDirectQuadrature``  three slabs under a grounded ceiling against direct quadrature to 1e-6 of the value, out to Δx = 5 um, where G has fallen to 2e-6 um/aF
``Green.SpectralForm``                    the spectral form against transfer matrices to 1e-10, and the remainder's decay at the met2 image point
``Green.TableOffGrid``                    lookups off the grid in both axes and in the last interval, against the remainder integrated without a table, to 1e-8 um/aF
``Green.TailLimit``                       a tail limit just below a table's tail stops the build, and just above it passes
========================================= ====================================================================================

The reference values in these tests come from ``tests/unit/spectral_reference.h``, which shares no code with the solver: transfer matrices of (g, ε g'), adaptive Gauss-Kronrod quadrature, and half-period sums accelerated by Wynn's epsilon algorithm where the integrand falls only as cos(kΔx)/k.

The hybrid also needs the derivative of G along the source's normal. It is taken from the same split: the image terms are differentiated in closed form, and the remainder through the slopes of the same four-point interpolants, with the chain rule through ξ and through \|z - z'\|. By reciprocity ε ∂G/∂n' is continuous across an interface, so a source on an interface can be taken from either side with that side's permittivity. The direct quadrature of the tests above is differenced by five points 1e-3 um apart for the reference gradient.

====================================================== ====================================================================================
unit test                                              what it holds
====================================================== ====================================================================================
``Green.SourceGradientAgainstDirectQuadrature``        the source gradient at every point of the value tests, both slab orders and both sides of an interface, within 2.4e-8 of the reference; ε ∂G/∂z' across the met1 bottom within 1.1e-10
``Green.CeilingSourceGradientAgainstDirectQuadrature`` under a ceiling within 1e-6 of the gradient plus 2e-10 um/aF/um, since far out, where G has decayed, the tables hold G to a few 1e-13 um/aF
``Green.RemainderGradientMatchesDifferences``          the interpolants' slopes against differences of the remainder off the grid and in the last intervals, within 7e-9
====================================================== ====================================================================================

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

Hybrid elements
---------------

``esker-pi solve --method hybrid CASE`` solves the inside of the case's windows by FEM and everything outside them by boundary elements on the layered Green's function, and joins the two by the transformer of Appendix A of the thesis (Sections 4.5 to 4.8). The windows are the case's own or its default ones (see Case files), and touching windows form one region.

Each region gets its own grid: the region's bounding box, cut at every window edge, conductor edge and slab interface inside it and graded as the FEM grid is. Only the cells inside one of the region's windows and outside the conductors carry triangles, in the window's permittivity or the stack's. A node on a conductor face is that conductor's Dirichlet node, also where an outside conductor touches the window's edge. A zero-thickness strip must lie inside one window, where it is a line of Dirichlet nodes with triangles above and below it; outside the windows the direct formulation's free term needs a closed conductor face, so a strip there stops the solve. The region's network H (the element networks of Appendix A) is reduced by Schur complement to its boundary nodes and the conductors it touches. The inner nodes are factored once with ``SimplicialLDLT`` and solved for 64 right-hand sides at a time, so the factor is read once per block.

Outside, panels are laid on the conductor faces as for the BEM, less the parts whose dielectric side lies in a window (a face on a window's edge that looks out of the window keeps its panels), and one panel on every grid edge of a region's boundary that borders the outside region. An edge shared by two windows of one region gets none. Each panel carries a constant potential and a constant flux, and every normal points out of the outside region, into a conductor or a window. The outside region is described by the direct boundary formulation of the thesis (Sections 2.1.2 and 2.3.1, and equation 4.4 of Section 4.4). In Galerkin form, with P the BEM's elastance and Gn the mean over panel i of ε ∂G/∂n' integrated over panel j, the panel charges are q = P⁻¹ (D + Gn) φ, and the outside network is C_out = sym(P⁻¹ (D + Gn)). D is diagonal and holds the free term of each panel. It is 1/2 on a panel inside a slab, as in the thesis. On a conductor face that lies on a slab interface the layered G's double layer jumps by ε_in / (ε_in + ε_out), with ε_in on the conductor's side, so the free term there is ε_out / (ε_in + ε_out). Every horizontal conductor face of the kit's stack lies on an interface, and with 1/2 there a met1 wire outside a dielectric-only window came out 1.27% below the BEM (design review row H1). The image terms of Gn are integrated in closed form over axis-aligned panels (the inner integral is the angle the source panel subtends), and the remainder's slopes at the elastance's Gauss points.

The transformer T has a column for each window panel with 1/2 in the rows of its two end nodes. A panel's charge is spread in halves to its end nodes (δ = T σ) and its potential is the mean of theirs (Φ = Tᵀ φ). A panel that ends on a conductor node hands that half to the conductor. With B the map from conductor potentials and boundary node potentials to panel potentials (the conductor incidence on conductor panels, Tᵀ on window panels), the joined network is Bᵀ C_out B plus the reduced H. Its boundary block is factored by Cholesky and eliminated by Schur complement (Section 4.7), which leaves Cs. The window's dielectric is counted once, in H, because C_out holds only the field outside the windows.

The refinement halves every window cell and every panel per step, and three steps are solved (``[hybrid]`` in ``config/interconnect.toml``). The hybrid starts one halving coarser than FEM and BEM, at 8 cells across the smallest feature (``divisions``), because its dense outside block makes its finest step the costliest of the three solvers. A case without a window, a zero-thickness conductor outside every window, a window that fails its checks and a Cs that is not finite stop the solve with the case's name. An outside elastance or a joined boundary block that is not positive definite is solved by LU all the same and flagged, as the BEM's elastance is, and every step's Cs is held to the checks of Section 2.4.2 as the other solvers' are. The bench counts both in ``unphysical_steps``, so a bad Green's function fails the rows and does not stop the bench.

The joined block's smallest eigenvalue over its largest halves with every step, because the largest stays near the stiffest element network while the smallest falls with the number of boundary nodes. For the minimum met1 pair of ``Hybrid.Met1PairEqualGrounds`` (16 cells across the smallest feature at step 0) the ratio is 1.10e-2, 4.65e-3 and 2.11e-3 over the three steps, above the 1e-3 of the third review. The smallest eigenvalue times the number of boundary nodes holds at 534, 530 and 529 aF/um, so no mode loses its stiffness, where joining H - H0 had left one with almost none (row 16).

============================================= ====================================================================================
unit test                                     what it holds
============================================= ====================================================================================
``Hybrid.OwnDielectricWindowReproducesBem``   the thesis's k2 = k1 check: a minimum met1 wire in its default window of the stack's own dielectric, 0.20%, 0.068% and 0.026% from the finest BEM over three steps, falling at every step and below 0.1% at the last
``Hybrid.Met1PairEqualGrounds``               the minimum met1 pair in its default window: ground capacitances equal within 0.01% at every step (they agree to 1e-13), the joined block's eigenvalue ratio above 1e-3 at every step, its smallest eigenvalue per boundary node steady within 2% per step, and the finest step within 2% of BEM (0.10%)
``Hybrid.DielectricOnlyWindow``               a window holding only dielectric one spacing beside a met1 wire leaves Cs as BEM has it, within 0.1% (6e-6 in the run of this test), where FEM shows that twice the permittivity in that window raises Cs by 3.5%
``Hybrid.WindowEdgeOnAnInsideWiresFace``      a window whose bottom edge lies on the wire's bottom face, and one whose side lies on the wire's side, both within 0.1% of BEM, the faces that look out of the window keeping their panels
``Hybrid.WindowSeriesPlates``                 plates under a grounded ceiling with a window in their gap, coupling per um of width from two widths differenced, against the series formula within 1e-3 by FEM and by the hybrid (both within 2e-6 in the run of this test): a window of twice the permittivity in one dielectric, one of the same permittivity, which must give ε/d, and one across an interface of two slabs
``Hybrid.NamedOwnPermittivityChangesNothing`` a window that names the level slab's own permittivity gives the same Cs as one that names none
``Hybrid.DisturbedWindowAgainstFem``          a met1 wire in a window of permittivity 1 lies below the undisturbed one and within 2% of FEM
``Hybrid.TransformerColumnsSumToOne``         every column of T sums to one, on hand-made edges and on a solved region, and an end beyond the node count fails
``Hybrid.RejectsWhatItCannotSolve``           no window, a zero-thickness conductor outside every window, a window edge on the met1 bottom interface and two refinement steps fail
``Hybrid.CentredStripline``                   the zero-thickness centred stripline in one window against the conformal-map value, error falling at every step and below 0.5% at the fourth (0.26% in the run of this test)
``Window.DefaultWindowsForMet1Groups``        default windows for one, two and three minimum met1 wires: one window each, z = 1.2061 to 1.8711 um, no dielectric edge within 1 nm of an interface
``Window.DefaultWindowOnEveryPlane``          one minimum wire on each of li and met1 to met5, every default window edge at least 135 nm from the nearest interface, met5's top one spacing above the plane
``Window.EdgeNearInterface``                  a window edge 0 and 0.9 nm from the met1 bottom interface (z = 1.3761 um) fails and one 1.1 nm from it passes, for a bottom and a top edge
``Window.ChainBreaksAtThreeSpacings``         wires exactly three spacings apart get two windows, 2.9 spacings one, in either order
``DoubleLayer.ClosesInKitStack``              over the closed boundary of a conductor, with normals into it, the row sums of Gn are 1 minus the free term on its own panels and 0 on another conductor's, within 1.6e-7 at step 0 and 4e-9 at step 2 on the kit's stack (``ClosesInOneDielectric`` and ``ClosesUnderCeiling`` likewise)
``DoubleLayerIntegral.PairsMatchQuadrature``  the closed-form double layer against adaptive quadrature for parallel, perpendicular, corner-sharing, collinear, near and far pairs
============================================= ====================================================================================

Choosing a solver
-----------------

For the stack's own dielectric the BEM is the reference. It converges fastest and has no domain to truncate, and its change over the last refinement is the smallest of the three in every study case. FEM needs no Green's function and handles any dielectric, but it truncates the far field and needs the most unknowns. The hybrid keeps the BEM's exact far field while the windows take any dielectric, which is what it is for: a disturbed region around the wires, as in the disturbed-window cases.

The cross-section bench reports each solver's cost at the same accuracy: the first refinement step of FEM and of the hybrid whose largest difference from the finest BEM step is within 0.5% by the entry rule, with its unknowns and its solve time. The hybrid's unknowns are its window nodes and its panels, the FEM's its free nodes. In the ``make reports`` run of revision 7eb63c1, FEM gets there at its second step in every case but 14 at ss, which need the third. The hybrid gets there with 1.6 to 85 times fewer unknowns than FEM, but it takes from about a ninth of FEM's time (solve times are printed to 0.01 s) to 49 times it, the most in the plate cases, whose long windows carry up to 1,440 panels. Its dense outside block grows as the square of the panel count and is solved at the cube, while FEM's sparse factor grows little faster than its nodes. At ss the hybrid reaches 0.50% from the BEM on ``met1_three`` at its finest step, so no step of it is within the target there and its row reads "not reached". The disturbed cases have no BEM, so each is costed against the finest step of whichever of FEM and the hybrid changed less over its last refinement. There the hybrid reaches 0.5% at its first or second step with 333 to 1,865 unknowns, against FEM's 18,039 to 22,168 at its second step, in 0.02 to 0.25 s against 0.06 to 0.13 s at every corner.

Benches and limits
------------------

``signoff run signoff/interconnect.toml`` runs the plate bench of ``doc/stack.rst`` and the cross-section bench at tt, ss and ff. Each is a script in ``benches/`` that calls ``esker-pi bench`` with sign-off's corner and prints its figures as ``name = number``. The configuration states ``no_liberty``, because these models are capacitance matrices and stacks, and sign-off's Liberty checks have nothing to judge in it. The row ``physical`` is the project's own, and the other rows are the specification's. The specification's other interconnect rows (Magic median, stage and path delay, reader warnings) enter with their parts and stand on ``signoff/pending`` until then. Every report in ``doc/results/`` names the command that wrote it, and the revision it ran on, in its first line.

================== ==================================== ===== ==========================================================
spec row           figure                               limit what is solved
================== ==================================== ===== ==========================================================
plate_error        ``stack.plate_error_pct``            1%    a wide plate on each plane over the substrate, and on each adjacent pair, against the tech file's line
refinement         ``xsection.fem_refinement_pct``      1%    every study case and disturbed window by FEM, the larger of its grid and domain changes
bem_refinement     ``xsection.bem_refinement_pct``      1%    every study case by BEM, the finest step against the one before
hybrid_refinement  ``xsection.hybrid_refinement_pct``   1%    every study case and disturbed window by the hybrid, the finest step against the one before
solver_spread      ``xsection.solver_spread_pct``       2%    the widest pair of FEM, BEM and hybrid at their finest steps on every study case, and FEM against the hybrid on every disturbed window
physical           ``xsection.unphysical_steps``        0     every refinement step of every solver passes the checks of Section 2.4.2, and every BEM elastance is positive definite
================== ==================================== ===== ==========================================================

The cross-section bench builds one Green's function for the corner's stack whose tables cover every case and window, places each case's windows, solves every study case by all three solvers and every disturbed-window case by FEM and the hybrid, and prints each case's figures before the worst ones. The spread of a case compares each pair of its solvers' finest matrices by the entry rule twice, each solver of the pair taken as the reference once, and keeps the largest, naming the pair. A case whose spread misses 2% stays in the bench and its report, and is listed on ``signoff/pending`` as ``esker:spread:CASE/CORNER`` with its measured spread first in the reason (for example ``2.3%``). The bench reads that list and leaves a listed case out of ``solver_spread_pct`` only while its spread is above 2% and within 0.2 points of its listed spread, either way. A listed case back within 2% counts again and is named so its row can go, and one that moves more than 0.2 points from its listed spread counts too, so the row fails until its listing is brought up to date. A listed row without its spread, a row that names no case or corner, a listed name that is not a case of the bench, and a corner where every case is left out stop the bench. No case is listed now.

Its report, ``doc/results/xsection_CORNER.md``, holds four tables: every case's FEM refinement, the three solvers' self and ground capacitance side by side with the spread and the BEM and hybrid changes, the cost of FEM and the hybrid at the same accuracy with the window count, the panel counts and the least eigenvalue ratio of the joined block over the steps, and the disturbed windows with FEM and the hybrid side by side.

The fault ``image_charge`` (``tests/faults/image_charge.patch``) drops a source's images in the bounding interfaces of its own slab, a ceiling's image among them, from the terms integrated in closed form, while the tables still have them taken out, and keeps the substrate image. In sign-off's fault runs on revision 7eb63c1, with the hybrid on the same faulty G, the bench read a spread of 782% at tt, 9,150% at ss and 29,859% at ff (with 18, 263 and 154 unphysical steps), and ``Bem.CentredStripline`` missed the closed form by 39% at its fourth step, because the stripline loses its ceiling image. Like every fault patch, its first lines say that it is a deliberate test bug. It is entered twice, once for the spread row and once for ``Bem.CentredStripline``, which must print its failure. Sign-off applies a patch to a copy, where ``tests/faults/build_esker`` builds the targets it is given (``esker-pi`` by default, ``esker_tests`` for the stripline) in ``build/fault`` through the copied ccache, and copies them over the ones in ``build/cmake``, where the benches and the fault's test command look. ``build/fault`` lies as deep as ``build/cmake``, so ccache's paths relative to the project root match, and the script prints its time and ccache hits (25 of 26 compiles and 11 to 43 s for ``esker-pi``, 37 of 44 and 63 s with ``esker_tests``, in the 2-core CI timing run of commit fdd43b5). ``make check`` prints each fault's build and bench times.


The fault ``transformer`` (``tests/faults/transformer.patch``) gives each end node a third of its window panel's charge instead of a half, so every column of T sums to 2/3. A third of the charge is lost at every window edge, and in sign-off's fault runs on revision 7eb63c1 the bench read a spread of 508% at tt, 641% at ss and 555% at ff, each between the hybrid and another solver, with 6 unphysical steps at each corner. Its build took 48 s and each corner's bench 314 to 325 s in that run. In the 2-core CI timing run of commit fdd43b5 the four faults took 957 s, over the plan's 10 minutes, because each spread fault runs the whole bench at three corners, and ``signoff/pending`` lists it as ``esker:budget:faults``; ``doc/results/ci_timing.md`` holds the latest such run.

In the ``make reports`` run of revision 7eb63c1 the largest FEM refinement figure is 0.29% at tt (met3_over_met2_plate), 0.40% at ss (li_three) and 0.29% at ff (met5_three), and the largest domain change is 0.13%. The largest BEM change is 0.024% at tt (met5_three), 0.055% at ss (met1_three) and 0.025% at ff (met5_three). The largest hybrid change is 0.46% at tt (li_three), 0.68% at ss (met1_three) and 0.42% at ff (met5_three). The largest spread of the three solvers is 0.27% at tt (li_three), 0.50% at ss (met1_three) and 0.26% at ff (met5_three), each between the hybrid and the BEM. In the disturbed windows FEM and the hybrid lie within 0.11% of each other at every corner, and a window of permittivity 1 lowers a minimum met1 wire from 72.06 to 42.69 aF/um at tt by the hybrid. At the finest steps a case takes 152 to 1,504 panels and 0.03 to 3.9 s by BEM, 48,441 to 250,601 nodes by FEM, and 184 to 1,440 window panels by the hybrid. The cross-section bench took 318 to 331 s a corner on one core in that run, while sign-off ran on other cores of the machine.

The documents' examples
-----------------------

You run ``make documents`` to write ``doc/results/documents.md``. It calls ``esker-pi documents``, which reads ``tests/cases/documents/examples.toml``, solves every example that names a case with FEM, BEM and the hybrid at six refinement steps each, and writes the report. Its examples are every numbered example of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits", Section 6.2 (Examples 1 to 6), and of "2D capacitance extraction with direct boundary methods", Sections 5.1 to 5.3, with the reference values as the text copy prints them, the unit as printed and the value in aF/um (1 F/m = 1e18 aF / 1e6 um = 1e12 aF/um, so 1 pF/m = 1 aF/um). An example names a case file only where the text copy gives its geometry in full. None does: the thesis's text gives the permittivities, and for Example 1 a square conductor and a parallel-plate estimate in four 0.5 um parts, but every dimension is drawn in Figures 6.1 and 6.4 to 6.8, and Section 5 of "2D capacitance extraction with direct boundary methods" says that "the relative permittivities and geometry details are presented in the figures" (Figs. 4 and 5). The text copies have no figures, so the report lists each of these examples with its values and the reason it is not solved, and solves nothing for it; no dimension is guessed. Where the text copy's tables are garbled, the examples file says how each value was read, and the rows that can't be read are left out and named, so the report gives its values as read rather than as printed.

The first row is the zero-thickness centred stripline of ``tests/cases/documents/centred_stripline.toml``, a strip 1 um wide midway between planes 2 um apart in relative permittivity 3.9, against its conformal-map value C = 4 ε0 ε K(k') / K(k), k = sech(π w / 2b), k' = tanh(π w / 2b), 129.527 aF/um with ε0 = 8.854 aF/um. The second is the same strip on the interface of 3.9 below and 1 above (``centred_stripline_interface.toml``). The one-dielectric field has no normal component off the strip in its plane, so it also solves this case, each half keeping its own permittivity, and C = 2 ε0 (3.9 + 1) K(k') / K(k) = 81.370 aF/um. The report gives each solver's finest value, its change over the last refinement and its difference from the closed form. No figure of the report is gated; the closed form is gated by the unit tests ``Fem.CentredStripline``, ``Bem.CentredStripline`` and ``Hybrid.CentredStripline``.

================================================== ==============================================================================================================================================================================================================================================================
unit test                                          what it holds
================================================== ==============================================================================================================================================================================================================================================================
``Section.OwnStackReadsAndBuilds``                 the stripline case's slab, ceiling and zero-thickness wire as written; the kit's build refuses it, and its own build refuses a kit case
``Section.OwnStackGapFails``, ``ClosedTopFails``   a slab missing between z = 1 and 1.5, and a top slab closed with no ceiling, fail with file and line, as do a top slab short of the ceiling, a slab past it, overlapping slabs, a slab upside down and a ceiling in a kit case
``Section.OwnStackWireAboveCeilingFails``          a wire above the ceiling, and (``WireBelowGroundFails``) one below the ground plane, fail with file and line
``Section.OwnStackGarbledFails``                   a garbled slab table fails with file and line, as do a wire that names a layer, two nets that meet, two strips of one net along one line and a strip on its own net's face
``Section.OwnStackWithoutWindowBuilds``            a case with no window reads and builds; ``Documents.OwnStackSolves`` solves it by FEM, and the hybrid stops on it
``Documents.OwnStackSolves``                       a wire across an interface and a strip above it, the three solvers within the 2% spread limit
``Documents.PicofaradPerMetreByHand``              the reference 107.5 pF/m of "2D capacitance extraction with direct boundary methods", Section 5.1, is 107.5 aF/um by hand, fF/um and F/m are factors of 1e3 and 1e12, an unknown unit fails
``Documents.StriplineClosedFormByHand``            the closed form within 1e-5 of elliptic integrals worked by hand, and a strip off the middle, a thick one and one with no ceiling fail; ``StriplineOnInterfaceClosedFormByHand`` likewise on the interface
``Documents.RunAndReport``                         a small examples file run at three steps: each solver within 1% of both closed forms, and the report carries the solved rows, the printed spellings, the summary reason and the reason for the example it does not solve
``Documents.GarbledFails`` and nine more           a garbled file, an example with both or neither of case and reason, a missing case file, a value that is not a number, an unknown unit, a solved value with no entry, an example without its section, a missing file, and an entry naming a net the case lacks
================================================== ==============================================================================================================================================================================================================================================================
