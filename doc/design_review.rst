Design review
=============

The first plan was read against the specification, and the findings are
listed in the document "Design review of the first plan". The tables below
give each finding's failing case and severity, the fix as it stands in the
project now (or the fix planned in "Stela architecture" where it is not built
yet), and the test or run that covers it. Where nothing covers a fix yet, the
row names the key under which it stands on signoff/pending.

Findings DR1 to DR10
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At the smallest slews of the dfxtp_1 setup rise search, a bracket step
       can put D too late to be captured. Q then never switches, the CK-to-Q
       measure finds no edge, and the first plan ended the search there. Any
       pushout or hold search could stop the same way.
     - high
     - Built. Every trial is judged first by the Q level at the window end
       (``meas ... find v(q) at=``), and a wrong level is a fail. Edge times
       are measured only after a right level. A failed measure is an error
       only in the relaxed reference run (Stela architecture, Stimulus and
       measurement).
     - tests/test_search.py ``test_failing_trials_without_output_edge_still_close``,
       and the dfxtp_1 sample and full tables.
   * - DR2
     - Several arcs have no CK-to-Q edge to push out. In dlxtp_1
       setup_falling, Q has already followed D well before GATE falls. Holds,
       DE setup fall, removal and the clock gate's GATE setup fall leave the
       output still, and RESET_B falling clears Q whatever the clock does.
     - high
     - Built in the cell description. Every constraint table in
       cells/sky130_fd_sc_hd.toml carries an outcome class (capture,
       transparent or keep). Latch setup is timed D-to-Q from D, keep tables
       use the 10 % rail bound, and recovery and removal have a
       rise_constraint only. dfxtp_1 uses capture and keep. The latch and
       clock-gate tables are not built yet.
     - tests/test_cells.py ``test_every_class_is_known`` and
       ``test_latch_setup_is_transparent``, and the dfxtp_1 tables. The
       dlxtp_1 and dlclkp_1 tables are not yet covered
       (``stela:liberty:sky130_fd_sc_hd__dlxtp_1/tt/present``,
       ``stela:liberty:sky130_fd_sc_hd__dlclkp_1/tt/present``).
   * - DR3
     - The first plan characterised its own extraction while signoff judged
       the cells on another one. Parasitics carry 160 ps of the 372 ps
       dfxtp_1 CK-to-Q fall, so a 12 % difference between two extractions
       alone breaks the 5 % bound. The plain and extracted runs also wrote to
       the same build paths.
     - high
     - Built. The extracted library is characterised on a copy of the netlist
       written by ``signoff extract``, whose SHA-256 is recorded and checked
       before use. The variant is part of every build path (Stela
       architecture, Netlists).
     - tests/test_netlist.py ``test_copy_extracted_records_hash``,
       ``test_check_extracted_raises_after_source_changes``,
       ``test_check_extracted_raises_after_copy_changes``,
       ``test_netlist_path`` and ``test_unknown_variant_raises``, and the
       signoff arcs on the extracted library.
   * - DR4
     - On two cores, a model load for every bisection round and a fresh
       search of every point in verification put the sample, verification
       and faults at 70 to 100 minutes, against 60.
     - high
     - Built. The searches of a state table run inside two decks, its 3 by 3
       subgrid and then every other point, which load the models once each
       and start each point from answers already found.
       Verification proves a written value S with two trials on signoff's
       own netlist, S + 2 ps passing and S - 2 ps failing, in decks of its
       own (stela/spice/decks/ff_proof.sp.j2, judged in stela/verify/proof.py).
     - tests/test_proof.py (verdicts on written trial logs, side states in
       both orders, a missing reference netlist), the proofs of the full
       dfxtp_1 tables in reports/constraints_tt.md (``make lib`` of
       2026-12-21), the
       sample's proofs in every CI run (``make proof-sample``), and the CI
       time on ``taskset -c 0,1`` recorded in the README.
   * - DR5
     - The dfxtp_1 setup rise at CLK 0.5 ns bends by 47 ps along D slew over
       1.5 ns. With three points on that axis, interpolation is about 24 ps
       off between points against a 2 ps bound, and nothing looked between
       points.
     - high
     - Built. Constraint axes start at 7 slews. Every midpoint along
       either axis and at the centre of every cell, so the last interval of
       both axes too, is proved with two trials at 2 ps, and a midpoint that
       misses adds its index value on the axis that misses, whose row or
       column is searched and proved in turn (``python -m stela.verify.proof
       --refine``), until every point holds, at most 4 rounds and 25 values
       an axis. In the make lib run of 2026-12-21 every table of dfxtp_1
       and dfrtp_4 held on both netlists after two rounds (dfxtp_1's
       extracted setup 11 by 12 and hold 10 by 11 values; dfrtp_4's recovery
       16 by 14), worst two-trial estimate 1.99 ps.
     - tests/test_refinement.py (each axis, the centre's choice, the round
       and index limits) and tests/test_proof.py
       ``test_points_cover_index_midpoints_and_centres``;
       reports/constraints_tt.md, which lists the proofs, the added values
       and the cost of the ``make lib`` run of 2026-12-21.
   * - DR6
     - Holding the calculator to 2 ps takes hundreds of training points per
       network. The first plan trained on 9 grid points inside CI and left no
       time for full fits.
     - medium
     - Not built yet. Every search and midpoint result will be kept as
       training data. Full fits run outside CI with their measured time, and
       CI refits one slice and checks every committed network at fixed unseen
       points (Stela architecture, Calculator).
     - Not yet covered (``calculator:present``).
   * - DR7
     - Lockstep rounds left no room for warm starts, so searches took 12 to
       14 rounds rather than 8. A 0.25 ps resolution is close to the
       simulator's own jitter, where a reversal would have dropped the arc.
     - medium
     - Built. Searches run inside the deck and start from answers already
       found, and the audit reports a reversal as a failure, never as
       convergence. The settings study sweeps dfxtp_1's CK-to-Q against offset
       in 0.05 ps steps across the pushout point at the four corner slew pairs
       under 40 settings, and chooses the one with the fewest time steps whose
       jitter is under 0.05 ps and whose pushout offset lies within 0.125 ps
       of a 0.25 ps step's: reltol 1e-6, a 5 ps maximum step and the
       trapezoidal method for the constraint decks (worst jitter 0.0121 ps,
       worst offset difference 0.100 ps). The delay, clear and energy decks
       keep reltol 1e-3 and a 1 ps step from the first study. That study found
       transients that ngspice aborted (Timestep too small) and whose missing
       level had been read as a failing trial. Every input now reaches its pin
       through 1 ohm, abstol is 1e-10, a transient that gives up before its
       last measured time is run once more with the gear method and half the
       step, and one that gives up again fails its deck. ngspice also gave up
       on the last step of runs in five proof decks of the first refinement
       round, 7.9e-23 s short of their stop time, which the deck read as a
       finished run, so the abort was unaccounted and the deck failed (a stop
       moved by 3 ps gave the same abort). Such a deck is run once more as its
       second text, which reports a run stopping short by any amount on a
       STELA LATE line, and is judged afresh. Each retry and second run is
       counted in the measurement and proof files.
     - tests/test_search.py ``test_failures[reversal.txt-reversal]``,
       tests/test_jitter.py, tests/test_pool.py
       ``test_aborted_transient_is_an_error`` and
       ``test_retried_transient_is_not_an_error``, tests/test_decks.py
       ``test_transient_that_stops_short_is_retried_then_fails``,
       ``test_second_text_changes_only_the_late_test`` and
       ``test_second_text_reports_a_run_that_stops_a_hair_short``, tests/test_pool.py
       ``test_unaccounted_abort_runs_the_second_text_and_caches_it`` and
       ``test_second_text_that_fails_too_fails_the_deck``, and
       reports/jitter_tt.md (``python -m stela.verify.jitter``).
   * - DR8
     - The dfrtp_4 CLK-to-Q rise at 0.551 pF reaches 90 % 2.4 to 2.7 ns after
       the clock, later than a fixed 2 ns t_settle allows. At ss a fixed 2 ns
       relaxed offset lands on the constraint itself.
     - medium
     - Built. The relaxed offset is the estimate plus two full ramps, and it
       is doubled until CK-to-Q there and at twice the offset agree within
       0.25 ps. The window ends t_settle after the later of the relaxed run's
       Q 90 % time and the end of the measured clock ramp.
       Header, thresholds and index ranges are read from the shipped Liberty
       of the corner being built.
     - tests/test_search.py ``test_reference_agreement_limit``,
       tests/test_liberty.py ``test_header_of_kit_library`` and
       ``test_header_index_ranges_of_one_cell``, and dfrtp_4's full tables,
       whose largest loads are characterised on both netlists.
   * - DR9
     - The calculator refused CK-to-Q queries between the capture boundary
       and the pushout point, which is the steep band that the paper models.
     - medium
     - Not built yet. CK-to-Q will be characterised down to the capture
       boundary and fitted on the log of the offset above it. The boundary
       is stored with the model, so a query below it answers "does not
       capture" (Stela architecture, Calculator).
     - Not yet covered (``calculator:present``).
   * - DR10
     - The plain dfxtp_1 CK-to-Q fall is 212 ps where the kit gives 354 ps.
       If that shortfall stayed the same across the kit's seven loads, the
       median error would come out near 36 % (an estimate) against a 25 %
       bound that may not stand pending.
     - high
     - Built. The plain median was measured on dfxtp_1's full CK-to-Q tables
       at 23.84 % over 196 entries (``signoff run signoff/stela_plain.toml``,
       reports/kit_tt.md), inside the 25 % bound, so the plain corner is
       written. Had it missed, the corner would have been left out and listed
       as ``stela_plain:liberty:tt/present`` with its median. The bound is not
       widened.
     - signoff's reference check on the committed plain library in every CI
       run, and the plain sample rebuilt in CI (``[[rebuilt]]`` in
       signoff/stela_plain.toml).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - No.
     - Case
     - Severity
     - Fix
     - Status
     - Covered by
   * - 1
     - A flop hold was only searched with Q already equal to the captured
       value. A late data edge that delays the wanted Q transition then shows
       nothing, so that failure was never seen.
     - high
     - Every flop hold table has two side states in
       cells/sky130_fd_sc_hd.toml. One is the keep state, the other starts
       with Q at the opposite value and is judged as a capture with the
       pushout limit. The larger of the two holds is written
       (stela/measure/job.py).
     - Fixed for dfxtp_1, where both states are simulated in the sample and
       in the full library, and the two-trial proof runs in both states: the
       later trial must pass in each, the earlier one fail in at least one.
     - tests/test_cells.py ``test_flop_holds_have_keep_and_capture``,
       tests/test_tables.py ``test_worst_takes_largest_number``,
       tests/test_proof.py ``test_earlier_trial_failing_in_one_state_proves``,
       and the dfxtp_1 sample and full tables with their proofs.
   * - 2
     - The clock gate's GATE hold fall and the edfxtp_1 DE hold fall were
       judged as keep, which reads them backwards because the passing case
       there is a change of the output.
     - high
     - Both are described as capture, with D different from Q for DE. The
       search audit rejects a log whose passing end lies below its failing
       end as a reversal.
     - The description is fixed. edfxtp_1's DE hold fall is searched on
       both netlists and its CI sample point is proved, but its refinement
       had not ended when the library was written; the clock gate is not
       characterised yet.
     - tests/test_cells.py ``test_enable_hold_falls_are_captures``,
       tests/test_search.py ``test_failures[reversal.txt-reversal]`` and
       tests/test_constraintchecks.py (the ``de_hold_fall`` second
       simulation on its case library). The written tables are not yet
       covered (``stela:liberty:sky130_fd_sc_hd__edfxtp_1/tt/present``,
       ``stela:liberty:sky130_fd_sc_hd__dlclkp_1/tt/present``).
   * - 3
     - An arc that missed its bound was dropped without notice, so the cell
       still linked but carried no check on that arc.
     - high
     - The Liberty writer raises on any missing or failed constraint entry,
       so the whole cell is left out and linking fails where the cell is
       used. A cell left out stands on signoff/pending by name with its
       measured error, and CI fails while an accuracy check stands there.
       A cell whose constraint proof misses at an index point, or whose
       table still misses after the last refinement round, is left out of
       the merged library by ``stela merge``, which reads every cell's
       committed proof summary and writes the cell's rows on
       signoff/pending with its worst proof error.
     - Fixed in the writer and the merge.
     - tests/test_liberty.py
       ``test_damaged_measurement_raises[_null_entry-null entry]`` and
       ``test_merge_leaves_out_a_cell_whose_proof_missed``; tests/test_cli.py
       ``test_merge_lists_a_missed_cell_instead_of_writing_it`` and
       ``test_merge_refuses_summaries_that_do_not_match_the_cells``;
       tests/test_pending.py ``test_accuracy_row_fails`` (a proof row and a
       row of a cell left out).
   * - 4
     - Just above a predicted capture boundary, a CK-to-Q model taking the
       offset as its input cannot hold 5 %, because the delay rises too
       steeply there.
     - medium
     - The stated CK-to-Q range will start at a defined pushout offset that
       is clear of the boundary by more than its total error. The model input
       is the offset from that point, and the band below it is reported as
       marginal. This rule is part of the calculator's description.
     - Not built yet.
     - Not yet covered (``calculator:present``).
   * - 5
     - The two-trial proof of dfxtp_1 hold_rising rise_constraint missed at
       22 index points (CLK up to 0.28 ns, D 0.12 to 0.47 ns), where the
       search had found the value. At CLK 0.01 ns, D 0.282 ns, Q starting
       at 1, the search deck's trial at -90 ps captures the 0 with CK-to-Q
       303 ps, while the proof deck's trial at the same offset keeps Q at 1
       up to -80 ps. The proof deck moves D to its level before the edge
       while the store pulse's clock is high and starts the measured D edge
       0.18 ns after that clock has fallen; the search deck leaves 0.67 ns.
       With the measured D edge starting 0.5 ns or 1 ns after the store
       clock's fall, the proof deck captures down to -99 ps as the search
       does. The four pushout property misses of setup_rising
       fall_constraint at D 0.282 ns have the same D slews.
     - high
     - Built: the proof deck lays out its trials with the search deck's
       own macro (stela/spice/decks/layout.j2), so the measured edges start
       only after the store has settled, 3 ns of clock low after the store
       pulse, with every input driven as in the search deck.
     - Fixed. In the make lib run of 2026-12-21 no index point of any
       table of dfxtp_1 or dfrtp_4 missed, on either netlist.
     - tests/test_proof.py ``test_proof_trial_is_the_search_trial`` and
       ``test_real_proof_trials_match_the_search_trials`` (an ordinary
       passing test; the strict xfail of the late D edge went with the
       shared layout); reports/constraints_tt.md.
   * - 6
     - The proof and the refinement found a table's cell description by
       its timing type alone. sdfxtp_1 constrains D, SCD and SCE with
       setup_rising and hold_rising each, so D's and SCD's tables were
       proved with SCE's states, and the first proof of its sample stopped
       on deck names used twice.
     - high
     - Built: proofs, refinement rounds, proof files and
       reports/constraints_tt.md name an arc by its pin and timing type
       (``D setup_rising``), and a table name that is not PIN TIMING_TYPE
       EDGE_constraint fails.
     - Fixed on the first run of sdfxtp_1, before any of its tables was
       written.
     - tests/test_proof.py
       ``test_every_arc_of_a_cell_with_one_timing_type_on_several_pins_is_proved``,
       ``test_pins_with_one_timing_type_are_kept_apart`` and
       ``test_garbled_table_name_fails``.
   * - 7
     - The pushout property was asked of every index point of a setup
       table. edfxtp_1's DE setup fall is a table of keep states (DE falls
       before the clock and Q must stay), so there is no CK-to-Q to push
       out, and the sample's proof reported "no capture at the written
       setup" at CLK 0.1225 ns, DE 0.1225 ns.
     - medium
     - Built: a table carries the property only when one of its states is
       a capture, and an index point only where a capture state sets the
       written value. sdfxtp_1's SCE setup mixes both classes, so its
       points set by a keep state are proved by the two trials alone.
     - Fixed on the first run of edfxtp_1's sample.
     - tests/test_proof.py
       ``test_a_setup_table_of_keep_states_carries_no_pushout_property``.

