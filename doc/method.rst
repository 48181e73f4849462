==========================================
PIDRA characterisation method, amendments
==========================================

The design of the first release is kept in the project's architecture
document. This page gives the rules that the project has added or changed
since, in the order of the stages. Each rule names the design section that it
amends.

1. Session
==========

A session is one process that loads ngspice's shared library, sources the
bench deck (``decks/cell.sp``) once and then drives it command by command. The
loop over resistances, input states, slews and loads runs in Python inside
that process, with ``alter`` on the resistor, the input pulses, the load and
the hold source, and ``destroy all`` after each analysis. Only the measured
vectors are saved. Delays, slews and charges are taken from the saved vectors
by ``pidra/measure.py`` with linear interpolation between time points. This
amends section 5, which placed the loop in an ngspice control script. The
models are still loaded once a session, and a session still covers one cell and
one site.

The transient window is set as follows.

=====================  ===========================================================
item                   rule
=====================  ===========================================================
input edge             starts at 20 ps, linear, 0 to 100% in slew / 0.6
first point of an arc  3 ns after the ramp
other points           6 times (abs(delay) + transition) of the neighbouring point,
                       scaled up by the load ratio where the load grows
time step              at most the whole run (start, ramp and settle) over 1500
                       where the window follows the neighbouring point, and over
                       2000 where it has a set length (the first point of an
                       arc, disable runs, input-pin energy, Z capacitance)
settled                the last 5% of the run lies within 2% of Vdd of the
                       output's DC level, taken from the bench circuit itself
                       with the hold source open, in the final input state
rerun                  once with the window after the ramp doubled, then the cell
                       stops with the deck, the point and the log named
=====================  ===========================================================

The step was the whole run over 2000 for every window until the aged sample
grew to all five cells, and the analysis itself took nearly all of a
session's time. A window of set length is far longer than the edge in it, so
it keeps the finer step. ``tests/test_step_rule.py`` runs every fresh cell
under the old rule on a grid of three slews (first, middle, last) and its
three smallest loads, and holds every delay and slew of the build's fresh
runs at those points within a tenth of the specification's bound (0.5% or
0.2 ps) of that run. The build's windows follow the neighbours of the full
grid, so they are the library's own. On the small grid the window at the
middle and last slew follows a smaller slew, so it is shorter and the old
rule's step finer still. The largest move was 0.57 of that tenth (mux2i_1 S
to Y fall transition at 1.6 ns) in a run of the test on 2026-12-20. The same
figure came out on the same build when the test still ran both rules on the
small grid, where inv_4's largest move read 0.074 against 0.081 now. A bare
window over 1500 for every run moved the ebufn_2 disable transition at 5 ps
by 1.1 tenths and was not taken.

The models are loaded once a session. A second circuit in the same process
(``remcirc``, then ``source`` of the same deck) took 12.3 s against 5.3 s for
the first load in one probe run, because ngspice parses the model cards again
with every circuit it loads, so no load is shared between sessions. Each
session records its resident memory when it ends (``resident_mb``), and
``tests/test_memory.py`` holds every session of the run under 300 MB.

2. Pin capacitance
==================

The charge that the input source delivers from the start of the edge to the
end of the window is reduced by the charge that ``Rsbd`` conducts at that pin,
and then divided by Vdd. The pin's rise and fall capacitances are taken at one
reference point of the grid (slew index 3, load index 2), and the same point is
run again with the window after the ramp doubled. The two values must agree
within 2%, so that no conduction is counted as stored charge. In the aged
library a pin's capacitance is the largest over the cell's sites. This amends
section 5 and section 6, and follows the second review's case on pin
capacitance.

The subtraction covers a resistor on the pin's own net. An input pin is a gate,
so no other DC path reaches it. Signoff removes most of the resistor's current
as well. Its capacitance item read 7.56 fF at inv_4 ``X0_gs`` at 186.4 kOhm in
the ``make check`` run, where a review run read 24.9 fF with none removed. At
lower resistance its figure for ``X0_gd`` falls to about half of the project's
(4.1 to 4.3 fF against 8.17 fF at 67.9 kOhm, review run A5 of the design review
table). Where a site
cell's capacitance item misses signoff's factor, that item alone stands on the
unmet list with a reason starting ``tool:``. A second run then stands in, in
which the resistor's pin end is driven by its own copy of the input waveform,
so that the input source supplies no resistor current at all.

3. DC check of a three-state output
===================================

In an enabled state the output must settle within 10% of Vdd of its rail, as
before. In a disabled state the output is held at 0 V and again at Vdd by an
ideal source, and the site fails when the larger of the two currents exceeds
10% of the enabled drive. The enabled drive is the smallest current that the
cell, with the resistor open, delivers into the output held at Vdd/2 over its
enabled states. The 10% share is the one that section 5 uses for the disable
delay. This amends section 5.

4. CI corners
=============

The sample corner is the default corner of lowest resistance at which every
site of the five cells passes the DC check, named by its corner of the fastest
growth rate. ``config/ageing.toml`` names it, so that the signoff
configuration can carry its parameters, and the ``sample`` stage stops when the
DC scan of the run picks another.

