# PLOVT

PLOVT measures how far voltage and temperature scaling of SG13G2 flip-flop and latch timing can be trusted. For a corner that the kit does not ship, the library is written three ways: by direct characterisation, by k-factor scaling and by a per-entry fit over a grid of VDD and temperature. The error of each one against fresh ngspice runs is then printed.

Five cells are in the library at typ_1p20V_25C, typ_1p50V_25C and typ_1p08V_85C: sg13g2_dfrbp_1, sg13g2_dfrbpq_2 (the single-output flip-flop at twice the drive), sg13g2_dllrq_1 (the latch open while GATE_N is low, with clear), sg13g2_dlhq_1 and sg13g2_slgcp_1 (the integrated clock gate). This covers the following:

- delay and transition of clock-to-Q, of RESET_B to Q and Q_N (clear and preset), of D-to-Q, of GATE-to-Q or GATE_N-to-Q, and of CLK to GCLK
- the preset arc of sg13g2_dllrq_1: RESET_B released while the latch is open with D high makes Q rise
- setup, hold, recovery and removal, found by bisection, and the clock gate's GATE and SCE setup and hold to CLK
- min_pulse_width of CLK (high and low) and RESET_B (low) of both flip-flops, of GATE (high) of sg13g2_dlhq_1, of GATE_N and RESET_B (low) of sg13g2_dllrq_1, and of CLK (high and low) of sg13g2_slgcp_1
- the clock gate's `statetable` with its internal pin int_GATE, GCLK's `state_function`, and `clock_gating_integrated_cell : latch_posedge_precontrol` with the four pin roles, from which OpenSTA infers its clock-gating checks (`sta/clock_gating.tcl`)
- internal power wherever an output switches, input-pin power where none does, and state-dependent leakage
- input pin capacitance
- measured refinement of every table between the kit's grid points (see Refinement)

sg13g2_sdfbbp_1 (the scan flip-flop with set and clear) is described and characterised in the same run, but it is kept out of the library. Its refinement spent every byte its file had, and 30 of its delay, transition and constraint tables still missed half their bound between grid points (see The scan flip-flop).

Each cell is described once in `plovt/cells.py`. The decks take the role of each pin from the description: the latch's enable and its level come from the group's `enable` (`!GATE_N` opens the latch at GATE_N low), and the clear pin from `clear`. An event of a deck feeds an arc only where its input edge can move the output by the arc's sense, so the release of RESET_B feeds the preset arc and not the clear arc.

The slew axes and the constraint, pulse and passive-power grids are the templates of the kit's Liberty header of the corner. The load axis of a cell's delay, transition and power tables is read from the kit's own tables of that cell, because the kit gives a cell of twice the drive twice the loads (sg13g2_dfrbpq_2 runs to 600 fF, the other cells to 300 fF). Only the index is read, never a value, and it must keep the template's number of points and first load (the trial load of 1 fF).

The libraries were written at all three corners by two runs on commit 135bb26 that started in the same second and so share the id 20261222T141141-135bb26 (records `runs/20261222T141141-135bb26.latches.json` for sg13g2_dllrq_1, sg13g2_dlhq_1 and sg13g2_slgcp_1, and `runs/20261222T141141-135bb26.flipflops.json` for the two flip-flops). They replayed every transient from the caches of runs 20261222T030931-1e25df6 and 20261222T054013-1e25df6 and simulated none, so only the energies' last digits moved with the reading 10 ps before each window end (see Power). They were built on the plan index of runs 20261221T115158-d5eda1a, 20261221T165005-19d0d21 and 20261221T181210-19d0d21 (see Corners). The fit grid, the scaled libraries, the three methods' errors and the rest of the plan are not built yet. They are listed in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every transient |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading the written Liberty |
| `signoff` | the project's sign-off |
| Python 3.11 with NumPy, SciPy, liberty-parser, pytest and pytest-xdist | the `plovt` package and its tests, installed into `.venv` by make |
| GNU make and patch | the build, and the planted faults of the sign-off |
| ihp-sg13g2 in `$PDK_ROOT` | device models, cell netlists and the Liberty headers |

## Getting started

On a fresh machine two commands are enough:

```
make lib     # the main job on plans/default.json
make test    # the tests, as CI runs them
```

Each one installs what it needs on first use, the venv included. The venv is made again when `pyproject.toml` changes. `make merge` redoes only the merged library of each corner, and `make clean` removes `build/`.

`make test` runs the unit tests over two cores (pytest-xdist), then characterises sg13g2_dlhq_1 at typ_1p20V_25C afresh into `build/slice/` on the committed index, then reads the three corners side by side in OpenSTA (`python -m plovt.corners`), then runs the sign-off. Each step prints its wall time, and the first step that fails stops the run. The open items are printed at the end in every case. CI runs `.ci/run`, which installs make and patch from Debian, starts from an empty HOME, prints the tool versions and calls `make test`.

