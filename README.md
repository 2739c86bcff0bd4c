# Stela

Stela characterises the sequential cells of sky130_fd_sc_hd (flip-flops, latches and clock gates) from their transistor netlists with ngspice, and writes Liberty that OpenSTA and Yosys read. Setup and hold are found by bisection inside ngspice decks, delays, slews, energy, pin capacitance and leakage are measured directly, and every table value comes from our own simulation. The design is described in the Stela architecture document, and doc/design_review.rst lists the findings of the design review with their fixes.

## Quick start

On a fresh machine with the tools below on the PATH and `PDK_ROOT` pointing at the open PDKs:

```
make lib     # characterise the default cells (dfxtp_1, dfrtp_4 and sdfxtp_1) at tt and merge the libraries
make test    # create the virtual environment, make the netlists and run the tests
```

Both create `.venv` and install the package with its test extras, so nothing else has to be installed by hand. `make lib` writes `lib/extracted/tt/` and `lib/plain/tt/` and the reports in `reports/`. It was not timed from an empty cache in one run: on eight cores (run of 2026-12-21), the searches, proofs and two refinement rounds of both cells on both netlists took about 40 minutes of wall time in two chains of four runs each, 3.83 core-hours in all (reports/constraints_tt.md), and a run that finds every deck in `build/cache/` takes a few minutes.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, with `libs.tech/combined/sky130.lib.spice` |
| OpenSTA (`sta`) and Yosys | read every written library in the tests and in sign-off |
| Magic | the C-only extraction behind `signoff extract` |
| `signoff` | the project's sign-off, see below |

`signoff` is a tool the project needs. It re-simulates the written libraries against the transistor netlists, compares them with the kit's tables and plants our faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, which is how unfinished cells and parts are carried.

## Flow

| Step | Command | Output |
|---|---|---|
| netlists | `make netlists` | `build/extracted/netlists/CELL.spice` (a hash-checked copy of `signoff extract`'s netlist) and `build/plain/netlists/CELL.spice` (the kit's subcircuit) |
| characterise | `stela characterise --variant extracted CELL` | `build/VARIANT/measure/tt/CELL.json` |
| prove and refine | `python -m stela.verify.proof --refine --variant VARIANT CELL` (every cell, both netlists) | the measurement file with any added index points, `build/VARIANT/proof/tt/CELL.json` and its summary, committed as `lib/VARIANT/tt/proof/CELL.json` |
| both criteria | `stela characterise --criterion pass-fail --searches-only` | `build/extracted/measure/tt/pass-fail/CELL.json` |
| Liberty | `stela liberty`, `stela merge` | `build/VARIANT/lib/tt/CELL.lib`, merged into `lib/VARIANT/tt/stela_sky130_fd_sc_hd__tt.lib` |
| reports | `python -m stela.report.constraints`, `python -m stela.report.energy`, `make handchecks`, `make clearchecks`, `make layout`, `python -m stela.report.kit`, `python -m stela.verify.jitter` | `reports/constraints_tt.md`, `reports/energy_tt.md`, `reports/handchecks_tt.md`, `reports/clearcheck_tt.md`, `reports/layout_tt.md`, `reports/kit_tt.md`, `reports/jitter_tt.md` |
| benchmark | `make bench` (`PREVIOUS=REV` measures that commit's code as well) | `reports/bench_tt.md` |
| CI sample | `make sample`, `make proof-sample`, `make compare` | dfxtp_1 at 3 by 3 points of the full index, and dfrtp_4 and sdfxtp_1 each at the one delay and constraint point its description names, on the extracted netlist, with every constraint table proved at those index points on signoff's netlist (with the pushout property where a capture state sets a setup or recovery value); the plain delay tables at the same points; all compared with the committed library |
| sign-off | `make signoff` | `build/signoff/stela/` and `build/signoff/stela_plain/` |

`make lib` runs every step up to the reports in that order (the jitter study and the benchmark are run by hand). Constraint tables are searched as doc/searches.rst describes. A trial stores its value and sets every input's level at the fastest index slew, so only the measured clock and data edges carry the point's slews. A table is searched in two passes of one deck each, the 3 by 3 subgrid first and then every other point, each starting from answers already found, and the points of one clock slew share one relaxed reference. The cells with inputs beside the clock and the store pin (dfrtp_4, sdfxtp_1 and edfxtp_1) drive every input as a ramp altered inside the deck's loop, a keep table that never moves Q takes a named capture state as its reference, and a table whose side levels hold the reset starts from a held reset with no store pulse. `stela characterise` runs all the cells of one call through one pool of decks, and with `--delay-only --arc TIMING_TYPE` it times one asynchronous delay arc (a clear or a preset) again into the measurement file already in `build/`, leaving every other figure as it was (dfrtp_4's committed clear tables were timed so on 2026-12-22).