The second CI corner, ``[older]`` in ``config/ageing.toml``, lies one default
step older at the same growth rate and lists the cells whose sites all pass
the DC check there. The sessions time each site at both corners, each for its
own cells, and the DC check still runs at every distinct resistance. The
``sample`` stage stops when the older corner is not one step older, when a
listed cell has a failing site there, or when a working cell is not listed,
and it names the cell and site. It writes both corners' cells and the failing
DC rows of the cells that have ended to ``build/ageing/sample.json``. A cell
that has ended is a result, kept in the ``.ended`` file beside each library
and in the end-of-life table of the ``endoflife`` stage, and never a row of
the unmet list.

``python -m pidra characterise`` takes ``--sites`` and ``--corners`` to rerun
one site at one corner. A run narrowed by corner writes its record beside the
site's full record and then replaces only the runs of its resistances there,
adding a note of the session to the record's ``updates``. A missing or
unreadable full record stops the stage, and the update is kept. ``make site
CELL=... SITE=... CORNER=...`` reruns the netlist, corner, narrowed
characterisation, library and envelope stages, which is the build of the two
planted faults of ``sky130_aged_older``. It leaves out the ``sample`` stage,
which judges the whole scan.

5. Input-pin sites
==================

An input-pin site acts on the net that drives its pin, which its own cell's
tables, taken under an ideal input ramp, cannot show. The rule first set here,
each such site simulated behind the weakest driver of the library, was
replaced in the architecture by load sites on every driver's output. They are
built as section 16 describes.

6. Aged library
===============

The aged library of a corner is written by the ``envelope`` stage from the
session records. It holds each timed cell under its kit name, and every
entry is the largest value over the cell's sites at that resistance. Delay,
transition, each leakage state and each pin's rise and fall capacitance are
taken separately, so one table point can take its delay from one site and its
transition from another. The stage records which site gave each delay and
transition entry. A site that lacks an arc, a table point, a leakage state or
a pin capacitance stops the stage with the site and the point named, and no
value is filled in. The three-state arcs of ebufn_2, the internal energy of
every output group, the input-pin energy of every slew and the capacitance of
the three-state Z are taken the same way, entry by entry. A cell with any site
that fails the DC check at the corner is left out of both the site library and
the aged library of that corner, with all of its sites, and is listed with its
failing DC rows in the ``.ended`` file beside each library (design review
D8).

An arc edge whose tables miss at the aged corner is named in the cell's
``left_out`` entries of ``config/cells.toml``. Its timing tables are not
written for the sites listed there, nor for the aged cell, while its internal
energy is kept, and the entry stands on the unmet list with its measured
error. This build has two entries, both on ebufn_2. The first is the enable
arc that falls Z, for site ``X5_gd``. That site places Rsbd from the enable
net ``a_214_47#`` to ``a_392_47#``, so the disabled Z leaks to VGND through X1
with a time constant of about 2 ns at 10 fF, and the arc then depends on how
long Z floated before the edge. The second is the 1-to-Z disable arc, for
every site. Its delay drops by 4 to 6 ps where the driver current dwells at
10% of its enabled value (section 9), and the slew of the drop moves with the
site (0.034 to 0.037 ns), so no grid keeps a table within the bound between
its points, and signoff does not simulate disable arcs that a site cell would
keep.

7. Hand check of site currents
==============================

In every driven input state the session records the DC current through
``Rsbd`` and the voltages of the site's two nets. The check compares the
current with (V_gate - V_terminal) / R, worked out twice. From the site
circuit's own node voltages the two must agree within 0.1%, which holds the
resistor to its declared nets and to the corner's resistance. From the fresh
cell's node voltages the same bound applies as the architecture sets it.
Where the gate and the terminal sit at the same rail, the current must lie
within 0.1% of Vdd / R of zero.

8. Envelope bench
=================

The ``envelope`` bench (``pidra/checks/envelope_bench.py``) judges the aged
cells of an aged signoff configuration, one bench for each of the five cells,
and each site cell of the cell against its own direct runs. It imports nothing
from the characterisation path. Signoff hands it the model header and the cell's fresh
netlist, and the bench copies the subcircuit under a new name with ``Rsbd``
between the two nets that ``config/sites.csv`` declares. R is computed in the
bench as Vdd / I0 * exp(-years * 365.25 * 86400 * GR), from the corner's
``years`` and ``gr`` parameters and the measured I0. The settings are listed
in the following table.

=====================  ===========================================================
item                   setting
=====================  ===========================================================
points                 10 a table (``config/checks.toml``), fixed by its own seed,
                       each strictly inside a grid interval. The first and last
                       intervals of both axes are always among them. The
                       fixed points of ``[envelope.fixed]`` follow for the
                       cells that it names (buf_8 2, nand3_1 3), each of
                       which must lie strictly inside the grid and on no grid
                       point.
arcs                   every timing group of the aged cell, keyed by related
                       pin, timing type and ``when``, in every side state that
                       its ``when`` allows and that sensitises it, by the
                       bench's own reading of the Liberty function; the largest
                       delay and the largest transition are kept separately
enable                 Z held at the other rail through an ideal switch that
                       opens at 10 ps, before the edge starts at 20 ps, and
                       within 2% of Vdd of that rail when it starts
disable                Z held at Vdd/2 by an ideal source; TE_B 50% to the
                       signed driver current falling through 10% of its value
                       before the edge, and that share's 0.8 to 0.2 fall time;
                       the run lasts 3 ns after the ramp
input edge             linear, rail to rail in slew / 0.6, by the library's
                       slew thresholds