## Sign-off

`signoff run signoff/plovt.toml` is the project's sign-off. Only a last line of `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints. It judges every cell at each of the three output corners. The reference check compares delays and slews with the kit's tables where the kit ships the corner (typ_1p20V_25C and typ_1p50V_25C). The kit_power rows are bound to those two corners, and at the target the bench prints no figure. The sign-off also checks that the committed `lib/typ_1p20V_25C/sg13g2_dlhq_1.lib` matches the one that `make test` has just rebuilt. The bench entries and spec rows of sg13g2_sdfbbp_1 (`unseen_sdfbbp_1` with its non_seq and pulse rows, and `kit_power_sdfbbp_1` with its median of at most 40%) stay out of `signoff/plovt.toml` while the cell is kept out, because a bench of a cell that is not in the library can only fail.

No accuracy gate may stand in `signoff/pending`. The unseen points, the median against the kit, the accuracy between grid points and the timed paths must pass, and a cell or arc that misses is left out of `lib/` instead. Every row is a key, then white space, then the reason. `tests/test_pending.py` fails on a row without a reason, on a key of no class below, and on an accuracy row. The signoff items of `spec`, `reference` and `arcs` are accuracy rows, and so is an own key that names unseen, kit_power, median, refine, between-grid, interval, paths or timed.

