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
time step              at most the window over 2000
settled                the last 5% of the window lies within 2% of Vdd of the
                       output's DC level in the final input state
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

Signoff measures charge over swing without the subtraction. Where a site library
cell differs from signoff's figure by more than its factor, the aged
configuration sets ``models.differs`` for capacitance with the measured reason,
and the project's own figure at the reference point stands in.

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
input-pin sites behind a   Every gate-to-source site on an input pin is simulated
real driver                behind the weakest driver of the library (mux2i_1,
                           with two PMOS in series) at every aged corner. The DC
                           rule applies at the pin, and the path delay is
                           compared with OpenSTA within 10%. A miss leaves the
                           receiving cell out of that corner's aged library.
release corners            ``make release`` runs signoff, the envelope bench and
                           the project's aged checks on every corner that it
                           writes, and refuses the release unless all pass.
internal energy            Each state's supply power is subtracted for the time
                           spent in it, split at the output's 50% crossing. Only
                           the supply sources count. One aged point is compared
                           with a second run whose window is twice as long.
disable delay              The driver current into Z held at Vdd/2 is signed, so
                           that a disabled cell that conducts the other way does
                           not hide the crossing.
=========================  =====================================================