measurement            ngspice ``meas ... when`` at the library's thresholds
window                 the ramp and 10 times (delay + transition) from the
                       tables, at least 1 ns; step at most the window over 4000
settled                the output ends within 10% of Vdd of its rail and moves
                       less than 1% of Vdd over the last tenth of the window
leakage                DC power from every source at gmin 1e-18 in each state
                       that the aged cell lists
=====================  ===========================================================

The largest value over the sites at each point is compared with the aged
table, and each site's own value with its site cell's table, both looked up
as OpenSTA does. A miss is the difference over 5% of the simulated value or
2 ps, whichever is larger (5% or 2 nW for leakage). The bench prints the worst
miss of each comparison as a share of its bound (``arc_error_ratio``,
``leakage_error_ratio``, ``site_arc_error_ratio``,
``site_leakage_error_ratio``) and the least number of points in any table
(``points``). Binding rows hold the shares at most 1 and the points at least
8. The bench exits non-zero when any simulation fails, and its detail per
point is left in ``envelope.json`` in the signoff run folder.

The bench also writes one deck of the fresh cell, the same subcircuit with no
``Rsbd``, at the same points and in the same side states. At every point it
takes the smallest value over the site runs and the fresh run and compares it
with the early library's table, looked up as OpenSTA does, under the same
bound, and it prints the worst miss as ``early_error_ratio``, held at most 1
by a binding row of each cell in both aged configurations. An early cell whose
tables differ from the aged cell's stops the bench. With ``--early`` it prints
the early figures alone (``early_error_ratio`` and ``points``), which the early
configurations bind.

The readings of each deck are kept in ``build/bench/envelope_runs`` under a
hash of the deck's text (with the model header's path replaced by the header's
content), the library's thresholds and Vdd, and a deck whose hash is found
there is not run again. A run with any failure is never kept, and a kept file
that does not parse stops the bench with its path. The model files that the
header includes are named in the hash but their contents are not, nor is the
ngspice version, so after a change of either the folder must be removed; a
clean clone in CI has none. The early configurations
run after the aged ones in CI and in the release, so their benches read what
the aged configurations' benches simulated. The shared library, netlist,
logic, settings and waveform helpers of every bench are in
``pidra/checks/reader.py``. Moving them there changed no figure: the
``signoff run --only spec`` of ``sky130_fresh`` and ``sky130_aged`` gave equal
figures and byte-equal bench logs, detail files and decks (43 files) at commit
54c3906 and with the move, on the same build.

9. Arcs, three-state and power of the fresh corner
===================================================

Every cell of ``config/cells.toml`` is timed at the fresh corner. Each arc is
measured in every side state that sensitises it, and the table keeps the
slowest side state at each point, the largest transition and the largest
internal energy taken separately. Arcs are grouped by pin, timing type and
sense. A pin whose side states give both senses gets one timing group for
each, with a ``when`` that names the side states of that sense (mux2i_1 S,
``A0&!A1`` positive and ``!A0&A1`` negative). The hold branch of the bench is
an ideal source in series with a switch (1 mOhm closed, 1e15 Ohm open).

The three-state arcs of ebufn_2 are measured as listed in the following table.

=====================  ===========================================================
item                   rule
=====================  ===========================================================
enable                 TE_B falls. Z is held at the other rail through the switch,
                       which opens at 10 ps, before the edge starts at 20 ps. The
                       cell stops when Z lies more than 2% of Vdd off that rail at
                       the start of the edge. Delay TE_B 50% to Z 50%, transition
                       Z 20 to 80%, with the load on Z.
disable                TE_B rises with Z held at Vdd/2 through the closed switch.
                       The current into the hold source is divided by its value
                       at the start of the edge, which carries the sign, and the
                       delay is TE_B 50% to this share first falling through 0.1.
                       The run lasts 3 ns after the ramp, and the share must end
                       within 0.02 of its DC value in the disabled state.
disable edges          cell_rise is the 0-to-Z arc (A low) and cell_fall the
                       1-to-Z arc (A high), as Liberty and OpenSTA read them.
disable load axis      The ideal source holds Z, so the load takes no part. Each
                       slew is run once, and its value is written along the load
                       axis.
disable transition     OpenSTA warns on a disable arc that has none. The table
                       holds the time the current share takes to fall from 0.8
                       to 0.2, which is measured, not a placeholder.
Z capacitance          In each disabled state, with no load, the hold source
                       drives Z rail to rail at the reference slew. The charge
                       it delivers, less the pin's own DC current at its
                       instantaneous voltage (a DC sweep of the hold source in
                       that state), is divided by Vdd. Rise and fall are each
                       the largest over the states, and each state's value is
                       kept in the record.
=====================  ===========================================================

Note that OpenSTA adds Z's own capacitance to the net that it drives, so a Z
table is never read below that capacitance. The index is the external load, as
in the kit's tables, which makes small loads read slow.

Internal energy is taken from the same transients as the delays, so it adds no
run, except for the disable arcs. It is

    E = -Vdd * integral of i(VPWR) from the edge's start to the window's end
        - P_before * (t50 - start) - P_after * (end - t50)
        - C_load * Vdd^2, on a rising output only