Decks are Jinja2 templates in `stela/spice/decks/`. Every deck reads the corner's section of the kit's `libs.tech/combined/sky130.lib.spice` through a library of its own, `build/models/sky130_tt.lib.spice`, which `stela/spice/deck.py` writes from that section with its includes made absolute, so that it reads the kit's own model files. ngspice reads every section of a library file when a deck asks for one, which took about 4.5 s of each deck's load, while the section alone loads in about 0.3 s; a search deck and a test deck gave the same output to the last digit with either (tests/test_decks.py `test_section_library_simulates_to_the_same_digits`). signoff reads the kit's library itself. A constraint deck loads the models once and searches many points. Runs go through joblib (`--jobs N`, two by default) with one ngspice thread each, and results are cached in `build/cache/` under the SHA-256 of the deck, every file it reads and the ngspice version. ngspice can abort a transient (`Timestep too small`), and the measures after it would then miss and read as failing trials. Every deck therefore checks after each transient how far it got. A transient that stopped before the last time it measures is run once more with the gear method and half the step (a `STELA RETRY` line), one that stopped later is noted (`STELA LATE`), and a second stop fails the deck, as does any abort that no such line accounts for. ngspice can also give up on the very last step of a run, 8e-23 s short of its stop time, which a deck reads as a run that ended, so no line accounts for the abort and the deck fails. Every deck therefore carries a second text that differs only in that it reports a run stopping short by any amount on a STELA LATE line; a deck that fails on an unaccounted abort is run once more as that text and judged afresh (five proof decks of the first refinement round of dfxtp_1 needed it). Failed decks are never cached, and the measurement and proof files count the retried transients and the decks run a second time. Every input ramp reaches its pin through 1 ohm, because an ideal source on the pin aborted transients at the ramp's corners at a 1 ps maximum step.

Constraints are searched with Q loaded by the smallest index load (0.5 fF) and converge to a bracket of 0.25 ps. The constraint decks (search, proof and fine search) run at reltol 1e-6 with a 5 ps maximum step and the trapezoidal method ([simulator.constraint] in `stela/spec.toml`). The settings study in reports/jitter_tt.md chose them from 40 settings as the one with the fewest time steps whose jitter is under 0.05 ps and whose pushout offset lies within 0.125 ps of a 0.25 ps step's at the four corner slew pairs. The delay, clear and energy decks keep reltol 1e-3 and a 1 ps step ([simulator]), and so do the constraint second simulations. abstol is 1e-10 in both, 100 times ngspice's default, because at 1e-12 the branch current of a quiet supply failed to converge at clock corners and aborted transients at a 1 ps step. The leakage decks solve an operating point and do not use it. Offsets reach the deck through ngspice's six-digit `$&` substitution, so an edge is placed to 0.01 ps below 10 ns.