| Key | Stands for |
|---|---|
| `plovt:liberty:CELL/CORNER/present` | a cell not built yet (signoff's own item) |
| `plan:PART` (`plan:corner:NAME`, `plan:fault:NAME`) | a part of the plan not built yet |
| `budget:CELL/CORNER` | a transient budget not met, with the count |
| `test:NAME` | a listed miss of our own tests, kept as a strict xfail |
| `fault:NAME` | a planted fault that survives, with its measured shift |
| `miss:CELL/CORNER/ARC` or `miss:CELL/CORNER` | an arc or cell left out of `lib/`, with its measured error |
| `plovt:CHECK:ITEM` with a reason that starts with `tool:` | signoff wrong or unable to serve the design, for the checks `liberty`, `logic`, `rebuilt` and `faults` only |

## Power

Internal energy is defined once, in `plovt.measure.event_energy`, and every power table uses it. It is the energy drawn from the cell's own supply over the event window, less the leakage over the window, less what the supply gave the load where the output rises. The window runs from the start of the input's ramp to the next change of any input. Every deck holds its inputs still for 5 ns plus 20 ns per pF of load before each measured edge and after its ramp, so that the supply current has settled at both ends of the window. The end currents are read 10 ps before each end, because the deck gives the time of the next input edge to 9 digits, so that edge can start a femtosecond before the window ends, and its current would come into a reading at the end itself. Over the 1 ns before each reading the supply current may move by no more than 0.1 fJ divided by VDD and the window's length (about 5 nA for a 16 ns window at 1.2 V), or the delay or passive job stops with an error. This shows that the current has stopped moving, not that it equals the state's leakage at the operating point. The leakage is taken as the mean of the two readings. The load's share is C times VDD times the output's rise over the window, which is C·V² once the output has settled.

- Output power (`rise_power` for a rising output, `fall_power` for a falling one) comes from the same transients as the delays, on the kit's power grid. Each output has its own instance with its own supply, loaded on that output alone. Clear and preset take the greatest energy of the side states.
- Input-pin power comes from transients in which the pin rises and falls once in each condition that `plovt/cells.py` lists for it. The output must stay within 10% of VDD of its level, or the run stops. Each condition gets its own `internal_power` group with its `when`. For the flip-flops and latches in the library a condition names every other input and Q, and for the clock gate every other input and its stored value read as GCLK. A condition of sg13g2_sdfbbp_1 covers several states, and none where the pin's toggle moves an output. All of its states are simulated at the first slew (the census), the state of the greatest energy stands for the condition at every slew, and a condition whose states differ by more than half the energy bound (4% or 1 fJ) on either edge is left out.
- Leakage is the supply current times VDD at the DC operating point of each reachable state of the inputs and Q. A transient sets each state through the inputs, and its node voltages become the operating point's nodesets, so the stored value is the one the state names. `cell_leakage_power` is the mean of the states. A state that the cell's function forbids (Q=1 while RESET_B is low, Q different from D while GATE is high) is refused.
- min_pulse_width comes from bisection on the pulse width, measured between the pulse's 50% points. A pulse works when the output makes its full change and keeps it to the end of the window. A pulse narrower than the ramp is a triangle with the ramp's slopes, so its 50% points still lie the width apart.
- A high CLK pulse of the clock gate, with its latch at 1, passes through to GCLK, so it has its own rule: GCLK must reach within 10% of VDD of high before CLK's closing edge, and then return low with no reversal past 10% of VDD. In a low CLK pulse the latch must take the enable while CLK is low, so one transient runs four cases and all must pass: the latch at 0 takes SCE or GATE (GCLK must rise after the pulse and stay high), the latch at 1 drops to 0 with both low (GCLK must stay low), and with GATE kept high GCLK passes the pulse through. The pass-through rule also needs GCLK at its old rail when the pulse opens and no dip of more than 10% of VDD once it has reached the new rail. The gate's edge trials fail a dip of more than 10% of VDD from the CLK edge on, so a runt before the full rise fails too.
- The clock gate's stored value (int_GATE) is no pin, so its `when` reads it as GCLK where CLK is high and leaves it out where CLK is low, where the open latch sets it from GATE and SCE.

## Unseen points

The bench `unseen`, run by the sign-off once per cell, draws three points per constraint table (the plan's `unseen.per_table`) and one point per internal power group, off the grid in every axis, with the plan's fixed seed. With `--pulses` it also draws three slews of each named min_pulse_width table, where a pulse at the library width plus 8 ps must work and one at the width minus 8 ps must not, and after a miss it bisects and prints the error. The sign-off names every pulse table of every cell, the clock gate's high CLK pulse included, which signoff cannot simulate (no allowed input sequence shows it). A non_seq point is judged by the level rule of its search. It reads the library value there as OpenSTA does (bilinear interpolation), and it checks every leakage state.

| table | fresh run | bound |
|---|---|---|
| setup, hold, recovery, removal | the cell at the value plus 8 ps and minus 8 ps | works, and is disturbed |
| internal power | the same deck at the drawn slew and load | 8% or 2 fJ |
| leakage, every state | a settled transient, not the operating point | 8% or 50 pA |

Besides the drawn points, the bench runs the fixed cases of its own cell from `tests/cases/unseen_fixed.json` (option `--fixed`). A fixed case is a point where an earlier draw found the library out of bounds, and it stays so that every later library is held to it. The two cases in the file come from the review draw with seed 20261220 (four points a table) on sg13g2_dfrbp_1 setup_rising_D_fall.

| key | holds |
|---|---|
| `format` | `plovt-unseen-fixed-1` |
| `cases` | a list of cases, which may be empty |
| `cell` | a cell described in `plovt/cells.py` |
| `constraint` | a constraint key of that cell (`setup_rising_D_fall`) |
| `constrained_slew_ps`, `related_slew_ps` | the point, inside both axes of the table's own index |
| `why` | where the case came from |

The whole file is read and checked on every run, also by a cell with no case in it, before any simulation. A missing file, text that is not JSON, a duplicate, missing or unknown key, a cell or constraint that does not exist, or a slew outside the table's index stops the bench with one line and a non-zero exit.

Every constraint point prints its two slews, the library value, `works` and `disturbed`, and after a miss the bench bisects and prints the measured error. The spec rows gate the totals per cell:

| figure | spec row | counts |
|---|---|---|
| `constraint_points` | at least per_table times the cell's constraint tables | drawn points run |
| `constraint_misses` | 0 | drawn points that fail at the value plus 8 ps or pass at the value minus 8 ps |
| `fixed_points` | at least the cell's cases in the file (no row while there are none) | fixed cases run |
| `fixed_misses` | 0 | fixed cases that miss in the same way |

A bench that skips a point therefore fails its count, and `tests/test_unseen_units.py` keeps the minimums equal to the plan and the file. A table that the refinement left out of the library stands in `signoff/pending` as a `miss:` row, and the bench (option `--pending`) prints it and draws no point on it. A table that is listed but present, or absent but not listed, stops the bench.

Beside each interpolated energy the bench prints the grid-only value (the nearest grid point, no interpolation), after the comparison in "ASCLIC: a Software-as-a-Service tool for standard cell library characterization" (section V.A, Characterization Accuracy Comparison). It also prints how many power tables and leakage states it checked (`power_points`, `leakage_points`), and spec rows hold both at every table and every reachable state of the cell.

The bench `kit_power` gives the median error of internal power and leakage against the kit's tables of the same corner, at most 40%. It reads the kit's tables and copies none of them. Two conventions of the kit differ from ours, and the bench puts both libraries on the same footing before comparing:

- Some of the kit's output tables carry half of the load's C·V² in every edge, which our definition and signoff's energy check leave out: their energy grows with the load at V²/2 per farad in every slew row. Where a table's median slope lies within 10% of V²/2, the bench takes C·V²/2 off each of its entries, names the table, and prints the raw median beside the gated one.
- We put the whole energy of a switching event into the output's group from the related pin. The kit splits some events between that group and a when-less group of the input pin (sg13g2_dllrq_1 gives the D-to-Q rise 6.3 fJ on Q and 11.8 fJ on D's default group). So the bench compares switching events as a power tool sums them: the output's group plus the group of the related pin that applies in the event's state, by Liberty's rule (a when-group that holds decides, else the when-less group). The state and input edge of each event come from `plovt/cells.py`. The median of the old pairing, in which output groups stand alone in place of events (input-pin groups and leakage as before), is printed as `output_only_median_error_pct`, and the medians of the events and of the input-pin groups are printed beside the gated one. A spec row holds the count of event pairs at every point of the kit's grid, so that no event is skipped unseen.

Input-pin groups with a state in which no output moves are paired by their state as before. Both benches are gated by `[[spec]]` rows in `signoff/plovt.toml`.

The sweep report is no gate. For every constraint table of the plan's cells at one corner it bisects two points in every grid cell of the table's own index, a quarter of the cell in from opposite corners, and prints the library value minus the measured one. It simulates the kit's netlist and models with the bench's trial judge, and each search starts at the library value with a 2 ps step. The Markdown names the command, the library's run id, and the sweep's own date and commit, and it holds a table per cell and the worst point per constraint. A merged library keeps no run id, so the id is read from each cell's own library beside it. Each table is one pool job with its own run folder under `build/sweep/`, and `--cells` and `--tables` limit the sweep to a slice. The sweep of the five cells in the library at typ_1p20V_25C, in `reports/sweep_typ_1p20V_25C.md` (libraries of run 20261221T115158-d5eda1a), bisected 3,722 points, and none lies more than 8 ps off the library. The worst is -8.0 ps, on sg13g2_dfrbpq_2 hold_rising_D_rise at a D slew of 2,352 ps and a CLK slew of 50 ps, in the last D interval. sg13g2_sdfbbp_1 has no sweep, because it has no library.

```
.venv/bin/python -m plovt.sweep --plan plans/default.json --corner typ_1p20V_25C \
    --lib 'lib/{corner}/plovt_{corner}.lib' --out reports/sweep_typ_1p20V_25C.md \
    --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_dllrq_1,sg13g2_dlhq_1,sg13g2_slgcp_1
```

## Refinement

After a table is solved on the kit's grid, every grid cell is probed at its centre, which lies off the grid in both axes, and every interval of each axis is solved at its midpoint on the first line of the other axis (the fastest slew, or the lightest load, where the bends are largest). A cell asks for a line where the bilinear value misses its centre by more than half the table's bound, or where the misses of its two axis midpoints add up to more than half the bound. The second rule is needed because the two axes of a constraint table often bend in opposite senses, and their errors then cancel at the centre (+12 ps and -9 ps read as 3 ps there and 10 ps near an edge). The line goes through the cell's centre on the axis whose midpoint misses more, or on the other once that axis has its cap, and it is solved across the whole table. The kit's points always stay, so tables of one kind can carry different indices, and such a table writes its own index line for each axis that differs from its template's.

| table | half the bound | centre probe | cap in the default plan |
|---|---|---|---|
| setup, hold, recovery, removal, non_seq | 4 ps | two trials, at the bilinear value plus and minus 4 ps, and a search where they miss | 8 lines on each axis |
| min_pulse_width | 4 ps | the same, on the pulse width | 6 lines |
| delay, transition, output power | 2.5% or 1 ps, 4% or 1 fJ | one transient of the related pin's deck, which measures every table of the pin | none on the slew axis, 3 on the load axis |
| input-pin power | 4% or 1 fJ | one transient of the pin's passive deck | none |

A cap limits cost only. A cell may carry its own caps under `refine.cells` in the plan, which replace the plan-wide ones key by key. The default plan gives sg13g2_dfrbpq_2 3 slew lines on its delay grids and sg13g2_dllrq_1 1 slew line (its RESET_B grid needs it).

The file's bytes limit size. Refinement works in rounds over the whole cell. Every table is solved and probed, and then the lines that the probes ask for are given out, worst miss per byte first (the miss in half bounds over the bytes that the line adds at the widest text of its quantity). A line is given while the cell's text stays within 51,200 bytes less the reserve, counting the real text of the tables solved so far and the widest text of the lines given in this round. The lines given are solved, their new cells are probed, and the next round starts. The rounds end when no line is given. The reserve keeps one character (a digit or a sign) for every number of the cell, because numbers at a slower corner can print longer. A run that builds every output corner keeps no reserve, because it prices each line on the longest of the corners' real texts (see Corners).

A table job replays its earlier rounds from the cache, in the same order, before it solves the lines of the new round, so every round costs only its new transients. A fresh run therefore still keeps a cache, which starts empty under `build/fresh/<run-id>/`. The points of a delay grid that a round needs are first measured side by side by short prefetch jobs, because a transient of sg13g2_sdfbbp_1's CLK deck takes up to a minute.

A point on an added line is seeded by the interpolation across the split cell, plus the miss of the nearest solved point of the same line, because a curve that bends at one point of a line bends nearly as much at the next. A table that still misses at its cap, or when the cell's bytes have run out, is left out of the written library with its error and the reason. Where one transient measures several tables (every table from one related pin, every condition of one input pin), each table is judged alone at every cell that still misses, and only the tables that miss are left out. A delay goes out with its transition, because OpenSTA warns on one without the other.

A table left out is named on standard error and in the run record's `left_out`, and the run ends with exit status 1 unless it stands in `signoff/pending`. The run record gives, for every searched or probed table, the points solved, the mean trials per point, the probes and midpoints, how many probes held with the largest miss among them (the held points stand in `build/char/<corner>/<cell>.search.json`), the lines added and any cell that still misses. Per cell it gives the rounds, the bytes spent, the bytes left and the reserve, the lines given with their bytes, and every line refused for bytes with what it needed. The same byte figures and lines go to `build/char/<corner>/<cell>.budget.json`.

A cell with a delay, transition, constraint or pulse table left out is kept out of `lib/` whole, because OpenSTA would time it as unconstrained where a check is missing, with no warning. Its library is written to `build/kept_out/CORNER/CELL.lib`, an earlier file of it in `lib/` is removed, and the run fails unless the cell stands as a `present` row in `signoff/pending`, under which its left-out tables then stand. Power tables that miss leave the cell in `lib/` and stand as `miss:` rows.

The plan reader refuses a cell whose text on the kit's grids, with every number at the widest text of its quantity and sign (see Outputs), already passes 51,200 bytes, because no refinement of it could then be written. The first line counted is that of a table slice which names every table of the cell. Before any simulation, `plovt characterise` also reads the budget record of each cell's last run at the corner in the build folder. It adds the bytes of the lines that run gave out, and its reserve, to the kit-grid text, and stops with the shortfall in bytes where the sum passes the limit. A run's results without their budget record, or a garbled record, stop it too. Index points are printed as 0 below 1e-30 in the library's units, so that no exponent has three digits.

## Budget

Every cell and corner should take at most 1,000 transients (goal 500), and sg13g2_sdfbbp_1 at most 2,400 (goal 1,200). The count, the CPU time of the ngspice processes and the wall time are written to `runs/<run-id>.json`. A transient of the clear and preset deck of sg13g2_dfrbp_1 holds four side states, so its CPU time is about four times that of a clock-to-Q transient.

Run 20261221T115158-d5eda1a built every cell of the default plan on 8 cores in 8,123 s, with no cache of earlier runs.

| cell | transients | CPU (ngspice) | constraint and pulse tables | delay probes, prefetches and lines | lines given | text before lines | bytes written | reserve |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 5,805 | 6,668 s | 5,387 | 234 | 83 | 22,422 | 32,376 | 2,025 |
| sg13g2_dfrbpq_2 | 5,280 | 4,410 s | 4,934 | 168 | 75 | 17,603 | 23,438 | 1,255 |
| sg13g2_sdfbbp_1 (kept out) | 10,836 | 30,695 s | 10,244 | 223 | 113 | 37,301 | 27,219 | 994 |
| sg13g2_dllrq_1 | 5,094 | 2,183 s | 4,599 | 277 | 70 | 20,970 | 29,582 | 1,788 |
| sg13g2_dlhq_1 | 3,486 | 1,033 s | 3,195 | 158 | 46 | 13,183 | 18,242 | 1,102 |
| sg13g2_slgcp_1 | 6,522 | 5,357 s | 6,270 | 117 | 83 | 15,485 | 22,759 | 1,214 |

The refinement took five rounds, which gave 259, 142, 48, 17 and 4 lines. The round-0 probes of sg13g2_sdfbbp_1's CLK and SET_B grids ran one transient at a time in that run, so 53 of them (1,458 CPU s) were measured beside it into the run's cache, and its record counts them as cached. Every round since prefetches its points side by side.

All six cells are over their transient budgets, and all six stand in `signoff/pending`. The sum rule of the axis midpoints asks for lines in far more cells than the centre alone did, so each constraint table now takes 3 to 14 lines, and the constraint and pulse tables take 90% or more of each cell's transients. sg13g2_dlhq_1 took 3,486 transients against 1,741 before the rule.

A transient of sg13g2_sdfbbp_1 cost 2.8 CPU s on average in that run, against 1.1 s for sg13g2_dfrbp_1, because each state of its decks is set through the scan mux with the clock, and each constraint trial holds one to four blocks.

Runs 20261222T030931-1e25df6 and 20261222T054013-1e25df6 built the five cells at all three corners again on that index, with the energy windows held quiet (see Power), and their transients are the ones the libraries are written from. The first ran its three cells with no cache of earlier runs, in 10,206 s on 8 cores beside the second. The flip-flops' run replayed the cache of its own first attempt, stopped after 140 minutes to raise its worker limit, and its nominal trials that of an earlier run of the same method that was stopped before it wrote anything, so the count below is taken from the searched tables' own records, which count every trial whether simulated or cached.

| cell | trials of the constraint and pulse tables at typ_1p20V_25C, typ_1p50V_25C, typ_1p08V_85C | mean trials a point at the three corners |
|---|---|---|
| sg13g2_dfrbp_1 | 7,265, 7,825, 7,469 | 4.76, 5.26, 4.91 |
| sg13g2_dfrbpq_2 | 6,650, 7,204, 6,791 | 4.88, 5.43, 4.96 |
| sg13g2_dllrq_1 | 5,325, 5,484, 5,196 | 5.14, 5.46, 4.90 |
| sg13g2_dlhq_1 | 3,904, 4,088, 3,862 | 5.02, 5.44, 4.92 |
| sg13g2_slgcp_1 | 7,975, 8,324, 7,720 | 5.08, 5.44, 4.83 |

A corner away from the nominal takes 97 to 108% of the nominal's trials on the same index. Its constraint and pulse tables alone take 102 to 136% of the whole cell's transients at the nominal in run 20261221T115158-d5eda1a, against the budget of 75% (goal 50%). Every one stands in `signoff/pending`. The seeds save about half a trial a point at the target, but each corner probes every round of lines again, and the probes and the lines that the other corners asked for take what the seeds save.

The delay decks' largest time step is a twentieth of the faster of the input ramp and the output edge, within 2 to 10 ps, because the crossings are read between time points.

## The scan flip-flop

sg13g2_sdfbbp_1 is described in `plovt/cells.py` with every arc of the plan: CLK to Q and Q_N, RESET_B and SET_B clear and preset on both outputs, setup and hold of D, SCD and SCE, recovery and removal of RESET_B and SET_B, SET_B non_seq setup and hold against RESET_B, and the CLK, RESET_B and SET_B pulse widths. Its group is `ff (IQ, IQN)` with `next_state : "(SCE&SCD)|(!SCE&D)"`, `clear_preset_var1 : H` and `clear_preset_var2 : L`. A state is set by clocking Q in through the mux with the clear and preset released, then setting the data pins while the clock is high, then asserting clear or preset. Its 80 reachable states each get a leakage value, and leakage states are never merged.

The kit also carries `when : "SCE"` copies of CLK to Q and Q_N. We write no copy at any corner, and neither their power groups, because a copy written at one corner and not at another gives OpenSTA two arc sets. The CLK deck still measures each copy (the slowest of the two states with SCE high) beside its arc (the slowest of all four), and the run stops, naming the arc and the difference, where a copy differs from its arc by more than a quarter of the table's bound at any measured point. In run 20261221T115158-d5eda1a the largest difference was 5.4% of the bound, on Q_N rise_power.

It is in the default plan at the plan's caps, and run 20261221T115158-d5eda1a kept it out of the library. Its kit-grid text was 37,301 bytes. The rounds gave 113 lines, 12,496 bytes at their widest text, until 34 bytes were left under the limit less its reserve, and refused 87 for bytes. When the bytes ran out, all 18 constraint tables and 12 delay and transition tables (of CLK to Q rise and Q_N both edges, RESET_B to Q_N and SET_B to Q and Q_N) still missed half their bound, by up to 24.0 ps at a cell centre of recovery_rising SET_B and 6.0% on Q_N fall transition from SET_B. A constraint line costs 79 to 145 bytes, and a line of the CLK grid 908. `signoff/pending` names each missing table with its miss and the bytes its next line needed. The unseen and kit_power benches read the cell, and their entries go into `signoff/plovt.toml` once it is in the library. `reports/sdfbbp_1_typ_1p20V_25C_bytes.md` gives every table's result of that run, and `reports/sdfbbp_1_typ_1p20V_25C.md` the earlier run at caps of zero (run 20261221T034835-3d96d24).

## Corners

The plan's output corners are typ_1p20V_25C (the nominal), typ_1p50V_25C (shipped by the kit) and the target typ_1p08V_85C, which the kit does not ship. Each is characterised directly into `lib/<corner>/`. The slow and fast shipped corners need the kit's ss and ff model sections in the decks, so they wait for the process-corner release and stand in `signoff/pending`, one row per corner.

The nominal is characterised first and sets every table's index. A run at any other corner always brings the nominal, and every output corner that already has a library or results of the cells, because a line that one corner asks for is solved at all of them. The lines of every table, round by round, with the corners whose probes asked for each, are kept in `lib/index/<cell>.json`, which `plovt characterise` writes beside the libraries and reads back from `--index` (by default the index beside `--lib`). Every run replays those rounds first, at every corner, so a corner's tables are built on the same index as the nominal's and its searches replay from the cache.

Away from the nominal, a search starts from the nominal's value at the same point:

- with no neighbour solved yet, the nominal's value times the corner's clock-to-output delay over the nominal's (the mean of cell_rise and cell_fall of the clock, enable or gate pin's arcs at the first slew and load);
- otherwise the nominal's value moved by the corner's difference from the nominal at the solved neighbours;
- once the three neighbours towards the table's origin are solved, the corner's own bilinear value, with a first step as wide as it and the moved nominal disagree, at least 1 ps;
- on a line added to the table, the nominal's value moved by the difference interpolated between the line's two neighbours, with a first step as wide as it and the plain interpolation disagree.