where t50 is the output's 50% crossing and P_before and P_after are the VPWR
powers of the states before and after the edge at the transient's gmin. Only
VPWR counts, because VGND sits at 0 V and the input sources belong to the
driver. The energy of a disable arc is taken from its own run, with the hold
branch open and Z left at its rail on the load, 3 ns after the ramp, split at
the input's 50% crossing and with no C V^2 term. rise_power holds the arcs
whose output rises and fall_power those whose output falls. The TE_B groups go
by the level of A, so that the group ``when : "A"`` pairs the enable arc to 1
(rise) with the disable arc from 1 (fall), and ``"!A"`` pairs the disable arc
from 0 (rise) with the enable arc to 0 (fall).

Input pins carry internal power where the kit's convention has it, which is
every input with a side state in which its edge leaves the output as it was
(nand3_1 A, B and C, mux2i_1 A0, A1 and S, and ebufn_2 A with TE_B high). The
energy is taken as above over 3 ns after the ramp at the grid's smallest load,
split at the input's 50% crossing, for every slew of the grid and each input
edge, and the largest over those side states is kept. The group carries their
``when``, because the output's own groups hold the energy of the other states.

The site and aged libraries carry internal power by the rule of section 11.

10. Own checks of the fresh corner
==================================

Two checks judge what signoff does not simulate or compares only roughly.
Each builds its own plain ngspice decks from the fresh netlists and imports
nothing from the characterisation path.

The ``disable`` bench (``pidra/checks/disable_bench.py``) runs inside
``sky130_fresh`` as a signoff bench. It is set as listed in the following
table.

=====================  ===========================================================
item                   setting
=====================  ===========================================================
direct runs            10 fixed off-grid points a table (``config/checks.toml``),
                       the first and last intervals of both axes among them, Z
                       held at Vdd/2, the current rule of section 9, time step
                       at most 1 ps
bound                  5% or 2 ps, from the locked limits, printed as
                       ``disable_error_ratio``, with ``disable_points``
pulled run             one point (0.05 ns, 3 fF) per table, Z pulled through
                       50 kOhm to the other rail, the time of a 10% move from
                       its settled level, compared with the table plus the RC
                       term within the allowances of the design review (case
                       F1), printed as ``disable_second_ratio``
=====================  ===========================================================

The ``power_hand`` check (``pidra/checks/power_hand.py``, run by
``tests/test_power_hand.py``) takes one output energy point of every cell and
one input-pin point of nand3_1, runs one transient for each, and works the
energy out from the printed supply charge and static powers. It must agree
with the table within 5%, which holds more than three times the effect of the
time step and the window measured at those points.

11. Power and capacitance of the site and aged libraries
========================================================

A site run takes its internal energy from the same transients as its delays.
The rule below holds for the cell's own sites, and the load sites take the
site circuit's own static powers instead (section 16).
The current through Rsbd is static leakage of the aged cell, so the part of it
that VPWR delivers is taken off the supply current at every instant, and the
rest follows the rule of section 9 on the fresh circuit:

    E = -Vdd * integral of (i(VPWR) - k(v_in) * i(Rsbd)) over the window
        - P_before * (t50 - start) - P_after * (end - t50)
        - C_load * Vdd * (V_after - V_before), on a rising output only

k(v) is the share of the Rsbd current that VPWR delivers at input level v. It
comes from a DC sweep of the switching input in the edge's side state, 0 to Vdd
in 100 steps, as the site's extra VPWR current (the sweep with Rsbd at R less
the same sweep with Rsbd open) over the Rsbd current of the first sweep. Where
Rsbd carries less than 1% of Vdd/R at DC, the share of the nearest level that
carries more is used. The transient's own Rsbd current is used, so an output
that lags the input is followed. P_before and P_after are the static VPWR
powers of the circuit with Rsbd open, and V_before and V_after the site
circuit's own DC output levels, since a site can hold the output off the rail
and the load then takes less than C_load Vdd^2. For a fresh cell the levels are
the rails to within microvolts. The disable and input-pin edges take the same
subtraction. The settings are in ``config/method.toml`` under
``[site_energy]``. The aged library takes each energy entry as the largest
over the sites (section 6).

Two simpler rules were run first and not taken. Subtracting the site's extra
DC current at the instantaneous input level (the rule first set in section 5)
went wrong where Rsbd reaches the output, because the output lags: ebufn_2
``X1_gd`` A rise at 0.234 ns and 23.4 fF gave -0.03 fJ against 9.18 fJ fresh.
Splitting the site circuit's own static power at the output's 50% crossing went
wrong at large loads and slow edges: nand3_1 ``X3_gd`` C rise at 1.6 ns and
0.16 pF gave -36.1 fJ against 10.6 fJ fresh, and buf_8 ``X0_gd`` A rise at
5.3 ns and 5.3 pF gave -110.7 fJ against 65.5 fJ. In probe runs on grids of the
smallest and largest slew and load, the rule above stayed within 3 fJ of fresh
on inv_4 ``X0_gd``, nand3_1 ``X3_gd`` A, ebufn_2 ``X1_gd`` A and ``X7_gd`` and
buf_8 ``X0_gd`` (within 8 fJ at 5.3 ns and 5.3 pF).

The DC sweep cannot tell the supply path where the circuit is not at DC. Two
cases of that remain in the probe runs. Where the input pin charges a lagging
output through Rsbd during a slow edge, VPWR delivers less than the load term
takes: nand3_1 ``X3_gd`` C rise at 1.6 ns and 0.16 pF gave 5.4 fJ against
11.5 fJ fresh. After a disable edge the floating Z of ebufn_2 ``X1_gd`` is
pulled by Rsbd, which DC does not show: its 1-to-Z disable energy read -20 to
-76 fJ against -5 fJ fresh. The aged library takes the largest over the sites,
so neither sets an aged entry of the probe grids.