Findings after the first landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - dfxtp_1 Q rise_power at CLK 10 ps, 0.5 fF was written as 43.3 fJ
       against the kit's 17.8 fJ. The definition counted the CLK edge's own
       energy in Q's table as well as in CLK's, D's edge fell inside Q's
       window, and the fixed window closed before Q settled at the largest
       load.
     - high
     - Built (doc/energy.rst). An output's rise_power and fall_power is the
       clock edge that switches it and the clock's next falling edge (the
       closing edge, where the slave settles its feedback on the new level),
       less the clock pin's own rise_power and fall_power at that slew (the
       greatest quiet edges over the stored levels), less leakage, less
       C_load * Vdd^2 / 2. Every input edge has its own slot in
       stela/spice/decks/ff_energy.sp.j2, so no other input moves inside a window,
       and the window closes on a settled output and energy. D has tables of
       its own, split by the clock level with ``when``. Q rise_power at
       CLK 10 ps, 0.5 fF is now 19.79 fJ against the kit's 17.76 fJ
       (+11.4 %, against the 10 % of the energy work), of which 0.75 fJ is
       the closing edge's share that the kit's tables do not carry; without
       it 19.04 fJ (+7.2 %). The miss stands on signoff/pending
       (``kit:energy``). The 162 fF entries follow their neighbours
       (``make lib`` of 2026-12-21, this change).
     - tests/test_energy.py (the output energy against a hand calculation,
       the quiet choice in both orders, the closing and opening shares); the
       energy_output and energy_input second simulations in
       reports/handchecks_tt.md, run against the committed library in every
       CI run (``make handchecks``); the energy tables against the kit in
       reports/kit_tt.md.
   * - DR12
     - dfxtp_1 leakage state CLK&!D&Q was written as 53.6 pW against the
       kit's 8.47 pW, because about 80 % of it was the simulator's gmin
       current.
     - high
     - Built. The leakage deck solves each state at gmin 1e-15
       (stela/spec.toml ``[leakage]``), and signoff runs with
       ``[spice] options = "gmin=1e-15"`` in both configurations, so it
       judges the same quantity. CLK&!D&Q is now 10.13 pW, and signoff's
       own figure at 1e-15 is 10.13 pW; its delays moved by at most 0.03 ps
       with the setting (its arcs check run with and without it on the same
       library).
     - The leakage second simulation in reports/handchecks_tt.md (every CI
       run); the states against signoff's figure and the kit's in
       reports/kit_tt.md.
   * - DR13
     - dlxtp_1 setup_falling rise at GATE and D 0.5 ns: the window closed
       t_settle after the relaxed Q 90 % time, 1.044 ns before GATE's 50 %
       point, so a clean capture read low and the search followed its start
       guess.
     - high
     - Built for the flip-flop. The window of every search and proof trial
       ends t_settle after the later of the reference Q 90 % time and the
       end of the measured clock ramp. The latch's hold-after-close rule
       comes with its decks.
     - The dfxtp_1 tables and their proofs in reports/constraints_tt.md.
       The latch is not yet covered
       (``stela:liberty:sky130_fd_sc_hd__dlxtp_1/tt/present``).
   * - DR14
     - With gmin 1e-15 the supply current of the dfxtp_1 energy event swings
       by tens of nA for tens of ns after Q settles, so a window waiting for
       it to reach leakage never closes.
     - high
     - Built in the characterisation decks. Each window's energy is printed
       at its first end and after every extension; stela/measure/energy.py closes it
       at the first end where Q is within 0.1 % of its rail and the energy,
       less DC leakage, moves by less than 0.1 fJ over the next 0.5 ns, at
       most 20 extensions, and a window that does not close is a named
       failure that stops the cell. dfxtp_1's longest window took 13
       extensions (Q rising into 162 fF).
     - tests/test_energy.py (a window that just settles and one that just
       does not, the rail band either side, a window that never settles).
   * - DR15
     - Keep tables with no output edge of their own (dfrtp_4 removal,
       edfxtp_1 DE setup fall and DE hold rise, dlclkp_1 GATE setup fall and
       hold rise) would end every point as a failed reference.
     - high
     - Built for the flip-flops (doc/searches.rst). Such a state names a
       capture state of the same pin in cells/sky130_fd_sc_hd.toml, and the
       search deck runs that state's layout for the reference: recovery's
       run for removal, DE setup rise with D opposite to Q for the DE keep
       tables. stela/measure/constraints.py works out from the cell's next_state and
       clear whether a keep state's own reference would move Q, and refuses
       one that would not and names none. The dfxtp_1 hold keep states keep
       their own layout with the opposite value stored. The clock gate's
       GATE tables come with its decks.
     - tests/test_constraints.py (the three tables refused without their
       reference, a wrong reference refused); every point of dfrtp_4's
       removal table closed in the full searches of 2026-12-21, extracted
       and plain; the removal table in the CI sample. edfxtp_1's four DE
       keep states closed at one point each (CLK and DE 0.1225 ns) in a
       probe deck run once on 2026-12-21 and not kept.
   * - DR16
     - The CI step for unseen points and proofs came to 11.1 minutes of
       transients before any model load, and one deck per state table and
       purpose added 7.5 minutes, against 10.
     - medium
     - Partly built. Every input of a search deck is a ramp altered inside
       the ``.control`` loop, so one deck holds points of several state
       tables: the CI sample of dfrtp_4, one point of each of its eight
       tables, runs in two decks. ``stela characterise`` runs all the cells
       of a call through one pool. A search or proof deck carries a whole
       state table after one model load, and CI proves only dfxtp_1's
       sample.
       The unseen points come with the calculator.
     - The CI step times in the README (7 min 30 s in all on two cores,
       run on commit 274a484, with the sample 2 min 48 s and the proofs of
       the sample 17 s; 54 min 39 s on commit 894dea1 before the cheaper
       decks).
   * - DR21
     - Plain dfrtp_4 clear cell_fall at 10 ps, 551 fF written 5.03 % fast:
       RESET_B fell before Q settled.
     - low
     - RESET_B falls 8 ns after the clock's last move, and Q must lie
       within 0.1 % of its rails.
     - ``make clearchecks``, tests/test_delays.py.