Energy and leakage follow doc/energy.rst. An output's rise_power and fall_power is the supply energy of the clock edge that switches it and of the clock's next falling edge, less the clock pin's own rise_power and fall_power at that slew, less leakage, less C_load * Vdd^2 / 2; an input pin's is its own edge with every output quiet, the greatest over the stored levels, and D has one table for each clock level (`when`), the one with the clock high carrying the master's flip at the next falling clock edge. Every edge of the energy deck (`stela/spice/decks/ff_energy.sp.j2`) has a slot of its own, and its window closes at the first end where Q is within 0.1 % of its rail and the energy moves by less than 0.1 fJ over a further 0.5 ns, at most 20 extensions ([energy] in `stela/spec.toml`; the energy decks take a 5 ps maximum step, which moved no event by more than 0.018 fJ from 1 ps in the study of reports/energy_tt.md). Leakage is the DC supply power of each stored state at gmin 1e-15 ([leakage]); at the timing decks' 1e-12 the gmin current was about 80 % of a state's leakage. Both signoff configurations run at the same gmin (`[spice] options`), so that signoff's leakage and energy checks judge the same quantity.

The default criterion is pushout (f = 0.10, t_settle = 0.5 ns, both in `stela/spec.toml`). `--criterion pass-fail` selects the other one per run and writes under its own name. The committed libraries name the criterion and the simulator settings in their header comment, next to the command that made them. Each flop hold is searched twice, with Q already at the captured value (it must stay quiet) and with Q at the opposite value (it must move, within the pushout limit), and the larger hold is written. A trial is judged when Q has had t_settle beyond the later of the reference run's Q 90 % time and the end of the clock ramp.

## Verification of the constraints

Each written setup, hold, recovery and removal S is proved by two trials in decks of their own (`stela/spice/decks/ff_proof.sp.j2`, one deck a state table and round, laid out as the search decks are by the same macro, `stela/spice/decks/layout.j2`, with every input driven as in the search deck): S + 2 ps must pass in every side state and S - 2 ps must fail in at least one. The extracted library is proved on signoff's own netlist (`build/extracted/CELL.spice`), the plain one on the kit's SPICE file of the whole library, both read in place and never the characterised copy. The trials report raw observations only, and `stela/verify/proof.py` judges them by the criterion with f from `stela/spec.toml`. At the index points of the setup and recovery tables the pushout property is checked too, in the side state that sets S: CK-to-Q at S must lie within 2 ps of (1 + f) times the relaxed CK-to-Q, and a trial that does not capture is a miss.

`make lib` proves every index point and every midpoint of every cell on both netlists, halfway along each axis and at the centre of each cell, so the last interval of both axes is among them (`stela/verify/refinement.py`). A midpoint that misses adds its index value on the axis that misses: a centre adds the clock value where only the midpoints on its cell's clock-axis sides miss, the data value where only those on its data-axis sides miss, and both otherwise. The new rows and columns are searched, starting from the table interpolated there, and proved, and rounds go on until every point holds, at most 4 rounds and 25 index values an axis (`stela/spec.toml`); where more values are wanted than fit, those whose midpoints carry the largest estimated error go first. A miss at an index point is no sign of a coarse grid, so it stops the cell's refinement at once. A cell with an index-point miss, or with a table that still misses after the last round, is left out of the merged library by `stela merge`, which reads every cell's committed proof summary, and stands on `signoff/pending` with its worst proof error; `python -m stela.report.pending` fails CI on such a row. The CI sample and the fault builds prove their index points without refining.

| Planted fault | Patch | Build | Caught by |
|---|---|---|---|
| setup and hold exchanged (F1) | tests/faults/setup_hold_exchanged.patch | `make relib` | signoff's arcs |
| dfrtp_4 D setup_rising rise and fall constraints swapped (F2) | tests/faults/rise_fall_swapped.patch | `make relib` | signoff's arcs |
| pushout fraction scaled by 1000 in the search code (F3) | tests/faults/pushout_fraction_scaled.patch | `make sample-searches ARCS=setup_rising` | `make proof-sample ARCS=setup_rising` (pushout property) |
| a dfxtp_1 master-latch pfet with twice its length in the characterised copy (F4) | tests/faults/master_latch_length.patch | `make sample-searches ARCS=setup_rising` | `make proof-sample ARCS=setup_rising` (two-trial proof) |

