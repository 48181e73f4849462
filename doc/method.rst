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
time step              at most the whole run (start, ramp and settle) over 2000
settled                the last 5% of the run lies within 2% of Vdd of the
                       output's DC level, taken from the bench circuit itself
                       with the hold source open, in the final input state
rerun                  once with the window after the ramp doubled, then the cell
                       stops with the deck, the point and the log named
=====================  ===========================================================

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

4. Sample corner
================

The sample corner is the default corner of lowest resistance at which every
site of the five cells passes the DC check, named by its corner of the fastest
growth rate. ``config/ageing.toml`` names it, so that the signoff
configuration can carry its parameters, and the ``sample`` stage stops when the
DC scan of the run picks another. This makes section 8's rule concrete.

5. Rules for parts not built yet
================================

The following rules are set now and built with their parts. Each stands on the
unmet list until it is built.

=========================  =====================================================
part                       rule
=========================  =====================================================
input-pin sites behind a   Every site on an input pin, gate-to-source and
real driver                gate-to-drain, is simulated behind the weakest
                           driver of the library at every aged corner: mux2i_1
                           (two PMOS in series) for a high level and nand3_1
                           (three NMOS in series) for a low one. The DC rule
                           applies at the pin, and the path delay is compared
                           with OpenSTA within 10%. A miss leaves the receiving
                           cell out of that corner's aged library.
release corners            ``make release`` runs signoff, the envelope bench and
                           the project's aged checks on every corner that it
                           writes, in one configuration that holds all corners.
                           A cell that fails the DC check at a corner is left
                           out and listed by a row written from the DC results.
                           A release passes on SIGNOFF PASS, or on SIGNOFF OPEN
                           with only those rows open.
internal energy            The site's extra static supply current at the
                           instantaneous input voltage is subtracted, taken from
                           a DC sweep of the input on the site circuit less the
                           same sweep on the fresh cell. Only the supply sources
                           count. One aged point at the largest slew is compared
                           with a second run that splits the static power at the
                           output's 50% crossing, at a small slew where both
                           rules hold.
enable delay               Z is held at the other rail by an ideal source through
                           a switch that opens before the edge, and the cell
                           stops when Z lies more than 2% of Vdd off that rail
                           before the edge.
three-state output         The pin's own DC current at its instantaneous voltage,
capacitance                from a DC sweep of the pin in the same input state, is
                           subtracted before dividing by the swing.
disable delay              The driver current into Z held at Vdd/2 is signed, so
                           that a disabled cell that conducts the other way does
                           not hide the crossing, and the settle test is made on
                           that current.
=========================  =====================================================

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
value is filled in. A cell with any site that fails the DC check at the
corner is left out of the aged library and listed in the ``.ended`` file
beside it. Internal energy joins the rule when it is measured.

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
cells of an aged signoff configuration. It imports nothing from the
characterisation path. Signoff hands it the model header and the cell's fresh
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
                       intervals of both axes are always among them.
arcs                   every timing group of the aged cell, in every side state
                       that sensitises it, by the bench's own reading of the
                       Liberty function; the largest delay and the largest
                       transition are kept separately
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
