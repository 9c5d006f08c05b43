# The review table

One row per finding of the plan's design review ("murocor: design review"). It covers O1 to O5,
L1 to L5, B1 to B5, and the "Also seen" items under Limits and Budgets. The ids in the first column
match the plan's tags where it has one ([L-mpw], [L-cache], [B-threads]). The cases of the second
review (issue 6) are in doc/design_review.rst.

Columns: the finding; the test or run that shows its fix holds; that test's or run's result; the
status. "Not built yet" names the issue that builds the part:

- issue 3: `murocor sensors` (built but for its 101-stage run)
- issue 4: `murocor fab`
- a later issue: `murocor estimate`, char's constraint groups (recovery, removal,
  min_pulse_width), the die libraries, `murocor correlate`, the gates and three of the five planted faults

Built so far (issue 2) are the kit handling, the netlist writer, the ngspice runner and
`murocor char --die nominal --cells sg13g2_dfrbp_1`. For this cell that covers clock-to-Q, RESET_B to
Q and Q_N, pin capacitance and leakage, on the shipped grid with three added load points, setup
and hold on D (issue 6 case 3), and two of the plan's planted faults (reset timing_sense inverted; XP7 at double length). Nothing else is
built yet. Issue 3 added `murocor sensors` (ro1 to ro5, screening, sizing sweep,
sensitivities, the Eq. (4) set) at CI scale. The "2026-12-19" results are from `make check` in a clean clone of main and from the
sign-off run recorded in reports/bench.md.

