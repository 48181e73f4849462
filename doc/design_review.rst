===========================
PIDRA design review table
===========================

The design of the first release was reviewed before it was built. The
findings of that review, and the cases of a second review of the plan, are kept
here with the fix and the test or run that covers each. A part that is not
built yet is covered by its row on the unmet list (``signoff/pending``) until
it is.

1. First review
===============

The findings of the design review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - I0 read 1.92 pA at the default gmin of 1e-12, of which 1.8 pA was gmin;
       every corner age was early by ln(15)/GR.
     - high
     - ``decks/i0.sp`` runs at gmin 1e-18 and 1e-21 and fails when the two
       differ by more than 1%. The fresh inv_4 leakage in state !A per NMOS
       must lie within a factor of 2 of I0.
     - ``tests/test_ageing.py``: ``test_i0_bench_at_two_gmin``,
       ``test_gmin_dominated_reading_fails``, ``test_gmin_just_past_limit_fails``,
       ``test_inv_4_leakage_per_nmos``. The run of ``make`` read 0.12319 pA at
       both values and 1.0001 I0 per NMOS.
   * - R2
     - A gate-to-drain site pulls a weak output off the rail at low R, and the
       plan stopped the whole cell on the missing crossing.
     - high
     - A DC check per site, state and resistance comes first. A site off the
       rail by more than 10% is recorded as failed at that resistance, gets no
       timing, and is left out of that corner's site library with its level.
     - ``tests/test_session.py``:
       ``test_site_fails_just_below_its_edge_and_works_just_above`` (inv_4
       ``X0_gd`` at 1% either side of 10505.15 Ohm). Each cell's last working
       age, ending site and settled level stand in the README's end-of-life
       table (``python -m pidra endoflife``, ``tests/test_endoflife.py``).
   * - R3
     - The ebufn_2 disable bench pulled Z through 1 kOhm, which the enabled
       driver cannot hold against.
     - high
     - Disable delay is taken on the driver current into Z held at Vdd/2,
       falling to 10% of its enabled value, signed by that value (method
       section 9).
     - ``tests/test_measure.py``: ``test_release_is_signed_by_the_enabled_current``
       in both signs, ``test_release_that_never_falls_fails``. The ``disable``
       bench of ``sky130_fresh`` compares the tables with direct runs at
       off-grid points and one point with a 50 kOhm pull (rows
       ``disable_arcs``, ``disable_points`` and ``disable_pull``). The aged
       disable tables are judged by ``envelope_ebufn_2``, apart from the 1-to-Z
       arc, which is left out at the aged corner (case B3 of section 5).
   * - R4
     - The planted faults could not move an inv_4 arc.
     - high
     - The envelope bench shares nothing with characterisation but the library
       under test. It places ``Rsbd`` between the nets of ``config/sites.csv``
       inside the cell, computes R with its own expression from the corner's
       years and growth rate, and takes its own largest over sites. The faults
       move to buf_8, nand3_1 and mux2i_1 where inv_4 cannot show them.
     - ``signoff/sky130_aged.toml``: the ``envelope`` bench judges the aged
       inv_4 through binding rows, and the ``fastest_site`` fault
       (``tests/faults/fastest_site.patch``) is caught on inv_4 A to Y fall
       (``cell_fall``). In the ``signoff run`` of ``sky130_aged`` at the sample
       corner the patched table gives -51.2 ps at 1.354 ns and 2.46 fF, where
       the slowest site ``X0_gs`` gives -45.0 ps, 2.76 times the bound. The
       ``gd_for_gs`` and ``growth_sign`` faults are not built
       (``pidra:fault:*``).
   * - R5
     - Ages rounded to 0.1 year fell outside the sweep, and every corner ran
       its own resistance over full grids.
     - high
     - No out-of-sweep rule. Corners of equal t*GR share one simulation, and
       the study sweep runs at three reference points only.
     - ``tests/test_ageing.py``: ``test_equal_products_share_one_simulation``,
       ``test_distinct_products_get_distinct_simulations``,
       ``test_default_ages``. The default list has 9 distinct resistances, not
       the 7 that the design's budget counts, because the widening adds 8.0 and
       12.0 years to the 7 ages inside the span. The release's wall time and
       transients are in the README (section 4.1, ``make release`` of
       2026-12-21).
   * - R6
     - The CI sample broke its budget, and a buf_8 output at 5 pF needs a
       window past a fixed 6.4 ns.
     - high
     - CI sessions time the sample corner only. The window is set per point
       from the neighbouring point, and a point that misses is rerun once with
       the window doubled.
     - ``.ci/run`` prints its wall time. ``benchmarks/transient.py`` times one
       transient at the longest window of each cell (buf_8: 80.2 ns window,
       413 ms). ``tests/test_session.py``:
       ``test_measurement_that_never_crosses_stops_the_cell``.
   * - R7
     - OpenSTA picks a cell-delay derate by the arc's input edge, and ratios at
       near-zero fresh delays blew up.
     - medium
     - Factors keyed by input edge, formed only where the fresh delay is at
       least 20 ps.
     - Not built: ``pidra:derate``.
   * - R8
     - ngspice keeps every plot, so a long session grows by gigabytes.
     - medium
     - ``destroy all`` after each analysis, and only the measured vectors are
       saved.
     - ``make bench`` runs one inv_4 session of 1,000 transients against the
       300 MB limit. Every characterisation session records its resident
       memory at its end, and ``tests/test_memory.py`` holds each session of
       the run under the limit (106.4 to 106.7 MB in the ``make`` run of the
       five-cell sample).
   * - R9
     - Charge over swing at an input-pin site counts the resistor's current.
     - medium
     - The resistor's conduction charge at the pin is subtracted, and the
       value must hold with the window doubled (section 2 of the method
       amendments). Where signoff's figure then misses its factor, that item
       alone stands on the unmet list with a reason starting ``tool:`` and a
       copy-driven second run stands in (row A5).
     - ``tests/test_second_simulation.py``:
       ``test_pin_capacitance_against_a_batch_integral`` on fresh inv_4 and on
       ``X0_gs`` at 186.4 kOhm, and
       ``test_site_capacitance_against_a_copy_driven_resistor`` on ``X0_gd``.
       In the ``signoff run`` of ``sky130_aged`` at the sample corner,
       signoff's capacitance items of the site library passed within its
       factor of 1.35: 8.226 fF against its 7.557 to 7.561 fF at ``X0_gs``,
       and 8.203 fF against 6.716 to 6.798 fF at ``X0_gd`` (1.21 times), so
       ``models.differs`` was not set then. With all five cells, nine pins
       where Rsbd reaches the pin missed the factor, by up to 6 times, so
       ``sky130_aged`` sets ``models.differs`` for capacitance, as the
       architecture's review of R9 provides, and
       ``tests/test_site_capacitance.py`` stands in as a second simulation of
       nand3_1 ``X3_gd`` pin A (case B2 of section 5). The aged cells take the
       largest over sites (``tests/test_envelope.py`` holds the rule).
   * - R10
     - The grid stopped at 1.5 ns, while the kit's buf_8 slews reach 5 ns.
     - medium
     - Every grid spans at least the kit's range for its cell, and gains points
       where the grid check between points misses: nand3_1 at 1.2 ns, ebufn_2
       at 32 and 33 ps (case F2), and buf_8 at 3.3, 4.2 and 4.7 ns and 28.6
       fF. The envelope bench of the aged sample added 1.2 ns to mux2i_1 and
       ebufn_2.
     - ``tests/test_grids.py``: ``test_grid_spans_kit_range`` for each cell,
       ``test_buf_8_slews_reach_5_ns``. ``python -m pidra gridcheck`` on
       2026-12-20 simulated every interval midpoint of every fresh table. The
       worst misses were 0.80 of the 5% or 2 ps bound on inv_4, 0.65 on
       nand3_1, 0.90 on mux2i_1, 0.74 on ebufn_2 and 0.88 on buf_8, against
       3.48 on buf_8 and 1.39 on ebufn_2 before the points were added.