The check ``pidra/checks/aged_energy.py``, run by ``tests/test_aged_energy.py``,
builds every ebufn_2 site circuit from the fresh netlist and the declared sites,
works the energy out by the same rule on its own deck and with twice the
window, takes its own largest over the sites, and compares it with the aged
library's A to Z rise_power and fall_power at the smallest and the largest
slew. Every site circuit sits in one deck on its own supply, beside one open
circuit, so the models are loaded once and the open circuit is simulated once.
The circuits then share their time steps. Each site's energy moved by at most
0.03% from the runs of one deck a site, and the worst ratio from 0.330 to 0.334
of the bound, in two runs of 2026-12-20 on the aged library of the clean clone
of commit a04555f. The one deck took 59 s on one core, and one deck a site took
15 s (X0_gd, probe run). Its bound is set in ``config/checks.toml`` so that a
factor of 2 or rise and fall tables swapped would fail.

A site cell's pin capacitance is the charge into the pin over the edge less
the charge that Rsbd conducts there, divided by the swing (section 2). Where
Rsbd reaches the pin, signoff's charge over swing counts that conduction and
misses its factor of 1.35, by up to a factor of 6 in the first run of the
five-cell sample (mux2i_1 ``X9_gd`` A0, 1.998 fF against 0.334 to 0.724 fF).
``sky130_aged`` therefore sets ``models.differs`` for capacitance, as the
design review's R9 provides, and ``tests/test_site_capacitance.py`` stands in.
It runs nand3_1 ``X3_gd`` pin A, the pin with the largest share of conduction,
in a plain deck at the reference point, takes the resistor's current from its
node voltages, and holds the library's rise and fall capacitance within 3% of
that second simulation.

12. Release
===========

``make release`` writes and judges the aged library of every default corner.
It runs the DC check of every site of every cell of ``config/cells.toml`` at
each distinct resistance of the corner list, and then times each site at every
resistance where all sites of its cell pass. Corners of equal t·GR share these
runs and differ only in their names and operating conditions. A cell that has
ended by the DC check is a result of the release and never a row of the unmet
list. A corner at which no cell works is not written, and the report lists it
with the failing sites of every cell (design review D7).