The plan names the delay-scaled nominal as the prediction throughout. On sg13g2_dfrbpq_2 setup_rising_D_rise at typ_1p50V_25C that took 7.0 trials a point against 5.2 at the nominal, because constraints do not scale like the clock-to-output delay (the delay ratio was 0.67 and the constraints moved by 0.57 to 0.74). The moved nominal took 4.6.

Each corner is probed as the nominal is, after each round of the index and after each new round. A line goes to every corner of the run, and it counts against the caps of the corners that asked for it only. It is priced on the longest text of the cell over the corners, each written under its own header, and when every output corner is in the run no reserve is kept. A table left out at one corner is left out at every corner, and the index records it, so that a run at the nominal alone (the CI slice) leaves it out too. The same holds for the conditions of input-pin power that a census leaves out, and for a cell kept out. A cell kept out at the nominal by the last run in the build folder is not run at the other corners. A table slice (`--tables`) works at the nominal only and never writes the index.

`python -m plovt.corners LIB ...` reads every output corner's merged library in one OpenSTA session under `define_corners` (`sta/corners.tcl`), links one instance of every cell, and repeats the run in the reverse order. It fails on any warning or error from OpenSTA, such as Warning 1111 for a timing group that only one corner has or Error 1112 for a cell missing from a corner. Because OpenSTA says nothing when power groups or a table's index differ between corners, it also compares every cell's pins, timing and power groups with their `when`, leakage states and table indices between the libraries. `make test` runs it on the three output corners.