2. Second review
================

The second review worked cases through the plan without simulating. Each case
was then run in the shortest simulation that shows it. The results are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - Pin capacitance by charge over swing counts the resistor's DC current.
       At 67.85 kOhm from A to VGND the inv_4 input read 21.7 fF over a 1 ns
       window and 36.5 fF over 2 ns, against 8.23 fF fresh.
     - high
     - The resistor's conduction charge at the pin is subtracted (8.226 fF at
       both windows), the value must agree within 2% with the window doubled,
       and the aged library takes the largest over sites.
     - ``tests/test_second_simulation.py``; the doubled-window check runs in
       every session at the capacitance reference point.
   * - S2
     - Breakdown at an input pin loads the real driver. buf_8 ``X13_gs`` at
       24.7 kOhm behind nand3_1 holds A at 1.49 V (17% low) and rises 14%
       late; behind mux2i_1 A sits at 1.20 V and the rise is 47% late. An
       ideal source shows no change.
     - high
     - Input-pin sites are simulated behind the weakest library driver
       (mux2i_1) at every aged corner, with the DC rule at the pin and the path
       against OpenSTA within 10% (section 5 of the method amendments).
     - Not built: ``pidra:input_pin_sites``.
   * - S3
     - ``make release`` writes corners that no check reads.
     - high
     - ``make release`` runs signoff, the envelope bench and the aged checks on
       every corner that it writes, and refuses the release unless all pass.
     - ``tests/test_release.py``: ``test_release_rule``,
       ``test_nothing_of_the_earlier_release_moves_until_nothing_stands``; the
       ``make release`` runs of 2026-12-21 (method section 12).
   * - S4
     - Internal energy of inv_4 with 67.85 kOhm from A to Y: subtracting the
       starting state's leakage left 201.5 fJ (5 ns window) and 436.6 fJ
       (10 ns), the mean of the states 83.9 and 201.5 fJ, against 18.6 fJ
       fresh.
     - high
     - Each state's supply power is subtracted for its time, split at the
       output's 50% crossing (16.8 fJ at both windows), with a second run at
       twice the window.
     - Fresh cells: built with the split (method section 9), and the
       ``power_hand`` check compares one point per cell with a hand sum from a
       direct run. Sites: not built, ``pidra:power:internal``.
   * - S5
     - A disabled ebufn_2 output is judged by its level. With 24.7 kOhm from
       the output NMOS gate to Z, Z floats to 1.80 V (passes) but sits at
       1.37 V behind 100 kOhm to ground (fails).
     - medium
     - In disabled states Z is held at each rail by an ideal source, and the
       site fails when the current exceeds 10% of the enabled drive (section 3
       of the method amendments).
     - The DC scan of the ``make`` run: ebufn_2 ``X1_gs``, ``X1_gd`` and
       ``X5_gd`` fail this rule at 67.9 kOhm, and every site passes at
       186.4 kOhm.

3. Review of the method amendments
==================================

The amendments in ``doc/method.rst`` were given, with the requirements and
nothing else, to a reviewer that had no part in them. The reviewer worked
cases through them with ngspice and signoff runs, and reported only faults it
could show. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - A1
     - ebufn_2 ``X5_gd`` at 186 kOhm passes the disabled-output rule (5.07 uA
       against 10.7 uA), but behind the enable bench's 100 kOhm Z starts at
       1.308 V, the enable delay reads 21% short and the 80% point is never
       crossed.
     - high
     - Z is held at the other rail by an ideal source through a switch that
       opens before the edge, and the cell stops when Z lies more than 2% of
       Vdd off the rail (method amendments, section 9).
     - Built in the session, which checks Z at the start of every enable edge;
       the fresh ebufn_2 and its eight sites pass it at every point of the
       ``make`` run of the five-cell sample.
   * - A2
     - The subtraction covers only a resistor on the pin's net. The ebufn_2 Z
       pin with the driver off reads 18.5 fF over 3 ns and 34.0 fF over 6 ns
       at ``X1_gs``, so the doubled-window check can never pass there.
     - medium
     - For the three-state output pin the pin's own DC current at its
       instantaneous voltage is subtracted, from a DC sweep (2.29 and 2.69 fF
       in the review run, equal at both windows). Input pins are gates and keep
       the resistor subtraction.
     - Built (method section 9) with the doubled-window check, which the fresh
       Z and the Z of all eight ebufn_2 sites pass in the ``make`` run of the
       five-cell sample.
   * - A3
     - Splitting the static power at the output's 50% crossing subtracts too
       much during a slow ramp: inv_4 ``X0_gd`` at 68 kOhm and 1.5 ns gives
       3.86 fJ for rise plus fall against 32.58 fJ fresh, equal at both
       windows, so the doubled-window comparison passes.
     - medium
     - The site's extra static supply current at the instantaneous input
       voltage is subtracted, from DC sweeps of the site and the fresh cell
       (31.95 and 31.17 fJ in the review run).
     - Built with a change: the share of the Rsbd current that VPWR delivers,
       from the same two DC sweeps, is taken off the transient's own Rsbd
       current (method section 11), because subtracting the DC current at the
       input level failed where the output lags (case B1 of section 5). In
       a probe run at 186.4 kOhm inv_4 ``X0_gd`` A rise at 1.6 ns and 0.4 fF
       gave 30.87 fJ against 31.04 fJ fresh, where the split at the output's
       50% crossing gave 26.05 fJ.
   * - A4
     - "Window" was undefined for the time step. Read as the time after the
       ramp, buf_8 at 5 ns needs 18,345 points and 3.46 s a transient.
     - medium
     - The step is the whole run over 2000, as the session does. Model loading
       (9.5 to 12.4 s a session) counts in the budget.
     - ``benchmarks/transient.py`` (about 2,000 points a transient on every
       cell). The CI wall time of a clean-clone run was 481 s with four
       workers.
   * - A5
     - The ``models.differs`` fallback for capacitance switches the item off
       for every cell of the configuration, and its stand-in was the library's
       own number. Signoff already removes most of the resistor current (7.56
       fF at ``X0_gs``, 186 kOhm), but reads 4.1 to 4.3 fF at ``X0_gd`` at 68
       kOhm against the project's 8.17 fF.
     - medium
     - A missed capacitance item stands alone on the unmet list with a reason
       starting ``tool:``, and a second run with the resistor's pin end driven
       by a copy of the input waveform stands in.
     - ``tests/test_second_simulation.py``:
       ``test_site_capacitance_against_a_copy_driven_resistor`` (``X0_gd`` at
       186.4 kOhm). Signoff's capacitance items passed at the sample corner, so
       no row stands now.
   * - A6
     - The release rule cannot pass on the default corners, because signoff
       judges every listed cell at every corner and DC-failing cells make the
       verdict OPEN.
     - medium
     - One configuration holds all corners, rows for the DC-failing cells are
       written from the DC results, and a release passes on PASS or on OPEN
       with only those rows. This fix was replaced by D7's: one generated
       configuration per corner, listing the cells that work there, and a
       release only on SIGNOFF PASS at every corner with no row on the unmet
       list (method section 12).
     - ``tests/test_release.py``: ``test_generated_configuration_follows_the_dc_runs``,
       ``test_release_rule``.
   * - A7
     - The driver rule named gate-to-source sites and one driver. Gate-to-drain
       sites load the driver as much (1.583 V against 1.581 V at 68 kOhm behind
       mux2i_1), and holding a pin low needs nand3_1's pull-down (0.279 V at
       25 kOhm).
     - low
     - Both site kinds, mux2i_1 for high levels and nand3_1 for low levels.
     - Not built: ``pidra:input_pin_sites``.
   * - A8
     - The settled reference was undefined. Fresh ebufn_2 enabled high behind
       100 kOhm to ground settles at 1.7229 V, 77 mV from the open-output
       level, against the 36 mV rule.
     - low
     - The reference is the DC level of the bench circuit itself in the final
       state, as the session takes it for the built arcs. The disable bench
       checks its current instead.
     - Every transient of the ``make`` run, the ebufn_2 enable arcs among
       them, settles to that level. Signoff's arcs items of ebufn_2, which
       start an enabled output at the other rail, passed in the ``make check``
       run of 2026-12-20.