| finding | test or run that shows the fix | result | status |
|---|---|---|---|
| O1: outputs overwritten (a later method or campaign replaces the files char and correlate read) | Issue 4: a test that the global-only campaign leaves the main campaign's files untouched. A later issue: estimate file names that carry method, campaign and the fab file's sha256, and char and correlate refusing a mismatch. Issue 2 has only the merge side: tests/test_char.py::test_merge_refuses_other_estimates (the merge refuses cells whose lib, die, offsets or estimate hash disagree). | merge test: passed in `make check` on 2026-12-19; the rest: none yet | not built yet (issue 4, a later issue); merge refusal in issue 2 |
| O2: timed-path gate on slack can't see a factor of 2 | The timed-path gate on each check's zero-slack point (5% or 2 ps; whole paths 10%) | none yet | not built yet (a later issue: correlate) |
| O3: no RESET_B to Q arc | tests/test_char.py::test_written_points_match_a_hand_written_deck (one clock-to-Q and one RESET_B to Q point of the written table against tests/cases/dfrbp_1_points.sp, tight enough to catch a swapped edge or Q/Q_N); `signoff run signoff/murocor.toml`, arcs check on the clear and preset arcs; the XP7 double-length fault (tests/faults/xp7_double_length.patch), caught by arcs on RESET_B to Q (+21.3% at 96.6 ps, 12.2 fF). Not built yet: RESET_B pulse width at both CLK levels. | test passed in `make check` on 2026-12-19; arcs 31 of 31 items and the XP7 fault caught in the sign-off run of 2026-12-19 (then SIGNOFF OPEN on the constraint goal; SIGNOFF PASS in `bash .ci/run` on a clean clone once setup and hold were built, 2026-12-20) | clear and preset arcs and the XP7 fault in issue 2; RESET_B pulse width not built yet (a later issue) |
| O4: OpenSTA checks pulse width only on clock pins | The second STA mode with a clock on the reset port, and a class with no rows failing | none yet | not built yet (a later issue: correlate) |
| O5: shipped grids too coarse for 5% or 2 ps between points | Added grid points for recovery, removal and min_pulse_width, chosen on nominal and recorded in reports/char.md, checked by the unseen-point gate. Issue 2's delay and slew tables keep the shipped 7x7 grid and add three load points (0.0038, 0.0066, 0.0122 pF) chosen by `python -m murocor.grid` (reports/char.md); tests/test_grid.py tests the interpolation. | delay and slew tables: the shipped grid alone failed arcs between points (75.1 against 70.7 ps); with the added points arcs passed 31 of 31 (2026-12-19); constraint tables: none yet | delay grid in issue 2; constraint grids not built yet (a later issue: char constraints) |
| L1: ro2 stops inside the trained box | Issue 3: `python -m murocor.sensors --screen` screens every candidate (16 G corners at +-3 sigma_G; each device of stage 0 alone at +4.5 sigma_R at sigma_R = 2x nominal) at the three supplies, frequency read at an inverter's full-swing output (reports/sensors.md); tests/test_sensors.py::test_a_ring_that_stops_raises and ::test_screen_verdict_limits (just either side of 3x). Issue 4: stopped instances counted in the die file. A later issue: MLE bounds set to the trained box (written to roset.json now). | screening run of 2026-12-19: the literal RO#2 (ro2pass, unrestored NMOS pass device) stops at +3 sigma_G on Vth_n at 1.08 and 1.2 V and slows 4.28x at 1.5 V, so it is left out; the redesigned ro2 (pass device restored by a weak PMOS) slows at most 1.63x; the test passed in `make check` on 2026-12-19 | screening and the stopping ring's error in issue 3; counted stops not built yet (issue 4); MLE bounds not built yet (a later issue) |
| L2: double-length fault invisible to the named check | The XP7 fault, whose build (`make char`) reruns char for that cell in the copy; the cache key holds the netlist's bytes, so the patched writer is simulated. signoff/murocor.toml simulates the kit's own SPICE, not the writer's netlist; tests/test_netlist.py::test_zero_offset_cell_simulates_as_the_kits. Not built yet: nominal unseen-point runs on the kit's SPICE. | XP7 fault caught by arcs (sign-off run of 2026-12-19); test passed in `make check` on 2026-12-19; unseen points: none yet | fault in issue 2; unseen-point runs not built yet (a later issue) |
| L3: constraint axes reversed | tests/test_char.py::test_template_axes_follow_the_variables and ::test_constraint_axes_follow_the_variables (axes read by variable name; CONSTRAINT_4x4 read as constrained, then related); the setup and hold tables of sg13g2_dfrbp_1 are written in that order (::test_setup_and_hold_written_with_the_kit_axes) and sign-off's arcs check simulated them (4.6% from the kit's at the median). Not built yet: recovery and removal tables, and the unseen-point gate reading the written Liberty back at an asymmetric point. | tests passed in `make check` on 2026-12-19; arcs 35 of 35 in the sign-off run of 2026-12-19; unseen points: none yet | delay, setup and hold tables in issue 2; recovery, removal and the gate not built yet (a later issue) |
| L4: no timing_sense on the reset side | The clear arc to Q and the preset arc to Q_N are written with the kit cell's senses; sign-off's liberty check (senses fit the function); the "reset timing_sense inverted" fault (tests/faults/reset_sense_inverted.patch), caught by liberty. | liberty 7 of 7 and the fault caught in the sign-off run of 2026-12-19 | built in issue 2 |
| L5: cache keyed by deck text goes stale | tests/test_spice.py::test_rerun_hits_cache_and_changed_include_misses; tests/test_spice.py::test_failed_measure_raises_naming_the_deck (a failed deck leaves no cache entry); the XP7 fault's build in a copy that carries build/cache (caught, so the patched writer was simulated). | tests passed in `make check` on 2026-12-19; fault caught 2026-12-19 | built in issue 2 |
| L-netlist-path (also seen): die sign-off netlist path named by corner while char wrote by lib | tests/test_char.py::test_library_header_and_no_copied_table (the cell file names build/netlist/nom/{cell}.sp). Issue 2 writes only build/netlist/nom/. Not built yet: the die side (build/netlist/die2/ and signoff/murocor-die.toml), and folders keyed by campaign, method and estimate hash (pending row plan:char:die-keying). | nominal side: test passed in `make check` on 2026-12-19; die side: none yet | nominal side in issue 2; die side not built yet (a later issue) |
| L-mpw (also seen): MPW bisection reaching a zero flat top | min_pulse_width measured at the 50% points of the ramps, with the flat top kept above zero | none yet | not built yet (a later issue: char constraints) |
| L-converged (also seen): `converged` written but never read | char and correlate refusing an unconverged estimate | none yet | not built yet (a later issue: estimate, char --die) |
| L-cache (also seen): models not keyed by scale | build/model/{key}/ keyed by stages, set, supplies, corner and scale | none yet | not built yet (a later issue: estimate) |
| B1: CI over budget | One thread per ngspice run (see B-threads); setup and hold bisected with 15 candidate skews as copies of the cell in one deck (64 points, 4 rounds, 256 decks); reports/bench.md (decks, seconds a deck and core-minutes a step, from named runs). Not built yet: the same split for recovery and removal, and the budget of 60 minutes on 8 cores and 200 core-minutes for the whole flow. | char and sensors steps in reports/bench.md; whole flow: none yet | split bisection in issue 2 for setup and hold; the rest not built yet (later issues) |
| B2: training campaign too large, its check blind | Cut basis at CI scale said in the report, held-back chips on fresh draws (stream 5), each sample sigma's standard error in fit.json | none yet | not built yet (a later issue: estimate) |
| B3: paper scale fits no issue | Issue 3: each ring's time step is a tenth of its stage delay from a driven chain, checked once against a 2 ps run (build/sensors/{key}/timestep.json, reports/sensors.md); `murocor sensors --estimate-only` and every run print the deck count and estimated core-hours before the rings run. Issue 4: the same for fab. | 21 stages, 1.2 V: every ring within 0.06% of its 2 ps run (steps 2.6 to 13.0 ps); the estimate reads low (0.56 core-hours printed, 0.83 taken for `make sensors`), said on signoff/pending | time step and estimate in issue 3; fab not built yet (issue 4) |
| B4: the correlate finding rests on one die | The CI figure labelled "one die, no finding", and the study over at least 6 dies with paired differences | none yet | not built yet (a later issue: correlate) |
| B5: the 3.5 mV bar can be decided by the seed | The estimate bar printed with each figure's standard error and marked marginal within two standard errors of the bar | none yet | not built yet (a later issue: estimate) |
| B-threads (also seen): ngspice takes more than one core | tests/test_spice.py::test_every_template_runs_one_thread (every deck template in murocor/decks/*.sp.j2 says `.options num_threads=1`: char's and the sensors' ring and chain decks); the kit environment sets OMP_NUM_THREADS=1 too. | passed in `make check` on 2026-12-19 | built (issues 2 and 3) |
| B-bisect (also seen): bisection to 1 ps too coarse near zero constraints | Setup and hold bisected to 0.1 ps (murocor/char.py, RESOLUTION_PS; tests/test_char.py::test_next_bracket_and_passes). Recovery and removal: not built yet. | test passed in `make check` on 2026-12-19 | setup and hold in issue 2; recovery and removal not built yet (a later issue) |
| O-sigma (a tag of the plan, with no entry in the design review's text): h_i needs sigma cross terms and no term free of sigma_R | The h_i model fit and its residuals in fit.json | none yet | not built yet (a later issue: estimate) |
