Interconnect models
===================

esker-pi turns a net into the models that timing reads. A net is one wire of a given length on one study cross-section (``doc/field_solvers.rst``), with every other wire of the section held at ground. Its capacitance per unit length is the conductor's diagonal entry of Cs, so the couplings to the grounded neighbours count as ground capacitance. Its resistance per unit length is the plane's sheet resistance from the ``resist`` line of the corner's extract variant, divided by the wire width (minimum met1 at nominal: 0.125 ohm per square over 0.14 um, 0.8929 ohm/um).

From these two values esker-pi builds an RC ladder, reduces it to a pi model by moment matching, and writes both as SPEF:

=============== =============================================================== ==========================================
model           what it holds                                                   where it goes
=============== =============================================================== ==========================================
ladder          N equal segments of the wire alone                              SPEF ``*D_NET`` and a SPICE subcircuit
loaded ladder   the same with the receivers' pin capacitance on the far node    the moments, the pi and the Elmore delay
pi              C_near, R, C_far of the loaded ladder                           SPEF ``*R_NET`` with ``*C2_R1_C1``
=============== =============================================================== ==========================================

The receivers' pin capacitance is taken from the project's own Liberty of the corner, never from the kit's. OpenSTA adds a load pin's ``rise_capacitance`` to a ``*D_NET`` on the rising edge and its ``fall_capacitance`` on the falling one (the plain ``capacitance`` where the edge has none), so esker-pi loads the ladder twice, once for each edge, and reduces both. The rising edge's pi goes into the ``*R_NET``, because that is the edge on which OpenSTA reads it (see below).

Ladder
------

Each of the N segments carries R/N in series, and its capacitance C/N is split in halves onto its two end nodes, as the 1D edge element of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits" (Section 7.3) does. N starts at 8 and is doubled until the far-end 50% delay of the loaded ladder changes by less than 0.1% over a doubling, and the larger count of that last pair is used. Both edges' loaded ladders are searched and the larger count is kept. After 7 doublings (1,024 segments) without meeting it, the net fails with the last change in the message. On every sample net below the change from 8 to 16 segments is under 0.02%, so N is 16 at every corner (``doc/results/nets_tt.md``). The count matters more on a bare line behind a small driver under a step, where 4 to 8 segments still change the delay by 0.107% (``Segments.BareLineJustEitherSideOfTheTolerance``).

The far-end delay is computed exactly for the linear network. The loaded ladder is driven through a driver resistance by an ideal 0 to 100% ramp, and the nodal system C dv/dt = -G v + g u(t) is brought to symmetric form by C^-1/2, so the step response at the far node is a sum of decaying exponentials over the eigenvalues. The ramp response is the difference of two integrals of the step response, and its 50% crossing is found by bisection and measured from the ramp's own 50% point.

The driver comes from the project's Liberty of the driving cell at the corner. Its resistance is the slope of a delay table in load, over the load interval that holds the net's total capacitance, divided by ln 2, because a step through R into a lumped C crosses 50% at RC ln 2. Its ramp lasts as long as the same edge's table slew divided by the span of the slew thresholds (0.6 for 20 to 80%). Of every arc and both edges the smallest resistance is used, because with the stronger driver the wire's own distribution sets more of the far-end delay, so N has to be larger. The search uses the smallest input slew of the bench, whose sharper ramp needs the most segments.

Moments and pi
--------------

The driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 of the loaded ladder is built by the tree recursion, walking in from the far end. Through a series resistor R the downstream moments become y2 - R y1^2 and y3 - 2 R y1 y2 + R^2 y1^3, and each node then adds its capacitor to y1. The pi follows O'Brien and Savarino:

====================== ===========================
value                  formula
====================== ===========================
C_far                  y2^2 / y3
R                      -y3^2 / y2^3
C_near                 y1 - C_far
====================== ===========================