`make handchecks` compares figures that signoff judges only roughly with second simulations of our own, in decks of their own (reports/handchecks_tt.md): the pin capacitances against a known capacitor in the same deck; Q's rise_power and fall_power at CLK 10 ps and 9.0 fF, and CLK's and D's tables at 10 ps, from copies of the cell on one clock with fixed 5 ns windows (within 5 % or 0.3 fJ, which catches a factor of 2, a missing C_load * Vdd^2 / 2 and the clock's share counted twice, with the margins in the report); and the leakage of state CLK&!D&Q from a transient held for 100 ms at gmin 1e-15, itself checked against an operating point in every state (within 10 %). D's capacitance is checked with CLK high and with CLK low, against the greater, which the library writes. For dfrtp_4 the same report checks RESET_B's capacitance against a known capacitor, RESET_B's rise_power and fall_power at the middle slew in the three states where its edges leave Q and the master alone, Q's fall_power related to RESET_B (the clear) in both side states of the clear arc, and two leakage states with RESET_B low and high. For sdfxtp_1 it checks the rise_power and fall_power of SCD and SCE at the middle slew, and their capacitances in quiet states and in the states where the pin steers the master, against the greatest; the same checks of edfxtp_1's DE are built and join the report with its library. `make constraintchecks` (reports/constraintchecks_tt.md) tries the written value of dfrtp_4's recovery and removal, and of sdfxtp_1's SCE setup (rise and fall) at the middle index point in a deck of its own, in every side state, at S + 2 ps, where every state must pass, and S - 2 ps, where one must fail; an exchange of recovery and removal moves recovery by hundreds of ps, and an exchange of a table's rise and fall is caught for SCE setup. Targets for edfxtp_1's DE setup and hold are built and tested on a case library, and join the Makefile with edfxtp_1's library. Its layout is its own (a 1 ns store pulse, a 2.5 ns clock low phase) with the store and level moves at the fastest slew, and it keeps the delay decks' settings, so it differs from the search in layout and numerics alike. `make layout` (reports/layout_tt.md) checks the trial layout itself: the answer against the clock low phase at seven points, the fast store against one at the point's own slews, and a row's shared reference against each point's own. `make clearchecks` (reports/clearcheck_tt.md) times dfrtp_4's clear arc on both netlists at RESET_B 0.01 ns and 0.551157 pF with CLK low, in a deck of its own whose stored 1 has been held 640 ns with Q within 0.1 % of its rail, against the written cell_fall and fall_transition within 5 % or 2 ps. reports/constraints_tt.md also holds one written setup against a search closed to 0.05 ps and, for every table with several side states, the state that set each entry, and reports/kit_tt.md the constraint errors against the kit, normalised by our CK-to-Q.

## Results

From `signoff run signoff/stela.toml` and `signoff run signoff/stela_plain.toml` on the committed libraries of dfxtp_1, dfrtp_4 and sdfxtp_1, run on 2026-12-22 after dfrtp_4's clear arc was timed again (details in reports/kit_tt.md):

| Library | Median error of delays and slews against the kit | dfxtp_1 | dfrtp_4 | sdfxtp_1 | Bound |
|---|---|---|---|---|---|
| extracted | 4.00 % over 686 entries | 5.07 % | 2.82 % | 4.53 % | 10 % |
| plain | 20.79 % over 686 entries | 24.81 % | 19.81 % | 25.30 % | 25 % |

The plain netlists carry no wiring capacitance, while the kit's tables were made from extracted netlists, so the plain delays run fast. The bound is set on the whole library's median, which holds; dfxtp_1's plain tables alone sit close to it (24.81 %) and sdfxtp_1's alone lie past it (25.30 %). The bound has not been widened. The delay, slew, energy and leakage tables are the same to the last digit as before the constraint decks changed, except dfrtp_4's clear arc, which is now timed with Q settled at its rail (doc/searches.rst, The clear arc). signoff puts the constraints of the extracted library 9 % from the kit's at the median and those of the plain library 28 %, at every index point of the refined tables (its runs of 2026-12-22 with sdfxtp_1; 8 % extracted with dfxtp_1 and dfrtp_4 alone, 11 % on their 7 by 7 tables before), and does not judge them; reports/kit_tt.md gives them as a share of our CK-to-Q at the kit's points, where every dfrtp_4 entry lies within 10 % (removal -6.4 % at the median, recovery +3.3 %).

