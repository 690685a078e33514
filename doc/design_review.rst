Design review
=============

Each row is a failing case found against the plan, its severity, what we changed (or why
nothing), and the test or run that covers it. Rows 1 to 9 come from the first review of the
plan. Rows R1 to R8 come from the review of the changes we made while building the first two
cells, held by a reviewer who had no part in them, before they were built. Rows S1 to S4 come
from a second review of the plan, which read the plan and simulated nothing. Rows T1 to T3 are
weaknesses that our own tests and benches of the power part found while it was built. Rows 10 and
14 come from the second round of the design review of the plan (refinement and file size), and
rows U1 to U7 are what the measured refinement found while it was built and run. Row 13 comes from
the same second round (CI time of the latch-feedback fault). Rows V1 to V16 are what building
sg13g2_dfrbpq_2 and sg13g2_dllrq_1 found; rows V4 to V8 come from a reviewer who had no part in the
per-cell caps and read the change, the plan and the code before it was built, and row V13 from
another such reviewer of the per-cell load axis. Rows 11 and 14 come from the second round of the
design review (non_seq race and file size), and rows W1 to W15 are what building sg13g2_sdfbbp_1
found. Rows W3 and W5 to W8 come from a reviewer who had no part in the work and read the proposal
before it was built, and rows W4, W9 and W12 to W14 from a second such reviewer who read the whole
diff. Row 12 comes from the second round of the design review (the clock gate's pulse), and rows X1
to X10 are what building sg13g2_slgcp_1 found; rows X7 to X9 come from a reviewer who had no part in
the work and read its whole diff after it was built. Rows 15, 17, 18 and 20 to 22 come from the
third round of the design review (the byte budget, cancelling errors, caps and the scan flip-flop's
repeated text), and rows Y1 to Y14 are what building them found. Rows Y1 to Y8 come from a reviewer
who had no part in the work and read its whole diff before the libraries were rebuilt, and rows
Y9, Y15 and Y16 from the tests written for it. Row Y17 is the run's result for the scan flip-flop. Rows 16 and 19 come
from the third round of the design review (shared references and budgets), and rows Z1 to Z12 are
what building the corners after the nominal found. Rows Z13 to Z15 are faults of the power decks
found after the corners were built. Rows Z3 to Z10 come from a reviewer who had no
part in the work and read its whole diff before the corners' libraries were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - sg13g2_dlhq_1 hold_falling at typ_1p20V_25C: at a passing skew Q never moves, so a pass
       test that waits for a clock-to-Q crossing raises at every skew. Removal and latch setup
       fail the same way.
     - serious
     - Every trial is judged first by the output's final value (within 10% of VDD of the
       expected rail), then by the outcome that ``plovt/cells.py`` names per constraint: edge,
       steady or transparent. The steady window starts at the earlier of the two 50% crossings.
     - ``tests/test_outcomes.py`` (one pass and one fail of each outcome on both cells);
       signoff ``arcs`` setup, hold, recovery and removal items.
   * - 2
     - The Q_N-for-Q fault crashes the rebuild at a missing crossing, or hides behind a cache of
       measured numbers.
     - serious
     - The cache holds raw files only and every measurement reads them again. The fault is
       caught by ``tests/test_clock_to_q_read.py``, which simulates one CLK-to-Q rise with no
       cache and expects the vector read as Q to end within 10% of VDD.
     - ``[[fault]]`` ``tests/faults/qn_for_q.patch`` in ``signoff/plovt.toml``, run by
       ``signoff run`` in CI.
   * - 3
     - CI signs off every fit-grid corner and bisects every unseen point, about 115 minutes on
       two cores.
     - serious
     - Only output corners are signed off (typ_1p20V_25C so far). An unseen constraint point
       costs two trials and a reference, and is bisected only after a miss. Each CI step prints
       its wall time.
     - The CI log of a run pinned to two cores, quoted in the closing note of the issue that
       adds each step.
   * - 4
     - The timed-path gate at low-VDD corners maps the counter's logic to kit cells of another
       corner and links to the kit's flip-flop.
     - serious
     - Not built yet. The paths bench will use combinational cells characterised by PLOVT's
       own decks at every corner (row R-case 3 of the second review widens this to shipped
       corners), with PLOVT's library read first.
     - ``signoff/pending`` row ``plan:timed_paths``.
   * - 5
     - A global ``refine`` pushes sg13g2_sdfbbp_1 past 50 KB.
     - serious
     - ``refine`` holds caps per table kind and axis, and lines are added only where a probe
       misses (row 10). Values carry five significant digits, and a table writes its own index
       lines only where they differ from its template's. The plan reader refuses caps that
       could take a described cell past 50 KB (row 14). sg13g2_sdfbbp_1 is not described yet.
     - ``tests/test_size.py``; ``signoff/pending`` row for sg13g2_sdfbbp_1.
   * - 6
     - Unseeded bisection costs about 14 transients a constraint point.
     - serious
     - Each bracket is seeded from solved neighbours (bilinear, or along the row or column in
       the square root of the slew) and widens only until it straddles. The transient count of
       each cell and corner is written to ``runs/*.json``.
     - The run record of the committed libraries.
   * - 7
     - The default plan does not fit one session on two cores.
     - serious
     - The default plan holds what is built so far (two cells at typ_1p20V_25C) and is
       resumable from the cache.
     - The run record of the committed libraries.
   * - 8
     - The strict plan reader leaves no way to rebuild one cell at one corner.
     - serious
     - ``plovt characterise PLAN --cells ... --corners ...`` works on a slice of a valid plan;
       a cell or corner outside the plan is an error naming ``--cells`` or ``--corners``.
     - The CI slice (sg13g2_dlhq_1 at typ_1p20V_25C, checked by ``[[rebuilt]]``);
       ``tests/test_plan.py`` slice cases.
   * - 9
     - A changed model, netlist, OSDI file or ngspice version leaves the cache key unchanged.
     - minor
     - The key hashes the deck text, the point's commands, the content of every file the deck
       loads (followed through ``.lib FILE SECTION`` and ``.include``), the OSDI files and the
       ngspice version.
     - ``tests/test_pool.py`` (an edited copy of a netlist gives a new key).
   * - R1
     - In pipe mode an aborted ``tran`` still lets ``write`` save the previous point's plot, and
       plots pile up in one process (261 MB after 40 transients at a 1 ps step).
     - serious
     - Every point sets all swept parameters, ends with an echo marker, and fails on any
       error, abort or timestep line before it; the raw file is removed before each attempt;
       ``destroy all`` follows every ``write``. The key holds the point's commands with the
       raw path masked, and ngspice runs with ``-n`` and absolute paths, so no ``.spiceinit``
       or ``sourcepath`` enters.
     - ``tests/test_pool.py`` (an unknown model and an unknown parameter raise; a second run of
       a point comes from the cache).
   * - R2
     - sg13g2_dfrbp_1 at one corner needs more than 1,000 transients with bisection closed to
       0.5 ps.
     - serious
     - Seeds from solved neighbours, a first step as wide as their predictions disagree (at
       least 1 ps), and seeds along an added line corrected by the miss of the line's nearest
       solved point (U2). With the measured refinement the count grew, because the kit's grid
       holds no constraint table to half the bound (U1). Run 20261220T230054-872ded6 took
       3,200 transients for sg13g2_dfrbp_1 and 1,759 for sg13g2_dlhq_1, both over the
       budget of 1,000, so both stand in ``signoff/pending``.
     - The run record of the committed libraries; ``signoff/pending`` rows ``budget:...``.
   * - R3
     - ``constraint_slew = [1, 0, 0]`` refines only the first interval, but sg13g2_dfrbp_1
       setup_rising rise_constraint at CLK slew 18.6 ps misses the straight line by 8.75 ps in
       the second interval and 7.6 ps in the third, more than the unseen bench's 8 ps in the
       second.
     - serious
     - Fixed by the measured refinement (row 10), which replaces the static insert. The
       committed setup table carries a line at 0.8897 ns in that interval.
     - ``tests/test_setup_sweep.py`` (the interval bends by more than 4 ps, and the committed
       table holds 8 ps at three eighths of it); the sweep report.
   * - R4
     - Pulse width: off the grid a value cannot hold both just above and just below, the pulse
       shape below the full ramp is undefined, and a low CLK pulse changes no output unless D
       moves while CLK is high.
     - serious
     - The pulse shape is defined: both edges keep the ramp's slope and a pulse narrower than
       the ramp is a triangle, so its 50% points lie the width apart. Each pulse kind has its
       own input sequence (``stimuli.pulse_trial``); the low CLK pulse follows a change of D
       while CLK is high. The unseen bench draws three slews of every pulse table of every cell
       (``--pulses``), where the width plus 8 ps must work and the width minus 8 ps must not. The width bends too much
       between the kit's slews for a straight line to hold 8 ps, so the pulse tables are now
       refined until every interval's centre holds 4 ps (row U3).
     - ``tests/test_pulse.py``; signoff ``arcs`` pulse items; signoff ``spec`` rows
       ``*_pulse_points`` and ``*_pulse_misses`` of every cell.
   * - R5
     - Keeping the slowest clear delay entry by entry could take the transition from another
       side state (at RESET_B slew 0.64 ns and 1 fF, 448.8 ps from CLK=1 but 17.4 ps from
       CLK=0).
     - serious
     - Already handled: ``measure_arc`` keeps the delay and the transition of the one state
       with the slowest delay, and records that state in the search record. Each transient of
       the clear deck holds four side states, which the run record's CPU time shows.
     - ``tests/test_characterise_units.py`` (slowest state in both orders); signoff ``arcs``
       RESET_B items.
   * - R6
     - ``scipy.optimize.bisect`` returns its last midpoint, which may fail, and six widenings by
       4 reach 32.8 ns.
     - minor
     - Already handled: the answer is the least passing skew of the trial log, and the bracket
       is clamped to the deck's search bound; a search that does not straddle inside it
       raises.
     - ``tests/test_search.py``.
   * - R7
     - Both delay-deck instances share VDD and the input sources, so power or input charge
       read from that deck would be doubled.
     - minor
     - Fixed: every instance has its own supply source and its energy is read from that
       source alone. Input charge and input-pin power come from decks with one instance.
     - ``tests/test_power.py`` (a known capacitor through the output shows C*V^2); signoff
       ``arcs`` energy and capacitance items.
   * - R8
     - Characterising the counter's combinational cells at every output corner costs CI time,
       and their functions have no checked source.
     - minor
     - Not built yet. The ``plan:timed_paths`` row carries the rule; their functions will be
       declared in ``plovt/cells.py`` with a logic test of our own.
     - ``signoff/pending`` row ``plan:timed_paths``.
   * - S1
     - An edge trial whose output crosses its threshold on time, dips back to about 30% of VDD
       and recovers passes, so a clock-gate or flip-flop hold can come out too short.
     - serious
     - Fixed for the built cells: an edge trial (and a transparent one) also fails when the
       output, once past its 50% threshold, moves back towards the old rail by more than 10%
       of VDD before the window ends. The search and the unseen bench use the same judge.
       A sweep of sg13g2_dfrbp_1 hold (both edges) and setup (rising D) across the boundary in
       2 ps steps at the first grid point found no trial that ends right and crosses on time
       but dips back, so the gap did not show on this cell there. The clock gate is not built
       yet and takes the same rule.
     - ``tests/test_measure.py`` (a 9% glitch passes, an 11% one fails); ``signoff/pending``
       row for sg13g2_slgcp_1.
   * - S2
     - min_pulse_width has no pass rule and no accuracy check, so a reset pulse stated at half
       of what the cell needs passes every gate.
     - serious
     - min_pulse_width has its pass rule (full output change, kept to the end of the window),
       signoff ``arcs`` simulates each pulse at one grid point, and the unseen bench holds three
       drawn slews of every pulse table to 8 ps (row R4).
     - ``tests/test_pulse.py``; ``tests/test_unseen_units.py`` (pulse limits just past 8 ps);
       signoff ``spec`` rows ``*_pulse_misses``.
   * - S3
     - At shipped corners the path bench times kit tables against plain netlists, so the kit's
       own 20% can push a path with an exact flip-flop model 12.5% off against a 10% bound.
     - serious
     - Not built yet. The ``plan:timed_paths`` row carries the rule: the counter's
       combinational cells come from PLOVT's own decks at every corner, shipped ones too.
     - ``signoff/pending`` row ``plan:timed_paths``.
   * - S4
     - A target of another process (slow at 1.08 V and 85 C) is accepted, and its process
       shift is reported as voltage and temperature scaling error.
     - serious
     - Fixed: the plan reader refuses a target, or a fit grid, whose process differs from the
       nominal corner's.
     - ``tests/test_plan.py`` (``targets[0].process`` slow and ``fit_grid.process`` fast are
       refused).
   * - T1
     - With ngspice's trapezoidal rule the supply current of sg13g2_dlhq_1 rings by about 1 uA
       from sample to sample after every edge and does not die out, so a leakage read from the
       current is off by three orders of magnitude and an energy window's end samples are noise.
     - serious
     - Every transient deck sets ``.option method=gear``. Delays moved by under 0.3% and slews
       by under 0.5 ps at the points compared.
     - ``tests/test_power.py`` (the leakage term of an event stays under 1% of its energy at
       1 fF and at 300 fF).
   * - T2
     - At 300 fF the event window ends while Q still charges at about 2.4 uA; taken as leakage
       over the whole window it removed 6.2 fJ from a 16 fJ rise energy.
     - serious
     - The leakage current of a window is the smaller of its two end currents, and the load's
       share is C times VDD times the output's actual rise over the window.
     - ``tests/test_power.py`` (``test_leakage_term_small_at_largest_load``,
       ``test_leakage_smaller_end``).
   * - T3
     - A settled transient of 5 ns still draws about 3 nA against 277 pA at the operating point,
       because internal nodes charge through leakage alone.
     - serious
     - The unseen bench holds each state for 20 us at steps up to 20 ns and averages the supply
       current over the last 100 ns of the hold. With a 1 us hold three sg13g2_dfrbp_1 states
       with RESET_B low still read 16 to 20% high; with 10 us every state came within 1.5% of
       the operating point.
     - ``tests/test_leakage.py`` (``test_settled_transient_matches_operating_point``).
   * - T4
     - The kit's sg13g2_dfrbp_1 output power tables grow with the load by C·V²/2 in every edge
       (rise and fall each +216 fJ from 1 to 300 fF at 1.2 V), while its sg13g2_dlhq_1 tables
       stay flat; signoff's energy check puts the kit's dfrbp rise plus fall at 300 fF at
       490.5 fJ against 53.9 fJ in ngspice. Against the raw kit numbers our dfrbp median is
       55.2%, past the 40% bound, although signoff's own simulation matches ours (51.07 and
       51.05 fJ at 1 fF).
     - serious
     - The kit_power bench puts each kit output table on our definition before comparing:
       where the table's median load slope is within 10% of V²/2 it takes C·V²/2 off each
       entry, names the table and prints the raw median beside the gated one. The 40% bound
       is unchanged. Run 20261220T202359-04098ca gives 15.0% for sg13g2_dfrbp_1 (six tables
       converted) and 35.6% for sg13g2_dlhq_1 (none).
     - ``tests/test_kit_power.py`` (slopes at 0.899, 0.901, 1.099 and 1.101 of V²/2, and 0);
       bench ``kit_power`` in ``signoff run``.
   * - 10
     - A table that bends in both axes: each axis misses by less than half the bound at its own
       midpoint, but the grid cell's centre misses by their sum. The review draw's 8.5 ps miss
       of sg13g2_dfrbp_1 setup_rising fall_constraint (D slew 787 ps, CLK slew 305 ps) fits this.
     - serious
     - Every grid cell is probed at its centre, off the grid in both axes, by two trials at the
       bilinear value plus and minus 4 ps (one transient for a delay or power grid). A cell that
       misses is split on the axis whose own edge midpoints miss more, the line is solved across
       the table, and the new cells are probed in turn. A table that reaches its cap with a probe
       still missing is left out of the library and named in the run record.
     - ``tests/test_refine.py`` (just over and just under half the bound in the first and last
       interval of each axis, two axes adding up, unequal midpoint misses in both orders, the
       cap); the fixed cases in ``tests/cases/unseen_fixed.json``; the sweep report.
   * - 14
     - sg13g2_sdfbbp_1 cannot stay under 50 KB at the plan's refinement caps.
     - serious
     - The plan reader writes, for every cell in ``plovt/cells.py``, the largest results that
       its caps allow with the project's own writer, every number at its widest text (the
       writer keeps magnitudes between 1e-30 and 1e30, so an exponent has two digits) and every
       table with its own index lines, and refuses caps past 51,200 bytes. A cell may carry caps
       of its own (row V3). With the default plan sg13g2_dfrbp_1 could reach 50,442 bytes and
       sg13g2_dllrq_1 49,703. sg13g2_sdfbbp_1 is checked once it is described; row V6 says why
       that will need a decision first.
     - ``tests/test_size.py`` (caps just past and just under the threshold of a described cell,
       through the plan reader and the writer; each cell at its own caps, in both orders).
   * - U1
     - The kit's 4 by 4 constraint grid holds no table of either cell to half the bound at its
       cell centres. Every table took 4 to 6 lines, most of them in the first interval of each
       axis, where the constraint bends like the square root of the slew. sg13g2_dfrbp_1
       hold_rising rise_constraint needs 8 lines on the D axis and 6 on the CLK axis (a trial run
       with a cap of 8), past what the size rule allows.
     - serious
     - No bound is eased. At caps of 5 the table still misses at D slew 703 ps and CLK slew
       112 ps, where it gives -172.1 ps and the cell needs -176.1 ps, so the table is left out of
       the library and stands in ``signoff/pending`` by name. The unseen bench and the sweep read
       the same row.
     - Run 20261220T230054-872ded6 (``left_out`` in its record); ``signoff/pending`` row
       ``miss:sg13g2_dfrbp_1/typ_1p20V_25C/hold_rising_D_rise``.
   * - U2
     - Points on an added line cost 8 to 11 trials when seeded by the interpolation across the
       split cell alone, whose curvature is the very miss that added the line.
     - minor
     - The miss of the nearest solved point of the same line is added to each prediction,
       because the miss changes slowly along a line (-9.2 to -10.9 ps along the setup line at a
       CLK slew of 143 ps). Such points now take 3 to 4 trials.
     - ``tests/test_refine.py`` (``test_new_line_reuses_the_midpoints_solved_for_the_choice``);
       the mean trials per point in the run record.
   * - U3
     - min_pulse_width of RESET_B bends from 98 ps at a slew of 18.6 ps to 367 ps at 516 ps,
       and needs 5 lines, so a cap of 4 stopped the run.
     - serious
     - The default plan's pulse cap is 5, which the size rule allows.
     - Run 20261220T230054-872ded6 (five lines in ``pulse_RESET_B_fall_constraint``).
   * - U4
     - A passive-power transient of sg13g2_dfrbp_1 D at a refinement slew stopped mid-run with
       "Timestep too small" on ``vvss#branch`` at 54.5 ns of 70.2 ns, which the retry for a
       vanishing last step did not cover.
     - serious
     - A step that vanishes before tstop is retried with a smaller largest step, within the same
       count of three tries. The raw file is kept under the first try's key. Row V1 changed the
       retry from half the step to 7/10 of it.
     - ``tests/test_deck.py``
       (``test_commands_finer_shrinks_the_step_off_powers_of_two_and_keeps_the_stop``),
       ``tests/test_pool.py`` (``test_step_failure_anywhere_in_the_run``).
   * - U5
     - The delay, transition and power grids miss half their bound in the first load interval
       (1 to 23.4 fF), where delay and slew bend most.
     - serious
     - The probe of each grid cell centre adds load lines: 3 for sg13g2_dfrbp_1 from CLK, 2 for
       each related pin of sg13g2_dlhq_1. The default plan's load cap is 3 and its slew cap 0,
       which the size rule allows.
     - Run 20261220T230054-872ded6 (``refine_delay_*`` in its record).
   * - U6
     - The stateless clear and preset groups of sg13g2_dfrbp_1 took the energy of the side state
       with the largest delay. Which state is slowest changes across the grid, so the energy
       jumps between grid points: at a slew of 251.7 ps and 86.4 fF the Q_N preset rise_power
       table gave 27.19 fJ against 23.21 fJ measured (+17.2%).
     - serious
     - The delay, the transition and the energy of a stateless clear or preset group are each
       the greatest over the side states, taken separately. A reviewer who had no part in the
       change replayed the refinement from the run's raw files: with the energy alone changed,
       the Q_N preset rise_transition still jumped (123.0 against 111.4 ps at 23.4 fF), so the
       transition changed too. The kit_power median of sg13g2_dfrbp_1 moves by under 2 points,
       because the kit's RESET_B tables lie near one state's energy.
     - ``tests/test_characterise_units.py``
       (``test_measure_arc_takes_each_figure_at_its_greatest``, in both orders); the rebuilt
       RESET_B tables in the run record of the committed libraries.
   * - U7
     - A row for an accuracy gate could stand in ``signoff/pending`` unnoticed.
     - serious
     - Every row key belongs to one class (README, Sign-off), and a key that names an accuracy
       gate fails unless it is a part of the plan whose reason starts with "not built yet".
     - ``tests/test_pending.py``, run on the real list.
   * - 13
     - CI cannot hold the sg13g2_dllrq_1 fault build: the patch changes every cache key of the
       cell, and its whole rebuild takes 11 to 18 minutes on two cores against 10 for all fault
       builds.
     - serious
     - The shift of every table was measured with the patch (run 20261221T012757-95599ee
       against 20261221T012755-95599ee, ``reports/fault_dllrq_feedback.md``). Only recovery and
       removal move past the unseen bench's 8 ps at its drawn points (+12.2 to +31.3 ps and -6.7
       to -28.4 ps). The fault's build is a table slice of those two tables
       (``plovt characterise --tables``), and the spec row ``dllrq_1_constraint_misses`` must
       fail.
     - ``[[fault]]`` ``dllrq_feedback`` in ``signoff/plovt.toml``; ``tests/test_slice.py``; the
       fault step's wall time in CI.
   * - V1
     - A passive-power transient of sg13g2_dllrq_1 D at a refinement slew (3.142 ns ramp) stopped
       with "Timestep too small" on ``vvss#branch`` at a source breakpoint, with a largest step
       of 2 ps. The retries at 1 ps and at 4 ps stopped at other breakpoints (11.69 ns, 41.58 ns),
       while 0.7, 1.3, 1.5, 1.7, 2.5 and 3 ps all ran, with the same final Q to 1e-6.
     - serious
     - A retry takes 7/10 of the largest step instead of half, so no retry lands on the step
       lattice of a power of two times the first.
     - ``tests/test_deck.py``
       (``test_commands_finer_shrinks_the_step_off_powers_of_two_and_keeps_the_stop``).
   * - V2
     - The delay decks' largest step was a sixth of the faster edge, up to 20 ps. At a CLK slew of
       174 ps and 23.4 fF it was 18.9 ps, and sg13g2_dfrbpq_2's Q rise transition came out
       61.06 ps where a 1 ps step gives 56.75 ps (+7.6%); signoff's ``arcs`` failed it. The same
       point of sg13g2_dfrbp_1 was 2.4 ps high, within the bound.
     - serious
     - The largest step is a twentieth of the faster of the input ramp and the estimated output
       edge, within 2 to 10 ps. At that point the delay is within 0.3 ps and the transition
       within 0.3 ps of the 1 ps run. sg13g2_dfrbp_1 took 1.6 times the CPU time (2,526 s against
       1,596 s, runs 20261221T002620-cd68ae6 and 20261220T231332-70bfa93, both without the
       hold_rising_D_rise table, whose CPU time the earlier run did not record).
     - ``tests/test_step.py`` (both flip-flops at that point against a second simulation at
       1 ps); signoff ``arcs``.
   * - V3
     - The delay grids of the new cells stop at a slew cap of 0: sg13g2_dllrq_1 from RESET_B
       misses its clear fall_transition by -2.6% at 1.885 ns and 9.4 fF. A plan-wide slew cap of
       1 lets sg13g2_dfrbp_1 reach 54,062 bytes by the size rule.
     - serious
     - A cell may carry caps of its own under ``refine.cells``, which replace the plan-wide ones
       key by key, and each cell is sized at its own caps. The reader refuses an override for a
       cell outside the plan, an unknown key, a value outside 0 to 8 and an empty override, and a
       size refusal names ``refine.cells.CELL``. The run record gives each cell's caps.
     - ``tests/test_size.py``, ``tests/test_plan.py``; ``refine`` in the run record of run
       20261221T002620-cd68ae6.
   * - V4
     - The sizes first quoted for the overrides used a one-character command. With the reader's
       own command sg13g2_dllrq_1 at a delay slew cap of 1 reaches 51,317 bytes, 117 over.
     - serious
     - sg13g2_dllrq_1 trades a constraint line for the slew line (constraint cap 4, 49,703
       bytes). Its constraint tables use at most 4 lines on an axis, and so do the tables of the
       fault build.
     - Run 20261221T002620-cd68ae6. The rule by caps is gone since row 15, and
       ``tests/test_size.py`` (``test_overrides_do_not_enter_the_size_rule``) keeps it out.
   * - V5
     - At typ_1p20V_25C some tables use every line their caps allow, so another corner, where
       tables bend more, can stop at its caps.
     - serious
     - sg13g2_dfrbpq_2 gets 3 slew lines and 6 pulse lines (44,096 bytes), sg13g2_dfrbp_1 6 pulse
       lines (50,442 bytes). sg13g2_dllrq_1 has no room left. The target and fit-grid corners
       are not built yet; a table that stops there will stand as a ``miss:`` row. With the
       compact text of row W1 every cell of the default plan takes 8 constraint and 6 pulse
       lines, and the largest, sg13g2_dllrq_1, could reach 46,521 bytes.
     - Run 20261221T002620-cd68ae6 (lines per table in its record).
   * - V6
     - By the size rule sg13g2_sdfbbp_1 passes 50 KB at every cap: scaled from the kit's own cell
       text, its bound at caps of zero is about 55 to 77 KB, because the rule counts about 32 bytes
       a number at its widest text.
     - serious
     - Settled by rows W1 (compact text, counted at its widest) and W4 (only the plan's cells
       are sized).
     - Rows W1, W4 and 14.
   * - V7
     - The size rule sizes the reader's own command line, which is shorter than a table
       slice's first line by about 205 bytes.
     - minor
     - None. Every cell has at least 758 bytes of room at its caps.
     - ``tests/test_size.py``.
   * - V8
     - A table slice can splice a table built under other caps into a library built under the
       plan's, and a fault build can stop at its caps and then fail as a crash.
     - minor
     - The run record now gives each cell's caps. The fault build's tables use 2 and 3 lines of
       4 in the measured fault run.
     - Run 20261221T002626-cd68ae6.
   * - V9
     - kit_power paired our output groups with the kit's alone. The kit splits some switching
       events between the output's group and a when-less group of the input pin (sg13g2_dllrq_1
       D-to-Q rise: 6.3 fJ on Q and 11.8 fJ on D), so sg13g2_dllrq_1 stood at a 156% median
       while its event totals agree within 14%.
     - serious
     - The bench compares switching events as a power tool sums them: the output's group plus
       the related pin's group that applies in the event's state by Liberty's rule, for both
       libraries. The old figure stays printed as ``output_only_median_error_pct``. On the
       libraries of run 20261221T012755-95599ee the medians of sg13g2_dfrbp_1, sg13g2_dfrbpq_2,
       sg13g2_dllrq_1 and sg13g2_dlhq_1 are 14.4%, 15.8%, 13.7% and 13.5% (16.8%, 21.7%, 156.2% and
       35.7% the old way).
     - ``tests/test_kit_power.py`` (a hand calculation of a split event, the group rule, every
       arc's event state and input edge).
   * - V10
     - A latch with clear: ``reachable`` took no clear for a latch, the clear and preset arcs of
       one pin pair gave two internal power groups with no ``when``, and the clear arc saw the
       preset event of the same deck and stopped at an edge it has no table for.
     - serious
     - ``reachable`` honours clear for every cell (sg13g2_dllrq_1 has 10 states), the groups are
       joined (``merged_groups``), and an event feeds an arc only where its input edge can move
       the output by the arc's sense (``follows``). The writer refuses a clear arc with a rise
       table and a preset arc with a fall table.
     - ``tests/test_new_cells.py``, ``tests/test_characterise_units.py``,
       ``tests/test_liberty.py``.
   * - V11
     - The latch-feedback fault moves the leakage of the states with Q low by 52.5 pW (43.7 pA,
       15 to 17%) and the RESET_B pulse width by up to 67.8 ps, and neither is caught: the
       leakage stays under the bench's 50 pA floor, and the bench draws no pulse-width point.
     - minor
     - None; the bound is not eased. The fault is caught by recovery and removal (row 13).
     - ``reports/fault_dllrq_feedback.md``.
   * - V12
     - The sweep of the new cells finds sg13g2_dfrbpq_2 hold_rising rise_constraint 8.0 ps
       optimistic at a D slew of 2,352 ps and a CLK slew of 50 ps, a quarter of the way into a
       grid cell of the last D interval whose centre held 4 ps. That is the kink the half bound
       at the centre leaves room for, and it is at the bound, not past it.
     - minor
     - None; the bound is not eased and the table stays. A later sweep that finds a point past
       8 ps adds it to ``tests/cases/unseen_fixed.json``.
     - ``reports/sweep_typ_1p20V_25C.md`` (libraries of run 20261221T115158-d5eda1a, 3,722
       points of five cells, none past 8 ps; the same point is still the worst at -8.0 ps).
   * - V13
     - The kit gives sg13g2_dfrbpq_2 (Q at twice the drive) loads of 1 to 600 fF in all nine of
       its output tables, while every cell took the template's 1 to 300 fF. Our library covered
       half the cell's range, STA extrapolated past 300 fF, and kit_power found 21 event pairs
       for the cell against 294 for sg13g2_dfrbp_1.
     - serious
     - The load axis of a cell's delay, transition and power tables is read from the kit's own
       tables of that cell in the Liberty the corner's header comes from (a target takes the
       nominal's), and only their index. All such tables must agree, Liberty's ``scalar`` tables
       and the constraint and passive tables are not read, and the axis must keep the template's
       count and first load, which the size rule and the trial load take. The template stays the
       header's, so the merge of the corner's cells still finds one template per name. A fresh
       reviewer read the change first and found no serious problem; the minor findings are built
       (the axis comes from the header's own file, the reader takes only pin-level output
       tables, the count and first point are checked, slices refuse a base on other loads, the
       event and passive medians are printed).
     - ``tests/test_kit.py`` (``test_cell_load_axis`` on all six cells at typ_1p20V_25C, two
       axes in one cell, a missing cell); ``tests/test_slice.py``
       (``test_base_on_other_loads_fails``); run 20261221T012755-95599ee.
   * - V14
     - A table slice of a library that is itself a slice names the earlier slice's run as the
       base of every kept table, though most came from the whole-cell run before it.
     - minor
     - A base that is a slice is refused: the cell is rebuilt whole before it is sliced again.
     - ``tests/test_slice.py`` (``test_base_that_is_a_slice_fails``).
   * - V15
     - kit_power skipped an event or table point it could not pair without a count, so a bench
       with a handful of pairs could pass.
     - minor
     - Spec rows hold ``event_pairs`` of each cell at its output tables times the kit's 7 by 7
       points, and the event and input-pin medians are printed beside the gated one.
     - ``tests/test_kit_power.py`` (``test_event_pair_rows_count_every_kit_point``); signoff
       ``spec``.
   * - V16
     - A latch trial on the clear pin of a latch with no clear raised a TypeError, not its own
       error.
     - minor
     - The trial checks that the cell has a clear and that the pin is it.
     - ``tests/test_new_cells.py`` (``test_latch_trial_on_a_pin_that_is_no_clear_raises``).
   * - 11
     - Design review, second round, finding 11: the expected level of a non_seq trial was taken
       from each trial's own release order, so a bracket never straddled or landed on the hold
       edge, and on the set-wins side Q never moves, so a crossing-based test raised.
     - serious
     - The outcome ``level`` fixes the expected level per search. For non_seq_setup_rising SET_B
       is released first and Q must end low, falling and never coming back by more than 10% of
       VDD. For non_seq_hold_rising RESET_B is released first and Q must stay within 10% of VDD
       of high from the earlier release. The skew spans both release orders, and each search
       takes four blocks (CLK and the selected data at 0 and 1), because the race runs through
       the master or the slave. The unseen bench draws three points of each non_seq table, which
       must work at the library value + 8 ps and be disturbed at - 8 ps by the same level rule.
     - ``tests/test_scan_decks.py`` (each table passes and fails once; hold passes at -5 ps);
       run 20261221T034835-3d96d24 (both tables on the kit's grid).
   * - 14
     - Design review, second round, finding 14: sg13g2_sdfbbp_1 at the kit's grids is near 50 KB
       before any refinement.
     - serious
     - The plan reader sizes the cell from ``plovt/cells.py`` and the caps. With the compact
       text of row W1 it fits only at caps of zero (51,085 bytes); one line on a constraint,
       delay-slew or delay-load axis gives 55,981, 63,313 and 57,821 bytes. At caps of
       zero 36 of its 46 delay, transition, constraint and pulse tables miss half their bound
       at a probe (run 20261221T034835-3d96d24), so the cell is kept out (row W3). The caps the
       other cells use would give 80,989 bytes. The plan settled the conflict between the 50 KB
       limit and the bounds for this cell with the byte budget of row 15.
     - Superseded by row 15: the plan reader sizes the kit's grids only, and refinement spends
       the bytes that the written text leaves. ``tests/test_size.py``
       (``test_scan_flip_flop_fits_on_the_kit_grids``, ``test_caps_do_not_enter_the_size_rule``);
       ``reports/sdfbbp_1_typ_1p20V_25C.md``.
   * - W1
     - Row V6: the size rule counted every number at 11 characters and every table's index,
       so sg13g2_sdfbbp_1 came to 83 KB at caps of zero.
     - serious
     - Values are written to a fixed step per quantity (0.1 ps, 1 aJ, 1 aF, 0.01 pW) below a
       stated magnitude, delays, transitions and pulse widths unsigned, a table writes an index
       line only where its axis leaves the template, ``when`` literals join with ``&`` and no
       spaces, and value rows are joined by ``,`` and indented two spaces past ``values``. The
       rule counts the widest text of each quantity and the longest slice line. The committed
       libraries are 13 to 16% smaller, and every cell was rebuilt in run 20261221T034835-3d96d24.
     - ``tests/test_liberty.py`` (bounds, steps, index lines, round trip byte for byte);
       ``tests/test_size.py``.
   * - W2
     - A shared grid (every table from one related pin) that reached its caps with a probe
       missing was left out whole, so one transition table that missed took every arc of the
       pin with it.
     - minor
     - At the caps the other cells are still probed, each table is judged alone at every probe
       that added no line, and only the tables that miss are left out, each named in the run
       record with its worst error. A delay goes out with its transition.
     - ``tests/test_refine.py``; ``tests/test_characterise_units.py``
       (``test_table_misses_names_each_table_alone`` in both orders, just inside half the bound).
   * - W3
     - A reviewer who had no part in the work found that at caps of zero the scan flip-flop
       would go into the library with most of its checks missing, and OpenSTA would time it as
       unconstrained with no warning.
     - serious
     - A cell whose delay, transition, constraint or pulse table is missing is kept out of
       ``lib/`` and written to ``build/kept_out/``, an earlier file of it in ``lib/`` is removed,
       and the run fails unless the cell stands as a ``present`` row in ``signoff/pending``. The
       default plan raises its constraint caps to 8 lines so that sg13g2_dfrbp_1 hold_rising
       rise_constraint can be written (it took 8 lines on the D axis and 6 on the CLK axis and is now in the library).
     - ``tests/test_characterise_units.py`` (``missing_timing`` with one table missing of each
       kind, garbled results); ``tests/test_cli.py`` (kept-out rows); run 20261221T034835-3d96d24.
   * - W4
     - The reader found 56 bytes of room for sg13g2_sdfbbp_1 in the default plan, so the plan's
       next shipped corner (a longer command) would be refused, and the reader sized every
       described cell, in or out of the plan.
     - serious
     - The scan flip-flop had a plan of its own at caps of zero until row 15 put it back in the
       default plan. The reader sizes only the plan's cells, because a cell out of the plan
       writes no file.
     - ``tests/test_size.py`` (``test_cells_outside_the_plan_are_not_sized``).
   * - W5
     - Input-pin power in every state where no output moves would be about 200 groups for
       sg13g2_sdfbbp_1. A condition that covers several states can also cover one where the
       pin's edge moves Q, where a power tool would add its energy to Q's.
     - serious
     - A condition may cover several states. It must cover no state, at either level of the pin,
       where the toggle moves an output. All its states are simulated at the first slew, the
       state of the greatest energy stands for it, and it is left out where its states differ by
       more than half the energy bound. The census runs at the first slew only, which a
       reviewer named an easing of the agreed fix; the gate at every slew is not built, and no
       written library rests on it while the cell is kept out. In run 20261221T034835-3d96d24 six of the 18 conditions were left out, their states 1.3 to 8.5 fJ apart.
     - ``tests/test_scan_cell.py`` (conditions split the quiet states exactly);
       ``tests/test_scan_decks.py`` (census against a second simulation within 1%).
   * - W6
     - The ``when : "SCE"`` arcs collided with the when-less ones of the same pins in the grid
       keys, the power groups and the unseen bench's keys.
     - serious
     - Every key carries the arc's ``when``, the writer refuses two arcs of one pin pair, type
       and ``when``, and an arc with a ``when`` carries the kit's ``sdf_cond``. The ``when :
       "SCE"`` copies are no longer written (finding 22), and kit_power and the unseen bench
       skip arcs marked as copies, so kit_power pairs the cell's written arcs with the kit's
       unconditional ones.
     - ``tests/test_liberty.py`` (a second arc refused, one with its own ``when`` kept);
       ``tests/test_kit_power.py`` (``test_scan_events_with_select_high``).
   * - W7
     - The two SCE blocks capture a rise and a fall, whose clock-to-Q delays differ by 45 ps.
       One long-skew reference for both would judge the fall block against the rise delay.
     - serious
     - Each block has its own reference delay and its own window.
     - ``tests/test_scan_decks.py`` (the references differ: 280.5 and 235.2 ps).
   * - W8
     - With RESET_B low, releasing SET_B makes Q fall and Q_N rise. No Liberty arc of the plan
       describes it; a clear arc from SET_B with ``when : "!RESET_B"`` would cost about 1.5 KB.
     - minor
     - Named here and in the cell's notes. SET_B falling with RESET_B low is in the preset arcs'
       side states.
     - ``tests/test_kit_power.py`` (eight SET_B side states).
   * - W9
     - Rounding to the 0.1 ps step can write a constraint or pulse value up to 0.05 ps below the
       simulated passing end.
     - minor
     - None. The search closes its bracket to 0.5 ps, ten times the rounding.
     - ``tests/test_liberty.py`` (``test_value_text_at_the_step``).
   * - W10
     - The clear delay of sg13g2_sdfbbp_1 in all 16 levels of CLK, D, SCD and SCE would make its
       RESET_B and SET_B transients four times as long.
     - minor
     - A transient of all 16 states at the first grid point (a probe outside the run records)
       gave 190.3 to 193.0 ps, moving with CLK and the selected data only, within 0.1 ps. The
       side states are CLK and D with SCE and SCD low.
     - Run 20261221T034835-3d96d24 (the slowest state of each point in the record).
   * - W11
     - ngspice stopped with "Timestep too small" where D, SCD and SCE moved at once while a
       state was set, and the retry cost a second transient.
     - minor
     - The data edges of one step are 50 ps apart.
     - ``tests/test_scan_decks.py``.
   * - W12
     - No CLK passive group covers a CLK fall with the clear and preset released and Q unlike
       the next state, where the master opens and no output moves. The same holds for
       sg13g2_dfrbp_1 and sg13g2_dfrbpq_2.
     - minor
     - None yet: a group with only fall_power, measured from CLK high, is needed in all three
       flip-flops.
     - Open.
   * - W13
     - The written cell carries no ``test_cell`` with the scan pins' ``signal_type``, so a scan
       insertion tool cannot recognise the flip-flop.
     - minor
     - None yet; the cell is kept out of the library.
     - Open.
   * - W14
     - A clock-to-Q table is the slowest of its side states, and OpenSTA also takes it for the
       shortest path, so a hold check on a path through the faster state is optimistic by the
       spread, which the run record does not keep.
     - minor
     - None yet; the kit writes one table too.
     - Open.
   * - W15
     - sg13g2_sdfbbp_1 took 3,399 transients at caps of zero, against a budget of 2,400.
     - serious
     - Stands as a ``budget:`` row.
     - Run 20261221T034835-3d96d24.
   * - 12
     - Design review, second round, finding 12: a CLK-high pulse through sg13g2_slgcp_1 with the
       latch at 1 makes GCLK rise and fall again, so "full change kept to the end" fails at
       every width and the bracket never straddles.
     - serious
     - The high pulse has its own outcome: GCLK must reach within 10% of VDD of high before
       CLK's closing edge, and afterwards return low with no reversal past 10% of VDD. Signoff
       cannot simulate this pulse, so the unseen bench draws three slews of it.
     - ``tests/test_clock_gate_decks.py`` (the rule just inside and past each 10% limit on
       made-up waves; the pulse passes at 200 ps and not at 30 ps in ngspice); signoff ``spec``
       (``slgcp_1_pulse_points``, ``slgcp_1_pulse_misses``).
   * - X1
     - Signoff ``arcs`` found the gate's low CLK pulse 3.6 ps short: our first trial passed a
       low pulse through a latch already at 1 (71.5 ps at 18.6 ps, run
       20261221T050211-3466497), while signoff loads the
       latch with 0, sets SCE high with CLK high, and needs 75.08 ps for the latch to take it.
     - serious
     - The low pulse is set like a flip-flop's low clock pulse: the latch holds 0, SCE rises
       while CLK is high, and GCLK must rise after the pulse and stay high (76.0 ps at 18.6 ps,
       run 20261221T051535-b5c9eac). Only the high pulse passes through. Row X7 widened the low
       pulse to four cases.
     - Signoff ``arcs`` (``pulse/CLK-CLK/fall``); ``tests/test_clock_gate_decks.py``.
   * - X2
     - The gate's stored value (int_GATE) is no pin, so a ``when`` that names Q cannot be
       read by a power tool, and while CLK is low GCLK does not show it.
     - minor
     - The description names the stored value Q as for the other cells, and its ``when`` reads
       it as GCLK where CLK is high and leaves it out where CLK is low, where the open latch sets
       it from GATE and SCE. The CLK passive condition, which names no CLK, reads it as GCLK low,
       so that it leaves out CLK high with the latch at 1, where CLK falling moves GCLK (found
       by the helper that built the gate's kit_power).
     - ``tests/test_clock_gate_decks.py`` (twelve states, twelve ``when`` texts).
   * - X3
     - GATE and SCE act alike (the latch takes GATE or SCE), so neither a simulation nor
       OpenSTA tells them apart: OpenSTA infers the gating check on GATE with the two roles
       swapped as well.
     - minor
     - The roles are checked against the kit's own Liberty of the cell (only its
       ``clock_gate_*_pin`` attributes are read), and a description with the two swapped fails.
     - ``tests/test_clock_gating.py`` (``test_gate_and_test_pin_swapped_fails``).
   * - X4
     - OpenSTA must infer the clock-gating checks from the written cell.
     - serious
     - ``sta/clock_gating.tcl`` reads the library and ``sta/clock_gating.v`` (the gate clocking
       two sg13g2_dfrbp_1) and reports the setup and hold from ``en`` to ``gate/GATE``. OpenSTA
       names the endpoint a clock gating-check end-point only where it inferred the check;
       without ``clock_gating_integrated_cell`` it times the gate as a flip-flop.
     - ``tests/test_clock_gating.py`` (both checks on the merged library, none without the
       attribute, a missing library fails).
   * - X5
     - kit_power finds the gate's GCLK fall events up to 118.8% above the kit's (run
       20261221T053755-ad469f8): the greatest energy over the side states is taken where the
       latch flips from 1 to 0 as CLK falls, which the kit's single value does not include. The
       event median is 43.2%, and the median of 31.7% passes the 40% bound only because the
       leakage pairs are close.
     - minor
     - None; the greatest over the side states is the rule of every clear and clock arc. The
       event median is printed beside the gated one.
     - signoff ``spec`` (``slgcp_1_kit_power_median``).
   * - X6
     - sg13g2_slgcp_1 took 3,772 transients against a budget of 1,000.
     - serious
     - Stands as a ``budget:`` row. Its eight constraint tables took 4 to 7 lines and 330 to 459
       transients each, and its low pulse, with four cases in each trial, 237.
     - Run 20261221T053755-ad469f8.
   * - X7
     - A reviewer who had no part in the work found that the capture rule of row X1 replaced
       the pass-through rule of the low pulse instead of adding to it: at slews of 143 and 267 ps
       the committed table fell below the earlier pass-through widths (144.7 against 145.4 ps,
       191.0 against 191.4 ps), and capture through GATE and the release to 0 were not tried.
     - serious
     - One transient runs four cases of the low pulse and all must pass: the latch at 0 takes
       SCE or GATE, the latch at 1 drops to 0 with both low, and with GATE kept high GCLK passes
       the pulse through. The cell was rebuilt whole (run 20261221T053755-ad469f8).
     - ``tests/test_clock_gate_decks.py`` (``test_low_pulse_runs_every_case``, the pulse works at
       200 ps and not at 30 ps); signoff ``arcs`` (``pulse/CLK-CLK/fall``).
   * - X8
     - The same reviewer found that the pass-through rule accepted a GCLK that reached the rail,
       dropped to 5% and rose again inside the pulse, and never checked GCLK at the pulse's
       opening; and that an edge trial accepted a runt to 45% of VDD before the full rise,
       because the glitch rule starts at the 50% crossing.
     - serious
     - A pass-through needs the old rail at the opening edge and no retreat of more than 10% of
       VDD from the first point within 10% of the new rail to the closing edge. A clock gate's
       edge trial fails a retreat of more than 10% of VDD from the CLK edge on. Every edge trial
       of the flip-flops now does the same from the related edge, and every transparent trial
       of the latches from the data edge, and every cell was rebuilt with the rule (row Y4).
     - ``tests/test_clock_gate_decks.py`` (split pulse and runt just inside and past 10%, the
       old rail at opening).
   * - X9
     - The reviewer found that check_results accepted a statetable with a row dropped, a
       next state of ``-``, and a latch open while the clock is high under
       ``latch_posedge_precontrol``.
     - minor
     - Every combination must be covered, ``-`` is refused as a next state, and a precontrol gate
       is checked by truth table: the latch holds while the clock is high, takes enable or test
       while it is low, and the out pin is the clock and the variable.
     - ``tests/test_clock_gate_liberty.py`` (18 refusals, 6 equivalent tables accepted).
   * - X10
     - With the latch at 0 and GATE or SCE high, CLK falling loads the latch and moves no GCLK,
       and no power group covers that edge, where the kit charges its default CLK group. The
       flip-flops' CLK fall with Q unlike the next state has the same gap (row W12).
     - minor
     - None yet.
     - Open.
   * - 15
     - Design review, third round, finding 15: sg13g2_sdfbbp_1 had about 214 guaranteed bytes for
       its lines by the worst-case size rule, and a nominal file filled to the limit can pass it
       at a slower corner.
     - critical
     - The limit is held on the text that the writer makes from the run's own results.
       Refinement works in rounds over the whole cell and gives out lines worst miss per byte
       first while the real text of the solved tables and the widest text of the lines given
       stay within 51,200 bytes less a reserve. A table that still misses when its cap or the
       bytes run out is left out with its error and the bytes its line needed. The plan reader
       refuses a cell whose kit-grid text at the widest numbers passes the limit, and before
       any simulation adds the bytes of the lines that the cell's last run gave out, and its
       reserve, to that run's base text (row Y1). The run record gives the bytes spent, left and
       reserved per cell. sg13g2_sdfbbp_1 joined the default plan at the plan's caps.
     - ``tests/test_bytes.py`` (a line one byte past the limit refused and one at or under it
       given, unequal misses per byte in both orders); ``tests/test_plan.py`` (cached run one
       byte over and under, missing and garbled records); ``tests/test_size.py`` (every
       committed cell written again from its read-back results, under the limit); run
       20261221T115158-d5eda1a.
   * - 16
     - Design review, third round, finding 16: a transparent-outcome reference shared per GATE
       slew is too short or too long at a slow D ramp of sg13g2_dlhq_1.
     - serious
     - The long-skew reference is shared by the edge that starts the measured delay: per related
       slew and side state for the edge outcome, per constrained slew and side state for the
       transparent outcome. Every corner uses the same rule.
     - ``tests/test_corner_seeds.py`` (a transparent reference follows the constrained slew, an
       edge reference is shared across constrained slews); the unseen rows of sg13g2_dlhq_1 and
       sg13g2_dllrq_1 at every output corner.
   * - 17
     - Design review, third round, finding 17: a probe at the cell centre alone lets two axes
       that bend in opposite senses cancel (+12 ps and -9 ps read as 3 ps at the centre).
     - serious
     - Every interval of each axis is also solved at its midpoint on the first line of the other
       axis, and a cell asks for a line where its centre misses half the bound or its two axis
       midpoints' misses add up past it. The line goes on the axis whose midpoint misses more.
     - ``tests/test_refine.py`` (the +12 and -9 ps table gets a line where its centre holds, a
       table whose centre alone misses gets one); the sweep reports (points at a quarter and
       three quarters of every cell).
   * - 18
     - Design review, third round, finding 18: the example caps were below the measured need,
       and an output corner shared the nominal's caps.
     - serious
     - The default plan's caps are 8 constraint lines, 6 pulse lines and 3 delay-load lines per
       axis, counted per corner. A cap limits cost only and no longer enters the size rule.
     - ``tests/test_size.py`` (``test_caps_do_not_enter_the_size_rule``); run 20261221T115158-d5eda1a (lines
       per table in its record).
   * - 19
     - Design review, third round, finding 19: the CI steps' budgets summed past 60 minutes, and
       the study's corners cost about 30 CPU hours.
     - serious
     - pytest runs over both cores (pytest-xdist). Each step of ``make test`` prints its wall
       time, and the closing note of each issue gives them pinned to two cores. The run record
       of every corner gives transients, CPU seconds and mean trials a point per table.
     - The closing note of this work; ``runs/`` (20261221T165005-19d0d21, 20261221T181210-19d0d21).
   * - 20
     - Design review, third round, finding 20: leakage groups merged by one corner's values
       regroup at another, so the fit and the comparator lose states.
     - serious
     - Leakage states are never merged. sg13g2_sdfbbp_1 writes one value for each of its 80
       reachable states.
     - Signoff ``spec`` row ``sdfbbp_1_leakage_points`` (80 states against a settled transient).
   * - 21
     - Design review, third round, finding 21: bytes freed at the nominal are spent on lines that
       a later corner must keep while it needs those bytes back.
     - serious
     - The nominal spent its bytes up to the limit less a reserve of one character for every
       number. Every output corner is now built in one run, which prices each line on the
       longest of the cell's texts over the corners, each under its own header, and keeps no
       reserve where every output corner is in the run (row Z5). A run without every output
       corner still keeps the reserve.
     - ``tests/test_bytes.py`` (the reserve counts every number); ``tests/test_plan_index.py``
       (a line that fits under the shorter corner's text is refused under the longer one's, in
       both orders); the budget records of every corner of the run that built them.
   * - 22
     - Design review, third round, finding 22: a ``when : "SCE"`` copy written at one corner and
       not at another gives OpenSTA two arc sets.
     - serious
     - No copy is written at any corner. The CLK deck of sg13g2_sdfbbp_1 still measures the
       copies (the slowest of the two states with SCE high), and the run stops, naming the arc
       and the difference, if a copy differs from its arc by more than a quarter of the table's
       bound at any measured point. The run record gives the largest difference.
       ``python -m plovt.corners`` reads every output corner's merged library in one OpenSTA
       session under ``define_corners``, in both orders, fails on any warning, and compares
       the groups, ``when`` conditions and table indices that OpenSTA does not.
     - ``tests/test_copies.py`` (0.251 of the bound stops the run, 0.249 passes, side states in
       both orders); run 20261221T115158-d5eda1a (largest difference 5.4% of the bound, on Q_N rise_power);
       ``tests/test_corners.py`` (one arc more or fewer at one corner fails in either order, a
       missing library fails, values alone pass); the ``corners`` step of ``make test``.
   * - Y1
     - The plan reader added the last run's lines to the kit-grid text at the widest numbers,
       while the run gave them out against its real text, which is narrower. A run of
       sg13g2_sdfbbp_1 that spent its bytes would have been refused at its next start (made-up
       numbers: short by 2,508 bytes).
     - critical
     - The budget record keeps the run's base text (its real text before any line was given),
       and the reader adds the lines and the reserve to that. The kit-grid rule at the widest
       numbers stays as the plan reader's own check.
     - ``tests/test_bytes.py`` (records written from ``allocate`` filled to the limit in one and
       in two rounds pass the check, where the kit-grid text would refuse them);
       ``tests/test_plan.py`` (the base counts).
   * - Y2
     - A cell whose bend lies along a capped axis fell back to the other axis, so the delay
       grids (no slew lines in the default plan) spent bytes on load lines that could not cure
       a slew bend, about 1,664 bytes a line on sg13g2_sdfbbp_1's CLK grid.
     - serious
     - A cell goes to the other axis only while the capped axis's own midpoint misses by at most
       half the bound; otherwise it stands at its caps.
     - ``tests/test_refine.py`` (a capped bend of 1.5 half bounds gets no line, one of 0.7 falls
       back).
   * - Y3
     - The reserve of one character a number is a guess: trailing zeros are dropped, so a
       value can print two characters longer at another corner, and a sign change adds one.
     - minor
     - None yet. It is to be measured from the corners built once a second output corner
       exists.
     - Open.
   * - Y4
     - The runt rule reached no latch, because the latches' setup and recovery use the
       transparent outcome.
     - minor
     - A transparent trial fails a retreat of more than 10% of VDD from the data edge on.
     - ``tests/test_outcomes.py`` (a runt of sg13g2_dlhq_1 setup after the data edge at 0.0999,
       0.1001 and 0.45 of VDD).
   * - Y5
     - A table slice wrote a budget record with its own lines only, so the next check counted
       fewer lines than the file holds.
     - minor
     - A slice keeps the lines of the tables it does not rebuild, and the base, of the record it
       finds.
     - ``tests/test_slice.py``.
   * - Y6
     - A build folder from an earlier commit holds results without a budget record, and the
       reader stops on it.
     - minor
     - None; a missing record stops the run as the plan asks. The message says to remove the
       results or use another build folder.
     - ``tests/test_plan.py`` (results without a record stop).
   * - Y7
     - A refused line stayed in the record after its cell was split, and rounds go on giving
       lines to a cell that will be kept out for a timing table at its caps.
     - minor
     - Refusals that no cell still asks for are dropped from the record. The rounds of a cell
       that will be kept out still run.
     - Run 20261221T115158-d5eda1a (refusals per cell).
   * - Y8
     - A passive condition that the census left out was still judged, so it could ask for lines
       of a table that is never written.
     - minor
     - It is passed to the refinement as unjudged, like the copies.
     - ``tests/test_characterise_units.py`` (``run_passive_refinement`` with a census-dropped
       condition); ``tests/test_refine.py`` (``settle`` with unjudged tables).
   * - Y9
     - Each line was priced against the results before the round, so a second line of one table
       in a round was recorded 9 bytes short; a refused line's need left out its reserve; a
       judged list of another length was zipped short; the reserve left out
       ``cell_leakage_power``.
     - serious
     - Each line given is recorded with the bytes it adds to the text already given, a refused
       line's need counts its reserve as the bytes left do, a judged list of another length
       fails, and ``cell_leakage_power`` counts in the reserve.
     - ``tests/test_bytes.py``, ``tests/test_refine.py``.
   * - Y10
     - The midpoint rule of row 17 costs lines: in a trial run sg13g2_dlhq_1 took 3,486
       transients and 1,067 CPU s, where it took 1,741 and 400 s before, so the CI slice takes
       longer.
     - serious
     - None; the rule is the plan's. The budget rows carry the counts of run 20261221T115158-d5eda1a, and the
       CI slice's time is in the closing note.
     - Run 20261221T115158-d5eda1a.
   * - Y11
     - The kit lists a leakage state of sg13g2_sdfbbp_1 with Q high while RESET_B alone is
       asserted, which the cell's function forbids, so 20 of the kit's 21 states pair with ours.
     - minor
     - None; kit_power pairs the 20.
     - ``tests/test_kit_power.py``.
   * - Y12
     - The unseen bench and the sweep take an edge trial's long-skew reference at the drawn
       point, the characteriser at the first constrained slew.
     - minor
     - None; at the long skew the constrained edge ends at least 1 ns before the related edge
       starts, so the reference does not depend on its slew.
     - ``tests/test_sdfbbp_benches.py`` (references asked for on the 14 edge tables).
   * - Y13
     - The cached-run check does not compare the budget record's run id with the results beside
       it, so a stale record beside newer results is not caught.
     - minor
     - None yet; every run writes both.
     - Open.
   * - Y14
     - A caps-based size rule refused the scan flip-flop's refinement outright; with the bytes
       spent by measurement, the kit-grid text of sg13g2_sdfbbp_1 without its copies is 43,405
       bytes at the widest numbers, under the limit.
     - minor
     - The plan reader holds the kit-grid rule only.
     - ``tests/test_size.py`` (``test_scan_flip_flop_fits_on_the_kit_grids``).
   * - Y15
     - A cell whose capped axis misses by more than half the bound at its midpoint, under a free
       axis that misses more, still gets a line on the free axis, and every cell of the table
       still misses afterwards. Row Y2 stops the fallback only where the capped axis misses more.
     - minor
     - None yet. The libraries of run 20261221T115158-d5eda1a were built with this rule, and the fix belongs
       with the next rebuild of every cell.
     - ``tests/test_refine.py``
       (``test_capped_bend_past_half_the_bound_under_a_larger_free_bend_asks_for_no_line``, a
       strict xfail); ``signoff/pending`` row ``test:capped_bend_under_a_larger_free_bend``.
   * - Y16
     - Lines given in one round were recorded at their widest text, but the next round prices
       its lines on the real text of the earlier ones, so a run that spent its bytes over two
       rounds passed the limit by the record's sum and was refused at its next start (short by
       3,171 bytes in the test).
     - serious
     - Once a round's lines are solved, the real text they added is shared out among them in
       proportion to their widest text, and the budget record keeps those real bytes. Run
       20261221T115158-d5eda1a was started before this fix, so its own record in ``build/`` keeps the widest
       bytes.
     - ``tests/test_bytes.py`` (two rounds at the limit pass the check, the real bytes shared
       out, growth past the widest text fails).
   * - Y17
     - sg13g2_sdfbbp_1 ran out of bytes with 30 tables past half their bound (run
       20261221T115158-d5eda1a): every one of its 18 constraint tables and 12 delay and
       transition tables. Its kit-grid text is 37,301 bytes, the 80 leakage states alone take
       about 8 KB, a constraint line costs 79 to 145 bytes and a line of the CLK grid 908. The
       rounds gave 113 lines and refused 87.
     - serious
     - None within the plan: the limit, the bounds and the unmerged leakage states are the
       plan's own, so the cell stays out of the library, and its present row names each
       missing table with its miss and the bytes its next line needed. The conflict is for the
       plan owner. Its unseen and kit_power entries wait outside ``signoff/plovt.toml`` until
       the cell is in the library.
     - Run 20261221T115158-d5eda1a; ``reports/sdfbbp_1_typ_1p20V_25C_bytes.md``;
       ``signoff/pending`` row ``plovt:liberty:sg13g2_sdfbbp_1/typ_1p20V_25C/present``.
   * - Z1
     - Characterising typ_1p50V_25C stopped at sg13g2_dlhq_1 GATE min_pulse_width ("no
       straddling bracket within +-2062.0 ps"). The pulse deck tied D high with the latch closed
       and left Q to ngspice's DC solution, which holds Q high at 0.9 V and 1.5 V and low only at
       1.2 V, so no width could make Q rise.
     - critical
     - The deck loads Q low through the open latch, closes it, then raises D before the pulse.
       The nominal's table moved by 3 ps at its first point (73 ps against 70 ps), which the old
       deck's DC state had hidden. Every other deck was read and simulated at 0.9 V and 1.5 V
       and already drives its state through its inputs.
     - ``tests/test_deck_states.py`` (every pulse deck and one delay and one constraint deck of
       each cell at 0.9 V and 1.5 V, read from the waveform; the old deck misses at both).
   * - Z2
     - Seeding a search away from the nominal by the nominal times the corner's clock-to-output
       ratio took more trials than the nominal (7.0 against 5.2 a point on sg13g2_dfrbpq_2
       setup_rising_D_rise at typ_1p50V_25C), because constraints do not scale like the delay
       (ratio 0.67, constraints 0.57 to 0.74), and the wide first steps that the two predictions
       gave cost bisections.
     - minor
     - The nominal's value is moved by the corner's difference at the solved neighbours, and by
       the ratio only where none is solved. The corner's bilinear value seeds once it exists,
       with a first step as wide as it and the moved nominal disagree. On the same table this
       took 4.6 trials a point. This departs from the plan's wording, which names the
       delay-scaled nominal.
     - ``tests/test_corner_seeds.py`` (the first point takes the scaled nominal and a 1 ps step,
       two predictions 3 ps apart give a 3 ps step in both orders, a missing nominal value
       fails); ``tests/test_target_search.py`` (a seeded and an unseeded search at the target
       agree within 0.5 ps); run 20261221T165005-19d0d21 (mean trials a point per table).
   * - Z3
     - A corner's searched tables were first solved on the nominal's whole index at once. A
       line given in a later round then joins the index, and a rerun solves it in the first grid
       with other seeds, so 16 of 20 points of a made-up table took other trials and values on
       rerun: the corner's libraries could not be rebuilt from the cache.
     - critical
     - Every corner solves the kit's grid, then replays the index rounds with their probes, as
       the nominal does. The nominal's jobs of a round run before the other corners', so a line
       point is seeded by the nominal's value there, moved by the corner's difference at the
       line's two neighbours, and a rerun finds the same value.
     - ``tests/test_corner_seeds.py`` (a line at the target is seeded by the carried nominal);
       run 20261221T165005-19d0d21 replayed from the cache.
   * - Z4
     - The caps were counted over the whole index, so a table that had used its lines at the
       nominal could add none at another corner.
     - serious
     - Each line of the index keeps the corners whose probes asked for it, and counts against
       their caps only. A corner's refinement takes the plan's caps plus the lines that other
       corners alone asked for.
     - ``tests/test_plan_index.py`` (own lines per corner, caps widened by foreign lines).
   * - Z5
     - Bytes were priced on a composite of the corners under the nominal's header, the reserve
       was dropped for cells not run at every corner, and the index was written before the
       libraries.
     - serious
     - A line is priced on the longest of the cell's texts over the corners of the run, each
       under its own header. The reserve is dropped only for cells run at every output corner.
       The index is written after the libraries.
     - ``tests/test_plan_index.py`` (the longer corner's text refuses a line in both orders).
   * - Z6
     - The index was written beside the plan whatever ``--lib`` was, a corner with a library and
       no results in the build folder did not join the run, and a table slice could give lines
       at the nominal alone.
     - serious
     - The index is written to ``lib/index`` beside the libraries and read from ``--index``.
       Every output corner with a library or results of the cells joins the run. A table slice
       works at the nominal only and never writes the index.
     - ``tests/test_plan_index.py`` (joined corners, a corner with a library joins, a table slice
       away from the nominal is refused).
   * - Z7
     - A table left out at one corner is left out at all, but a run at the nominal alone (the CI
       slice) could not know it and would write the table, so ``[[rebuilt]]`` would fail.
     - serious
     - A run at every output corner records in the index what it left out, and a run without
       every corner leaves those tables out too.
     - ``tests/test_plan_index.py`` (the index leaves a table out at a corner run alone);
       ``[[rebuilt]]`` of the CI slice.
   * - Z8
     - A condition of input-pin power that a census left out at one corner stayed at another,
       so the corners would write other power groups, which OpenSTA does not warn about.
     - serious
     - A census left-out at one corner is applied at every corner of the run.
     - ``tests/test_plan_index.py`` (in both orders); ``tests/test_corners.py`` (a power group of
       another ``when`` at one corner fails).
   * - Z9
     - A cell kept out at one corner could be written at another, and one skipped at the other
       corners because its last nominal run kept it out could be written at the nominal alone.
     - serious
     - A cell kept out at any corner of the run is kept out at every corner, and a cell skipped
       away from the nominal is kept out there too, with the reason.
     - Run 20261221T165005-19d0d21 (sg13g2_sdfbbp_1 is not in the run).
   * - Z10
     - kit_power printed no figure at any corner the kit does not ship, so a misspelt corner
       passed.
     - minor
     - It prints none only at a target of the plan given by ``--plan``, and fails elsewhere.
     - ``tests/test_kit_power.py`` (the target prints none, another unshipped corner fails, a
       garbled plan fails).
   * - Z11
     - OpenSTA reads two corners whose ``internal_power`` or ``leakage_power`` groups differ in
       their ``when``, or whose table has another index, with no warning, so the side-by-side
       session alone cannot show that the corners pair every entry.
     - serious
     - ``python -m plovt.corners`` compares, before the OpenSTA session, every cell's pins,
       timing groups, power groups with their ``when``, leakage states and table indices
       between the libraries, and fails on the first difference, naming the cell, the group and
       both corners.
     - ``tests/test_corners.py`` (a leakage state, a power group or an index at one corner only
       fails in both orders; a template's index against the same points written out passes).
   * - Z12
     - At typ_1p50V_25C the GCLK cell_fall of sg13g2_slgcp_1 missed by 50.2% of the bound at a
       slew midpoint, and at the target the Q rise_power of sg13g2_dfrbp_1 by 19.8% at a cell
       centre (run 20261221T165005-19d0d21). Both grids had no slew lines to give, so the clock
       gate was kept out at every corner and the flip-flop lost the table at every corner.
     - serious
     - The default plan gives both cells 2 slew lines on their delay grids. Run
       20261221T181210-19d0d21 replayed the index and gave them 3 lines, after which every
       table of every cell passes at all three corners. The same rerun showed that a cell kept
       out at the nominal only because another corner left a table out was skipped at the other
       corners, so a cell with results at another corner is now always run again.
     - Runs 20261221T165005-19d0d21 and 20261221T181210-19d0d21; ``tests/test_plan_index.py``
       (a cell with results at another corner is run again).
   * - Z13
     - Passive decks of both flip-flops left CLK low in CLK&!Q states cleared by RESET_B.
     - serious
     - ``load_state`` raises CLK there and checks every level.
     - ``tests/test_load_state.py``; ``tests/test_passive_target.py`` (hand-set deck).
   * - Z14
     - At typ_1p08V_85C output energy windows ended before the supply settled (sg13g2_dfrbp_1
       CLK to Q rise at 0.3 pF written 9.7 fJ, drawn 21.1 fJ).
     - serious
     - Decks hold inputs quiet around each edge, and ``event_energy`` refuses unsettled ends.
     - ``tests/test_energy_windows.py``; ``tests/test_power.py`` (settled limit).
   * - Z15
     - The settled check of row Z14 stopped the unseen bench's passive decks of four cells at
       drawn slews (sg13g2_dfrbp_1 D deck: 16.5 nA at 120.1 ns against 10.3 nA): the next input
       edge, whose time the deck gives to 9 digits, started a femtosecond before the window's
       end, and the end current was read inside that edge.
     - serious
     - ``event_energy`` reads each end current 10 ps before the end; the libraries were written
       again from the cached transients (run 20261222T141141-135bb26).
     - ``tests/test_power.py`` (edge a hair before either end); the unseen benches in
       ``signoff run``.