## Table slices

`plovt characterise PLAN --cells CELL --corners CORNER --tables NAME,...` rebuilds only the named tables of one cell and corner and writes them into the cell's library already in `--lib`, whose other tables stay as they are. The names are those of the run record's jobs (`setup_rising_D_fall`, `pulse_RESET_B_fall_constraint`, `passive_D`, `capacitance`, `leakage`), and `delay_RESET_B` stands for every delay, transition and power table from that related pin. A base that is itself a slice is refused, because its first line can name one base run only, and so is a base whose output tables are not on the cell's loads. The file is read back into results and written again by the same writer, and its first line names the tables rebuilt, the run and the base file. A slice's run record names its tables, so its count is not a whole cell's.

## Planted faults

Each `[[fault]]` of `signoff/plovt.toml` is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. Signoff applies it to a copy of the project, runs its build or command there, and expects a check that passes here to fail.

| patch | what it does | caught by |
|---|---|---|
| `qn_for_q.patch` | the reader takes Q_N for Q | `tests/test_clock_to_q_read.py`, which simulates one CLK-to-Q rise afresh |
| `vdd_in_mv.patch` | VDD read in mV from the kit's header | `tests/test_kit.py`, against a hand value |
| `dllrq_feedback.patch` | XN6 in the sg13g2_dllrq_1 latch feedback gets a channel length of 260 nm for 130 nm | `make fault-dllrq-feedback` rebuilds recovery_rising and removal_rising of the cell with the patch (a table slice), and the spec row `dllrq_1_constraint_misses` of the unseen bench, which simulates the kit's cell, must fail |

