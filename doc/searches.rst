Constraint searches
===================

A constraint table is searched inside ngspice decks that load the models
once and then bracket and bisect the data-to-clock offset of one point after
another. This note says how a deck lays out a trial, where its reference run
comes from, how a table is split into decks and where each search starts,
and what a point costs. dfxtp_1 has one data pin, so its decks drive D and
CLK and nothing else. The other flip-flops have inputs beside the clock and
the store pin (RESET_B, SCD, SCE, DE), and their tables are searched with
those inputs at given levels, the side states of cells/sky130_fd_sc_hd.toml.
The code is stela/measure/constraints.py and stela/measure/starts.py, and
the template is stela/spice/decks/ff_search.sp.j2. The clear arc, timed in
stela/measure/delays.py and stela/spice/decks/ff_clear.sp.j2, is described
at the end.

Layout of a trial
-----------------

Every input is a ramp through 1 ohm, and every ramp is rewritten for each run
inside the deck's ``.control`` loop. A run has three phases:

1. The store. One clock pulse stores the value q with the store pin at q and
   the store's side levels (RESET_B high for dfrtp_4, SCE low for sdfxtp_1,
   DE high for edfxtp_1).
2. The level set. Before the clock falls, every input moves to its level in
   the state: the side pins to the state's levels, the constrained pin to
   its level before the measured edge.
3. The measured edges. The clock rises after a low phase, and the
   constrained pin moves to its other level at the offset from it.

The store pulse and the level set ramp at the fastest slew of the full
constraint grid (0.01 ns), whatever the point's slews. Only the measured
clock and data edges carry the point's slews, so a trial at 1.5 ns slews
simulates two slow ramps, not four. The times come from [layout] in
stela/spec.toml:

.. list-table::
   :header-rows: 1

   * - Time
     - Value
   * - store pulse rises
     - 0.1 ns
   * - clock high
     - 0.5 ns, or longer where the level set needs it (only the comparison
       below, whose level set ramps at the point's own data slew, does)
   * - level set ends
     - 0.2 ns before the clock falls
   * - clock low before the measured clock edge starts
     - at least 3 ns
   * - level set end to the measured data edge's start
     - at least 0.2 ns

The clock low phase is long because nodes between stacked devices in the
master float while the clock is low and drift for nanoseconds. With a
0.5 ns low phase, dfxtp_1's hold rise with Q holding 1 came out 11 ps larger
at CLK 0.01 ns, D 0.12 ns (-56.7 against -68.1 ps), and the hold fall at
D 1.5 ns 2 ps larger. From a 2 ns low phase on, six of the seven points of
the study in reports/layout_tt.md lie within 0.01 ps of their answers at
8 ns. The hold fall at D 1.5 ns, where CK-to-Q grows slowly with the
offset, still drifts by about 0.05 ps a ns of low phase (0.31 ps from 3 to
8 ns), which the study's 0.25 ps asks for and misses; it stands on
signoff/pending as ``layout:low-phase``. A longer low phase costs 200 time
steps a ns in every trial.

The level set ends before the clock falls for the same reason: a slow level
set that spans the clock's fall leaves a different charge on those nodes
and moved the same hold by about 1.6 ps (a probe run of 2026-12-21, not kept).

A trial's window ends t_settle (0.5 ns) after the later of its reference's
Q 90 % time, counted from the later measured edge, and the end of the
measured clock ramp. A keep trial is judged by Q staying within 10 % of its
rail from the start of the first measured edge to the window end, and its
window also lasts until t_settle after its data ramp has ended, because a
slow pin that gets through (a RESET_B released too early, say) moves Q only
once its ramp has passed the cell's threshold. The keep window starts no
earlier, because the store and the level set can come shortly before the
first measured edge, and a window over them would judge the store itself.

Every run saves v(q) alone, the only vector its measures read, and echoes
its number of time steps on a STELA TRAN line, so the cost of every deck is
counted from its log.

A table whose side levels assert the clear, with the cleared value stored
(dfrtp_4's recovery and removal), skips the store. Every input holds its
level from the start and the clock stays low until the measured edge, as
after a reset held for a long time. A recovery trial thus starts with
RESET_B low and D high and releases RESET_B before the clock edge. Storing 0
with a clock pulse first and asserting RESET_B after it gave a removal 72 ps
shorter at CLK 10 ps, RESET_B 0.65 ns (398.1 against 470.2 ps), and
signoff's arcs check, which starts from the held reset, found the cell still
failing 20 ps above the shorter value.

Each state is checked against the cell's Liberty functions before a deck is
written. stela/liberty/logic.py evaluates next_state and clear at the levels of each
phase. The store must store q whatever the cell held, Q must still be q just
before the measured clock edge (so a clear asserted after the store refuses a
state with q at 1), and the clock edge must leave Q at q for a keep state and
at the opposite level for a capture state. With the constrained pin on the
wrong side of the clock edge, Q must end elsewhere, or no offset could fail
and the search would end unclosed. A state that breaks any of these stops the
run.

A capture trial is judged by the pushout criterion against its reference's
CK-to-Q. A keep trial has no CK-to-Q of its own and is judged by Q staying
within 10 % of its rail, whichever criterion the run names.

The states of each table are listed in the cell description, and the written
table is the largest over them at each point. An entry with a failed state is
a failure, whatever the other states gave. A table whose inputs other than
the constrained pin can take two polarities is searched with both, and a
stored value that the selected input repeats is searched as a keep state, as
sdfxtp_1's SCE setup is (a late SCE there lets the unselected input through).
reports/constraints_tt.md gives, for each table with several states, the
state that set each entry.

Reference runs
--------------

A search is judged against a relaxed reference, run at an offset far from
the answer and again at twice that offset, which gives CK-to-Q, the Q 90 %
time and the window end. The two must agree within 0.25 ps, or the offset is
doubled, at most four times. A capture table is its own reference. A keep
table's reference is its own layout with the opposite value stored, so that
the clock edge moves Q. That fails where the table's arc never moves Q:
dfrtp_4 removal (Q is held cleared whatever the clock does) and edfxtp_1's
DE setup fall and DE hold rise (DE is low at the clock edge, so Q keeps
whatever is stored). Those states name a capture state of the same pin in
the cell description, and the deck runs that state's layout for the
reference: recovery's run for removal, DE setup rise with D opposite to Q for
the DE tables. stela/measure/constraints.py finds from the cell's functions
whether the default reference moves Q, and refuses a keep state whose
reference would not and that names none.

The points of one clock slew of one state table that follow each other in a
deck form a row, and the row shares one relaxed run and its check. The run
takes the row's slowest data slew and an offset of the row's largest start
guess plus two full ramps of the slower input plus 50 ps, because CK-to-Q
does not depend on the data slew once the data has settled. That holds
within 0.005 ps in the setup and hold rows of reports/layout_tt.md, but not
in dfrtp_4's recovery row: CK-to-Q there keeps falling slowly the longer
RESET_B has been released, so the row's reference, released 5.15 ns before
the clock, lies 1.27 ps below the fast point's own, released 0.37 ns before,
though each passed its check at twice its offset. The shared one is the more
relaxed of the two and is kept, and the difference stands on
signoff/pending as ``layout:row-relaxed-run``. Every point
echoes the row's reference on its own REF line with the row's number, and
the audit refuses a log whose points of one row give two references. A row
whose reference fails fails each of its points as a failed reference. A
transparent table (the latch's setup, timed D-to-Q from D, which grows with
the D slew) will make every point a row of its own, so that each point keeps
its own reference (design review, DR17).

The deck keeps two sets of levels a point, the trial's and the reference's,
and picks by the search phase. The Q level a run must reach and the kind of
the layout (the pin moving before or after the clock) come with each set.

Passes and start guesses
------------------------

A full table is searched in two passes, each one deck a state table, so that
a deck's model load (about 6.5 s) is shared by many points:

1. The coarse pass searches the subgrid of the first, middle and last index
   values of each axis (the CI sample's 3 by 3 points), row by row, each row
   in the reverse order of the one before.
2. The fine pass searches every other point, the middle row first and then
   the rows outward to either edge.

A point starts from a guess made of answers already found, in the deck or in
an earlier one. Rows of a constraint table run nearly parallel, so where a
point's neighbour in an adjacent row and the two points beside them in the
point's own row and that row are found, the guess is the neighbour's value
plus this row's step between the two columns (for the point (i, j) with (i',
j), (i, j') and (i', j') found: v(i', j) + v(i, j') - v(i', j')). Elsewhere
the guess is the coarse subgrid interpolated on log slew axes, and with no
subgrid (the coarse pass itself) it is the finished neighbour of the deck, or
for the first point the fixed guess of 100 ps for a setup or recovery and
0 for a hold or removal. A guess that refers to a point whose search failed
falls back to the interpolated one. Extrapolating along a row alone missed by
6 to 97 ps on the geometric slew axis (design review, DR20); the
parallelogram missed by 0.4 to 0.8 ps at the median over dfxtp_1's six state
tables, and the log interpolation by 7 to 12 ps.

The bracket's first step is half the miss of the deck's previous guess (its
answer less its start), at least 0.5 ps, and 5 ps where the previous point
is not a closed search. The step doubles until one end passes and the other
fails, at most 10 steps, and bisection runs until the bracket is at most
0.25 ps wide, at most 16 steps. The audit recomputes every first step from
the log and refuses a deck that took another.

A capture judged by the pushout criterion closes only when its passing
end's CK-to-Q also lies within 1 ps of the limit, (1 + f) times the relaxed
CK-to-Q, or the bracket has shrunk to 1/32 ps (``close_ckq_ps`` and
``least_bracket_ps`` in stela/spec.toml). Near the capture boundary CK-to-Q
can grow by 10 to 30 ps a ps of offset: on the plain dfxtp_1 netlist at
CLK 1.5 ns it is 292.1 ps at S + 2 ps and 313.2 ps at S against a limit of
315.4 ps, and with a 0.25 ps bracket alone six setup index points left
CK-to-Q 2.1 to 3.2 ps short of the limit, past the pushout property's 2 ps
(make lib of 2026-12-21). The deck echoes the limit on each closed point's
line (``limit_ps``, ``nan`` for a keep state or the pass-fail criterion),
and the audit fails a closed point whose passing end lies further from it
with a bracket wider than the least one. The settings study measured a
jitter of at most 0.0121 ps at the chosen settings, under the least
bracket.

A refinement round searches its new rows and columns in one deck a state
table, each point starting from the table being refined interpolated there.
No vector of a deck holds more than 800 values, because ngspice 45's
``compose`` took 800 and refused 1000, so a refinement or proof deck of a
large table is cut into decks of whole rows (a refined 25 by 25 table's
proofs take three decks a state).
The CI sample of a cell with side inputs has one point a table, so one deck
holds four tables and loads its models once for them; such a point starts
from the fixed guess of its kind, never from a neighbour of another table.

The clear arc
-------------

RESET_B to Q of dfrtp_4 is timed in a deck of its own. A clock pulse stores
1 with RESET_B high, the side inputs move to the state's levels, the clock
goes to the state's level, and RESET_B then falls with the row's slew at
each load. cell_fall and fall_transition are timed at the kit library's own
delay and slew thresholds (50 %, and 80 % to 20 % of the swing). The arc is timed with the clock low
and with it high (D high in both), and the written table is the larger of the
two at each point. Q must sit at its rail before the edge and at the other
rail after it, each within 0.1 % of Vdd, or the point fails.

RESET_B falls 8 ns after the clock's last move, about 10 ns after the storing
edge ([clear] in stela/spec.toml), because Q settles slowly into the largest
load. In probe runs of 2026-12-22 a 1 stored into 551 fF came within 0.1 %
of its rail 5.3 ns (plain netlist) and 5.5 ns (extracted) after the storing
edge, and within 0.01 % at 6.7 and 6.8 ns. With the 3 ns wait of the first
deck the plain Q was still 4.7 % short, and its clear at the fastest slew
was written 36 ps fast.

Leakage states
--------------

Each leakage state has its own side levels. The state deck stores q with the
store's side levels and then moves every input to the state's levels with the
flop closed, so dfrtp_4's states with RESET_B low hold Q at 0 and sdfxtp_1's
states with SCE high select SCD.

Cost
----

A point's cost is counted in transients and time steps, from the STELA TRAN
lines of its deck, and in core-seconds, from the CPU time of the ngspice
process, which the pool keeps with each cached result. The first two are
exact and repeatable, the third is not. The measurement file of every run
records the three for its searches (``search_cost``), and reports/bench_tt.md
measures one whole table from an empty cache against the code before these
changes.

The constraint decks run at reltol 1e-6 with a 5 ps maximum step and the
trapezoidal method, chosen by cost in reports/jitter_tt.md, while the delay,
clear and energy decks keep their own settings. A trial at the middle slews
takes about 900 time steps, most of them in the 3 ns clock low phase, and
about 0.1 core-seconds. Every deck reads the kit library's tt section alone
(README, Flow), which loads in about 0.3 s where the whole library took
about 4.8 s.

On dfxtp_1's setup rise table searched whole from an empty cache, a point
took 7.27 transients (13.20 before), 9005 time steps (75031) and about
1.0 core-seconds (7.5), and a proof of its row's midpoints 2.33 transients
(4.33) and 0.35 core-seconds (2.8), in one run of reports/bench_tt.md on
2026-12-21. The coarse pass costs about 12 transients a point, because its
first point starts from the fixed guess and its neighbours lie far apart on
the geometric axes; the fine pass about 6. A searched point of the refined
tables' new rows and columns took 6.2.