For a uniform line of total R and C this gives C_near = C/6, R = 12R/25 and C_far = 5C/6, so most of a long wire's capacitance sits behind the resistor. Moments with y2 >= 0 or y3 <= 0, or a negative C_near, are an error. A net of zero length has y2 = 0 and is rejected before it gets here. The Elmore delay from the driver end to the far node of the loaded ladder goes into the ``*RC`` line.

SPEF
----

The SPEF is written in IEEE 1481 form, with units of 1 FF, 1 OHM and 1 PS. Each net goes into two files, so that a tool reads either the ladder or the pi:

- The ``*D_NET`` file holds the ladder of the wire alone, its nodes being the driver pin, ``NET:1`` to ``NET:N-1`` and the load pin, with ``*CONN``, ``*CAP`` and ``*RES``. OpenSTA adds the load pin's capacitance itself.
- The ``*R_NET`` file holds ``*DRIVER``, ``*CELL``, ``*C2_R1_C1``, ``*LOADS`` and one ``*RC`` for the load. The pi and the Elmore delay are reduced from the ladder loaded with the receivers' rise capacitance, because OpenSTA adds no pin capacitance to an ``*R_NET``. The near capacitor comes first in ``*C2_R1_C1``, which ``Spef.OpenStaReadsTheNearCapacitorFirst`` shows by timing the same pi from a ``*D_NET`` that spells it out as two capacitors and a resistor.

``esker-pi`` reads back what it writes, and a garbled line, a missing header keyword or section, or a net left without ``*END`` is an error that names the line.

OpenSTA and the *R_NET
~~~~~~~~~~~~~~~~~~~~~~

OpenSTA 3.1.0 keeps an ``*R_NET``'s pi under the rising output transition only (``SpefReader::rspfDrvrBegin`` saves it with ``RiseFall::rise()``). On the falling output edge it finds no pi, and times the driver at the receivers' pin capacitance alone. You can see it with ``report_dcalc -from [get_pins driver/A] -to [get_pins driver/Y]`` after ``read_spef`` of an ``*R_NET`` file: the rising output edge prints a ``Pi model C2=... Rpi=... C1=...`` line, and the falling one prints none. This explains the earlier scratch run in which one edge showed no pi model and a 31 ps delay. The cause is in the reader, not in the file, and SPEF has room for one pi per driver, so the writer is unchanged. To time the falling output edge from a reduced net, you give OpenSTA the falling edge's pi and Elmore delay with ``sta::set_pi_model`` and ``sta::set_elmore``, which set both transitions. They take the Liberty's units (pF, kohm and ns here), not the SPEF's.

Total load
----------

The total load of a net on one edge of the driver output is the wire's capacitance (the ``*D_NET`` total), every receiver's pin capacitance of that edge and the driver output's own capacitance of that edge. The driver's value is taken by the same rule as a receiver's, and it is zero when the Liberty pin has none, as for inv_2 Y. A three-state output such as ebufn_2 Z has one, measured with the driver off (4.696 fF in the hd tt library, where the kit's Liberty gives 2.754 fF), and OpenSTA adds it to the driver's load just as it adds the receivers'. You can read OpenSTA's figure as the ``Cap`` of the driver pin in ``report_checks -fields {cap}`` with ``-rise_through`` or ``-fall_through`` on that pin, and ``report_net`` prints the same two sums as a range.

Design review row 5 requires esker-pi's total load of an ebufn_2 net to equal OpenSTA's within 0.01 fF for the same SPEF and Liberty. ``TotalLoad.AgreesWithOpenStaOnAnEbufnNet`` writes a 12.5 fF ``*D_NET`` from ebufn_2 Z to inv_2 A and holds both edges to that limit. Its cells come from ``tests/cases/ebufn_total_load.lib``, a small Liberty written by hand in which Z and A have unequal rise and fall capacitance. The test also leaves Z's capacitance out and asserts that the sum then misses OpenSTA's by Z's own value (2.861 fF rising, 2.647 fF falling), so the comparison is known to fail where it should.