The constraint tables were searched again on the new decks (`make lib` of 2026-12-21). reports/constraints_tt.md gives each table's largest change from the tables of commit f835bd2. Setup and removal moved by less than 1 ps everywhere. The holds that capture with Q at the other rail moved by up to -12.2 ps (dfxtp_1) and -13.5 ps (dfrtp_4) at fast D slews, because the old layout left the clock low for only 0.5 ns before the measured edge and floating nodes in the master had not settled (reports/layout_tt.md, -56.7 against -68.1 ps at CLK 0.01 ns, D 0.12 ns); the hold falls at D 1.5 ns by up to +1.8 and +4.4 ps, because the old slow level set still ran while the clock fell (1.6 ps on dfxtp_1 in a probe run of 2026-12-21 that was not kept; dfrtp_4's share was not measured apart); and dfrtp_4's recovery at fast RESET_B slews by up to +1.6 ps, because a row now shares a reference further from the clock (`layout:row-relaxed-run`). The plain netlist moved by at most 1.2 ps.

dfrtp_4 (extracted netlist): D setup_rising rise and fall differ most at CLK 0.1225 ns, D 1.5 ns (220.0 against 623.8 ps), which is the CI sample's constraint point. Recovery runs from -447.7 to 360.4 ps and removal from 275.3 to 899.2 ps over the 7 by 7 grid, both searched from a held reset (doc/searches.rst). RESET_B to Q cell_fall is the larger of the clock low and the clock high at every point; the two differ by less than 5 ps up to RESET_B slews of 0.28 ns and by up to 50 ps at 1.5 ns with the larger loads, where the clock low is slower. RESET_B's capacitance is 3.77 fF, its rise_power and fall_power at 10 ps -4.98 and 6.02 fJ, and the twelve leakage states run from 16.3 to 28.5 pW. The hand checks of RESET_B's capacitance and energy and of two leakage states, and the second simulations of recovery and removal at the middle point, pass. The second simulation of the clear arc (`make clearchecks`, run of 2026-12-22) gives 820.01 ps at RESET_B 0.01 ns and 551 fF with CLK low, against a written 824.20 ps that the clock high sets (+0.51 %), and 727.08 ps on the plain netlist against a written 726.74 ps (-0.05 %).

sdfxtp_1 (extracted netlist, `make lib` of 2026-12-21 and 2026-12-22): all 1372 searches of its 28 side-state tables closed on each netlist, at 1.43 core-seconds a point. Its written tables are the worst over the states, and reports/constraints_tt.md gives the state that set each entry. SCD's capacitance is 1.95 fF and SCE's 4.22 fF, taken in the states where the pin steers the master (SCD with SCE high), which draw 15 % and 6 % more than the quiet states (doc/energy.rst, Side pins). signoff judges D's table by the D edge alone, as for dfxtp_1, and the item stands on `signoff/pending` with a reason starting `tool:`. The second simulations of SCD's and SCE's energy and capacitance and of both SCE setup tables pass. edfxtp_1's searches closed on both netlists and its sample proves, but its refinement had not ended when the library was written, so it stands on `signoff/pending`.