The reviewer also worked cases that did not fail: the inv_4 input with the
subtraction (8.23, 8.20 and 8.17 fF at both windows, and 24.9 fF without it,
so the doubled-window check catches a missing subtraction), ebufn_2 ``X1_gd``
whose resistor sits on Z, the disabled-output rule against signoff's logic
check (which allows about 32 uA), the signed disable current, the sample-corner
rule (9.0 years), and negative delays in the window rule.

The session was built while this review ran, so the review did not precede all
of the build. The faults it found in built parts (A4, A5, A8) are fixed above.

4. Review of the fresh-corner plan
==================================

The plan for timing all five cells at the fresh corner (method section 9) was
given, with the requirements and nothing else, to a reviewer that had no part
in it. The reviewer worked cases through it with ngspice and OpenSTA runs on
the project's ebufn_2 netlist, and reported only faults it could show. Its
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - The 50 kOhm second simulation of the disable delay measures another
       quantity. With A low and a 10 ps slew the current rule gives 29.6 ps
       and the pull gives 54.7 ps at no load, 118 ps at 10 fF, and Z settles
       at 1.646 V or 0.050 V, not at a rail. A 5% or 2 ps comparison fails at
       every load.
     - high
     - The pulled run is compared at one point (0.05 ns, 3 fF) with an
       estimate, not for equality. The table value is taken as the time of the
       10% move less the RC term tau ln(D / (D - 0.1 Vdd)), with tau = 50 kOhm
       times C_Z plus the load, C_Z from the bench's own AC run and D the
       settled distance to the pulled rail. The estimate may be later by up to
       0.3 of the RC term (charge left on Z by the switched-off pair, with an
       assumed tenth of its channel charge) and earlier by (g - 0.1) times the
       TE_B ramp, where g is the share of the enabled drive that the resistor
       needs to hold Z.
     - ``tests/test_disable_bench.py``:
       ``test_second_simulation_catches_faults`` (both tables doubled 4.49,
       the fall table doubled 1.66, swapped 1.92, as shares of the
       allowance). The ``disable_pull`` row read 0.644 in the ``signoff run``
       of ``sky130_fresh`` on 2026-12-20, and the ``disable_edges`` fault was
       caught there by ``disable_arcs`` at 53.4.
   * - F2
     - The 1-to-Z disable delay drops by about 4 ps between slews of 32 and
       33 ps, because the driver current dwells at 0.100 to 0.102 of its
       enabled value for about 5 ps there. No added point removes a step.
     - medium
     - Grid points at 32 and 33 ps bracket the drop (35.30 and 31.19 ps in the
       ``make`` run), so the step lies inside an interval 1 ps wide.
     - ``python -m pidra gridcheck``: 0.44 of the bound at 32.5 ps, against
       1.39 at 26.1 ps before the points were added.
   * - F3
     - OpenSTA adds Z's own capacitance to the net load, so with 0.5 fF on
       the port it reads the A to Z tables at 3.25 fF and gives 84.4 ps, where
       a direct run gives 58.6 ps.
     - medium
     - None in the tables. The index stays the external load, as in the kit's
       tables and as signoff simulates them, and method section 9 states that
       small loads read slow.
     - Signoff's arcs items of ebufn_2 in the ``make check`` run of
       2026-12-20.
   * - F4
     - Input-pin internal power with no ``when`` is charged on every toggle,
       so an enabled A toggle of ebufn_2 counts the input energy on top of the
       A to Z energy, 46% over.
     - medium
     - Each input-pin group carries the ``when`` of the states in which the
       output stays (``TE_B`` for ebufn_2 A).
     - ``tests/test_liberty.py``: ``test_three_state_groups_and_power_read_back``.
   * - F5
     - The deck's load capacitor would add to the Z capacitance, and the two
       disabled states differ by 24%.
     - low
     - The Z runs set the load to 0, and each state's value is kept in the
       record: 2.57 and 2.70 fF (rise, fall) with A low, 3.18 and 3.02 fF with
       A high, of which the larger are written.
     - ``build/records/sky130_fd_sc_hd__ebufn_2/fresh.json`` of the ``make``
       run; signoff's liberty check, which requires a three-state pin's
       capacitance.
   * - F6
     - With no transition tables on the disable arc OpenSTA warns on reading.
     - low
     - The disable arc carries the time the current share takes from 0.8 to
       0.2, which is measured, in place of the kit's scalar 0.
     - Signoff's liberty check (OpenSTA reads the library with no warning) in
       the ``make check`` run of 2026-12-20.
   * - F7
     - Read literally, the integral of Vdd times i(VPWR) is negative, because
       a supplying source carries negative current in ngspice.
     - low
     - E = -Vdd times the integral of i(VPWR), in method section 9 and in the
       session.
     - ``tests/test_measure.py``:
       ``test_energy_of_a_square_pulse_less_static_power``; the ``power_hand``
       check at one point per cell.

