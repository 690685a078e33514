# PLOVT

PLOVT measures how far voltage and temperature scaling of SG13G2 flip-flop and latch timing can be trusted. For a corner that the kit does not ship, the library is written three ways: by direct characterisation, by k-factor scaling and by a per-entry fit over a grid of VDD and temperature. The error of each one against fresh ngspice runs is then printed.

So far we have built sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ_1p20V_25C. This covers the following:

- delay and transition of clock-to-Q, of RESET_B to Q and Q_N (clear and preset), of D-to-Q and of GATE-to-Q
- setup, hold, recovery and removal, found by bisection
- min_pulse_width of CLK (high and low) and RESET_B (low) of sg13g2_dfrbp_1 and of GATE (high) of sg13g2_dlhq_1
- internal power wherever an output switches, input-pin power where none does, and state-dependent leakage
- input pin capacitance

The scaled corners, the three methods and the rest of the plan are not built yet. They are listed in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every transient |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading the written Liberty |
| `signoff` | the project's sign-off |
| Python 3.11 with NumPy, SciPy, liberty-parser and pytest | the `plovt` package and its tests, installed into `.venv` by make |
| GNU make and patch | the build, and the planted faults of the sign-off |
| ihp-sg13g2 in `$PDK_ROOT` | device models, cell netlists and the Liberty headers |

## Getting started

On a fresh machine two commands are enough:

```
make lib     # the main job on plans/default.json
make test    # the tests, as CI runs them
```

Each one installs what it needs on first use, the venv included. The venv is made again when `pyproject.toml` changes. `make merge` redoes only the merged library of each corner, and `make clean` removes `build/`.

`make test` runs the unit tests, then characterises sg13g2_dlhq_1 at typ_1p20V_25C afresh into `build/slice/`, then runs the sign-off. Each step prints its wall time, and the first step that fails stops the run. The open items are printed at the end in every case. CI runs `.ci/run`, which installs make and patch from Debian, starts from an empty HOME, prints the tool versions and calls `make test`.

## Sign-off

`signoff run signoff/plovt.toml` is the project's sign-off. Only a last line of `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints. The sign-off also checks that the committed `lib/typ_1p20V_25C/sg13g2_dlhq_1.lib` matches the one that `make test` has just rebuilt.

## Power

Internal energy is defined once, in `plovt.measure.event_energy`, and every power table uses it. It is the energy drawn from the cell's own supply over the event window, less the leakage over the window, less what the supply gave the load where the output rises. The window runs from the start of the input's ramp to the next change of any input. The leakage is the mean of the settled supply currents at the two ends of the window. The load's share is C times VDD times the output's rise over the window, which is C·V² once the output has settled.

- Output power (`rise_power` for a rising output, `fall_power` for a falling one) comes from the same transients as the delays, on the kit's power grid. Each output has its own instance with its own supply, loaded on that output alone. Clear and preset take the energy of the slowest side state, the same state as their delay.
- Input-pin power comes from transients in which the pin rises and falls once in every state that `plovt/cells.py` lists for it. The output must stay within 10% of VDD of its level, or the run stops. Each state gets its own `internal_power` group with its `when`.
- Leakage is the supply current times VDD at the DC operating point of each reachable state of the inputs and Q. A transient sets each state through the inputs, and its node voltages become the operating point's nodesets, so the stored value is the one the state names. `cell_leakage_power` is the mean of the states. A state that the cell's function forbids (Q=1 while RESET_B is low, Q different from D while GATE is high) is refused.
- min_pulse_width comes from bisection on the pulse width, measured between the pulse's 50% points. A pulse works when the output makes its full change and keeps it to the end of the window. A pulse narrower than the ramp is a triangle with the ramp's slopes, so its 50% points still lie the width apart.

## Unseen points

The bench `unseen`, run by the sign-off once per cell, draws one point per table off the grid in every axis, with the plan's fixed seed. It reads the library value there as OpenSTA does (bilinear interpolation).