Energy and leakage of dfxtp_1 (extracted netlist, `make lib` of 2026-12-21, reports/energy_tt.md and reports/kit_tt.md): Q rise_power at CLK 10 ps, 0.5 fF is 19.79 fJ against the kit's 17.76 fJ (+11.4 %, against the 10 % that the energy work set; 0.75 fJ of it is the closing CLK fall's share, which the kit's tables do not carry, and the miss stands on `signoff/pending` as `kit:energy`), and Q fall_power 20.34 fJ against 19.06 fJ (+6.7 %). Over the kit's 49 points our Q tables are 4.6 % (rise) and 3.8 % (fall) above the kit's at the median, and the CLK tables 6.7 %. D differs by definition: the kit's D tables hold the input stage alone (-0.43 and 5.47 fJ at 10 ps), while ours carry the master latch's flip that a D change causes, 13.2 and 17.5 fJ with CLK low and 13.4 and 21.1 fJ with CLK high, where it comes at the next falling clock edge. Every leakage state is the DC power at gmin 1e-15, from 10.13 to 20.48 pW, equal within 0.03 % to signoff's own figure for the two states it simulates; the kit gives 8.0 to 9.2 pW, which is not a bound here. All four second simulations (capacitance, Q energy, CLK and D energy, leakage) pass. signoff judges D's table by the D edge alone (5.19 to 5.44 fJ) and so fails it; that item stands on `signoff/pending` with a reason starting `tool:`.

Every constraint table of the three cells is proved on both netlists and refined until every point holds (`make lib` of 2026-12-21, and its runs for sdfxtp_1 that ended on 2026-12-22, reports/constraints_tt.md). dfxtp_1 and dfrtp_4 took two refinement rounds of the four allowed, and sdfxtp_1 all four; no index point missed. sdfxtp_1's SCE tables, the worst over four side states each, bend where the state that sets them changes, so they took the most index values, and its extracted SCE setup reached the limit of 25 on the CLK axis:

| Cell | Netlist | Proved points, all held | Index values, CLK by pin | Worst two-trial estimate ps |
|---|---|---|---|---|
| dfxtp_1 | extracted | 1764 | setup 11 by 12, hold 10 by 11 | +1.99 (hold fall) |
| dfxtp_1 | plain | 1436 | setup 10 by 10, hold 9 by 11 | -1.96 (setup rise) |
| dfrtp_4 | extracted | 3244 | setup 11 by 11, hold 10 by 12, recovery 16 by 14, removal 16 by 11 | -1.99 (hold fall) |
| dfrtp_4 | plain | 2832 | setup 10 by 10, hold 9 by 11, recovery 14 by 12, removal 16 by 13 | -1.91 (setup rise) |
| sdfxtp_1 | extracted | 9848 | D setup 11 by 11, hold 10 by 12; SCD setup 11 by 10, hold 10 by 11; SCE setup 25 by 24, hold 14 by 18 | +2.16 (SCE setup fall) |
| sdfxtp_1 | plain | 8400 | D setup 10 by 11, hold 9 by 11; SCD setup 10 by 10, hold 9 by 10; SCE setup 16 by 20, hold 17 by 24 | +1.98 (D setup fall) |

sdfxtp_1's searches, proofs and four rounds took 8.18 core-hours on the extracted netlist (0.55 searches, 5.48 proofs, 2.16 refinement searches) and 7.64 on the plain one, in about three hours of wall time on three cores each beside other runs. The searches, proofs and refinement of dfxtp_1 and dfrtp_4 took 3.83 core-hours of ngspice runs (the report's cost section), against about 24 core-hours that dfxtp_1's searches, proofs and one round took on the extracted netlist alone on the first decks (runs of 2026-12-20 and 2026-12-21); the same work now took 0.63 core-hours, a ratio of about 0.026, with fewer points as well as cheaper ones, since a midpoint now adds its value only on the axis that misses. The core-seconds were measured with eight runs sharing the machine's eight cores. All 42 index points of the CI sample held, 36 of dfxtp_1 and 6 of dfrtp_4. A setup closed to a 0.05 ps bracket (CLK 0.1225 ns, D 0.01 ns) agreed with the written 35.548 ps.

## Cost of a point