The shift of every table of sg13g2_dllrq_1 under the feedback fault was measured once, and `reports/fault_dllrq_feedback.md` gives it with both run ids. Recovery and removal move by up to 38 and 35 ps, the RESET_B pulse width by up to 68 ps and the leakage of the states with Q low by 52.5 pW. The fault build in a copy runs `python -m plovt` and not the `plovt` script, because the script imports the editable install's sources and not the copy's patched ones.

## Layout

| Folder | Contents |
|---|---|
| `plovt/` | the Python package and the `plovt` command |
| `plovt/decks/` | SPICE deck templates |
| `plans/` | corner plans (JSON) |
| `lib/` | committed Liberty, one folder per corner, and the plan's index of table lines in `lib/index/` |
| `runs/` | run records of `plovt characterise` |
| `reports/` | short reports of measurements run once, each naming its run |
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
| `lib/index/<cell>.json` | the lines of every table of the cell, by round, with the corners that asked for them and the tables every corner leaves out (written by `plovt characterise`) |
| `runs/<run-id>.json` | plan hash, commit, ngspice version, cores, wall and CPU time, transients per cell |

Decks, raw files and the cache are build products. They stay in `build/` and are never committed.

Values are written to a fixed step in the library's units, with trailing zeros dropped, and the writer refuses a value that rounds to its bound or past it:

| quantity | step | refused at | widest text (ns, pJ, pF, pW) |
|---|---|---|---|
| delay, transition, min_pulse_width | 0.1 ps | 100 ns | 99.9999 |
| setup, hold, recovery, removal, non_seq | 0.1 ps | 100 ns | -99.9999 |
| internal energy | 1 aJ | 10 pJ | -9.999999 |
| pin capacitance | 1 aF | 10 pF | 9.999999 |
| leakage | 0.01 pW | 10 µW | 9999999.99 |

A negative delay, transition or pulse width is refused, so these carry no sign. Index points keep five significant digits, because added lines lie at midpoints (0.034155 ns) where they were simulated. A table writes `index_1` or `index_2` only where that axis differs from its template's, and the readers take the template's index otherwise. Literals of a `when` are joined by `&` without spaces, as the kit writes them, and an arc may carry an `sdf_cond` after its `when`.

## Method

- Every deck simulates the kit's SPICE netlist of the cell (its schematic view), so the tables carry no layout parasitics.
- Decks are made from templates. Each deck runs in its own ngspice process in pipe mode, so the models are loaded once and every further point of that deck is another `tran` on the same process.
- Raw files are cached under `build/`. The key covers the deck text and its commands, the digest of every file the deck loads and the ngspice version. `--fresh` runs without the cache of earlier runs, on an empty cache of its own that the rounds of refinement replay from.
- An input is a straight ramp whose 20-80% part equals the index slew, by the thresholds of the kit's Liberty header.
- Each constraint trial expects one of four outcomes: edge (the output changes at the related edge), steady (the output keeps its state), transparent (the latch output follows D) or level (a non_seq race, below). A trial is first judged by the final value of the output, which must lie within 10% of the expected rail. An edge or transparent trial also fails when its delay is more than 10% above the delay at a long skew.
- A constraint of sg13g2_sdfbbp_1 runs one block per side state in one transient, and the trial passes only when every block passes, so the value is the worst over the side states at the cost of one transient. D takes SCD at 0 and 1 with SCE low, SCD takes D at 0 and 1 with SCE high, and SCE takes D and SCD apart both ways. Each block loads Q opposite to the value it must capture, and has its own long-skew delay.
- The non_seq setup and hold of SET_B against RESET_B start with both asserted (Q high, Q_N low). The expected level is fixed per search, so that each predicate is monotonic in the skew. For setup SET_B is released first and Q must end low, falling and never coming back by more than 10% of VDD. For hold RESET_B is released first and Q must stay within 10% of VDD of high from the earlier release to the end. The race runs through the master or the slave, so each takes four blocks, CLK and the selected data each at 0 and 1.
- An edge trial also fails when the output moves back towards the old rail by more than 10% of VDD from the related edge on, so a runt before the full change fails as well as a reversal after it. A steady trial's window starts at the earlier of the constrained and related pins' 50% crossings.
- Brackets are seeded from the solved neighbours in the table (away from the nominal, from the nominal's value, see Corners) and bisected until they are closed to 0.5 ps. The first step is as wide as the neighbours' predictions disagree (the bilinear value against the extrapolations along the row and the column), at least 1 ps. A point with one solved neighbour on its line takes 1.5 times the last miss of such a seed. The passing end, itself a simulated pass, is written.
- Clear and preset are written without `when`, as the worst over their side states. One transient runs RESET_B low in each (CLK, D) state, every time from Q=1. The clock-to-Q arcs of sg13g2_sdfbbp_1 take the slowest of the four states of D, SCD and SCE that capture the new value, and its SET_B arcs also take the states with RESET_B held low, because both asserted give Q high. The same transient gives the `when : "SCE"` copies (the two states with SCE high), which are checked and never written (see The scan flip-flop). The delay, the transition and the energy are each the greatest over the states. They are taken separately, because the slowest state changes across the grid, and one state's slew and energy would jump where it does (at a slew of 251.7 ps and 86.4 fF the energy of the slowest state was 17% off the interpolated value).
- Pin capacitance is the charge from the input's source over its ramp and the next 1 ns, divided by VDD, at the first grid slew in every state of the other inputs. The largest is written.
- Every table is first solved on the kit's grid, and then refined where a measurement says it must be (see Refinement).
- Every finished job prints one line on standard error with its cell, corner and job, the jobs done of all, and the transients so far.
- By default the worker pool is limited to the number of cores. A plan can raise it to the square of the number of cores, the task limit given in "ASCLIC: a Software-as-a-Service tool for standard cell library characterization" (section II.B, Simulation).