A release session is one cell and site over the resistances that no finished
record holds. The DC sessions of a run come first, and then one timed session
a site. A session's record is written under
``build/release/records/CELL/SITE.KIND.SIMULATIONS.json`` whole or not at all,
so an interrupted session leaves no record and runs again. A record is
finished when it parses and its hash of inputs equals the present one. The
hash covers the session code, the deck template, the model file's path, the
cell's netlist, its entry of ``config/cells.toml`` without the grid, the site
row and the method rules, and a timed run must lie on the cell's present grid.
The records of the CI sessions under ``build/records`` are taken on the same
terms. A record that does not parse, or that names another cell, stops the
release with its path and is never taken as done. A record of other inputs is
passed over, and its session runs again. The sessions run one a core (or
``PIDRA_WORKERS``), with one ngspice thread each, and each prints a line as it
ends with its transients, the sessions left, and the transients done and about
left (table points times the edges and side states of the cell's arcs).

Each run writes a folder of its own under ``build/release/runs``, which holds
the fresh library of the run's fresh sessions and one folder for each corner
written. The fresh session of each cell is taken from the CI record where its
hash and grid match, and is run otherwise. Its files are listed in the following
table.

=========================  =====================================================
file                       contents
=========================  =====================================================
``CORNER.lib``             aged library, the largest over the sites per entry
``CORNER_early.lib``       early library (section 13)
``CORNER.sites.json``      site of every aged and early entry (section 13)
``derate_CORNER.tcl``      derate file (section 14)
``sites/CORNER.lib``       site library
``netlists/*.sp``          site netlists with the corner's R
``sky130_aged.toml``       generated signoff configuration
``sky130_early.toml``      generated signoff configuration of the early library
``ended.json``             cells that have ended, with their failing DC rows
``records.json``           session record of every site run taken
``signoff.log``            signoff's output, its verdict on the last line
``signoff.json``           signoff's report of the run
``signoff_sky130_early*``  the same two files of the early configuration
``aged_energy/``           ebufn_2 energy check, where ebufn_2 works
=========================  =====================================================

The configuration is named ``sky130_aged-CORNER``, a variant of
``sky130_aged``, so each corner has a signoff folder of its own and the CI
configuration's folder is left alone. It includes the locked
``signoff/sky130_aged.limits.toml``, lists the site cells of the working cells
and then the working cells. It judges each aged cell by the envelope bench
and the derate check, and inv_4 by the ring check as well, with
``--libraries`` naming the corner's folder and under the same ``[[spec]]``
rows as the CI configurations. Before signoff runs, the
file is held to the release's own DC results by the check that holds the CI
configurations to theirs. Signoff is run whole on each corner in turn, and its
verdict is its last line. The aged energy check runs at every corner where
ebufn_2 works.

A working cell whose model misses at a corner is left out of that corner by
an entry of ``[[left_out]]`` in ``config/ageing.toml``, which names the cell
and its corners, and it stands on the unmet list as
``pidra:left_out:CELL:CORNER`` with its measured error. The release stops
before its first session when a pair has no such row. A corner whose every
working cell is left out is not written either, and the report says so. The
first release run left out ebufn_2 at 512 kOhm and buf_8 at 24.7 and
9.01 kOhm, and the ring check left out inv_4 at 24.7 kOhm (README section
4.1).

Each written corner is also put through the grid check (README section 4),
at the geometric midpoints of every cell's grid: the site, aged and early
tables of its working cells and the fresh tables, with sessions of the
midpoint grid at the corner's R whose records go under
``build/release/grid/records`` and are reused on the terms of a timed
record. A table that misses the 5% or 2 ps bound at a midpoint stops the
release, and the report gives the worst share of each cell and corner.

The early configuration ``sky130_early-CORNER`` lists the early library alone
and judges each cell by the envelope bench with ``--early``, and it is run after
the aged one. The release is cut only when both configurations of every
written corner say SIGNOFF PASS, every aged energy check passes, no derate
factor is left out, and ``signoff/pending`` holds no row. The link
``build/release/current`` is then switched to the run's folder in one step,
and the earlier release is removed after the switch. Otherwise the run prints
the items that stand and ends with ``not released`` and a non-zero exit, and
``current`` is left as it was. The run's folder stays as the candidate until
the next run removes it. Every run writes ``doc/release.md``.

13. Early library
=================

The ``envelope`` stage also writes ``CORNER_early.lib`` for every aged corner,
under the library name ``CORNER_early``. It holds the aged library's cells
under their kit names. Each delay and transition entry, three-state tables
included, is the smallest over the cell's site runs and its fresh run at that
point, and each pin's rise and fall capacitance is the smallest over the same
runs, since a smaller load on the driving net is the early bound. Internal
energy, input-pin energy and leakage are the aged library's. A tie keeps the
fresh cell. A delay can be negative, and is written as measured. The fresh run
must be on the cell's present grid and hold the same arcs and senses as the
sites, or the stage stops, as it does on a missing or unreadable site or fresh
record. An arc edge left out of the aged cell (section 6) is left out of the
early cell by the same entries, so that the two read together with no warning
(design review E5).

Beside the two libraries, ``CORNER.sites.json`` names for every entry of the
aged and the early cell the site that gave it, or ``fresh``: each delay,
transition and energy table entry, each leakage state, each input-pin energy
and each pin capacitance. A left-out edge holds null. The derate check and the
path check read it.

Signoff refuses a cell twice in one corner, and the early library holds the
aged cells under the same names, so it cannot sit beside the aged library in
``sky130_aged``. Each CI corner therefore has a configuration of its own,
``sky130_early`` and ``sky130_early_older``, which lists the early library
alone, so that OpenSTA and Yosys read it in signoff's liberty check, and
judges each cell by the envelope bench with ``--early`` under binding rows
``early_arcs_CELL`` (at most 1) and ``early_points_CELL`` (at least 8). A test
reads each corner's aged library as ``-max`` and its early library as ``-min``
in OpenSTA and fails on any warning.

14. Derate summary and its check
================================

The ``derate`` stage writes ``build/sta/derate_CORNER.tcl`` for every aged
corner from the fresh, aged and early libraries. The file holds one
``set_timing_derate -cell_delay`` line per working cell, input edge and sense,
with the cell named as ``[get_lib_cells */CELL]``, and is read after the fresh
library. OpenSTA picks a cell delay derate by the edge at the arc's input, so a
factor covers every table that its input edge reaches: the same output edge
for a positive_unate arc, the other for a negative_unate one, both for
non_unate, and both tables of a three-state group from the one input edge of
its sense (TE_B fall for enable and rise for disable on ebufn_2, as a review
run showed in OpenSTA with a factor of each edge and sense). The rules are listed in the following table.

=========================  =====================================================
item                       rule
=========================  =====================================================
ratio domain               grid points where the fresh delay and the aged (late)
                           or early (early) delay are both at least 20 ps
late factor                the largest aged / fresh over the domain, rounded up
                           to 6 significant digits
early factor               the smallest early / fresh over the domain, rounded
                           down to 6 significant digits
refused                    a factor at or below zero, or an input edge whose
                           tables have no point in the domain, stops the stage
left out                   a factor above 2, on which OpenSTA warns (message
                           469), or one that lies more than 2 ps on the wrong
                           side of its table at a grid point with a fresh delay
                           of at least 20 ps outside its domain; it is written
                           as a comment with its reason and stands on the unmet
                           list as ``pidra:left_out:derate:CORNER:CELL:EDGE:SENSE``
comments                   the point each factor was taken at, and per cell,
                           edge and sense the worst miss at the points left out
                           of its domain
not covered                arc edges left out of the aged library; OpenSTA still
                           derates their fresh tables, since a derate cannot
                           name a timing type, and the file says so
=========================  =====================================================

The stage stops when a left-out factor has no row on the unmet list, or a row
names a factor that is written. An early site delay that is negative, or far
below 20 ps, where the fresh delay is not, cannot be reached by any positive
factor, so the early factor of a rising input is left out of most cells at
both CI corners (README section 4.2), and the aged and early libraries stay the
accurate view.