`make bench PREVIOUS=f835bd2` measures one whole table (dfxtp_1's setup_rising rise_constraint, 7 by 7, from an empty cache) and the proofs of its CLK 0.1225 ns row's six midpoints with the code of this commit and of commit f835bd2, one deck at a time on one core, in one run (reports/bench_tt.md, run of 2026-12-21 at commit f323b34):

| Figure | f835bd2 | f323b34 | Ratio |
|---|---|---|---|
| transients a searched point | 13.20 | 7.27 | 0.550 |
| time steps a searched point | 75031 | 9005 | 0.120 |
| core-seconds a searched point | 7.481 | 1.014 | 0.135 |
| transients a proved point | 4.33 | 2.33 | 0.538 |
| core-seconds a proved point | 2.829 | 0.347 | 0.123 |

Transients and time steps repeat exactly. Core-seconds do not: on this machine the same search decks took 1.17, 1.20 and 1.45 core-seconds a searched point in three other runs of the benchmark on 2026-12-21 (commit b98a37b and the work tree after it), while the old code took 9.19 and 9.24, so the ratio of searched points lay between 0.13 and 0.16 and that of proved points between 0.12 and 0.16. Over the library's own tables in `make lib`, a searched point took 7.0 transients (dfxtp_1) and 7.3 (dfrtp_4), against 13.6 on the first build's whole tables, and a proved point of the refined tables 3.3.

A trial stores its value and sets its levels at the fastest index slew, shares its row's relaxed reference, starts from answers already found, and runs at reltol 1e-6 with a 5 ps step, and every deck reads the kit's tt section alone (about 0.3 s of load instead of about 4.5 s more). In the `make lib` of 2026-12-21 the extracted searches took 370 core-seconds for dfxtp_1's 294 points and 662 for dfrtp_4's 392, the refinement's searches 650 for 720 points, and the proofs of the refined tables 1526 for 2980 points, as the measurement and proof files record. That `make lib` was not timed as one run: it ran in three attempts, the first two stopped by the audit's allowance for echoed digits and by ngspice's largest vector, and each took every finished deck of the one before from the cache.

## Tests and CI

`make test` makes the netlists (some tests simulate signoff's extraction) and runs pytest. Test inputs that we write are kept in `tests/cases/`, files from elsewhere in `tests/fixtures/`, and planted faults in `tests/faults/`.

`.ci/run` installs what it uses, runs `make test`, builds the sample afresh, proves every constraint table of the three cells at the sample's index points on signoff's netlist together with the pushout property (`make proof-sample`), runs the second simulations against the committed library (`make handchecks`, where a miss listed on `signoff/pending` is printed and does not fail, `make constraintchecks` and `make clearchecks`), compares the sample with the committed full library (1 % or 0.5 ps), runs both signoff configurations whole (the sample is checked by `[[rebuilt]]`, the four faults above are planted as `[[fault]]` entries), and prints `signoff/pending`. It fails when a proof or the property fails, when signoff fails or when an accuracy check stands on the pending list.

On two cores (`taskset -c 0,1 bash .ci/run` on a fresh clone of commit 1de5df1 with an empty HOME, 2026-12-22) it took 15 min 39 s, within the 60 minutes it is allowed: install and unit tests 2 min 31 s (1448 tests), sample characterisation 5 min 51 s (dfxtp_1, dfrtp_4 and sdfxtp_1 extracted, their delays plain), proofs of the sample 42 s, second simulations 2 min 1 s, recovery, removal and SCE setup 23 s, the clear arc 1 min 27 s, comparison 1 s, signoff on the extracted library 2 min 27 s (of which the four planted faults 2 min 8 s), signoff on the plain library 16 s. With dfxtp_1 and dfrtp_4 alone (commit 274a484) it took 7 min 30 s, and before the cheaper decks (commit 894dea1) 54 min 39 s. No other run used the machine's other six cores during that run.

## Open items

`signoff/pending` lists every cell, arc, corner, fault and part of the specification that is not built yet, each with its reason. dfxtp_1, dfrtp_4 and sdfxtp_1 are characterised so far; edfxtp_1's tables are searched on both netlists, and its refinement had not ended when the library was written.