Findings on the cost of a point
-------------------------------

After the second turn a constraint point cost 16 transients and 27
core-seconds, and the plan was changed to lay trials out with fast store
edges, share the relaxed reference along a row, start brackets warm, choose
the simulator settings by cost, and refine until every proof holds. One
fresh reviewer read that change with the specification and reported four
faults. Two belong to the cheaper points and are built; the other two come
with the refinement of every cell's tables.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - dlxtp_1 setup_falling times D-to-Q from D, and the kit's D-to-Q fall
       grows from 196 ps at D 0.01 ns to 531 ps at 1.5 ns. A reference
       shared along the row at the slowest D edge sets a limit of 584 ps at
       D 0.01 ns, and shared at the fastest, every trial at D 1.5 ns fails.
     - high
     - Built for the flip-flops. The points of one clock slew of one state
       table that follow each other in a deck share one relaxed run and its
       check, with the row's slowest data slew, because CK-to-Q does not
       depend on the data slew once the data has settled. Every point
       echoes the row's reference with its row, and the audit refuses two
       references in a row. A transparent table will make every point a row
       of its own (doc/searches.rst, Reference runs).
     - reports/layout_tt.md, Shared reference (three points of one row of
       dfxtp_1's setup rise, each against its own reference);
       tests/test_search.py ``test_a_shared_reference_whose_check_disagrees_fails_its_row``,
       ``test_a_row_whose_relaxed_run_does_not_capture_fails_every_point``
       and ``test_two_references_in_one_row_raise``; tests/test_proof.py
       ``test_row_of_three_points_shares_one_reference``. The latch is not
       yet covered (``stela:liberty:sky130_fd_sc_hd__dlxtp_1/tt/present``).
   * - DR18
     - sdfxtp_1 SCE setup_rising is the worst of two side states tens of ps
       apart. If S - 2 ps had to fail in every state, the smaller state
       would pass and every point would miss.
     - high
     - Built. A table written as the worst over several states passes its
       proof when S + 2 ps passes in every state and S - 2 ps fails in at
       least one (stela/verify/proof.py ``prove``).
     - tests/test_proof.py ``test_earlier_trial_failing_in_one_state_proves``,
       ``test_later_trial_failing_in_one_state_is_not_proved`` and
       ``test_both_states_passing_below_is_not_proved``, in both orders of
       the states.
   * - DR19
     - A miss at an index point (F2's swapped rise and fall on dfrtp_4, a
       proof deck's late D edge on dfxtp_1) is not cured by more points,
       yet a refine-on-any-miss rule would run all four rounds of searches
       before the cell left the library, in fault builds too.
     - medium
     - Built. Only a midpoint whose surrounding index points hold is
       refined, and any index-point miss (proof or pushout property) stops
       the cell's refinement at once and takes the cell out of the merged
       library (stela/verify/refinement.py). At most 4 rounds and 25
       index values an axis (stela/spec.toml). CI and the fault builds
       prove without refining.
     - tests/test_refinement.py
       ``test_midpoint_beside_a_failing_index_point_is_not_refined``,
       ``test_index_point_miss_stops_at_once``,
       ``test_round_limit_just_past_runs_no_fifth_round`` and
       ``test_index_limit_just_past_adds_no_26th_value``; the make lib run
       of 2026-12-21 in reports/constraints_tt.md.
   * - DR20
     - dfxtp_1 setup fall_constraint at CLK 0.01 ns runs 103, 319 and
       621 ps at D 0.01, 0.5 and 1.5 ns (kit), so extrapolating along a row
       from its two previous answers misses by 6 to 97 ps on the geometric
       slew axis, 8 to 16 trials a point from a 1 ps step.
     - medium
     - Built. A table is searched in two passes of one deck each, the 3 by
       3 subgrid first (the CI sample's points) and then every other point,
       the middle row first. A point starts from v(i', j) + v(i, j') -
       v(i', j') where its row neighbour and the two points beside them are
       found, because rows run nearly parallel, else from the subgrid
       interpolated on log slew axes, or in a refinement round from the
       table being refined. The first bracket step is half the miss of the
       deck's previous guess, at least 0.5 ps, and 5 ps where there is
       none; the audit recomputes it from the log.
     - tests/test_starts.py (the subgrid interpolated off the grid in both
       axes and in the last interval, corners all different; the
       parallelogram; a failed answer never referenced); tests/test_search.py
       ``test_first_step_is_half_the_previous_miss_at_least_the_least_step``
       (a miss just under and just over 1 ps) and
       ``test_a_deck_that_takes_another_first_step_raises``;
       reports/bench_tt.md, transients a searched point.

Review of the energy plan
-------------------------

The energy and leakage definition of doc/energy.rst, which adds the data
pin's ``when`` tables and the choice of the greatest quiet edge to the
plan, was read by one fresh reviewer who saw only the specification and
that document, and who also read OpenSTA's power code to see how the tables
are summed. It reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A dfxtp_1 D edge 0.3 ns after CLK rises, the usual case for data
       launched by the same clock: the ``when : "CLK"`` table held only the
       input stage, the master flipped at the next CLK fall, and the CLK
       fall table's candidates had D equal to the master, so no table held
       the flip.
     - high
     - Built. A data edge of the high phase away from the stored level
       carries the next opening clock edge's energy beyond CLK's own
       fall_power; the schedule measures both opening edges.
     - tests/test_energy.py
       ``test_data_edge_in_the_high_phase_carries_the_master_flip_at_the_clock_fall``;
       the energy_input second simulation in reports/handchecks_tt.md.
   * - E2
     - The output rule subtracts the clock's rising edge, which does not
       fit the clock gate's GCLK fall (CLK falling), the latch's D-to-Q
       (no quiet counterpart with GATE high) or dfrtp_4's RESET_B clearing
       Q.
     - medium
     - Built for dfrtp_4's clear: Q's fall_power related to RESET_B is the
       clearing RESET_B fall less RESET_B's own fall_power, leakage and
       C * Vdd^2 / 2, the greater of the clear arc's two side states, with
       no rise_power table (doc/energy.rst, Other cells). The latch and the
       clock gate follow the same rule with their decks.
     - tests/test_energy.py
       ``test_clear_run_clears_q_from_1_in_each_side_state_of_the_clear_arc``
       and ``test_clear_table_takes_the_greatest_state_less_the_quiet_edge_and_half_cv2``;
       the ``dfrtp_4_clear_energy`` second
       simulation in reports/handchecks_tt.md. The latch and the clock gate
       are not yet covered (their ``present`` rows on signoff/pending).
   * - E3
     - Integration noise of tens of nA for tens of ns would be about
       1.6 fJ if it did not cancel, so a window could fail to close or a
       loose settle limit could hide errors.
     - medium
     - Not adopted as a blank slot. The settle limit is 0.1 fJ over
       0.5 ns; on dfxtp_1 every window closed within 13 of its 20
       extensions, and a 5 ps maximum step moved no event by more than
       0.018 fJ from 1 ps (reports/energy_tt.md).
     - tests/test_energy.py (windows either side of the limit); the
       energy second simulations with fixed long windows in
       reports/handchecks_tt.md.
   * - E4
     - The leakage operating point is judged only by the output level; a
       stored internal node that resolved the other way without moving the
       output would not be caught.
     - medium-low
     - Partly built. Non-convergence fails the deck and a wrong output
       level is a named failure; in dfxtp_1 each stored node drives Q in
       one of the two clock phases. Comparing every internal node comes
       with a cell whose output does not follow its stored nodes.
     - tests/test_measure.py (output level just inside and outside, a
       contradicting state).
   * - E5
     - OpenSTA gives leakage weight to pin combinations that a cell never
       reaches; without cell_leakage_power that share would be dropped.
     - low
     - Built: every cell carries cell_leakage_power, the mean of its
       states.
     - tests/test_liberty.py ``test_written_library_round_trips``.

After E1 was built, the closing edge and the history rules were added
(doc/energy.rst), and the whole definition was read by a second fresh
reviewer with the same two documents, who also read OpenSTA's power code.
It reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E6
     - OpenSTA charges each of D's two ``when`` tables by the clock's duty,
       whatever the phase of the D edge, so an edge is charged the mean of
       the tables and misses by up to half their difference.
     - high
     - Stated in doc/energy.rst; reports/energy_tt.md gives the half
       difference at every slew. It is how OpenSTA weights ``when`` tables
       from probabilities; a power tool that evaluates ``when`` at each edge
       of simulated activity charges the right table.
     - reports/energy_tt.md, shares section (``make lib``).
   * - E7
     - A D pair away from the stored level and back within one high phase
       is charged two opening shares, not one as the text said.
     - medium
     - The text now says two, with their size at 10 ps.
     - doc/energy.rst, Input energy.
   * - E8
     - A falling edge that closes a toggle and opens the master onto a new
       D was counted short by the difference between the clock's
       fall_power and the quiet fall at that level.
     - medium
     - Built: the opening share is taken beyond the quiet falling edge at
       the same stored level. The schedule measures such a combined edge at
       every slew, and the report sets it against what the tables add.
     - tests/test_energy.py
       ``test_combined_edge_is_set_against_the_shares_the_tables_add`` and
       ``test_data_edge_in_the_high_phase_carries_the_master_flip_at_the_clock_fall``;
       reports/energy_tt.md.
   * - E9
     - The opening share depends on the clock's slew, while D's table is
       indexed by D's own.
     - medium
     - Stated; the share is measured with both at the same slew, and the
       report gives it across the slews.
     - reports/energy_tt.md, shares section.
   * - E10
     - The store, the toggle's history and the slot length were not
       defined.
     - low
     - Defined in doc/energy.rst (History, Event window); the slot length
       is built that way in stela/measure/energy.py ``runs``.
     - tests/test_energy.py ``test_no_other_input_moves_inside_a_window``.

Review of the side-input plan
-----------------------------

doc/searches.rst, the layout of searches on the cells with inputs beside the
clock and the store pin, was read by one fresh reviewer who saw only the
specification and that document. The reviewer ran its own ngspice trials on
the kit's netlists for S1 and reasoned the rest. It reported seven faults;
S8 came later from signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan did not say how the states of one table combine. The
       reviewer found that the stored value alone moves sdfxtp_1's SCE
       setup rise by 22 ps with every pin at the same level (SCD 0, D 1:
       138.7 ps with 0 stored, 160.7 ps with 1 stored), and the data
       polarity moves edfxtp_1's DE setup rise from 71.0 to 159.2 ps.
     - high
     - Built. Every table is the largest over its described states through
       the one ``worst`` function, and the report names the state that set
       each entry. Both data polarities were already described for the DE
       and SCE tables; SCE setup now also has a keep state for each
       polarity, where the selected input repeats the stored value and a
       late SCE lets the other input through.
     - tests/test_measure.py (the worst in both orders);
       tests/test_constraints.py (every described state has a layout);
       tests/test_constraintreport.py. sdfxtp_1's tables are not run yet
       (``stela:liberty:sky130_fd_sc_hd__sdfxtp_1/tt/present``).
   * - S2
     - Under the pushout criterion a keep trial has no CK-to-Q to compare,
       and three tables have no capture form.
     - high
     - Stated in the plan: a keep trial is judged by Q staying within 10 %
       of its rail to the window end under either criterion, as dfxtp_1's
       hold keep states always were. Its reference run gives only the
       window end.
     - The dfrtp_4 removal table (every point closed, extracted and plain
       searches of 2026-12-21).
   * - S3
     - A state whose Q changes after the store and before the clock (a
       clear asserted after storing 1) would be judged against the stored
       value.
     - medium
     - Built. Q just before the clock edge must equal the stored value, or
       the state is refused.
     - tests/test_constraints.py
       ``test_a_stored_value_that_the_clear_removes_before_the_clock_fails``.
   * - S4
     - A state in which the constrained pin cannot move Q (removal with D
       low, DE setup fall with D equal to Q) would run a whole bracket and
       end as a failed point.
     - medium
     - Built. The layout is also evaluated with the pin on the wrong side
       of the clock edge, and Q must then end elsewhere.
     - tests/test_constraints.py
       ``test_a_state_in_which_the_pin_cannot_move_q_fails``.
   * - S5
     - The cost figures of the plan could not be reproduced from its own
       numbers.
     - low
     - The plan now gives the state tables of each cell and the cost of
       the full dfrtp_4 run.
     - doc/searches.rst, Cost.
   * - S6
     - The clear arc's thresholds were written as numbers.
     - low
     - Wording. The deck reads the kit library's thresholds, as every
       delay deck does.
     - stela/spice/decks/ff_clear.sp.j2.
   * - S7
     - The leakage states did not fix the order of the clock and the other
       inputs.
     - low
     - Already so in the state deck: the clock is at the state's level
       from 1.11 ns, the other inputs move at 1.6 ns, and Q of each state
       is read back and compared with the state.
     - tests/test_measure.py (output level just inside and outside).
   * - S8
     - Found after the review by signoff's arcs check on the first dfrtp_4
       library: removal_rising at CLK 10 ps, RESET_B 0.65 ns was written
       as 398.1 ps, and the cell still failed at 418 ps starting from a
       held reset. The search stored 0 with a clock pulse and asserted
       RESET_B after it; started from a held reset the same search gives
       470.2 ps.
     - high
     - Built. A state whose side levels assert the clear with the cleared
       value stored skips the store: its inputs hold their levels from the
       start and no clock pulse comes before the measured edge. Recovery
       and removal were searched again on both netlists.
     - tests/test_constraints.py
       ``test_recovery_starts_from_a_held_reset_with_no_store_pulse``;
       signoff's arcs check on the committed library; the removal second
       simulation (stela/verify/constraintchecks.py).

Review of the cheaper searches
------------------------------

doc/searches.rst, with the fast store, the shared reference, the two passes
and their start guesses, was read by one fresh reviewer who saw only the
specification and that document. The reviewer ran five short ngspice decks
on the kit's plain netlists (dfrtp_4 removal from a held reset, dfxtp_1's
reference at two offsets and a trial's time steps, dlxtp_1's D-to-Q against
D slew) and reasoned the rest. It reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - dfrtp_4 removal at slow RESET_B: just below the removal, Q leaves its
       rail 0.7 to 1 ns after the clock, once RESET_B's slow ramp has passed
       the cell's threshold. A keep window that closes before then passes a
       failing trial.
     - high
     - Built. A keep trial's window also lasts until t_settle after its
       data ramp has ended. The deck's window already ran t_settle past the
       reference's Q 90 % time counted from the later edge, and the longer
       window moved no removal or keep hold by more than 0.1 ps at seven
       points of dfrtp_4 (a probe run of 2026-12-21, not kept).
     - The layout macro stela/spice/decks/layout.j2, shared by the search
       and proof decks; the removal table in the CI sample.
   * - C2
     - The audit refused two references in one row, while the plan gave the
       latch's setup a reference a point, so one of the two could not hold.
     - medium
     - Stated. A transparent table makes every point a row of its own, so
       each point keeps its own reference and the audit's rule holds.
     - doc/searches.rst, Reference runs. The latch is not yet covered
       (``stela:liberty:sky130_fd_sc_hd__dlxtp_1/tt/present``).
   * - C3
     - The plan judged capture trials by pushout in a run that names
       pass-fail.
     - medium
     - None needed in the decks, where a capture trial is held to the
       pushout limit only when the run names pushout; the plan did not say
       so. A hold entry is the larger of its keep and capture states by
       design, and F3 is caught on the setup tables, whose states are all
       capture.
     - tests/test_decks.py ``test_setup_search_closes_under_both_criteria``;
       F3 in both signoff runs.
   * - C4
     - The plan did not say what a failed state gives a written entry, nor
       how a start guess treats a failed coarse point.
     - medium
     - Stated. An entry with a failed state is a failure (``worst``). A
       start guess never refers to a failed answer, the interpolation of a
       subgrid cell with a failed corner gives none, and the point then
       takes the fixed guess of its kind.
     - tests/test_measure.py ``test_failed_side_state_leaves_the_entries_empty``,
       tests/test_starts.py ``test_a_failed_answer_is_never_referenced`` and
       ``test_a_missing_corner_gives_no_guess``.
   * - C5
     - The first step is half the previous point's miss whatever guess this
       point uses, so a row's first point (interpolated, 7 to 12 ps off)
       starts with the parallelogram's small step and the next point with
       a large one, an estimated 25 % more trials in those two points.
     - low
     - Not adopted. The first step follows the rule of the Stela
       architecture (Constraint search), half the miss of the deck's
       previous guess, and the audit checks it. The transients a point are
       measured with it in reports/bench_tt.md.
     - reports/bench_tt.md.

Review of the model library
---------------------------

Every deck now reads the corner's section of the kit library through a
library of its own under build/models, with the section's includes made
absolute (README, Flow). One fresh reviewer read that change with the
specification only. It compared the raw binary output of a dfxtp_1 transient
and operating point with the kit's library and with the section library at
tt, ss and tt_mm (identical to the last bit, 8.27 s against 1.20 s of load)
and walked the include tree of every section. It reported three faults.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ngspice looks a relative include up in its working folder before the
       folder of the file that names it. Started from another folder whose
       ``../../models`` held another section, a deck read that one with no
       warning, and a hasher that resolved the path from the deck's folder
       would have keyed the wrong file.
     - medium
     - None needed in the flow. The pool always starts ngspice in the deck's
       own run folder, ``build/run/DECK``, from which both the deck's
       relative paths and the cache key's walk resolve, and the walk follows
       every nested include from the folder of the file that names it.
       A deck run by hand from elsewhere is not a project run.
     - tests/test_pool.py ``test_included_model_changes_key`` and
       ``test_library_section_is_resolved``.
   * - M2
     - Two processes writing the section library at once could leave a
       half-written file, and a stale file could give a cache hit.
     - low
     - None needed. The library is written only in the process that renders
       the decks, to a temporary file that replaces it in one step, and is
       rewritten whenever its text would differ. A half-written file made
       ngspice exit with an error in every cut the reviewer tried, and a
       failed run is never a trial. The key holds the library's text, which
       names the kit's file, and every model file it includes.
     - tests/test_decks.py ``test_section_library_reads_the_kit_models_of_its_section``.
   * - M3
     - The kit's ``mc`` section includes none of the corner files, so
       ``sky130_fd_pr__special_nfet_01v8`` is undefined and a flip-flop
       fails to simulate with it, copied or not. ``set rndseed`` in
       .spiceinit did not repeat a run, ``.option seed`` in the deck did.
     - low
     - For the Monte Carlo release: use the ``tt_mm`` section with the
       mismatch switch, and give the seed in the deck text so that it enters
       the cache key.
     - Not yet covered (``montecarlo:present``).

Review of the proof of every cell
---------------------------------

The proof of every cell on both netlists, the refinement rules as built
(stela/verify/refinement.py) and the closing rule of the bisection for a
capture judged by pushout (doc/searches.rst, Passes and start guesses)
were read by one fresh reviewer who saw only the specification, the
Stela architecture and a description of the change. It found nothing wrong
with the refinement rules and reported eight faults in the change.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plain proof read build/plain/netlists/CELL.spice, the copy that
       the searches characterise, so a bad cut or a fault planted in that
       copy would pass both the search and its proof.
     - high
     - Built. The plain library is proved on the kit's SPICE file of the
       whole library, read in place (stela/verify/proof.py
       ``reference_netlist``); the extracted one stays on signoff's own
       extraction.
     - tests/test_proof.py
       ``test_plain_reference_is_the_kit_file_read_in_place``.
   * - P2
     - The log audit did not check the new closing rule, so a deck that
       closed a pushout capture far from its limit would be written and only
       the pushout property, which takes the whole cell out, would see it.
     - medium
     - Built. A closed point echoes the limit its closing rule held
       CK-to-Q to (``limit_ps``, nan for a keep state or the pass-fail
       criterion), and the audit fails a closed point whose passing end lies
       more than 1 ps under it with a bracket wider than 1/32 ps as an
       unclosed bracket. A closed point without the field, or with a
       garbled one, fails the log.
     - tests/test_search.py ``test_pushout_capture_closes_near_its_limit``
       (each bound just inside and just past),
       ``test_closed_point_without_its_limit_raises`` and
       ``test_garbled_limit_raises``.
   * - P3
     - The settings study accepts a jitter up to 0.05 ps, larger than the
       least bracket of 1/32 ps, so a setting that passes the study could
       choose a passing end by noise.
     - medium
     - Not changed. The chosen settings measured at most 0.0121 ps of
       jitter in the study, under the least bracket; the study's bound
       stands as it is, and the study was not run again.
     - reports/jitter_tt.md (the chosen setting's jitter).
   * - P4
     - The extra trials of the closing rule are not in the cost budget.
     - medium
     - Measured. On the make lib run of 2026-12-21 the first searches took
       2103 transients for dfxtp_1's 294 points on the extracted netlist
       (2062 before), 2926 for dfrtp_4's 392 (2874), and 2829 on dfrtp_4's
       plain netlist (2779), about 2 % more. A secant step on the passing
       side was not built.
     - The measurement files' search cost (lib/VARIANT/tt/measure).
   * - P5
     - The latch's D setup_falling under pushout will be as steep and would
       close at 0.25 ps.
     - medium
     - The rule applies to every capture judged by pushout, which the
       transparent tables of the latch work will be; they are not built.
     - Not yet covered (``stela:liberty:sky130_fd_sc_hd__dlxtp_1/tt/present``).
   * - P6
     - Where the pushout property is checked was not stated: at midpoints
       a 2 ps bound on CK-to-Q would need 0.07 to 0.2 ps of offset, and in a
       table written as the worst over states the other states lie far
       under the limit.
     - medium
     - Built that way. The property is checked at the index points of the
       setup and recovery tables only, in the side state that sets S
       (README, Verification of the constraints).
     - tests/test_proof.py
       ``test_recovery_from_a_held_reset_is_proved_with_its_property`` and
       the property tests.
   * - P7
     - The estimated error that ranks new index values under the limit and
       stands on the pending list has no defined source.
     - medium
     - Defined: S less the offset where CK-to-Q crosses the pushout limit on
       a straight line through the two trials of the state that sets S
       (reports/constraints_tt.md gives the definition). A miss without an
       estimate ranks first. Searching every missed midpoint was not built.
     - tests/test_refinement.py
       ``test_new_value_keeps_the_largest_error_that_asks_for_it`` and
       ``test_limit_keeps_the_largest_error_whatever_the_order``.
   * - P8
     - The slope of CK-to-Q near the boundary was measured on one row only,
       so a steeper point could close at the least bracket and still miss
       the property.
     - low
     - Measured where it matters: the property is checked at every index
       point of every setup and recovery table on both netlists, and none
       missed in the make lib run of 2026-12-21.
     - reports/constraints_tt.md, worst property per table.

Review of the scan and enable flip-flops
----------------------------------------

sdfxtp_1 and edfxtp_1 in the flow, the pushout property confined to
capture states, the data pin's capacitance in both clock phases, dfrtp_4's
clear energy, the side pins' energies and the new second simulations were
read by one fresh reviewer who saw only the specification, the Stela
architecture and a description of the change. It reported ten findings.
The side pins' capacitance (SE3) was then measured in a probe run and
changed.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SE1
     - The change gives no measured CI time with both new cells, and the
       sample of every state table with its proofs may not fit in 60
       minutes on two cores.
     - high
     - Measured: the README gives every step's time on two cores.
     - README.md (CI), the run of .ci/run named there.
   * - SE2
     - An edge of SCD with SCE high, of SCE with D and SCD apart, or of DE
       with D and Q apart flips the master with Q quiet, and the side pins'
       tables hold quiet edges only, so every scan shift is charged short
       by a master flip.
     - medium
     - Not built. The tables stay the quiet edges that the input rule
       defines (doc/energy.rst, Side pins); a ``when`` table for each
       steering state would charge the flip.
     - Not yet covered (``energy:side-master-flip`` on signoff/pending).
   * - SE3
     - A side pin's capacitance was the greatest over its quiet states, so
       SCD with SCE high, its scan use, was left out. A probe run of
       2026-12-21 found SCD drawing about 15 % more there, SCE 6 % and DE
       3.5 %, in either clock phase.
     - medium
     - Built. A side pin's rise_capacitance and fall_capacitance are the
       greatest over every state whose edge leaves Q at its level, the
       steering states included, with charge windows that end 3 ns after
       the ramp (doc/energy.rst, Side pins). The energy tables are
       unchanged.
     - tests/test_energy.py (the state sets of SCD, SCE, DE and RESET_B,
       the greatest in both orders, a steering state whose Q moves); the
       ``sdfxtp_1_scd_capacitance`` and ``sdfxtp_1_sce_capacitance`` second
       simulations in reports/handchecks_tt.md, and
       ``edfxtp_1_de_capacitance`` in tests/test_handchecks.py until
       edfxtp_1 is in the library. The DE check's 5 % bound cannot see a
       library written from the quiet states alone (3.5 %).
   * - SE4
     - D's capacitance on the two new cells might be taken with its path
       deselected (DE low, SCE high).
     - medium
     - Not changed. The delay deck holds the store's side levels, SCE low
       and DE high, so D drives the master in both clock phases.
     - tests/test_delays.py
       ``test_the_data_pin_is_selected_in_the_delay_and_capacitance_deck``.
   * - SE5
     - In a table of capture and keep states the pushout property is asked
       only where a capture state sets the written value, so a fault that
       shrinks the capture states goes unseen wherever a keep state sets
       it.
     - medium
     - Not changed. The property judges the written value, and a keep
       state that sets it has no CK-to-Q to push out. The capture states'
       own values are not written, and the two-trial proof at S + 2 ps
       still needs every state to pass. The bound is 2 ps
       (stela/spec.toml); the description read by the reviewer gave 1 ps
       in error.
     - tests/test_proof.py
       ``test_property_is_asked_only_where_a_capture_state_sets_the_value``.
   * - SE6
     - dfrtp_4's clear energy is written from the CLK high state, so a clear
       with CLK low is charged a master flip that it does not make, and the
       flip back after a clear with CLK high is charged to no table.
     - medium
     - Not built: a ``when`` group for each clock level would charge both
       right.
     - Not yet covered (``energy:clear-master-flip`` on signoff/pending).
   * - SE7
     - A keep state of SCE setup names no reference run, and a reference
       taken from another run could end the window before a late Q move.
     - medium
     - Not changed. A keep state without a named reference runs its own
       layout with the opposite value stored, and a state whose reference
       would not move Q must name a capture state or is refused
       (doc/searches.rst, Reference runs).
     - tests/test_constraints.py
       ``test_a_keep_table_that_never_moves_q_must_name_its_reference`` and
       ``test_de_keep_reference_is_de_high_with_d_opposite_to_q``.
   * - SE8
     - A state whose bracket cannot close might be left out of the worst
       over the states, giving a number from the others.
     - medium
     - Not changed: an entry with a failed state is a failure, and the cell
       is not written.
     - tests/test_tables.py ``test_worst_fails_if_any_side_fails`` and
       ``test_worst_failure_reason_does_not_depend_on_order``;
       tests/test_measure.py ``test_failed_side_state_leaves_the_entries_empty``.
   * - SE9
     - DE setup fall, the one table whose reference comes from another
       table, has no second simulation, and the checked point is the
       middle of the grid only.
     - low
     - Built for DE setup: its rise and fall at the middle point, the fall's
       keep states against the run of the DE setup rise state they name.
       Other index points are not checked.
     - tests/test_constraintchecks.py (the fall's references and the
       exchange of rise and fall). The checks join
       reports/constraintchecks_tt.md with edfxtp_1's library
       (``stela:liberty:sky130_fd_sc_hd__edfxtp_1/tt/present``).
   * - SE10
     - The kit medians of the new cells are not given, and the faults are
       not run again after arcs were keyed by pin.
     - medium
     - Measured: both signoff runs judge the whole written library with
       the four faults, and reports/kit_tt.md gives each table's median.
     - reports/kit_tt.md; the signoff runs named in the README.