The derate check (``pidra/checks/derate_check.py``, ``sta/derate.tcl``) is a
bench of each aged configuration, one for each working cell. OpenSTA reads the
fresh library, a Verilog module of one instance of the cell and the derate
file, and reads the max and the min arrival at the output at every grid point
of every delay table of the aged cell, for every input edge that reaches it,
with the ``when`` of a conditional arc set by ``set_case_analysis``. Time is
in ps in OpenSTA, so each arrival keeps six decimals of a ps. OpenSTA adds a
three-state output's own capacitance to ``set_load``, so the load given is the
grid load less that capacitance, and a grid load below it is looked up at the
capacitance itself, where the tables are interpolated. Any line of OpenSTA's
output with a warning or an error fails the check. The figures are listed in
the following table.

==========================  ====================================================
figure                      definition
==========================  ====================================================
``derate_error_ratio``      at the point where each written factor was taken,
                            OpenSTA's derated delay against an ngspice run of
                            the site (or fresh cell) that ``CORNER.sites.json``
                            names there, with R from the bench's own expression,
                            as a share of 5% or 2 ps; at most 1
``derate_bound_miss_ps``    the worst amount by which a late-derated delay lies
                            below the aged table or an early-derated one above
                            the early table, over every grid point with a fresh
                            delay of at least 20 ps, and zero when none does; at
                            most 2
``derate_outside_miss_ps``  the same over the other grid points, reported
``derate_points``           points judged by the bound; at least 1
==========================  ====================================================

A factor that the file leaves out is not judged. Two tests recompute one late
and one early factor of mux2i_1 at the sample corner as OpenSTA's delay with
the aged (or early) library over its delay with the fresh library at the
factor's point, within 1e-4, and check that the factor of the other edge or
sense lies further off than that.


15. Ring check
==============

The ring check (``pidra/checks/ring.py``, ``decks/ring.sp``, ``sta/ring.tcl``)
times rings of 3, 5 and 7 inv_4 stages in OpenSTA and compares each period
with the closed ring in ngspice (architecture section 7). It is a bench of
``sky130_fresh`` and of each aged configuration, and of the configuration that
the release generates for every corner where inv_4 works. The cases are listed
in the following table.

============  ==================================  ==================================
case          ngspice ring                        OpenSTA ring
============  ==================================  ==================================
fresh         no site                             fresh library
aged          one site in every stage, once for   aged library in every stage, and
              each site, the longest kept         aged ``-max`` with early ``-min``
one site      stage 1 broken, once for each site  stage 1 and the load stage from
                                                  the site library, the others fresh
study         as one site, at 10 kOhm             as one site, from the study's own
                                                  site library
============  ==================================  ==================================

An aged corner runs the fresh, aged and one-site cases, and the fresh corner
runs the fresh case and the study case. Both sites of inv_4 have pin A as
their gate, so the stage that drives the broken stage is timed from the
load-site cell of the site's far-terminal class (``load_gs`` for ``X0_gs``,
``load_gd`` for ``X0_gd``, section 16), and the ring's own simulation holds
the load that the broken pin puts on that stage. The three load sites of
inv_4 are sites like the others, so each has its own aged ring and its own
one-site ring, whose broken stage is its load-site cell and whose driver is
fresh. The study breaks inv_4's own two sites alone. The bound is 10% of the
simulated period for every case but the study, which is reported beside the
ring study's table 1 and not gated.

The ngspice deck holds every case of one stage count as a ring of its own in
one circuit, built from the netlists that signoff hands the bench (the fresh
cell) and the corner's site netlists, with every stage fed from one supply.
Each ring starts from alternating levels, so that its last stage disagrees
with its first. One transient runs them all, so ``alter`` is not needed, and
ngspice writes node 1 of each ring to a waveform file. A cycle runs from one
rising 50% crossing of node 1 to the next, and the period is the mean over
cycles 3 to 8. The check fails, with the deck and log named, on a ring that
crosses fewer than nine times in the simulated time, whose cycles differ by
more than 1% of the mean, whose node 1 stays more than 10% of Vdd from either
rail in a measured cycle, or whose swing in cycle 8 differs from cycle 3 by
more than 1% of Vdd (design review N2). The simulated time is 14 timed periods
of the slowest ring of the deck, so a ring more than about 70% slower than
timed stops short, and the largest time step is 1 ps (``config/checks.toml``
gives the run that set it). The study's rings run in decks of their own, and a
failure of their simulation or timing is written into their row and gates
nothing (N1). Every library read must be at the corner's Vdd and temperature,
with equal input and output thresholds for each edge (N3, N5).

The opened ring is a structural Verilog module of the stages from port
``in`` to port ``out``, where one more stage loads the last output. In the
one-site case that load stage is the broken cell, since it stands for stage 1
of the closed ring, and the last stage, which drives it, is the load-site
cell. ``sta/ring.tcl`` sets the input slew of each edge to the
last stage's output slew of the same edge and repeats until neither moves by
0.1 ps or more, and it fails after 30 steps. With the aged library as
``-max`` and the early library as ``-min``, the min period must not be longer
than the max (N6). The period is the path delay from
a rising input plus the one from a falling input. OpenSTA then writes the SDF
file of the ring with ``write_sdf -digits 6`` (design review E4), and a second
OpenSTA run reads it back with the unit delay calculator, so an arc that the
file lacks is not timed from the library. Any warning or error of OpenSTA
fails the check. The figures are listed in the following table.

=====================  ===========================================================
figure                 definition
=====================  ===========================================================
``ring_error_ratio``   worst timed period against the simulated one over the
                       gated cases, as a share of 10%; at most 1
``ring_sdf_ratio``     worst period read back from the SDF file against the
                       library's own, as a share of 0.1 ps; at most 1
