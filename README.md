# Stela

Stela characterises the sequential cells of sky130_fd_sc_hd (flip-flops, latches and clock gates) from their transistor netlists with ngspice, and writes Liberty that OpenSTA and Yosys read. Setup and hold are found by bisection inside ngspice decks, delays, slews, energy, pin capacitance and leakage are measured directly, and every table value comes from our own simulation. The design is described in the Stela architecture document, and doc/design_review.rst lists the findings of the design review with their fixes.

## Quick start

On a fresh machine with the tools below on the PATH and `PDK_ROOT` pointing at the open PDKs:

```
make lib     # characterise the default cells at tt and merge the libraries
make test    # create the virtual environment and run the tests
```

Both create `.venv` and install the package with its test extras, so nothing else has to be installed by hand. `make lib` writes `lib/extracted/tt/` and `lib/plain/tt/`. For dfxtp_1 it took 5 min 28 s on six cores (`taskset -c 2-7 make lib JOBS=6`).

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
| Liberty | `stela liberty`, `stela merge` | `build/VARIANT/lib/tt/CELL.lib`, merged into `lib/VARIANT/tt/stela_sky130_fd_sc_hd__tt.lib` |
| CI sample | `make sample`, `make compare` | 3 by 3 points of the full index, compared with the committed library |
| sign-off | `make signoff` | `build/signoff/stela/` and `build/signoff/stela_plain/` |

Decks are Jinja2 templates in `stela/decks/`. A constraint deck loads the models once and searches a row of seven points, each starting from its neighbour's answer. Runs go through joblib (`--jobs N`, two by default) with one ngspice thread each, and results are cached in `build/cache/` under the SHA-256 of the deck, every file it reads and the ngspice version.

Constraints are searched with Q loaded by the smallest index load (0.5 fF) and converge to a bracket of 0.25 ps. Every deck runs with reltol 1e-4 and a 5 ps maximum time step, until the jitter study on `signoff/pending` settles them.

The default criterion is pushout (f = 0.10, t_settle = 0.5 ns, both in `stela/spec.toml`). `--criterion pass-fail` selects the other one per run. The committed libraries name the criterion in their header comment, next to the command that made them. Each flop hold is searched twice, with Q already at the captured value (it must stay quiet) and with Q at the opposite value (it must move, within the pushout limit), and the larger hold is written.

The committed libraries in `lib/` were made by `make lib` on this tree. Each carries its per-cell measurement files under `lib/VARIANT/tt/measure/`, from which `make relib` rewrites it.

## Results

From `signoff run signoff/stela.toml` and `signoff run signoff/stela_plain.toml` on the committed libraries (details in reports/kit_tt.md):

| Library | Median error of delays and slews against the kit | Bound |
|---|---|---|
| extracted | 5.57 % | 10 % |
| plain | 23.84 % | 25 % |

The plain netlists carry no wiring capacitance, while the kit's tables were made from extracted netlists, so the plain delays run 28 to 38 % fast at the median and the plain library passes its bound only narrowly. The bound has not been widened.

## Tests and CI

`make test` runs pytest. Test inputs that we write are kept in `tests/cases/`, files from elsewhere in `tests/fixtures/`, and planted faults in `tests/faults/`.

`.ci/run` installs what it uses, runs `make test`, builds the sample afresh, compares it with the committed full library (1 % or 0.5 ps), runs both signoff configurations whole (the sample is checked by `[[rebuilt]]`, the setup and hold exchange is planted as a `[[fault]]`), and prints `signoff/pending`. It fails when signoff fails or when an accuracy check stands on the pending list. On two cores it took 5 min 48 s (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME, on the commit before this figure was written), of which the sample characterisation took about 4 min 10 s.

## Open items

`signoff/pending` lists every cell, arc, corner, fault and part of the specification that is not built yet, each with its reason. Only dfxtp_1 is characterised so far.
