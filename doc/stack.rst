The dielectric stack
====================

esker-pi infers the dielectric stack of each corner from the kit's Magic tech file. The stack is a set of planar slabs over a grounded substrate, and the field solvers of ``doc/field_solvers.rst`` take it from here.

Solving the stack
-----------------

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

The plate bench
---------------

``esker-pi bench stack`` solves a wide plate on each plane over the substrate, and on each adjacent pair of planes, by FEM and compares it with the tech file's line. Its figure ``plate_error_pct`` is held to 1% by the spec row ``plate_error`` of ``signoff/interconnect.toml``.

The bench prints the variant it solved and, for each plate, the tech line it compares with. It solves each plate at 100 and 200 um (the lower plate of a pair 20 um wider on each side) and takes the charge on the upper plate's lower face, from the elements below it, so the difference of the two widths is the area term alone. The total charge can't be used: the top face of a plate over open space carries a charge that grows with the logarithm of the width, so on a correct stack the difference of total charges reads 0.14% high for poly and 2.16% high for met5 (a one-off FEM run of the nominal stack at the bench's widths, with the total charge in place of the lower-face charge). The area plates reach every level slab below met5, which plates on adjacent planes fill and never test.

The fault ``slab_permittivity`` (``tests/faults/slab_permittivity.patch``) gives the met1 level slab the li to met1 gap's permittivity. The met2 plate over the substrate then reads 2.90% high at tt in sign-off's fault run, and the plate_error row fails.

In the ``make reports`` run of revision 7eb63c1 every plate is within 0.017% of its line at every corner. The plates are in ``doc/results/plates_CORNER.md``.