``ring_cases``         rings compared under the bound: 3 at the fresh corner and
                       21 at an aged corner
=====================  ===========================================================

The study's site library (``build/study/ring_study.lib``, written by the
``ringstudy`` stage) comes from sessions of inv_4's two sites and three load
sites at 10 kOhm,
which the characterise stage runs beside the others. These sessions time the
site whatever its DC check gives, because inv_4 ``X0_gd`` fails that check at
10 kOhm (1.61 V for a 1, where 1.62 V is asked). The library belongs to no
ageing corner and is never released.

Two tests recompute the 3-stage ring's path delays from the fresh and from
the older aged library's tables with ``pidra/table.py``, at the slews that
OpenSTA settled on and the pin capacitance of A, and hold each within
0.01 ps of OpenSTA.

16. Load sites
==============

An input-pin site sits across the ideal input source in its own cell's
sessions, so its cell's tables show only the current that Rsbd injects at its
far terminal, while its larger effect is on the net that drives the pin. That
share is carried by the driver, as three load sites on every cell's output
(architecture section 3). They are listed in the following table.

============  ==========================================  =================================
load site     Rsbd from the output to                     stands for
============  ==========================================  =================================
``load_gs``   VGND                                        a far terminal at VGND or on an
                                                          NMOS stack
``load_vdd``  VPWR                                        a far terminal held high
``load_gd``   ``sbd_inv``, driven from VGND by            an inverting node of the
              ``0.9 - 0.9*tanh(20*(v(out) - 0.9))``       receiver
============  ==========================================  =================================

The netlist stage adds the three rows (kind ``load``) to the site list of each
cell, and ``config/sites.csv`` declares them, so every stage takes them as
sites: each has a session at the CI corners and in ``make release``, a site
cell ``CELL__sbd_load_gs`` (and so on) with its own netlist, the DC check of
its cell, and a place in the aged library's largest and the early library's
smallest entry. In ebufn_2's load-site netlists Rsbd reaches the far end
through an ngspice switch (``Ssbd``, model ``sbd_enable`` inside the
subcircuit, closed while v(VPWR) - v(TE_B) is above 0.9 V), so R is open while
Z is disabled (design review H1). The finite gain of ``load_gd``'s source
gives an operating point where a driver cannot hold its level, so the DC
check reads the level and ends the cell (H2).

The far terminal of an input-pin site depends on the receiving cell's other
inputs (H3). ``pidra/sites.py`` classes it for every state of those inputs by
a switch-level evaluation of the kit subcircuit: inputs and rails fixed, a
device conducts when its gate is at the level that turns it on, nets joined
by conducting channels take the rail of their group, and the evaluation
repeats until no net changes, so that inner inverters settle. The far
terminal's level with the pin low and with it high gives the class, and the
class gives the load site that stands for the site on the driving net. They
are listed in the following table, for a rising and a falling driver output.

==============  ======================  ===============  ================
class           far terminal, pin low   driver rises     driver falls
                then pin high
==============  ======================  ===============  ================
``vgnd``        VGND                    ``load_gs``      ``load_gs``
``stack``       0 or floating, then 0   ``load_gs``      ``load_gs``
``inverting``   1 then 0                ``load_gd``      ``load_gd``
``high``        1 then 1                ``load_vdd``     ``load_vdd``
``stack_high``  floating then 1         ``load_gs``      ``load_vdd``
``floating``    floating then floating  none (fresh)     none (fresh)
==============  ======================  ===============  ================

Any other pattern stops the netlist stage. The architecture names four
classes. ``stack_high`` was split from ``high`` after the plan's review (L1):
nand3_1 ``X3_gs`` with C low read 72.89 ps with ``load_vdd`` against
95.54 ps with the broken receiver for a rising driver output at 67.9 kOhm,
and 95.98 ps with ``load_gs``. ``floating`` (nand3_1 ``X1_gs`` and ``X1_gd``
with A and C low) takes no load site, and the same review put the fresh
driver within -1.41% to +1.34% of the broken receiver from 186.4 to
9.01 kOhm (L2). The ring check picks the load site by the class of the
broken stage's site, and the path check will pick it by the class in the
receiving cell's side state when it is built.

The internal energy of a load-site cell is taken against the site circuit's
own static powers, split at the output's 50% crossing, with no share of the
Rsbd current taken off, because R lies on the net outside the cell. This is
the amended rule of architecture section 5, which the cell's own sites do not
follow yet (section 11). A first build of the load sites took the share off
as section 11 does, and signoff read nand3_1 ``load_gd``'s rise plus fall
energy from B at 9.5 years as 7.296 fJ against 4.88 fJ from its own run (a
factor of 1.50, where 1.35 is allowed). The aged energy check of ebufn_2
(``pidra/checks/aged_energy.py``) takes the same rule for its load sites.

The disable delay of an ebufn_2 load-site cell is taken from the driver's own
current into Z, which is the hold source's current plus the Rsbd current, since
Z is held at Vdd/2 and R takes a share of that current until the switch opens
(L3). The session and the envelope bench add it back alike. Leakage is the
power at the cell's own ports, as signoff and the envelope bench measure it,
so ``load_gd``'s source, which stands for the receiver's supply, is not
counted. A path that adds a load-site cell's leakage to the receiving site
cell's counts Vdd^2/R twice in the state where the driver feeds R (L4).