| table | fresh run | bound |
|---|---|---|
| setup, hold, recovery, removal | the cell at the value plus 8 ps and minus 8 ps | works, and is disturbed |
| internal power | the same deck at the drawn slew and load | 8% or 2 fJ |
| leakage, every state | a settled transient, not the operating point | 8% or 50 pA |

After a constraint miss the bench bisects and prints the measured error. Beside each interpolated energy it prints the grid-only value (the nearest grid point, no interpolation), after the comparison in "ASCLIC: a Software-as-a-Service tool for standard cell library characterization" (section V.A, Characterization Accuracy Comparison). The bench `kit_power` gives the median error of internal power and leakage against the kit's tables of the same corner, at most 40%. It reads the kit's tables and copies none of them. Some of the kit's output tables carry half of the load's C·V² in every edge, which our definition and signoff's energy check leave out: their energy grows with the load at V²/2 per farad in every slew row. Where a table's median slope lies within 10% of V²/2, the bench takes C·V²/2 off each of its entries before comparing, names the table, and prints the raw median beside the gated one. Both benches are gated by `[[spec]]` rows in `signoff/plovt.toml`.

## Budget

Every cell and corner should take at most 1,000 transients (goal 500). The count, the CPU time of the ngspice processes and the wall time are written to `runs/<run-id>.json`. A transient of the clear and preset deck holds four side states, so its CPU time is about four times that of a clock-to-Q transient.

## Layout

| Folder | Contents |
|---|---|
| `plovt/` | the Python package and the `plovt` command |
| `plovt/decks/` | SPICE deck templates |
| `plans/` | corner plans (JSON) |
| `lib/` | committed Liberty, one folder per corner |
| `runs/` | run records of `plovt characterise` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/cases/` | test inputs that the project writes |
| `tests/fixtures/` | test inputs taken from elsewhere |
| `tests/faults/` | planted faults for the sign-off |
| `doc/` | design documents |

## Outputs

| File | Contents |
|---|---|
| `lib/<corner>/<cell>.lib` | one cell with its own header, under 50 KB |
| `lib/<corner>/plovt_<corner>.lib` | every cell of the corner, merged |
| `runs/<run-id>.json` | plan hash, commit, ngspice version, cores, wall and CPU time, transients per cell |

Decks, raw files and the cache are build products. They stay in `build/` and are never committed.

## Method

- Decks are made from templates. Each deck runs in its own ngspice process in pipe mode, so the models are loaded once and every further point of that deck is another `tran` on the same process.
- Raw files are cached under `build/`. The key covers the deck text and its commands, the digest of every file the deck loads and the ngspice version. `--fresh` runs without the cache.
- An input is a straight ramp whose 20-80% part equals the index slew, by the thresholds of the kit's Liberty header.
- Each constraint trial expects one of three outcomes: edge (the output changes at the related edge), steady (the output keeps its state) or transparent (the latch output follows D). A trial is first judged by the final value of the output, which must lie within 10% of the expected rail. An edge or transparent trial also fails when its delay is more than 10% above the delay at a long skew.
- An edge trial also fails when the output, once past its 50% threshold, moves back towards the old rail by more than 10% of VDD before the window ends. A steady trial's window starts at the earlier of the constrained and related pins' 50% crossings.
- Brackets are seeded from the solved neighbours in the table and bisected until they are closed to 0.5 ps. The passing end, itself a simulated pass, is written.
- Clear and preset delays are taken at the slowest side state. One transient runs RESET_B low in each (CLK, D) state, every time from Q=1, and the table keeps the delay and transition of the slowest state. No `when` is written.
- Pin capacitance is the charge from the input's source over its ramp and the next 1 ns, divided by VDD, at the first grid slew in every state of the other inputs. The largest is written.
- Constraint tables get the points that the plan's `refine` inserts. An inserted row or column is kept only where it misses the straight line between its kit neighbours by more than 4 ps.
- By default the worker pool is limited to the number of cores. A plan can raise it to the square of the number of cores, the task limit given in "ASCLIC: a Software-as-a-Service tool for standard cell library characterization" (section II.B, Simulation).
