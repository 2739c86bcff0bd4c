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
     - Partly built. The searches of a row run inside one deck, which loads
       the models once and starts each point from its finished neighbour.
       The two-trial proof (pass at S + 2 ps, fail at S - 2 ps) is not built
       yet (Stela architecture, Verification).
     - The CI run time on ``taskset -c 0,1``, recorded in the README. The
       two-trial proof is not yet covered (``proof:present``).
   * - DR5
     - The dfxtp_1 setup rise at CLK 0.5 ns bends by 47 ps along D slew over
       1.5 ns. With three points on that axis, interpolation is about 24 ps
       off between points against a 2 ps bound, and nothing looked between
       points.
     - high
     - Constraint axes start at 7 slews (built). Points are then added until
       every midpoint, in both axes and in the last interval, passes the
       two-trial proof at 2 ps (not built yet, Stela architecture, Grids).
     - Not yet covered (``proof:present``).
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
     - Searches run inside the deck and start from the finished neighbour,
       and the audit reports a reversal as a failure, never as convergence
       (built, Stela architecture, Constraint search). The study that sets
       reltol, the maximum time step and the method to keep the criterion's
       jitter under 0.05 ps is not built yet.
     - tests/test_search.py ``test_failures[reversal.txt-reversal]``. The
       jitter study is not yet covered (``jitter:present``).
   * - DR8
     - The dfrtp_4 CLK-to-Q rise at 0.551 pF reaches 90 % 2.4 to 2.7 ns after
       the clock, later than a fixed 2 ns t_settle allows. At ss a fixed 2 ns
       relaxed offset lands on the constraint itself.
     - medium
     - Built. The relaxed offset is the estimate plus two full ramps, and it
       is doubled until CK-to-Q there and at twice the offset agree within
       0.25 ps. The window ends t_settle after the relaxed run's Q 90 % time.
       Header, thresholds and index ranges are read from the shipped Liberty
       of the corner being built.
     - tests/test_search.py ``test_reference_agreement_limit``,
       tests/test_liberty.py ``test_header_of_kit_library`` and
       ``test_header_index_ranges_of_one_cell``. The dfrtp_4 largest-load
       points are not characterised yet
       (``stela:liberty:sky130_fd_sc_hd__dfrtp_4/tt/present``).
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
       (stela/measure.py).
     - Fixed for dfxtp_1, where both states are simulated in the sample and
       in the full library. The two-trial proof on both states is not built
       yet.
     - tests/test_cells.py ``test_flop_holds_have_keep_and_capture``,
       tests/test_tables.py ``test_worst_takes_largest_number``, and the
       dfxtp_1 sample and full tables. The proof is not yet covered
       (``proof:present``).
   * - 2
     - The clock gate's GATE hold fall and the edfxtp_1 DE hold fall were
       judged as keep, which reads them backwards because the passing case
       there is a change of the output.
     - high
     - Both are described as capture, with D different from Q for DE. The
       search audit rejects a log whose passing end lies below its failing
       end as a reversal.
     - The description is fixed. Neither cell is characterised yet.
     - tests/test_cells.py ``test_enable_hold_falls_are_captures`` and
       tests/test_search.py ``test_failures[reversal.txt-reversal]``. The
       tables are not yet covered
       (``stela:liberty:sky130_fd_sc_hd__dlclkp_1/tt/present``,
       ``stela:liberty:sky130_fd_sc_hd__edfxtp_1/tt/present``).
   * - 3
     - An arc that missed its bound was dropped without notice, so the cell
       still linked but carried no check on that arc.
     - high
     - The Liberty writer raises on any missing or failed constraint entry,
       so the whole cell is left out and linking fails where the cell is
       used. A cell left out stands on signoff/pending by name with its
       measured error, and CI fails while an accuracy check stands there.
     - Fixed in the writer.
     - tests/test_liberty.py
       ``test_damaged_measurement_raises[_null_entry-null entry]``.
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
