Searches with side inputs
=========================

dfxtp_1 has one data pin, so its constraint decks drive D and CLK and nothing
else. The other flip-flops have inputs beside the clock and the store pin
(RESET_B, SCD, SCE, DE), and their tables are searched with those inputs at
given levels, the side states of cells/sky130_fd_sc_hd.toml. This note says
how a deck lays out such a search, where its reference run comes from and
how the clear arc is timed. The code is stela/measure/constraints.py and
stela/measure/delays.py; the templates are stela/spice/decks/ff_search.sp.j2 and
stela/spice/decks/ff_clear.sp.j2.

Layout of a trial
-----------------

Every input other than the clock is a ramp through 1 ohm, and every ramp is
rewritten for each run inside the deck's ``.control`` loop. A run has three
phases:

1. The store. One clock pulse stores the value q with the store pin at q and
   the store's side levels (RESET_B high for dfrtp_4, SCE low for sdfxtp_1,
   DE high for edfxtp_1).
2. After the store, while the clock is still high, every input moves to its
   level in the state: the side pins to the state's levels, the constrained
   pin to its level before the measured edge.
3. The constrained pin moves to its other level at the offset from the
   measured clock edge.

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
within 10 % of its rail from before the edges to the window end, whichever
criterion the run names.

The states of each table are listed in the cell description, and the written
table is the largest over them at each point. A table whose inputs other than
the constrained pin can take two polarities is searched with both, and a
stored value that the selected input repeats is searched as a keep state, as
sdfxtp_1's SCE setup is (a late SCE there lets the unselected input through).
reports/constraints_tt.md gives, for each table with several states, the
state that set each entry.

Reference runs
--------------

A search first runs its relaxed reference twice, at an offset far from the
answer, to get CK-to-Q, the Q 90 % time and the window end. A capture table
is its own reference. A keep table's reference is its own layout with the
opposite value stored, so that the clock edge moves Q. That fails where the
table's arc never moves Q: dfrtp_4 removal (Q is held cleared whatever the
clock does) and edfxtp_1's DE setup fall and DE hold rise (DE is low at the
clock edge, so Q keeps whatever is stored). Those states name a capture state
of the same pin in the cell description, and the deck runs that state's
layout for the reference: recovery's run for removal, DE setup rise with D
opposite to Q for the DE tables. stela/measure/constraints.py finds from the cell's
functions whether the default reference moves Q, and refuses a keep state
whose reference would not and that names none.

The deck keeps two sets of levels a point, the trial's and the reference's,
and picks by the search phase. The Q level a run must reach and the kind of
the layout (the pin moving before or after the clock) come with each set.

Several tables in one deck
--------------------------

A deck searches up to seven points, in the order of the tables and then of
the rows. A full 7 by 7 table gives one deck a clock slew row, each point
starting from its neighbour's answer, as dfxtp_1's decks always did. The CI
sample of a cell with side inputs has one point a table, so one deck holds
four tables and loads its models once for them. A point of another table
starts from the fixed guess (100 ps for a setup or recovery, 0 for a hold or
removal), never from its neighbour.

dfxtp_1's decks render exactly as they did before side inputs came, so their
cached results and the proofs built on them stand. A test compares three of
them with copies made by the older code.

The clear arc
-------------

RESET_B to Q of dfrtp_4 is timed in a deck of its own. A clock pulse stores
1 with RESET_B high, the side inputs move to the state's levels, the clock
goes to the state's level, and RESET_B then falls with the row's slew at
each load. cell_fall and fall_transition are timed at the kit library's own
delay and slew thresholds (50 %, and 80 % to 20 % of the swing). The arc is timed with the clock low
and with it high (D high in both), and the written table is the larger of the
two at each point. Q must sit at its rail before the edge and at the other
rail after it, or the point fails.

Leakage states
--------------

Each leakage state has its own side levels. The state deck stores q with the
store's side levels and then moves every input to the state's levels with the
flop closed, so dfrtp_4's states with RESET_B low hold Q at 0 and sdfxtp_1's
states with SCE high select SCD.

Cost
----

A search runs about a dozen transients at the 1 ps maximum step, and the
slow slews take longest. The state tables a netlist are 8 for dfrtp_4 (D
setup rise and fall, D hold with a keep and a capture state each way,
recovery, removal), 14 for edfxtp_1 and 28 for sdfxtp_1, 49 points each.
dfrtp_4's full extracted searches, 392 of them, took 44 minutes on six of
eight busy cores on 2026-12-21, about 40 core-seconds a search, so a netlist
of dfrtp_4 costs about 4.4 core-hours, edfxtp_1 about 7.6 and sdfxtp_1 about
15. Single probe searches at the middle slews took 18 s (dfrtp_4), 28 s
(edfxtp_1) and 23 s (sdfxtp_1) on one core. The CI sample searches one point
a table.