Note that OpenSTA takes an ``*R_NET``'s pi as the whole load and adds no pin capacitance to it, the driver's included. The ``*R_NET`` that esker-pi writes is reduced without the driver's own capacitance, so behind ebufn_2 its rising edge is short of the ``*D_NET`` by Z's rise capacitance (17.412 fF against 20.273 fF in the test's library). The writer is unchanged for now. Every sample net of the spef bench is driven by inv_2, whose output has no capacitance, so the bench is not affected. The Ceff pi of the stage bench does carry the driver's own output capacitance (``doc/ceff.rst``).

Commands
--------

.. code-block:: sh

   build/cmake/esker-pi net --corner tt --library hd --case tests/cases/xsection/met1_single_w1x.toml \
       --wire wire --length 1000 --output build/nets/met1_1mm
   build/cmake/esker-pi bench spef --corner tt --report doc/results/nets_tt.md

``esker-pi net`` solves the case by the BEM, prints R and C per unit length, N, the moments, both edges' pi, the Elmore delay and the total load of each edge, and writes ``dnet.spef``, ``rnet.spef``, the subcircuit ``wire.sp`` and the netlist ``top.v`` into the folder. It takes the driving and receiving cells from the ``[spef]`` table of ``config/interconnect.toml``.

The spef bench
--------------

The bench that sign-off runs at each corner builds the sample nets below with inv_2 driving and receiving, in both libraries, on the corner's own Liberty (``lib/``) and the corner's extract variant. Capacitance comes from the finest BEM step of the case.

=============== ======================================== ========= ===============================================
net             cross-section and wire                   length    why
=============== ======================================== ========= ===============================================
``met1_10um``   ``met1_single_w1x``, ``wire``            10 um     receiver pin capacitance above the wire's
``met1_1mm``    ``met1_single_w1x``, ``wire``            1 mm      resistive
``met1_2mm``    ``met1_single_w1x``, ``wire``            2 mm      resistive
``li_50um``     ``li_three``, ``middle``                 50 um     resistive, with two grounded neighbours
=============== ======================================== ========= ===============================================

For every net, library and input slew (50 and 500 ps), OpenSTA reads the Liberty, a two-inverter netlist and one SPEF file in a run of its own, and the bench takes the driver's delay and output slew, the wire delay and the load's slew on both output edges:

- from the ``*D_NET`` file,
- from the ``*R_NET`` file, on the rising output edge,
- from the falling edge's pi and Elmore delay given by ``set_pi_model`` and ``set_elmore`` after the ``*R_NET`` file is read, on the falling output edge.

Each ``*R_NET`` value is compared with the ``*D_NET`` value. The files and OpenSTA's logs of each net are kept under ``$SIGNOFF_DIR`` (or ``build/spef/CORNER``), one folder per library and net. An OpenSTA run that exits with an error, or a timing line that is garbled or missing, stops the bench.

================================ ============================================================================== ===========
figure                           meaning                                                                        limit
================================ ============================================================================== ===========
``spef.rnet_bound_ratio``        largest difference of an ``*R_NET`` value from the ``*D_NET`` one, divided by   1
                                 the stage bound (5% of the ``*D_NET`` value or 2 ps, whichever is larger)
``spef.pin_dominated_pct``       largest difference of the driver's delay or slew, in percent, on the nets      1
                                 whose receiver pin capacitance exceeds the wire's
``spef.reader_messages``         warning and error lines from OpenSTA over every run                            0
``spef.rnet_file_fall_ratio``    ``rnet_bound_ratio`` of the falling output edge read from the file alone        report only
================================ ============================================================================== ===========

The rows ``spef_pi``, ``spef_pin_dominated`` and ``spef_readers`` of ``signoff/interconnect.toml`` hold the first three at every corner. The last figure measures OpenSTA's rise-only ``*R_NET``, and ``signoff/pending`` lists it as ``esker:spef:rnet_file_fall``. The fault ``pi_exchange`` (``tests/faults/pi_exchange.patch``) exchanges the pi's near and far capacitors, and sign-off must see ``spef_pi`` fail under it. The short net barely moves under that fault, so the resistive nets are the ones that catch it.

Checks
------

Each figure that the bench or ``esker-pi net`` prints is checked at one point against a hand calculation or a second simulation by a unit test:

================================== ==============================================================================================
figure                             test
================================== ==============================================================================================
R per unit length                  ``WireResistance.MinimumMet1ByHand``: 0.125 ohm per square over 0.14 um on the kit's tech file
ladder values                      ``Ladder.UniformSplitsEachSegmentIntoHalves``
moments and Elmore delay           ``Moments.TwoSegmentLadderByHand``, ``Moments.ElmoreOfTwoSegmentLadderByHand``
pi                                 ``Pi.UniformLineAgainstClosedForm``: C/6, 12R/25 and 5C/6 within 1e-5 at 1,024 segments
far-end delay                      ``FarEndDelay.AgreesWithNgspice``: ngspice runs the written subcircuit, within 1%
segment count                      ``Segments.StopsOnlyBelowTheTolerance``, ``Segments.BareLineJustEitherSideOfTheTolerance``
driver resistance and ramp         ``TableDrive.StrongerEdgeByHandOffTheGrid``, off the grid in the last interval of both axes
``*C2_R1_C1`` order                ``Spef.OpenStaReadsTheNearCapacitorFirst``
SPEF read-back                     ``Spef.WritesAndReadsBack``; garbled and missing parts in ``Spef.*Fail``
bound ratio and relative error     ``SpefBenchCompare.JustPastEachLimit``, by hand just past 5% and just past 2 ps
OpenSTA's messages                 ``SpefBenchTimings.CountsWarningsAndErrors``
total load                         ``TotalLoad.DriverOutputCountsWhenItHasCapacitance``, ``TotalLoad.AgreesWithOpenStaOnAnEbufnNet``
================================== ==============================================================================================

Results
-------

The reports ``doc/results/nets_tt.md``, ``nets_ss.md`` and ``nets_ff.md`` were written by ``esker-pi bench spef --corner CORNER --report`` on revision 4e2d00e, the step that ``make reports`` runs. They list every net's R, C, N, moments, both pi models and Elmore delays, and OpenSTA's times from each file.

======= ===================== ======================= ========================= =====================
corner  ``rnet_bound_ratio``  ``pin_dominated_pct``   ``rnet_file_fall_ratio``  ``reader_messages``
======= ===================== ======================= ========================= =====================
tt      0.00003               0                       20                        0
ss      0.00007               0                       20                        0
ff      0.00007               0                       20                        0
======= ===================== ======================= ========================= =====================

The two files agree to within OpenSTA's printed resolution of 1 fs. ``report_dcalc`` shows why: on ``met1_1mm`` of hd at tt it prints the pi it reduced from the ``*D_NET`` as C2=0.01289 Rpi=0.45756 C1=0.06383 (pF and kohm) on both edges, the same five digits as the ``*R_NET``'s rising edge (12.8920 fF, 457.56 ohm, 63.8338 fF), and no pi for the ``*R_NET``'s falling edge. A ``pin_dominated_pct`` of 0 means that the driver's delay and slew agree to every digit OpenSTA prints. The falling edge from the file alone gives a wire delay of 0 ps, which is why its ratio is exactly 20 (the whole value over 5% of it). Under the ``pi_exchange`` fault, sign-off's fault run in the 2-core CI timing run of commit dd262f1 read a ``rnet_bound_ratio`` of 8.08 to 9.08 over the three corners. The same patch is also planted as ``pi_exchange_stage`` against the stage bench (``doc/ceff.rst``).