The reviewer also worked cases that held: the disable edges against OpenSTA's
reading (``0Z`` for rise and ``1Z`` for fall), the TE_B energy groups, the
per-sense ``when`` groups of mux2i_1 S, the energy convention against the
kit's rise plus fall sum, the load independence of the disable tables, and
the time step (0.02 ps on an inv_4 delay).

5. Review of the amended CI sample and checks
=============================================

After the first build the architecture's sample, checks and budget were
amended from measured results, and the project's design review of the first
release lists the findings of their review in its section 3. The findings that
the builds of the five-cell sample and of the older CI corner answer are
listed in the following table. The release half of D7 was built with
``make release`` (section 7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - At the CI sample corner (9 years, 186.4 kOhm) no site moves nand3_1 A to
       Y rise by more than 1.3 times the bound, nor buf_8 A to X rise by more
       than 1.8 times, so the aged library is nearly fresh and a fault caught
       on an arc rests on one point.
     - high
     - A second aged corner in CI, one half-year step older (9.5 years,
       67.9 kOhm), with the cells that still work there.
     - ``signoff/sky130_aged_older.toml`` at 9.5 years, with inv_4, nand3_1
       and buf_8 and their 12 site cells, and its two fault entries, each
       caught there on a named arc (D2 and D6). Its ``signoff run`` in the
       ``.ci/run`` of commit ddb5a2d passed on six and on two cores, with the
       benches' worst arcs at 0.49 to 0.61 of the bound.
   * - D2
     - Signoff simulates the site cells from the product's netlists, whose R
       comes from the product's expression, and the bench compared only the
       largest value over the sites, so a wrong R could pass where the slowest
       site equals fresh.
     - high
     - The envelope bench also compares each site's own value, from its own R,
       with that site cell's table in the site library, for every cell, arc
       type and leakage state.
     - ``signoff/sky130_aged.toml`` and ``sky130_aged_older.toml``: rows
       ``site_arcs_*`` and ``site_leakage_*`` of every bench. The
       ``growth_sign`` fault (``tests/faults/growth_sign.patch``) gives nand3_1
       ``X3_gd`` R = 3.1e21 Ohm at the older corner, and the per-site
       comparison at the bench's own 67.9 kOhm caught it on A to Y cell_rise,
       3.68 times the bound at 1.386 ns and 0.65 fF (table 261.4 ps, bench
       220.9 ps), and on B to Y cell_rise at 37.8 times (signoff's fault run
       in the ``.ci/run`` of commit ddb5a2d).
   * - D3
     - The fault arcs were guesses, and on buf_8 A to X rise the sites
       ``X0_gs`` and ``X0_gd`` move the delay alike.
     - medium
     - Each fault's arc is found by a run before its entry is written.
     - The ``fastest_site`` entry stays on inv_4 A to Y fall, where the first
       build's run caught it. The signoff run of ``sky130_aged`` with all five
       cells caught it there again, by ``envelope_arcs_inv_4`` at 2.76 times
       the bound (1.354 ns, 2.46 fF, table -51.20 ps against -45.00 ps at
       ``X0_gs``). The ``gd_for_gs`` fault
       (``tests/faults/gd_for_gs.patch``) was run on buf_8 ``X0_gs`` at the
       older corner, where the per-site comparison caught it on A to X
       cell_fall, 5.89 times the bound at 4.979 ns and 0.82 fF (table
       739.6 ps from the gate-to-drain circuit, bench 1048.1 ps from the
       gate-to-source one), and on A to X fall_transition at 8.23 times, in
       the same run. The ``growth_sign`` arc is given under D2.
   * - D4
     - CI on two cores came to about 78 minutes with five cells at two aged
       corners, while the session already ran within 1.12 times a batch
       script of the same transients.
     - high
     - The analysis cost is cut first, then the aged sample is narrowed
       (mux2i_1 first). Memory is read from the real sessions.
     - The step rule of method section 1 (``tests/test_step_rule.py``, every
       delay and slew within a tenth of the bound of the old rule at the
       reference points); ``make bench`` for the analysis time, which the
       rule cut to 0.73 to 0.82 of the old rule's; the wall time of each
       ``.ci/run`` stage, which came to 2,639 s on two cores and 1,110 s on
       eight for commit e17fcac, and to 3,192 s on two cores and 1,647 s on
       six with the second corner for commit ddb5a2d (README), so no cell
       leaves the aged sample;
       ``tests/test_memory.py`` on every session of the run.
   * - D5
     - The method's rule for input-pin sites puts them behind mux2i_1 driving
       high, and a 67.9 kOhm site from the pin to VGND holds it at 1.581 V, so
       every cell would leave the 9.5-year corner.
     - high
     - Configurations named by role, with cell lists held to the DC results of
       the run. The input-pin rule is reviewed again before it is built.
     - ``tests/test_ci_corners.py``:
       ``test_each_aged_configuration_lists_exactly_the_working_cells`` on the
       build, and the small-build cases with a listed cell that has ended (each
       of two sites), a working cell not listed (each of two cells), a site
       cell left off, a missing record and a garbled one. The ``sample`` stage
       holds ``[older]`` of ``config/ageing.toml`` to the same scan
       (``tests/test_flow.py``, ``test_older_corner_*``). The input-pin rule
       stands on the unmet list as ``pidra:input_pin_sites``.
   * - D6
     - ``corners()`` computed R with its own expression, so a patch of the R_SBD
       function changed no built file, and a flipped sign stopped the sample
       stage, which is no catch.
     - high
     - The corner table takes R from ``ageing.resistance()``, once for each
       distinct t·GR. The fault's build (``make site``) reruns the corner
       table, one site at the older corner and the libraries, and never the
       sample stage.
     - ``tests/test_ageing.py``:
       ``test_corner_table_takes_r_from_the_one_expression`` with a stand-in
       function; the ``growth_sign`` fault entry of ``sky130_aged_older``
       (D2).
   * - D7
     - At 6.4e-8 no cell works at 3.28 kOhm and below, so rows from DC failures
       would stand on the unmet list for ever.
     - high
     - A cell that has ended is a result, not a row. It leaves the corner's
       libraries, stands in the ``.ended`` file and in the README's end-of-life
       table, and the release writes no corner without a working cell.
     - The end-of-life table, printed by ``python -m pidra endoflife`` and held
       to the build by ``tests/test_endoflife.py``. The first ``make release``
       run of 2026-12-21 (commit a38b253) wrote 18 corners, each with its own
       generated configuration, and did not write the 9 corners of 3.28 kOhm
       and below, where no cell works. Its report is ``doc/release.md``, and
       ``tests/test_release.py`` covers a corner without a working cell.
   * - D8
     - Method section 5 dropped only a cell's failing sites from the site
       library, while the architecture's section 8 dropped the whole cell.
     - medium
     - A cell with any site that fails the DC check at a corner leaves both
       libraries of that corner (method section 6).
     - ``tests/test_flow.py``: ``test_one_failing_site_takes_the_whole_cell_out``
       with either site failing, ``test_every_site_working_keeps_both_cells``.
       ``tests/test_ci_corners.py`` holds the cell lists of both aged
       configurations to the DC records of the build, site cells included.
       At the older corner mux2i_1 and ebufn_2 have ended, and none of their
       17 site cells is timed there.

The build's own runs raised three more cases (B1 to B3). They are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - B1
     - The site rule of method section 5 for internal energy subtracted the
       site's DC current at the instantaneous input voltage. Where Rsbd
       reaches the output, the output lags and the rule went negative
       (ebufn_2 ``X1_gd`` A rise -0.03 fJ against 9.18 fJ fresh). A split of
       the site's own static power at the output's 50% crossing went negative
       at large loads instead (buf_8 ``X0_gd`` -110.7 fJ against 65.5 fJ).
     - high
     - The share of the Rsbd current that VPWR delivers at DC is taken off the
       transient's own Rsbd current, and the load term uses the site's own
       output swing (method section 11). Two cases that DC cannot follow
       remain and are named there.
     - Signoff's energy items of every site cell; ``tests/test_aged_energy.py``
       on ebufn_2 at two slews; ``tests/test_measure.py`` on the share.
   * - B2
     - Signoff's charge over swing counts the conduction of a site at an input
       pin, and missed its factor of 1.35 on nine pins, by up to 6 times.
     - medium
     - ``models.differs`` for capacitance in ``sky130_aged``, as R9 provides.
     - ``tests/test_site_capacitance.py``: nand3_1 ``X3_gd`` pin A by a second
       simulation, 2.0200 fF against 2.0199 fF.
   * - B3
     - Two ebufn_2 arcs miss between grid points at the aged corner: the
       enable arc that falls Z at ``X5_gd``, whose disabled Z leaks away
       within the edge, and the 1-to-Z disable arc, whose 4 to 6 ps drop moves
       with the site.
     - medium
     - Both are left out of the written libraries where they miss (method
       section 6) and stand on the unmet list with their errors.
     - ``tests/test_flow.py``: the ``left_out`` tests; the signoff run of
       ``sky130_aged`` notes the two arcs as left out.

6. Review of the older-corner build plan
========================================

The plan for the second CI corner and the two faults (cell lists held by the
``sample`` stage and a test, sessions narrowed by site and corner, the
``make site`` build of the faults, and the end-of-life table) was given with
the requirements to one reviewer who had no part in it. The reviewer ran both
fault builds and their benches on copies of the build, and one ngspice deck of
buf_8, and ran no ``signoff run``. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - O1
     - After the ``gd_for_gs`` build the merged record of buf_8 ``X0_gs`` keeps
       its gate-to-source row at the top, while its 9.5-year run is of the
       gate-to-drain circuit, so a netlist written from the record would pair
       the wrong circuit with a table.
     - medium
     - Site netlists stay written from the site list and the corner table,
       not from the record, and each update note keeps its own site row. A
       merge that refused a changed row would turn the fault into a crash.
     - ``tests/test_flow.py``: ``test_an_update_replaces_only_its_own_run``.
   * - O2
     - Writing netlists from the records would hide a record left from another
       corner table, of which nothing else reports.
     - low
     - Netlists are not written from the records, and a test holds every site
       record of the build to the corner table's resistances.
     - ``tests/test_ci_corners.py``:
       ``test_every_site_record_was_run_at_the_corner_tables_resistance``.
   * - O3
     - A narrowed session reused the site's run folder, so the full record
       named a deck and log that the narrowed session had overwritten.
     - medium
     - A narrowed session runs in its own ``update`` folder under the site's.
     - ``tests/test_flow.py``:
       ``test_a_narrowed_job_runs_one_site_at_one_corner_into_an_update``.
   * - O4
     - The first draft of ``sky130_aged_older`` had no ``models.differs`` for
       capacitance, and Rsbd conducts more at 67.9 kOhm.
     - medium
     - The entry is carried over. Its signoff run without the entry missed on
       five pins (nand3_1 ``X2_gs`` C, 2.005 fF against 0.0047 to 0.20 fF).
       The second simulation stays at one pin of the sample corner, because
       the rule asks one point of each kind of figure and the method is the
       same at both corners.
     - ``tests/test_site_capacitance.py``.
   * - O5
     - The cell-list check read only the cells, so a configuration without the
       bench rows of a working cell passed it.
     - medium
     - The check also requires each working cell's envelope bench and its five
       rows, on the bench's own figures, and no bench or row for a cell that
       has ended.
     - ``tests/test_ci_corners.py``:
       ``test_a_working_cell_without_one_of_its_rows_is_named`` (three rows),
       ``test_a_working_cell_without_its_bench_is_named``,
       ``test_a_bench_left_for_an_ended_cell_is_named``.
   * - O6
     - A one-line ``gd_for_gs`` patch that gives the source site the drain
       merges each gd site into its gs site, and the build then stops on a
       missing record, which is no catch.
     - low
     - The patch moves the terminal after the sites are merged, so all 29
       sites keep their names.
     - The ``gd_for_gs`` fault entry of ``sky130_aged_older``.
   * - O7
     - The README's end-of-life table could drift from the build, and the
       library stage skips a working cell that ``[older]`` does not list.
     - low
     - A test holds the README table to the build. The ``sample`` stage,
       which runs before the library stage in every ``make``, stops on an
       unlisted working cell, so the library stage does not check it again.
     - ``tests/test_endoflife.py``: ``test_readme_table_is_the_builds``;
       ``tests/test_flow.py``:
       ``test_older_corner_leaving_out_a_working_cell_fails``.
   * - O8
     - CI on two cores was estimated at about 57 minutes with the second
       corner, three short of the limit.
     - medium
     - Measured on clean clones before landing, with the order of
       architecture section 8 to be applied if two workers passed 60 minutes.
       The two-core run took 3,192 s (53 minutes), so nothing was cut.
     - The two-core ``.ci/run`` of commit ddb5a2d in the README.

7. Review of the release plan
=============================

The plan of ``make release`` was given with the requirements to one reviewer
who had no part in it. The reviewer worked cases against the code, the CI
records and corner list of the build, and one ``signoff validate`` of a
configuration of the planned form. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - L1
     - The check of a generated configuration against the DC runs read only
       the CI records, so on a tree without them the release stopped after
       its DC sessions.
     - high
     - The release passes its own DC results to the check, and the cells
       that it judges.
     - ``tests/test_release.py``:
       ``test_generated_configuration_follows_the_dc_runs``; the release run
       of section 7 of the README, which reused no CI record.
   * - L2
     - The configurations named the candidate folder, which the plan renamed
       on release, so a released configuration pointed at a moved folder.
     - medium
     - Each run writes to a folder of its own under ``build/release/runs``
       that is never moved, and ``build/release/current`` is a link switched
       in one step. The earlier release is removed after the switch.
     - ``tests/test_release.py``:
       ``test_nothing_of_the_earlier_release_moves_until_nothing_stands``.
   * - L3
     - Corner folders and signoff reports of an earlier candidate could
       survive into a later one.
     - medium
     - Every run starts a new folder, earlier unreleased candidates are
       removed, and a corner's signoff report is removed before its run.
     - ``tests/test_release.py``:
       ``test_nothing_of_the_earlier_release_moves_until_nothing_stands``.
   * - L4
     - A record counted as finished by cell, site, grid and resistance alone,
       so runs from other code or rules could be mixed into one library.
     - medium
     - Each session record carries a hash of the session's code, deck,
       models, netlist, cell entry, site row and method rules. A record of
       other inputs is not reused.
     - ``tests/test_release.py``: ``test_record_from_other_inputs_is_run_again``.
   * - L5
     - A rule that re-ran the union of a site's simulations would simulate
       finished runs again.
     - medium
     - Not built that way. A session runs only the simulations that no
       finished record holds, and writes a record named by them.
     - ``tests/test_release.py``:
       ``test_scans_take_finished_runs_and_list_the_rest``,
       ``test_interrupted_release_runs_only_the_missing_session``.
   * - L6
     - The plan left out the README budget, the unmet rows, method section 5
       and row D7, and put the work at 14 minutes where the records gave 17.
     - medium
     - Built with the release, with the figures of its run.
     - README section 4.1, method section 12, row D7, ``signoff/pending``.
   * - L7
     - With rows on the unmet list every release stops short, and the plan
       wrote the report after the stop.
     - low
     - The report and the unmet list are written and printed before the
       rule, which ends with ``not released`` and the count of items that
       stand.
     - ``tests/test_release.py``: ``test_release_rule``; the release run.
   * - L8
     - No key was given for a cell left out of one release corner.
     - low
     - None yet. The release run found no such cell, so none was built.
     - The release run's report.
   * - L9
     - A worker that dies (a crash of ngspice, the memory limit) would hang a
       ``multiprocessing`` pool for ever.
     - low
     - The sessions run in a ``ProcessPoolExecutor``, which stops with a
       message naming the session.
     - ``tests/test_release.py``:
       ``test_session_process_that_dies_stops_the_release_with_its_name``,
       with a stand-in session that ends its own process. No crash of ngspice
       itself was run.
   * - L10
     - The release took its cells from the CI sample's list, which may drop
       mux2i_1 while the release must judge it.
     - low
     - The release judges every cell of ``config/cells.toml``.
     - The release run, with all five cells at 1.40 MOhm.
   * - L11
     - A release after a change of the corner list used an old
       ``corners.csv``, and two rows of the unmet list named only the sample
       corner for arcs that are left out at every corner.
     - low
     - ``make release`` remakes the netlist, I0 and corner files when their
       inputs are newer, and the two rows say every corner.
     - ``make -n release``; ``signoff/pending``.

8. Review of the early library and derate plan
==============================================

The plan for the early library, the site map, the derate file and its check
was given with the requirements to one reviewer who had no part in it. The
reviewer worked the cases on the committed sample libraries with the
project's table reader and with OpenSTA, and did not run signoff, ngspice or
the release. The reviewer's brief lacked the project's style guide and
registry rules by mistake. The findings are listed in the following table, with
rows E3 and E5 of the project's design review of the first release, which this
build answers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E3
     - The 20 ps floor guarded only the fresh delay, so buf_8 A to X rise at
       4.2 ns and 1.03 fF gave an early factor of -1.348, and the check
       sampled only grid cells where interpolation holds the bound by
       construction.
     - high
     - Ratios only where both delays are at least 20 ps; a factor at or below
       zero stops the stage; OpenSTA judges the file at every grid point with
       a fresh delay of at least 20 ps, and the worst miss elsewhere is
       reported.
     - ``tests/test_derate.py``: ``test_negative_site_delay_is_left_out_and_its_miss_reported``,
       ``test_fresh_delay_just_under_and_just_over_20_ps``,
       ``test_site_delay_just_under_and_just_over_20_ps``,
       ``test_unequal_ratios_in_both_orders``,
       ``test_factor_that_would_come_out_at_or_below_zero_is_refused``,
       ``test_missing_library_fails``; the ``derate_*`` benches of
       ``sky130_aged`` and ``sky130_aged_older`` in ``.ci/run``.
   * - E5
     - An early library that keeps the ebufn_2 edges left out of the aged one
       made OpenSTA print four warnings when the two were read as ``-max`` and
       ``-min``.
     - medium
     - The early cell drops the same edges by the same ``left_out`` entries.
     - ``tests/test_early.py``:
       ``test_edge_left_out_of_aged_is_left_out_of_early``,
       ``test_aged_and_early_read_together_without_warning`` at both CI
       corners.
   * - K1
     - At 9 years the early factor of a rising input of nand3_1, mux2i_1,
       ebufn_2 and buf_8 lies 16 to 86 ps above the early table at grid
       points with a fresh delay of at least 20 ps, where the early delay is
       negative or under 20 ps (mux2i_1 S to Y fall at 1.6 ns and 0.4 fF:
       -36.86 ps early against 54.12 ps fresh), and at 9.5 years those of
       inv_4, nand3_1 and buf_8 miss by 4.6 to 140 ps. No positive factor can
       reach them, so the check's bound cannot hold.
     - high
     - The bound and its domain are kept. A factor that misses it is left out
       of the file as a comment with its reason and stands on the unmet list
       with its error; the stage stops when a row is missing or stale.
     - ``tests/test_derate.py``:
       ``test_early_miss_just_inside_and_past_the_bound``,
       ``test_rows_of_left_out_factors_in_both_directions``,
       ``test_built_derate_file_covers_every_working_cell``; the nine
       ``pidra:left_out:derate:*`` rows.
   * - K2
     - OpenSTA prints ``Warning 469: derating factor greater than 2.0`` on the
       nand3_1 late factor of a rising input, 2.754 at 9 years and 5.462 at
       9.5 years, so the check fails on its warning rule.
     - high
     - A factor above 2 is left out with that reason and listed. The warning
       is not suppressed.
     - ``tests/test_derate.py``: ``test_factor_just_over_2_is_left_out``;
       ``tests/test_derate_check.py``:
       ``test_factor_on_which_opensta_warns_fails``.
   * - K3
     - OpenSTA adds ebufn_2 Z's own capacitance (3.18 fF rise, 3.02 fF fall)
       to ``set_load``, so a check at the grid load reads A to Z fall at
       5.52 fF, and the 2.5 fF column cannot be reached.
     - medium
     - The check gives ``set_load`` the grid load less that capacitance, and
       looks a load below it up at the capacitance itself, where the tables
       are interpolated, in OpenSTA, the tables and the ngspice run alike.
     - ``tests/test_derate_check.py``:
       ``test_three_state_load_below_the_pin_capacitance_is_looked_up_at_it``;
       ``derate_ebufn_2`` in ``sky130_aged``.
   * - K4
     - A derate cannot name a timing type, so OpenSTA derates the fresh
       tables of the ebufn_2 edges that the aged library leaves out (enable Z
       fall: 24.4 ps below the slowest site cell that keeps the table at
       1.6 ns and 23.4 fF at 9 years).
     - medium
     - The check judges only tables that the aged cell holds, and the file
       names the edges that it does not cover.
     - The ``not covered`` comment of each derate file. The miss against the
       site cells is not reported by the check.
   * - K5
     - "Early = min over the same" could be read as the late domain, which
       gives negative early factors.
     - low
     - The rule names both delays of each ratio.
     - Method section 14.

9. Review of the ring check
===========================

The ring check was built to the architecture's section 7 as amended after the
first release's review, and row E4 of that review is answered here. The built
check was then given, with the requirements, to one reviewer who had no part
in it. The reviewer ran the check at the sample corner (once at a Vdd of
1.7 V), the fresh and study rings, small decks through the deck writer and
the period measure, and OpenSTA on altered SDF files and libraries, and read
the rest. The reviewer's brief carried the registry rules and a shortened form
of the project's style guide. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E4
     - OpenSTA's ``write_sdf`` writes three decimals in a 1 ns timescale, so
       the 7-stage ring read back 371.000 ps against 371.911 ps from the
       library, past the 0.1 ps bound.
     - medium
     - ``write_sdf -digits 6``; the read-back run uses the unit delay
       calculator, so an arc that the file lacks is not timed from the
       library.
     - ``tests/test_ring.py``:
       ``test_sdf_read_back_times_every_arc_from_the_file``; the
       ``ring_sdf`` rows of ``sky130_fresh``, ``sky130_aged`` and
       ``sky130_aged_older``.
   * - N1
     - A study ring that stops (a 3-stage ring with X0_gs at 300 Ohm, in one
       deck with the fresh ring) made the whole check fail, though the study
       is reported and not gated.
     - medium
     - The study's rings run in decks of their own, and a failure of their
       simulation or timing is written into their row.
     - ``tests/test_ring.py``:
       ``test_a_study_ring_that_stops_is_reported_and_gates_nothing``.
   * - N2
     - A ring whose swing decays passed: the aged 3-stage ring with X0_gd in
       every stage at 9.1 kOhm shrank from 0.95 V to 0.89 V of swing within
       its cycles, which stayed within 1% of each other.
     - medium
     - The period is measured from the waveform of node 1. Each measured
       cycle must reach both rails within 10% of Vdd, and the swing of the
       last may differ from the first by at most 1% of Vdd.
     - ``tests/test_ring.py``: ``test_a_ring_short_of_either_rail_fails``,
       ``test_a_ring_whose_swing_decays_fails``.
   * - N3
     - With SIGNOFF_VDD at 1.7 V against libraries at 1.8 V the check passed
       at 0.973 of its bound.
     - low
     - Every library read must be at the corner's Vdd and temperature.
     - ``tests/test_ring.py``:
       ``test_library_at_another_voltage_temperature_or_threshold_fails``.
   * - N4
     - The SDF read-back run wrote its log over the first run's.
     - low
     - The read-back run writes ``NAME_sdf.out`` and ``NAME_sdf.log``, and a
       run that times out leaves what it printed in its log.
     - Read in the code; no test.
   * - N5
     - A period is the sum of two path delays only where each edge's input
       and output thresholds are equal, and nothing checked them.
     - low
     - The check fails on a library whose thresholds differ.
     - ``tests/test_ring.py``:
       ``test_library_at_another_voltage_temperature_or_threshold_fails``.
   * - N6
     - An early library without inv_4 would let OpenSTA time ``-min`` from the
       aged tables with no warning (min equal to max).
     - low
     - The check reads inv_4 from the early library before timing, and fails
       where the early period is longer than the late one.
     - ``tests/test_ring.py``:
       ``test_the_aged_case_keeps_the_longest_site_in_either_order``
       (early below late); the missing cell is caught by the library read.
   * - N7
     - The window comment said that a ring 40% slower than timed runs out of
       time, where the ninth rising crossing comes about 8.1 periods in and
       the limit is near 70%. The log reader took any ``word = number``
       line.
     - low
     - Comment corrected; the measures are taken from the waveform file, not
       the log.
     - ``config/checks.toml``; ``tests/test_ring.py``:
       ``test_a_deck_that_stops_short_fails``.

10. Review of the load sites
============================

The load sites of the input-pin rule went to a reviewer twice. The
architecture's amendment went to one before this build, and its findings H1
to H5 are kept in the project's design review document, section 6. Each is
answered here with the part of this build that covers it. The build plan (far-terminal classes
from a switch-level evaluation, load-site netlists with ebufn_2's switch, the
disable current and the leakage of a load-site cell) was then given, with the
requirements, to one reviewer who had no part in it. The reviewer ran small
ngspice decks on the kit's netlists (nand3_1 and inv_4 drivers and receivers
at 186.4, 67.9, 24.7 and 9.01 kOhm, ebufn_2 load-site subcircuits with the
switch, inv_4 leakage by port) and found L1 to L4, and the build's own
signoff runs found P1 and P2. The reviewer's brief
carried the registry rules and a shortened form of the project's style guide.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - H1
     - A disabled ebufn_2 Z tied through R to an ideal inverter of itself
       has no operating point, and signoff's logic check of the site cell
       would stop.
     - high
     - ``load_gd``'s far end is the finite-gain source
       ``0.9 - 0.9*tanh(20*(v - 0.9))``, and in ebufn_2's load-site netlists
       an ngspice switch driven by TE_B opens R while Z is disabled.
     - ``tests/test_load_sites.py``:
       ``test_three_state_switch_opens_the_load_while_disabled``,
       ``test_load_site_of_a_three_state_output_opens_while_disabled``;
       signoff's logic and arcs checks of the three ebufn_2 load-site cells in
       ``sky130_aged`` (ebufn_2 has ended at the older corner).
   * - H2
     - mux2i_1 driving high against ``load_gd`` at 9.01 kOhm has no DC
       solution with an ideal inverter, and the session would stop the
       release on a cell that has simply ended.
     - high
     - The finite-gain inverter; the DC check reads the level and records
       the cell as ended.
     - ``tests/test_load_sites.py``:
       ``test_mux2i_1_ends_cleanly_against_load_gd`` (levels 0.929 and
       0.555 V).
   * - H3
     - A site's far terminal depends on the receiver's side state, and a
       far terminal held high (nand3_1 ``X3_gd`` with B low) slows a falling
       driver that ``load_gs`` and ``load_gd`` cannot bound.
     - medium
     - ``load_vdd``; a class per site and side state, derived by
       ``pidra/sites.py`` and declared in ``config/sites.csv``. The third
       chain belongs to the path check, not built yet (``pidra:path``).
     - ``tests/test_sites.py``: ``test_declared_classes_match_the_derivation``
       and the three tests of a class missing, extra or changed;
       ``tests/test_load_sites_second.py`` (``load_vdd`` against nand3_1
       ``X3_gd`` with B low).
   * - H4
     - ``load_gd``'s far end is stiffer than a weak receiver's output, so
       the driver comes out fast behind a nand3_1 receiver.
     - low
     - The error is given per driver and receiving cell in the README.
       The per-receiver table of the path check is not built yet
       (``pidra:path``).
     - ``tests/test_load_sites_second.py`` (nand3_1 driver, inv_4
       receiver).
   * - H5
     - Load-site cells named ``CELL__load_gs`` would be missed by every
       tool that finds site cells by ``__sbd_``.
     - low
     - Named ``CELL__sbd_load_gs``, ``CELL__sbd_load_vdd`` and
       ``CELL__sbd_load_gd``.
     - ``tests/test_ci_corners.py`` (each configuration's cell list against
       the build's site list and DC records).
   * - L1
     - A stack node that floats with the pin low and passes the high level
       with it high (nand3_1 ``X3_gs`` with C low, pattern Z then 1) was
       classed as held high, so ``load_vdd`` stood for it on both edges. At
       67.9 kOhm the rising driver output read 72.89 ps with ``load_vdd``
       against 95.54 ps with the broken receiver (24% fast), and 48.89
       against 98.64 ps at 24.7 kOhm.
     - medium
     - A class of its own, ``stack_high``, whose load site is ``load_gs``
       for a rising driver output and ``load_vdd`` for a falling one (the
       reviewer's runs: 95.98 ps against 95.54 ps rising, 85.02 ps against
       82.48 ps falling). The ring times one cell a stage and refuses a
       class whose two load sites differ; inv_4 has none.
     - ``tests/test_sites.py``: ``test_far_class_of_nand3_1_sites``,
       ``test_each_class_has_its_load_sites``; ``tests/test_ring.py``:
       ``test_a_class_whose_load_sites_differ_by_edge_cannot_drive_a_ring``.
   * - L2
     - The floating class (nand3_1 ``X1_gs`` and ``X1_gd`` with A and C
       low) takes no load site, and the fresh driver was off the broken
       receiver by -1.41% (falling, 186.4 kOhm) to +1.34% (rising,
       9.01 kOhm). The architecture names four classes, and this one and
       ``stack_high`` are two more.
     - low
     - Kept, with the error stated in the method. The path check will time
       such a side state when it is built.
     - The reviewer's runs; no test of this build.
   * - L3
     - The plan worded the disable current of a load-site cell as the hold
       current less the Rsbd current, which with ngspice's signs flips the
       enabled current (-92.93 uA against 106.85 uA at 9.01 kOhm).
     - low
     - The session and the envelope bench add the Rsbd current to the hold
       current, which gave the fresh cell's disable delay exactly in the
       reviewer's runs at 9.01 and 186.4 kOhm.
     - ``tests/test_load_sites.py``:
       ``test_load_sites_leave_the_driver_current_of_a_disable_edge``.
   * - L4
     - A load-site cell's leakage counts Vdd^2/R in the state where its
       driver feeds R, and the receiving site cell counts the same current
       from its input source, so a path that adds the two counts it twice
       (inv_4 ``load_gd`` and ``X0_gd`` sum to 34.6 uW where the two cells
       draw 17.25 uW).
     - low
     - Leakage stays the power at the cell's own ports, as signoff and the
       envelope bench measure it. The double count is stated in the method
       for the path check, which combines leakage.
     - Read in the plan; no test.
   * - P1
     - Found by the build's own signoff run: ebufn_2 ``load_gd``'s enable
       edge that falls Z, whose R closes when TE_B crosses 50% and starts
       Z's fall before the driver turns on, read 59.07 ps in its
       fall_transition table at 0.644 ns and 5.02 fF against 53.17 ps from
       signoff's run (11.1%, allowed 5%). ``load_gs``'s table has the same
       shape.
     - medium
     - The edge is left out of both load-site cells, as it already was of
       the aged cell, and the unmet list holds it with its error.
     - ``config/cells.toml``; the ``sky130_aged`` arcs check in ``.ci/run``.
   * - P2
     - Found by the build's own signoff run: with the Rsbd share taken off
       the supply as for a cell's own sites, nand3_1 ``load_gd``'s rise plus
       fall energy from B at 9.5 years read 7.296 fJ against 4.88 fJ from
       signoff's run (1.50, allowed 1.35).
     - high
     - A load-site cell's energy is taken against the site circuit's own
       static powers, the amended rule of the architecture, in the sessions
       and in the aged energy check alike.
     - ``tests/test_aged_energy.py``:
       ``test_load_site_rule_takes_nothing_off_the_supply``; the
       ``sky130_aged_older`` arcs check in ``.ci/run``.
   * - P3
     - Site tables of nand3_1 and buf_8 missed 3.46 of the bound between
       grid points, where no bench point fell.
     - high
     - Grid points added where the every-midpoint grid check missed.
     - ``python -m pidra gridcheck``; the bench's fixed points in ``.ci/run``.

The reviewer also worked cases that held: ngspice accepts a switch model
inside a subcircuit, and the operating point exists in every input state of
the three ebufn_2 load-site subcircuits at 186.4 and 9.01 kOhm, as do the
transients of both TE_B edges at slews of 5 ps, 100 ps and 1 ns; a stack node
that floats with the pin low and is grounded with it high (nand3_1 ``X1_gd``
with A low and C high) is bounded by ``load_gs`` (96.96 ps against 94.64 ps
rising); and the end of life of inv_4, nand3_1 and buf_8 holds at their last
working corners. Not run by the reviewer: the side state changing while a
floating node holds charge, the smooth switch, corners other than tt at 25 C,
and OpenSTA.
