# PIDRA

PIDRA writes end-of-life Liberty views of sky130_fd_sc_hd interface cells. Soft
oxide breakdown in one NMOS is modelled as a resistor from its gate to its
source or drain, R_SBD = Vdd / I0 * exp(-t * GR). Each cell is characterised in
ngspice with the resistor at each breakdown site in turn, and one Liberty file
is written per aged corner beside the fresh library that it is compared with.

## 1. Commands

Two commands serve a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make` | the main job: netlists, I0, corners, the DC scan of all 29 sites and 15 load sites, the five cells fresh and with every site at the two CI corners (all five at the sample corner, the three that still work half a year later), the end-of-life table, the fresh, site, aged and early libraries with their site maps, the derate files, and inv_4's site library at the ring study's 10 kOhm |
| `make check` | the test command, which `.ci/run` calls: the main job and the pytest suite, on one worker a core |

`make` creates `.venv` and installs the Python packages that the project imports
(numpy, scipy, liberty-parser 0.0.29 and pytest) and pytest-xdist 3.9.0, which
runs the tests on every core, from PyPI. Every package is served under its own
name, and none is substituted. The packages are installed only when `.venv` is
created, so a `.venv` made before pytest-xdist joined them must be removed
once. Stages can be run alone as `.venv/bin/python -m pidra STAGE`, where
STAGE is one of `netlist`, `i0`, `corners`, `characterise`, `sample`,
`endoflife`, `libraries`, `envelope`, `derate`, `ringstudy`, `gridcheck` and
`release`.
Each stage reads only what an earlier stage wrote under `build/`,
and prints its wall time. `make site CELL=... SITE=... CORNER=...` reruns one
site at one corner and the libraries (method section 4). `make bench` runs the
benchmarks of section 5. `make release` writes and judges every default
corner outside CI (section 4.1). `.venv/bin/python -m pidra gridcheck`, run
after `make`, is the grid check of section 4, also outside CI.

## 2. Tools

The project needs these tools on PATH, as the machine image provides them.

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation |
| `signoff` | the project's sign-off of both libraries |
| OpenSTA (`sta`) and Yosys | read the libraries inside signoff; `sta` also times the derate files (`sta/derate.tcl`) and the inv_4 rings (`sta/ring.tcl`), reads each aged and early library together, and looks up one table in `tests/test_table.py` |
| `$PDK_ROOT/sky130A` | kit SPICE, LEF and Liberty, and the combined device models |

Signoff is run on `signoff/sky130_fresh.toml`, `signoff/sky130_aged.toml`,
`signoff/sky130_aged_older.toml`, `signoff/sky130_early.toml` and
`signoff/sky130_early_older.toml` by `make signoff`, and by `.ci/run` after the
test command. Only its last line, SIGNOFF PASS, is signed off. In
`sky130_aged` it simulates the 29 site cells and the 15 load-site cells and runs the project's envelope
bench once for each of the five cells, which judges the aged cells, every
site cell and the early tables, the derate check of each cell and the ring
check of inv_4, and it plants the `fastest_site` fault in a copy of the
project. In `sky130_fresh` it runs the disable bench and the fresh rings. In
`sky130_aged_older` it does the same for the three cells that still work at
the second CI corner and their 21 site cells (nine of them load sites), and plants the `growth_sign` and
`gd_for_gs` faults. The early library holds the aged cells under their kit
names, and signoff refuses a cell twice in one corner, so each early library
has a configuration of its own, whose cells the envelope bench judges with
`--early` from the readings that the aged configuration's run left in
`build/bench/envelope_runs`. `make release` runs signoff whole on the two
configurations that it generates for each corner it writes. The unmet list is
`signoff/pending`, which CI prints, and no release is cut while it holds a
row.

## 3. Method

The design is kept in the project's architecture document, and
`doc/method.rst` gives the rules added since. The review table is
`doc/design_review.rst`. In brief, `pidra/netlist.py` writes each cell from
the kit's SPICE, `pidra/sites.py` derives the breakdown sites with the
far-terminal classes of the input-pin sites and adds three load sites on each
output, `decks/i0.sp` measures the defect current I0, and `pidra/session.py`
runs one ngspice session per cell and site. The session loads the models once and then steps
through resistances, input states, slews and loads with `alter`. The growth
rates are the three that the ring-oscillator study assumes (Analysis of
Performance Degradation of Integrated Circuits due to Transistor Aging Effects
in Nano-Scale, section III). They are not fitted to sky130.

## 4. Results

The figures below were made by `make check` on 2026-12-19, on the 8-core
machine of this project, and are read from the files named beside them.

| figure | value | source |
|---|---|---|
| I0 at gmin 1e-18 | 0.12319 pA (0.12319 pA at 1e-21, 0.003% apart) | `build/ageing/i0.json` |
| fresh inv_4 leakage in state !A, per NMOS | 0.12321 pA, 1.0001 times I0 | `build/ageing/i0.json` |
| Vdd / I0 | 14.61 TOhm | `build/ageing/i0.json` |
| distinct resistances of the default corners | 9 (1.40 MOhm to 436 Ohm) | `build/ageing/corners.csv` |
| CI sample corner | tt_025C_1v80_gr6p4_9y, R = 186.4 kOhm | `build/ageing/sample.json` |
| second CI corner | tt_025C_1v80_gr6p4_9p5y, R = 67.9 kOhm, with inv_4, nand3_1 and buf_8 | `build/ageing/sample.json` |

The fresh library holds the five cells. Their figures are listed in the
following table. The kit median errors come from the `signoff run` of
`sky130_fresh` in the `.ci/run` of a clean clone of commit 888aa9d on
2026-12-22 (eight cores), as the median of |own - kit| / kit over each cell's
rows of `build/signoff/sky130_fresh/models/reference.tt_025C_1v80.csv`.
Signoff's own figure over all 4,384 rows was 7.64%, and the specification
allows 25%. The grid is slews by loads, and the last column is the fresh
tables' worst miss in the grid check below (its run is named in section 4.4),
as a share of the 5% or 2 ps bound.

| cell | grid | kit median error | worst miss between points |
|---|---|---|---|
| inv_4 | 10 by 15 | 5.75% | 0.79, A to Y fall delay at 0.704 ns and 7.75 fF |
| nand3_1 | 15 by 13 | 5.91% | 0.52, A to Y fall delay at 1.386 ns and 1.08 fF |
| mux2i_1 | 11 by 10 | 8.39% | 0.53, A0 to Y fall delay at 0.612 ns and 0.54 fF |
| ebufn_2 | 12 by 10 | 5.78% | 0.46, TE_B to Z disable (0 to Z) at 0.612 ns and 7.65 fF |
| buf_8 | 16 by 16 | 14.93% | 0.57, A to X rise delay at 0.931 ns and 4.29 fF |

Each grid spans at least the kit's range for its cell and gains points where
the grid check misses. The grid check, `.venv/bin/python -m pidra gridcheck`
after `make`, simulates the geometric midpoint of every interval of each
cell's grid in both axes, for the fresh cell and for every site cell, load
sites included, at both CI corners with Rsbd at the corner's R, in the
method's own stimulus. At each midpoint it compares a site table with the site's
own run, the aged table with the largest over the site runs and the early
table with the smallest over the site runs and the fresh run (method sections
6 and 13), and a table past the 5% or 2 ps bound at any midpoint fails the
stage. Its records (`build/checks/grid/records`) are reused while the cell's
inputs and grid are unchanged. It is not part of `.ci/run`: its 49 sessions
ran 3,270 s of session time (section 4.4), about 27 minutes on two cores,
which would take the two-core run further past its 60 minutes
(`pidra:ci_two_cores`), and the envelope bench's fixed points keep the
intervals where it found misses under CI. `make release` runs the same check
at each corner that it writes (section 4.1). nand3_1 and buf_8 carry points
that only their site, aged and early tables need, since at slow input slews
the delay of their site cells changes sign and bows along the load axis:
nand3_1 the slews
0.05, 0.094, 0.34 and 0.64 ns and the loads 4.3, 8.5 and 16.5 fF, and buf_8
the slews 1.98 and 3.6 ns and the loads 12.5, 68, 93 and 210 fF. Section 4.4
gives the check's figures per cell and corner beside the envelope bench's, and
what the added points cost.

In the same signoff run the `disable` bench read 0.417 of its bound on the
ebufn_2 disable tables at 10 off-grid points a table, and 0.644 of its
allowance against the 50 kOhm pulled run. The planted `disable_edges` fault
was caught there at 58.5 times the bound. `python -m pidra.checks.power_hand`,
run on the fresh library of the `make` build of commit 67634b9, which equals
that clone's byte for byte, agreed with its internal energy
tables within 0.055 of the 5% bound at all six points, the worst being mux2i_1
S to Y fall_power at 64.9 ps and 2.29 fF (14.54 fJ in the table, 14.58 fJ by
the hand sum).

The aged library and the site library of the sample corner hold all five
cells and their 29 site cells. The envelope bench judged them in the
`.ci/run` of a clean clone of commit e17fcac on 2026-12-20 (six cores), once
for each cell, and its figures are read from
`build/signoff/sky130_aged/spec/envelope_CELL/tt_025C_1v80_gr6p4_9y/envelope.json`.
They are listed in the following table. Each ratio is the worst error as a
share of its bound (5% or 2 ps, leakage 5% or 2 nW), "aged" against the
largest over the bench's own site runs and "site" each site's own run against
its site cell. Every table was compared at 10 off-grid points, among them the
first and last interval of both axes, and the bench's R was 186401.7 Ohm.
That run came before the load sites and the grown grids of nand3_1 and buf_8,
and section 4.4 gives the figures with them.

| cell | tables | aged arcs | site arcs | leakage, aged and site | worst point |
|---|---|---|---|---|---|
| inv_4 | 4 | 0.489 | 0.491 | 3.5e-5 | A to Y cell_fall at 0.193 ns and 5.17 fF, `X0_gd` 32.22 ps against 33.20 ps |
| nand3_1 | 12 | 0.338 | 0.399 | 3.5e-5 | A to Y cell_fall at 1.047 ns and 2.58 fF, `X3_gd` 78.61 ps against 80.21 ps |
| mux2i_1 | 16 | 0.273 | 0.441 | 3.6e-5 | S to Y cell_fall when !A0&A1 at 1.047 ns and 2.03 fF, `X9_gd` 54.37 ps against 55.60 ps |
| ebufn_2 | 8 | 0.297 | 0.426 | 3.6e-5 | TE_B to Z disable (0 to Z) at 0.081 ns, `X5_gd` 46.37 ps against 47.38 ps |
| buf_8 | 4 | 0.504 | 0.433 | 3.5e-5 | A to X fall_transition at 4.87 ns and 565 fF, aged 359.85 ps against 351.00 ps (`X0_gs`) |

Two ebufn_2 arc edges are left out of the aged library at this corner, and
stand on the unmet list with their errors: the enable arc that falls Z (left
out of site cell `X5_gd` as well) and the 1-to-Z disable arc (left out of every
site cell). Method section 6 gives the reasons. In the same run the
`fastest_site` fault was caught by the inv_4 bench on A to Y fall, 2.76 times
the bound, and signoff's arcs, logic, liberty and energy items of every site
cell passed. Signoff does not compare the site cells' pin capacitance, which
leaves out the charge that Rsbd conducts (method section 11); the second
simulation of nand3_1 `X3_gd` pin A read 2.0199 fF against 2.0200 fF in the
table (`tests/test_site_capacitance.py`, run on the build of `make` on
2026-12-20). `python -m pidra.checks.aged_energy` on the clean clone's aged
library agreed with the ebufn_2 A to Z energies within 0.33 of its 1.5% bound
at both slews. OpenSTA's own lookup of one table equals `pidra/table.py` at
three points, to the six decimals that it prints (`tests/test_table.py`).

The second CI corner is judged by `signoff/sky130_aged_older.toml`. Its aged
and site libraries hold inv_4, nand3_1 and buf_8 and their 12 site cells. The
envelope bench judged them in the six-core `.ci/run` of a clean clone of commit
ddb5a2d on 2026-12-20, at the bench's own R of 67901.7 Ohm and 10 off-grid
points a table, with the figures listed in the following table (from
`build/signoff/sky130_aged_older/spec/envelope_CELL/tt_025C_1v80_gr6p4_9p5y/`).

| cell | tables | aged arcs | site arcs | leakage, aged and site | worst point |
|---|---|---|---|---|---|
| inv_4 | 4 | 0.489 | 0.495 | 8.5e-6 | A to Y cell_fall at 0.193 ns and 5.17 fF, `X0_gd` 30.66 ps against 31.65 ps |
| nand3_1 | 12 | 0.598 | 0.611 | 9.9e-6 | A to Y cell_fall at 1.047 ns and 2.58 fF, `X3_gd` 32.89 ps against 34.11 ps |
| buf_8 | 4 | 0.577 | 0.445 | 8.6e-6 | A to X fall_transition at 4.87 ns and 565 fF, aged 395.13 ps against 384.06 ps (`X0_gd`) |

In the same run signoff planted the `growth_sign` and `gd_for_gs` faults, each
built by `make site` on one site at this corner, and the per-site comparison
caught both. With the exponent's sign flipped, nand3_1 `X3_gd` took
R = 3.1e21 Ohm and `site_arcs_nand3_1` read 37.8 times the bound (B to Y
cell_rise at 1.386 ns and 0.65 fF, 317.7 ps in the table against 110.0 ps),
and A to Y cell_rise moved 3.68 times. With buf_8 `X0_gs` placed gate to
drain, `site_arcs_buf_8` read 8.23 times (A to X fall_transition at 4.979 ns
and 0.82 fF), and A to X cell_fall moved 5.89 times (739.6 ps against
1048.1 ps). Signoff's arcs, logic, liberty and energy items of the 12 site
cells passed, and `models.differs` covers their pin capacitance as in
`sky130_aged`.

The sample corner is the oldest default corner at which every site of the five
cells passes the DC check. The second CI corner is one half-year step older
(9.5 years at 6.4e-8, 67.9 kOhm), and it holds inv_4, nand3_1 and buf_8, whose
sites all still pass there. mux2i_1 and ebufn_2 have ended at that corner and
are left out of both of its libraries, as results of the DC scan and not as
unmet figures.

The end of life of each cell at the three growth rates is listed in the
following table. It was printed by `python -m pidra endoflife` from the DC
scan of all default corners in the `make` run of 2026-12-21 with the load
sites, and a test holds it to the build of every run. A cell's last
working age is the oldest default corner before the first at which any of its
sites fails the DC check, and the last column gives each failing site there
with its state furthest from its rail (output level) or from release (Z
current against the enabled drive). The load sites moved no cell's last
working age. Where a load site fails at the ending corner as well, it is
listed there (inv_4, nand3_1, mux2i_1 and buf_8; at 3.28 kOhm buf_8's
`load_gs` and `load_gd` hold 1.51 V for a 1, where `X0_gd` holds 1.483 V). A plain ngspice deck of inv_4 with a
9.01 kOhm resistor from A to Y, as a second simulation, settles Y at the
table's 1.5898 V (`tests/test_endoflife.py`, in every run). The three rates
reach each resistance at ages in the ratio 4 to 2 to 1, so their rows share
their sites and values.

| cell | growth rate (1/s) | last working age (y) | R (kOhm) | ends at (y) | R at the end (kOhm) | ending site: settled value (state) |
|---|---|---|---|---|---|---|
| inv_4 | 6.4e-08 | 10 | 24.73 | 10.5 | 9.01 | X0_gd: 1.59 V for a 1 (!A); load_gd: 1.59 V for a 1 (!A); load_gs: 1.59 V for a 1 (!A) |
| inv_4 | 3.2e-08 | 20 | 24.73 | 21 | 9.01 | X0_gd: 1.59 V for a 1 (!A); load_gd: 1.59 V for a 1 (!A); load_gs: 1.59 V for a 1 (!A) |
| inv_4 | 1.6e-08 | 40 | 24.73 | 42 | 9.01 | X0_gd: 1.59 V for a 1 (!A); load_gd: 1.59 V for a 1 (!A); load_gs: 1.59 V for a 1 (!A) |
| nand3_1 | 6.4e-08 | 9.5 | 67.9 | 10 | 24.73 | X1_gd: 0.2024 V for a 0 (A&B&C); X3_gd: 1.492 V for a 1 (!A&B&C); X3_gs: 0.2024 V for a 0 (A&B&C); load_gd: 1.492 V for a 1 (A&B&!C); load_gs: 1.492 V for a 1 (A&B&!C); load_vdd: 0.2975 V for a 0 (A&B&C) |
| nand3_1 | 3.2e-08 | 19 | 67.9 | 20 | 24.73 | X1_gd: 0.2024 V for a 0 (A&B&C); X3_gd: 1.492 V for a 1 (!A&B&C); X3_gs: 0.2024 V for a 0 (A&B&C); load_gd: 1.492 V for a 1 (A&B&!C); load_gs: 1.492 V for a 1 (A&B&!C); load_vdd: 0.2975 V for a 0 (A&B&C) |
| nand3_1 | 1.6e-08 | 38 | 67.9 | 40 | 24.73 | X1_gd: 0.2024 V for a 0 (A&B&C); X3_gd: 1.492 V for a 1 (!A&B&C); X3_gs: 0.2024 V for a 0 (A&B&C); load_gd: 1.492 V for a 1 (A&B&!C); load_gs: 1.492 V for a 1 (A&B&!C); load_vdd: 0.2975 V for a 0 (A&B&C) |
| mux2i_1 | 6.4e-08 | 9 | 186.4 | 9.5 | 67.9 | X8_gd: 1.581 V for a 1 (A0&!A1&S); X9_gd: 1.581 V for a 1 (!A0&A1&!S); load_gd: 1.581 V for a 1 (A0&!A1&S); load_gs: 1.581 V for a 1 (A0&!A1&S) |
| mux2i_1 | 3.2e-08 | 18 | 186.4 | 19 | 67.9 | X8_gd: 1.581 V for a 1 (A0&!A1&S); X9_gd: 1.581 V for a 1 (!A0&A1&!S); load_gd: 1.581 V for a 1 (A0&!A1&S); load_gs: 1.581 V for a 1 (A0&!A1&S) |
| mux2i_1 | 1.6e-08 | 36 | 186.4 | 38 | 67.9 | X8_gd: 1.581 V for a 1 (A0&!A1&S); X9_gd: 1.581 V for a 1 (!A0&A1&!S); load_gd: 1.581 V for a 1 (A0&!A1&S); load_gs: 1.581 V for a 1 (A0&!A1&S) |
| ebufn_2 | 6.4e-08 | 9 | 186.4 | 9.5 | 67.9 | X1_gd: Z current 25.61 uA, 24% of the enabled 106.9 uA (A&TE_B); X1_gs: Z current 23.64 uA, 22% of the enabled 106.9 uA (!A&TE_B); X5_gd: Z current 12.82 uA, 12% of the enabled 106.9 uA (!A&TE_B) |
| ebufn_2 | 3.2e-08 | 18 | 186.4 | 19 | 67.9 | X1_gd: Z current 25.61 uA, 24% of the enabled 106.9 uA (A&TE_B); X1_gs: Z current 23.64 uA, 22% of the enabled 106.9 uA (!A&TE_B); X5_gd: Z current 12.82 uA, 12% of the enabled 106.9 uA (!A&TE_B) |
| ebufn_2 | 1.6e-08 | 36 | 186.4 | 38 | 67.9 | X1_gd: Z current 25.61 uA, 24% of the enabled 106.9 uA (A&TE_B); X1_gs: Z current 23.64 uA, 22% of the enabled 106.9 uA (!A&TE_B); X5_gd: Z current 12.82 uA, 12% of the enabled 106.9 uA (!A&TE_B) |
| buf_8 | 6.4e-08 | 10.5 | 9.01 | 11 | 3.282 | X0_gd: 1.483 V for a 1 (A); load_gd: 1.51 V for a 1 (A); load_gs: 1.51 V for a 1 (A) |
| buf_8 | 3.2e-08 | 21 | 9.01 | 22 | 3.282 | X0_gd: 1.483 V for a 1 (A); load_gd: 1.51 V for a 1 (A); load_gs: 1.51 V for a 1 (A) |
| buf_8 | 1.6e-08 | 42 | 9.01 | 44 | 3.282 | X0_gd: 1.483 V for a 1 (A); load_gd: 1.51 V for a 1 (A); load_gs: 1.51 V for a 1 (A) |

The `.ci/run` wall times with both aged corners are listed in the following
table. The two-core and six-core runs were made at once on clean clones of
commit ddb5a2d on 2026-12-20, pinned with `taskset` to separate cores of this
8-core machine (AMD EPYC), and the eight-core run alone on a clean clone of
commit 1efe0b8, which changed no figure. Each stage prints its own time.

| step | eight cores | six cores | two cores |
|---|---|---|---|
| `pidra characterise` | 639 s | 811 s | 2,197 s |
| pytest (540 passed, 3 listed misses) | 426 s | 491 s | 431 s |
| `make check` in all | 1,113 s | 1,353 s | 2,686 s |
| `signoff run` of `sky130_fresh`, with the disable bench and its fault | 39 s | 35 s | 35 s |
| `signoff run` of `sky130_aged`, with five envelope benches and the fault | 101 s | 132 s | 294 s |
| `signoff run` of `sky130_aged_older`, with three benches and two faults | 121 s | 127 s | 177 s |
| `.ci/run` in all | 1,374 s | 1,647 s | 3,192 s |

Two workers stayed within the 60 minutes with the second corner (53 minutes)
on that machine, so CI kept all five cells in the aged sample and left none
out. The second
corner added 389 s of characterisation and 177 s of signoff on two cores.
In these runs pytest ran its simulations one or two at a time, so it took
about the same time on any number of cores. Section 5.1 gives its times since
it runs on every core.

The early library, the derate check and the two early configurations (method
sections 13 and 14) added to signoff's time. The `.ci/run` of a clean clone of
commit 53acacb on 2026-12-21, on eight cores while other runs shared the
machine, took 1,612 s: `make check` 1,147 s (characterisation 907 s, pytest
161 s with 668 passed and 3 listed misses), and signoff 59 s (`sky130_fresh`),
197 s (`sky130_aged`), 201 s (`sky130_aged_older`), 4 s and 4 s (the early
configurations, which read the aged benches' kept runs). On two cores (a clean
clone of commit 5dcc2c2 pinned with `taskset`) the five signoff runs took 40,
443, 345, 10 and 5 s, 843 s against 506 s in the table above, most of it after
a release run on the other six cores had ended. The machine of 2026-12-21 is
an Intel Xeon at 2.0 GHz, where the table above was made on an AMD EPYC, and
its sessions ran 1.3 to 1.5 times slower a transient with the same session
code (inv_4 134 to 143 ms, nand3_1 111 to 129 ms, mux2i_1 144 to 173 ms and
buf_8 288 to 343 ms, in a clean clone of commit 213e70a pinned alone to two
cores). On that machine two cores did not finish the characterisation within
46 minutes (26 of its 34 sessions), so `.ci/run` does not end within the 60
minutes there, and the unmet list holds the figure (`pidra:ci_two_cores`).

The ring check (section 4.3) added its benches and the ring study's two
sessions. The `.ci/run` of a clean clone of commit 43a4b64 on 2026-12-21, on
eight cores, took 1,315 s: `make check` 938 s (characterisation 768 s with
the two study sessions of 302 transients each, pytest 110 s with 700 passed
and 3 listed misses), and signoff 37 s (`sky130_fresh`), 171 s
(`sky130_aged`), 162 s (`sky130_aged_older`), 4 s and 2 s. The ring benches
ran from 9 s (fresh corner) to 103 s (sample corner) beside the other benches
of their configuration. Run alone on two cores of the same build (pinned with
`taskset`, the machine otherwise idle), the three ring benches took 15, 28 and
25 s. The two study sessions took 40 and 43 s each in the eight-core run, so
they add about 40 s to a two-core characterisation; a two-core `.ci/run` was
not made for this build.

The load sites (section 4.4) added 15 sessions at each CI corner and three
study sessions. In the `make` run of commit 4604571 on eight cores, with the
machine otherwise idle, the characterisation took 1,158 s against 768 s
before them, and its 54 sessions and five study sessions ran 8,858 s of
session time, 2,579 s of it in the 15 load-site sessions. The `.ci/run` of a
clean clone of the same commit pinned with `taskset` to six cores took
2,441 s: `make check` 1,798 s (characterisation 1,570 s, pytest 166 s with
742 passed and 3 listed misses), and signoff 54 s (`sky130_fresh`), 296 s
(`sky130_aged`), 283 s (`sky130_aged_older`), 6 s and 4 s. A second clean
clone ran beside it, pinned to the other two cores, and was stopped when its
`.ci/run` had run 60 minutes: its characterisation had finished 36 of its
59 sessions (42,820 transients). The load sites therefore take the two-core
`.ci/run` further past its 60 minutes (`pidra:ci_two_cores`). On all eight
cores, alone on the machine, the `.ci/run` of a clean clone of commit 8cbb6e8
took 1,757 s: `make check` 1,354 s (characterisation 1,136 s, pytest 144 s
with 742 passed and 3 listed misses), and signoff 34, 155, 205, 5 and 3 s. The order of
architecture section 8 for that case (the analysis cost cut first, then the
aged sample narrowed, mux2i_1 first) is not applied in this build.

The characterisation sessions of the two-core run of commit ddb5a2d are listed
in the following table, from `build/records/CELL/*.json`. The sites of inv_4, nand3_1 and buf_8
run the fresh cell's transients once at each CI corner, and those of mux2i_1
and ebufn_2 once. Every session of the run held 106.8 to 107.3 MB when it
ended.

| cell | sessions | transients | session time (s) | per transient (ms) |
|---|---|---|---|---|
| inv_4 | 1 fresh, 2 sites | 302 + 1,208 | 34 + 118 | 111 and 97 |
| nand3_1 | 1 fresh, 6 sites | 864 + 10,368 | 73 + 764 | 85 and 74 |
| mux2i_1 | 1 fresh, 9 sites | 1,464 + 13,176 | 180 + 1,492 | 123 and 113 |
| ebufn_2 | 1 fresh, 8 sites | 782 + 6,256 | 120 + 843 | 154 and 135 |
| buf_8 | 1 fresh, 4 sites | 338 + 2,704 | 81 + 673 | 239 and 249 |

### 4.1 Release

`make release` writes the site and aged libraries of every default corner at
which a cell works, and judges each corner with signoff run whole on a
configuration generated for it (method section 12). Its first run on this
machine (commit a38b253, 2026-12-21, eight sessions at a time) took 2,664 s.
The characterisation took 1,512 s, in 29 DC sessions and 29 timed sessions
(90,164 transients, 10,556 s of session time), and reused none of the CI
records, which carried no hash of their inputs yet. Judging 18 corners took the
rest, of which signoff took 1,019 s, one corner at a time. A second run
(commit 6b427c0), with the cells left out that missed in the first, simulated
no session and took 975 s to judge the 15 corners that it wrote, each of which
signoff passed. A third run (commit 5dcc2c2, 2026-12-21, six sessions at a time
pinned to six cores while a two-core CI run used the other two) wrote the early
library, site map and derate file of every corner as well, on a copy of this
machine's CI build. It reused the CI records of the two CI resistances and the
five fresh cells, simulated 29 timed sessions (56,452 transients) for the
other resistances, and took 66.3 minutes. Both generated configurations of
each of the 15 corners written said SIGNOFF PASS, and every aged energy check
passed; the run was not released, because the unmet list holds 27 rows and 36
derate factors were left out across the corners: at 512 kOhm the early
factors of a rising input of mux2i_1 and buf_8, at 186 and 67.9 kOhm the
factors left out at the CI corners (section 4.2), and at 24.7 kOhm the early
factor of a rising input of inv_4. None was left out at 1.40 MOhm.

A fourth run (commit 04896db, 2026-12-21, eight sessions at a time on a copy
of the CI build of commit 43a4b64) added the ring check to every corner where
inv_4 works (section 4.3). It simulated the same 29 timed sessions and took
53.0 minutes. The ring check passed at 1.40 MOhm to 67.9 kOhm, at 0.478 to
0.653 of its bound, and missed at the three 24.7 kOhm corners, where the
3-stage aged ring timed 164.86 ps from the aged library against 149.70 ps in
ngspice (1.013 of the bound). inv_4 is therefore left out of those corners.
A fifth run (commit f440d85), which simulated no session and took 8.1
minutes, wrote the 12 corners from 1.40 MOhm to 67.9 kOhm, and both generated
configurations of each said SIGNOFF PASS. It was not released, because the
unmet list holds 30 rows and 34 derate factors are left out across the
corners. Its report is `doc/release.md`. The outcome per resistance is listed
in the following table.

| R | corners (years at 1.6e-8, 3.2e-8, 6.4e-8) | cells written | ended by the DC check | left out for a miss |
|---|---|---|---|---|
| 1.40 MOhm | 32, 16, 8 | all five | none | none |
| 512 kOhm | 34, 17, 8.5 | inv_4, nand3_1, mux2i_1, buf_8 | none | ebufn_2 |
| 186 kOhm | 36, 18, 9 | all five | none | none |
| 67.9 kOhm | 38, 19, 9.5 | inv_4, nand3_1, buf_8 | mux2i_1, ebufn_2 | none |
| 24.7 kOhm | 40, 20, 10 | none, not written | nand3_1, mux2i_1, ebufn_2 | inv_4, buf_8 |
| 9.01 kOhm | 42, 21, 10.5 | none, not written | inv_4, nand3_1, mux2i_1, ebufn_2 | buf_8 |
| 3.28 kOhm and below | 44 to 48, 22 to 24, 11 to 12 | none, not written | all five | none |

`make release` also puts every corner that it writes through the grid check
of section 4, at the geometric midpoints of each cell's grid and the corner's
R: a site, aged or early table past the bound at a midpoint is a reason not to
release, and the report gives the worst share of each cell and corner. No
release run has been made with it; the table above comes from runs before it,
on the grids that nand3_1 and buf_8 had then.

Each cell left out for a miss stands on the unmet list with its measured
error. ebufn_2 at 512 kOhm and buf_8 at 24.7 kOhm miss signoff's factor of
1.35 on one pin's rise plus fall energy (1.51 and 1.38), buf_8 at 9.01 kOhm
also misses the envelope bench on delay and slew, and inv_4 at 24.7 kOhm
misses the ring check. No release is cut
while the list holds a row.

### 4.2 Early library and derate summary

Each aged corner also gets an early library, whose delay and transition
entries are the smallest over the cell's sites and the fresh cell, with a site
map beside it, and a derate file for OpenSTA (method sections 13 and 14).
Section 4.4 gives the envelope bench's and the grid check's figures of the
early tables. In the `.ci/run` of a clean clone of commit 888aa9d on
2026-12-22 (eight cores) all four aged and early configurations said SIGNOFF
PASS, and its early libraries and derate files equal the ones of the `make`
build of section 4.4 byte for byte.

The factors of both CI corners are listed in the following table, from the
derate files of the same run. A factor is taken where both delays of its ratio
are at least 20 ps. A factor marked left out is written as a comment only and
stands on the unmet list with its reason: the late factor of nand3_1 lies above
2, on which OpenSTA warns, and each early factor so marked lies more than 2 ps
above the early table at a grid point where the fresh delay is at least 20 ps
but the early delay is far below it or negative, which no positive factor can
reach. The last column gives the worst miss at the grid points outside the
factor's domain, late below the aged table and early above the early table,
where a negative figure is a margin. The ebufn_2 edges that the aged library
leaves out (enable to Z falling and 1 to Z) are not covered by the file,
although OpenSTA derates their fresh tables.

| corner | cell | input | late, taken at | early, taken at | worst miss outside the domain, late / early |
|---|---|---|---|---|---|
| 9 y | inv_4 | rise | 1.10727, A to Y fall at 1.25 ns, 10 fF | 0.690795 left out, A to Y fall at 1.6 ns, 16 fF | 16.83 ps / 46.57 ps |
| 9 y | inv_4 | fall | 1.03568, A to Y rise at 1.6 ns, 0.4 fF | 0.916688, A to Y rise at 1.6 ns, 0.4 fF | -0.4104 ps / -0.7842 ps |
| 9 y | nand3_1 | rise | 2.75382 left out, B to Y fall at 1.6 ns, 0.778 fF | 0.187897 left out, B to Y fall at 1.6 ns, 2.95 fF | 44.64 ps / 99.04 ps |
| 9 y | nand3_1 | fall | 1.12388, A to Y rise at 1.6 ns, 0.4 fF | 0.664812, A to Y rise at 1.6 ns, 0.4 fF | -2.299 ps / -4.996 ps |
| 9 y | mux2i_1 | rise | 1.93465, S to Y fall when !A0&A1 at 1.6 ns, 0.4 fF | 0.19781 left out, S to Y fall when !A0&A1 at 1.6 ns, 2.29 fF | none / 72.18 ps |
| 9 y | mux2i_1 | fall | 1.10959, A1 to Y rise at 1.6 ns, 0.4 fF | 0.683586, A1 to Y rise at 1.6 ns, 0.4 fF | none / none |
| 9 y | ebufn_2 | rise | 1.03745, TE_B to Z rise disable at 0.005 ns, 2.5 fF | 0.57004 left out, A to Z rise at 1.6 ns, 2.5 fF | none / 85.53 ps |
| 9 y | ebufn_2 | fall | 1.09416, A to Z fall at 1.6 ns, 89.5 fF | 0.722083, TE_B to Z rise enable at 1.6 ns, 2.5 fF | none / none |
| 9 y | buf_8 | rise | 1.04746, A to X rise at 4.2 ns, 1.03 fF | 0.27594 left out, A to X rise at 4.7 ns, 28.6 fF | 3.576 ps / 100.3 ps |
| 9 y | buf_8 | fall | 1.03767, A to X fall at 5.3 ns, 794 fF | 0.907415, A to X fall at 5.3 ns, 0.4 fF | none / none |
| 9.5 y | inv_4 | rise | 1.29873, A to Y fall at 1.25 ns, 10 fF | 0.452994 left out, A to Y fall at 1.25 ns, 16 fF | 47.26 ps / 98.8 ps |
| 9.5 y | inv_4 | fall | 1.10386, A to Y rise at 1.6 ns, 0.4 fF | 0.784624, A to Y rise at 1.6 ns, 0.4 fF | -1.194 ps / -2.007 ps |
| 9.5 y | nand3_1 | rise | 5.46164 left out, B to Y fall at 1.6 ns, 0.778 fF | 0.0852969 left out, A to Y fall at 1.6 ns, 11.2 fF | 123.7 ps / 245.2 ps |
| 9.5 y | nand3_1 | fall | 1.39742, A to Y rise at 1.6 ns, 0.4 fF | 0.154383, A to Y rise at 1.6 ns, 0.4 fF | -7.383 ps / -12.66 ps |
| 9.5 y | buf_8 | rise | 1.13184, A to X rise at 4.2 ns, 1.03 fF | 0.177695 left out, A to X rise at 4.7 ns, 93 fF | 9.945 ps / 221.6 ps |
| 9.5 y | buf_8 | fall | 1.1096, A to X fall at 5.3 ns, 794 fF | 0.76653, A to X fall at 5.3 ns, 0.4 fF | none / none |

In the same run the derate check put OpenSTA's derated delay at each written
factor's point within 0.0002 to 0.019 of its bound of the ngspice run of the
site that set it, and within 0.64 for ebufn_2, whose factor points lie at
2.5 fF, below Z's own 3.02 fF that OpenSTA adds to the load, so they were
compared at 3.02 fF (design review K3). No late-derated delay lay below the
aged table, and no early-derated one above the early table, at any grid point
where the fresh delay is at least 20 ps (393 to 1,320 comparisons a cell, one
for each grid point, input edge and written factor).

### 4.3 Rings

Rings of 3, 5 and 7 inv_4 stages are timed by OpenSTA from the fresh, aged,
early and site libraries and simulated closed in ngspice (method section 15).
The bound is 10% of the simulated period. The rings of the `.ci/run` of a
clean clone of commit 43a4b64 on 2026-12-21 (eight cores) are listed in the
following table, from the `ring.json` that each configuration's ring bench
wrote. The error is the timed period against the simulated one as a share of
10%, the SDF column is how far the period read back from the six-digit SDF
file lies from the library's own, and the last column gives the aged ring read with the aged
library as `-max` and the early library as `-min`. The fresh rings of the aged
configurations equal the fresh corner's.

| corner | case | site | stages | ngspice (ps) | OpenSTA (ps) | error | SDF (ps) | max / min (ps) |
|---|---|---|---|---|---|---|---|---|
| fresh | fresh | - | 3 | 152.27 | 159.41 | 0.469 | 0.0001 | - |
| fresh | fresh | - | 5 | 264.31 | 265.69 | 0.052 | 0.0001 | - |
| fresh | fresh | - | 7 | 370.68 | 371.97 | 0.035 | 0.0002 | - |
| 9 y | aged | X0_gs (longest) | 3 | 151.96 | 160.07 | 0.534 | 0.0000 | 160.07 / 158.65 |
| 9 y | one site | X0_gs | 3 | 152.17 | 159.41 | 0.476 | 0.0001 | - |
| 9 y | one site | X0_gd | 3 | 151.48 | 159.37 | 0.521 | 0.0005 | - |
| 9 y | aged | X0_gs (longest) | 5 | 263.91 | 266.78 | 0.109 | 0.0001 | 266.78 / 264.41 |
| 9 y | one site | X0_gs | 5 | 264.24 | 265.69 | 0.055 | 0.0002 | - |
| 9 y | one site | X0_gd | 5 | 263.46 | 265.65 | 0.083 | 0.0004 | - |
| 9 y | aged | X0_gs (longest) | 7 | 370.13 | 373.49 | 0.091 | 0.0001 | 373.49 / 370.17 |
| 9 y | one site | X0_gs | 7 | 370.61 | 371.97 | 0.037 | 0.0002 | - |
| 9 y | one site | X0_gd | 7 | 369.83 | 371.93 | 0.057 | 0.0004 | - |
| 9.5 y | aged | X0_gs (longest) | 3 | 151.39 | 161.28 | 0.653 | 0.0018 | 161.28 / 157.32 |
| 9.5 y | one site | X0_gs | 3 | 152.01 | 159.41 | 0.487 | 0.0002 | - |
| 9.5 y | one site | X0_gd | 3 | 150.17 | 159.33 | 0.610 | 0.0002 | - |
| 9.5 y | aged | X0_gs (longest) | 5 | 263.19 | 268.80 | 0.213 | 0.0031 | 268.80 / 262.20 |
| 9.5 y | one site | X0_gs | 5 | 264.13 | 265.69 | 0.059 | 0.0002 | - |
| 9.5 y | one site | X0_gd | 5 | 262.07 | 265.60 | 0.135 | 0.0002 | - |
| 9.5 y | aged | X0_gs (longest) | 7 | 369.15 | 376.32 | 0.194 | 0.0043 | 376.32 / 367.09 |
| 9.5 y | one site | X0_gs | 7 | 370.50 | 371.97 | 0.040 | 0.0003 | - |
| 9.5 y | one site | X0_gd | 7 | 368.45 | 371.88 | 0.093 | 0.0003 | - |

Every ring lies within 0.653 of the bound, and the 3-stage rings come
closest. The timed 3-stage fresh ring reads 4.7% long, against 0.5% and 0.4%
at 5 and 7 stages. No run traced the cause; the ideal ramp at the opened
ring's input weighs most in the shortest ring. With one site in every stage, X0_gs gives
the longer ring at both corners, while X0_gd runs faster than fresh (145.79,
252.78 and 354.60 ps at 9.5 years). The early library's `-min` period lies
above those X0_gd rings (157.32, 262.20 and 367.09 ps), so it does not bound
them. Both sites of inv_4 have pin A as their gate, where Rsbd also loads the
stage that drives the pin, and a site cell timed under an ideal input ramp
cannot show that load. The load sites carry it now, and section 4.4 gives the
rings timed with them. The `-min` period is reported and not gated.

The study case times one X0_gd or X0_gs stage at 10 kOhm from a site library
written for it, beside the ring-oscillator study's table 1 (Analysis of
Performance Degradation of Integrated Circuits due to Transistor Aging Effects
in Nano-Scale, section III), whose 90 nm rings put the gate-to-drain
resistor in one inverter. The figures of the same run are listed in the
following table. The study reports no perceptible change for gate-to-source
breakdown.

| stages | fresh (ps) | X0_gd at 10 kOhm (ps) | X0_gd, OpenSTA's change | X0_gs at 10 kOhm (ps) | study fresh (ps) | study gate-to-drain (ps) |
|---|---|---|---|---|---|---|
| 3 | 152.27 | 142.18 (-6.63%) | +0.33% | 151.78 (-0.32%) | 59 | 52 (-11.9%) |
| 5 | 264.31 | 254.79 (-3.61%) | +0.20% | 264.50 (+0.07%) | 102 | 97 (-4.90%) |
| 7 | 370.68 | 361.29 (-2.53%) | +0.14% | 370.92 (+0.06%) | 144 | 132 (-8.33%) |

Both sets shorten the period with a gate-to-drain site, by less in sky130
than in the study's 90 nm rings. OpenSTA from the site library moved the
period by 0.3% at most in that run, since the site cell is timed under an
ideal input ramp, so the 3-stage study ring missed the 10% bound (12.5%).
With the driving stage timed from its load-site cell (section 4.4) the same
ring reads within 0.421 of the bound. The study
case is not gated, and inv_4 has ended at 10 kOhm by the DC check: its X0_gd
site holds 1.61 V for a 1 there, short of the 1.62 V that the check asks.

### 4.4 Load sites

Every cell carries three load sites on its output, `load_gs`, `load_vdd`
and `load_gd`, which stand on the driving net for the input-pin sites of the
cell that it drives (method section 16). The site library of the sample
corner holds the 29 site cells and 15 load-site cells, and that of the older
corner 21, nine of them load sites. The 21 input-pin sites take a class in
each state of their cell's other inputs, 64 in all, as listed in the
following table from `config/sites.csv`.

| class | load site, driver rising | load site, driver falling | site and side states |
|---|---|---|---|
| `vgnd` | `load_gs` | `load_gs` | 14 |
| `stack` | `load_gs` | `load_gs` | 18 |
| `inverting` | `load_gd` | `load_gd` | 18 |
| `high` | `load_vdd` | `load_vdd` | 6 |
| `stack_high` | `load_gs` | `load_vdd` | 6 |
| `floating` | none | none | 2 |

The figures below come from signoff's runs of the five configurations in the
`.ci/run` of a clean clone of commit 888aa9d on 2026-12-22 (eight cores),
which all read SIGNOFF PASS, and from the grid check (section 4) on the build
of `make` of commit 67634b9 on this machine that day, whose libraries, site
maps and derate files equal those of the clean clone byte for byte. The grid
check took 434 s on eight cores for 49 sessions, 57,208 transients and 3,270 s
of session time. Signoff simulated every
load-site cell in its logic and arcs checks at both CI corners, and the
envelope bench ran the load sites with each cell's own sites at its 10 drawn
points a table and, for nand3_1 and buf_8, the fixed points of
`config/checks.toml` (3 and 2). The figures are listed in the following table,
each the worst as a share of the 5% or 2 ps bound over the site cells (each
against its own run), the aged table (against the largest over the site runs)
and the early table (against the smallest over the site and fresh runs), with
the worst load-site cell's own bench ratio and the share of the aged library's
entries that a load site set (from `CORNER.sites.json`).

| corner | cell | bench points a table | bench: site / aged / early | every midpoint: site / aged / early | worst load-site cell | aged entries from a load site |
|---|---|---|---|---|---|---|
| 9 y | inv_4 | 10 | 0.494 / 0.485 / 0.494 | 0.792 / 0.759 / 0.789 | 0.494 (`load_gs`) | 66% |
| 9 y | nand3_1 | 13 | 0.416 / 0.440 / 0.416 | 0.889 / 0.482 / 0.889 | 0.416 (`load_gs`) | 45% |
| 9 y | mux2i_1 | 10 | 0.583 / 0.365 / 0.583 | 0.976 / 0.584 / 0.976 | 0.583 (`load_gs`) | 31% |
| 9 y | ebufn_2 | 10 | 0.426 / 0.297 / 0.401 | 0.886 / 0.510 / 0.886 | 0.328 (each) | 15% |
| 9 y | buf_8 | 12 | 0.511 / 0.476 / 0.512 | 0.668 / 0.567 / 0.665 | 0.479 (`load_vdd`, `load_gd`) | 15% |
| 9.5 y | inv_4 | 10 | 0.495 / 0.478 / 0.487 | 0.883 / 0.686 / 0.883 | 0.487 (`load_gs`) | 67% |
| 9.5 y | nand3_1 | 13 | 0.798 / 0.602 / 0.798 | 0.959 / 0.854 / 0.959 | 0.798 (`load_gs`) | 49% |
| 9.5 y | buf_8 | 12 | 0.587 / 0.475 / 0.592 | 0.728 / 0.669 / 0.735 | 0.482 (`load_vdd`) | 15% |

The grid check compared 784 tables (48 fresh, 608 site, 64 aged and 64 early
tables) and none lay past the bound at any midpoint. Its worst points were
nand3_1 `load_gs` B to Y fall delay at 9.5 years (1.006 ns and 6.98 fF, 35.77
ps in the table against 37.69 ps), mux2i_1 `load_gs` A1 to Y fall delay at 9
years (0.612 ns and 0.535 fF, 33.66 ps against 35.61 ps), and for buf_8 the
early A to X rise delay at 9.5 years (0.931 ns and 4.29 fF, 112.70 ps from
`X0_gd` against 117.00 ps). The bench's fixed points lie in the intervals
where the grid check found the site, aged and early tables of nand3_1 and
buf_8 past the bound on their earlier grids, and none of its drawn points did;
they read at most 0.798 (nand3_1 `load_gs` C to Y cell_fall at 0.612 ns and
1.08 fF, 9.5 years) and 0.430 (buf_8 `X0_gs` A to X cell_rise at 4.991 ns and
73.99 fF, 9.5 years).

The added points cost transients in every session of nand3_1 and buf_8. In the
`.ci/run` of a clean clone of commit 888aa9d on 2026-12-22 (eight cores, the
machine otherwise idle), nand3_1's 10 sessions ran 27,474 transients in 1,018
s of session time and buf_8's 8 sessions 7,710 in 835 s, against 16,416 in 650
s and 5,070 in 592 s in the `.ci/run` of a clean clone of commit 57498ab, run
just before it on the same machine with the earlier grids while a 15 s hand
check and a 43 s pytest file ran beside its characterisation. All 49 sessions
ran 66,922 transients against 53,224 (13,698 more), and 3,759 s of session
time against 3,171 s. The characterisation took 501 s against 432 s, `make
check` 582 s against 514 s, the `signoff run` of `sky130_aged_older` 114 s
against 93 s, and the `.ci/run` 792 s against 704 s in all. No two-core run
was made; the 588 s of added session time come to about 5 minutes on two
cores, on top of the two-core run that already ends past its 60 minutes
(`pidra:ci_two_cores`). The ring benches of both runs wrote the same figures
(0.556 of the bound at 9 years and 0.717 at 9.5 years), since inv_4's grid is
unchanged, and the derate check's figures of the two runs are equal as well.

The leakage ratios stayed below 4e-5. Two changes were needed before signoff
passed with the load sites. The enable edge that falls Z is left out of
ebufn_2's `load_gs` and `load_gd` cells, since their R closes when TE_B
crosses 50% and starts Z's fall before the driver turns on (signoff read
`load_gd`'s fall_transition 11.1% off between grid points, and the aged cell
leaves the edge out already). And the internal energy of a load-site cell is
taken against the site circuit's own static powers (method section 16), after
signoff read nand3_1 `load_gd`'s energy from B at 9.5 years 1.50 times its own
run's with the share rule of the cell's own sites. The derate summary lost
inv_4's early factor for a rising input at 9 years, which now lies 4.01 ps
above the early table (it was written before), and the other left-out factors
of both corners moved with the early tables; the unmet list holds each with
its new figure.

The second simulations of `tests/test_load_sites_second.py` time nand3_1
(input A, B and C high, 0.1 ns slew) driving a receiver with 5 fF on its
output at 67.9 kOhm, once from the driver's load-site netlist with a fresh
receiver and once from the fresh driver with the receiver broken at its own
site. Their figures, as printed by `pytest -s` on that file at commit
4604571, are listed in the following table as the driver's delay for a
rising and a falling input.

| load site | broken receiver | rising input (ps) | falling input (ps) |
|---|---|---|---|
| `load_gs` | inv_4 `X0_gs` | 72.405 against 72.405 | 122.736 against 122.736 |
| `load_gd` | inv_4 `X0_gd` | 72.768 against 72.492 (+0.38%) | 94.082 against 93.781 (+0.32%) |
| `load_vdd` | nand3_1 `X3_gd`, B low | 52.484 against 52.136 (+0.67%) | 52.457 against 52.827 (-0.70%) |
| `load_gs` (swapped) | inv_4 `X0_gd` | -0.12% | +30.88% |
| `load_gd` (swapped) | inv_4 `X0_gs` | +0.50% | -23.35% |

`load_gs` and inv_4 `X0_gs` are the same circuit, a resistor from the driven
net to VGND, so their agreement shows only that the netlist writer places R
where it should. `load_gd`'s stiff far end leaves the nand3_1 driver 0.3 to
0.4% fast behind an inv_4 receiver (design review H4); the figure behind a
nand3_1 receiver belongs to the path check, which is not built yet
(`pidra:path`). A swapped receiver differs only on the falling input. On a
rising input the driver's output falls, and until the receiver switches both
resistors pull the net towards VGND.

With the driving stage of a one-site ring timed from its load-site cell, the
rings of the same signoff runs are listed in the following table for three
stages, where the effect is largest (method section 15). The 5- and 7-stage
one-site rings lay within 0.051 of the bound.

| corner | case | site | ngspice (ps) | OpenSTA (ps) | error |
|---|---|---|---|---|---|
| 9 y | aged | `load_gs` and `X0_gs` (longest) | 151.96 | 160.41 | 0.556 |
| 9 y | one site | `X0_gs`, driver `load_gs` | 152.17 | 159.29 | 0.468 |
| 9 y | one site | `X0_gd`, driver `load_gd` | 151.48 | 158.52 | 0.465 |
| 9.5 y | aged | `X0_gs` (longest) | 151.39 | 162.25 | 0.717 |
| 9.5 y | one site | `X0_gs`, driver `load_gs` | 152.01 | 159.09 | 0.466 |
| 9.5 y | one site | `X0_gd`, driver `load_gd` | 150.17 | 157.06 | 0.459 |
| fresh | study, 10 kOhm | `X0_gd`, driver `load_gd` | 142.18 | 148.16 | 0.421 |

The one-site rings now follow the simulated change: at 9.5 years OpenSTA
moves the 3-stage `X0_gd` ring by -1.47% against ngspice's -1.38%, where the
fresh driver gave -0.05%, and the study's 3-stage `X0_gd` ring at 10 kOhm by
-7.06% against -6.63%, within the bound where it missed by 12.5% before. The
aged rings came out longer, since the aged library now takes the largest over
the load sites as well (0.717 of the bound at 9.5 years against 0.653). The
early library's `-min` period (150.47 ps at 9.5 years, three stages) still
lies above the ring with `X0_gd` in every stage (145.79 ps), while it bounds
the 5- and 7-stage rings (250.78 and 351.09 ps against 252.78 and 354.60 ps).

## 5. Benchmarks

`make bench` writes `build/bench/transient.json`. The figures below come from
one run on 2026-12-20 on this machine (AMD EPYC), pinned to two cores with
`taskset` and two sessions at a time, while other runs shared the rest of the
machine.
Each row is one transient at the largest slew and load of the cell's grid,
with the window that the session's rule sets there, timed three times under
the step rule that this build replaced (the whole run over 2000) and three
times under the current one (over 1500 where the window follows the
neighbouring point, method section 1), alternating. ngspice's own analysis time
of each transient is read with `rusage` in the same session. All times are
medians in ms.

| cell | window (ns) | before | ngspice before | after | ngspice after | after / ngspice before |
|---|---|---|---|---|---|---|
| inv_4 | 23.4 | 122.0 | 120.6 | 93.2 | 91.9 | 0.77 |
| nand3_1 | 24.7 | 62.3 | 61.3 | 44.7 | 43.8 | 0.73 |
| mux2i_1 | 23.6 | 178.5 | 176.7 | 136.5 | 134.9 | 0.77 |
| ebufn_2 | 19.6 | 170.0 | 168.5 | 127.8 | 126.6 | 0.76 |
| buf_8 | 80.2 | 313.8 | 312.1 | 257.4 | 255.7 | 0.82 |

The session spends about 1% over ngspice's analysis time, so the cut comes from
the analysis itself. The models are not shared between sessions: ngspice
parses them again with every circuit that it loads (method section 1). In the
same run one inv_4 session held 106.4 MB after 1,000 transients (105.7 MB once
the models were loaded, limit 300 MB). CI does not run that session.
Every characterisation session records its own resident memory, and
`tests/test_memory.py` holds each one of the run under 300 MB.

### 5.1 Test suite

`make check` runs pytest on one xdist worker a core that the process may use
(`-n auto`), and each test runs one single-threaded ngspice at a time in a run
folder of its worker's own. The tests that share a simulating fixture form one
xdist group and run on one worker, so the fixture is simulated once a run.
Where a test simulated what `make` had already run (the same cell, site,
corner and point), it reads the build's record instead: the inv_4 runs whose
leakage and pin capacitance the batch decks check, the I0 record, and the
current rule's values in the step rule test. The aged energy check runs every site in one deck (method
section 11). A test deck without `set num_threads=1` ran ngspice's default of
more than one thread, and three such decks at once on two cores took 68 s
against 12.7 s with one thread (probe run), so every deck that the tests write
sets it.

The pytest wall times before and after are listed in the following table.
Every run passed 542 tests with the same 3 listed misses. All ran on
2026-12-20 on this machine. The runs before are of commit 3607dbc, the first
inside its `.ci/run` on a clean clone and the others on a copy of that clone's
build. The first run after is the `.ci/run` of commit 6aff468 on a clean clone,
and the others are pytest of commit 6ab73c4, which added a two-site read test
and clearer errors to the aged energy check, on that clone's build. Two cores
are pinned with `taskset`, with nothing else running on them.

| run | cores | before | after |
|---|---|---|---|
| `.ci/run` on a clean clone | 8 | 455 s | 88 s |
| pytest alone on the build | 8 | 488 s | 86 s |
| pytest alone on the build | 2 | 471 s | 203 s |

pytest's own simulations therefore end within the 4 minutes allowed on two
cores, with 37 s to spare in that run. The `.ci/run` of commit 6aff468 took
1,011 s in all on eight cores, against 1,289 s for commit 3607dbc. A `.ci/run`
of commit aea5a79 on a clean clone pinned to two cores, while other runs used
the other six, took 2,824 s in all against the 3,192 s of section 4, with
pytest at 231 s and characterisation at 2,025 s. The ten
slowest items of the two-core run after are listed in the following table,
with their simulations.

| item | time (s) | simulations |
|---|---|---|
| `test_step_rule.py::test_current_step_rule_holds_the_replaced_one` | 78.4 | five fresh sessions under the old step rule, three slews by three loads |
| `test_aged_energy.py` setup of `aged_run` | 62.8 | one deck, the eight ebufn_2 sites at 186.4 kOhm, four transients |
| `test_aged_energy.py::test_fresh_library_with_open_sites` | 50.5 | one deck, the eight sites at 1e15 Ohm, four transients |
| `test_power_hand.py::test_fresh_library_against_direct_runs` | 41.6 | six decks, one transient each |
| `test_session.py::test_site_with_the_resistor_open_gives_the_fresh_energies` | 18.6 | two ebufn_2 sessions at one point |
| `test_disable_bench.py` setup of `short_run` | 17.5 | two decks, two points a table and the second simulation |
| `test_envelope_bench.py::test_three_state_end_to_end_at_fresh` | 14.8 | two ebufn_2 site decks, one point a table |
| `test_second_simulation.py` first item of the `charges` group | 14.1 | batch decks of both edges, fresh inv_4 and X0_gs |
| `test_site_capacitance.py::test_site_pin_capacitance_against_a_second_simulation` | 14.0 | two decks of nand3_1 X3_gd, one an edge |
| `test_envelope_bench.py::test_two_points_end_to_end` | 13.4 | two inv_4 site decks, two points a table |

## 6. Layout

| folder | contents |
|---|---|
| `pidra/` | Python package, one module per stage |
| `pidra/checks/` | the project's own checks, apart from characterisation: the envelope and disable benches, the derate check, the internal power hand check, the aged energy check and the site-current hand check, with the library, netlist and settings reader that they share (`reader.py`) |
| `sta/` | OpenSTA scripts: one table lookup, and the derated delays of one cell instance (`derate.tcl`) |
| `decks/` | SPICE deck templates |
| `config/` | cells and grids, measurement rules, ageing corners, declared sites |
| `signoff/` | signoff configurations, locked limits and the unmet list |
| `lib/` | committed sample libraries, written by `python -m pidra libraries` (fresh and site) and `python -m pidra envelope` (aged and early) and compared with the rebuilt ones by signoff's `rebuilt` check |
| `tests/` | pytest tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` the planted faults |
| `benchmarks/` | transient time and session memory |
| `doc/` | method amendments and the design review table |
