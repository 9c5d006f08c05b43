=============
Design review
=============

The design was reviewed before it was built, and every finding of those reviews is listed here,
a row each: the rounds O, L and B, then R2-1 to R6-5 by round and number, the tag
O-sigma, and the four cases of a second review (issue 6, cases 1 to 4). The findings were made on
the design documents that preceded the code, and the ids are theirs. A row says what was built
and names the test or run that covers it; the reference manual describes the part as built.
Where the part is not built yet, the row names its line on signoff/pending, which holds it until
it is.

Severity is the harm if the finding had gone unfixed:

- high: a wrong library, estimate or verdict would pass without any check failing;
- medium: a check, a run or the CI budget would fail loudly, or a result would be lost;
- low: a cost or a resolution, with no wrong result.

"Sign-off" below is ``signoff run signoff/murocor.toml``, which ``make check`` runs on every
landing.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - O1
     - A later ``estimate`` method or fab campaign overwrites the files that char and correlate
       read, so char builds the library of another die.
     - high
     - Campaign folders, estimate paths that carry method, campaign and set, and the fab file's
       sha256, refused on a mismatch. The Liberty merge already refuses cells whose lib, die,
       kit, corner, offsets or estimate hash differ.
     - tests/test_liberty.py::test_merge_names_both_files (estimate hash, die, offsets, corner,
       kit) and ::test_a_cell_of_another_library_is_refused; fab campaign folders:
       tests/test_fab.py::test_global_only_leaves_the_main_campaign_alone and
       ::test_a_folder_of_other_inputs_is_refused. Estimate paths:
       tests/test_estimate.py::test_path_of_gives_its_three_forms,
       ::test_estimate_campaign_writes_each_dies_file (each file records both fab files' sha256)
       and ::test_a_bad_or_stale_estimate_file_is_refused (a changed or missing die json or csv).
   * - O2
     - A timed-path gate on slack cannot see a doubled recovery (5% of a 9.71 ns slack is more
       than the library contributes).
     - high
     - Compare each check's zero-slack point, within 5% or 2 ps; whole paths within 10%.
     - Not built: ``plan:correlate:zero-slack``, ``plan:gate:timed-paths``.
   * - O3
     - No RESET_B to Q arc, so the planted "reset timing_sense inverted" has nothing to invert
       and the XP7 fault moves nothing that is checked.
     - high
     - Clear and preset arcs on the delay grid; the XP7 fault; RESET_B pulse width at both CLK
       levels.
     - tests/test_char.py::test_written_points_match_a_hand_written_deck; sign-off's arcs check
       and its XP7 fault. RESET_B pulse width at both CLK levels, the worse written:
       tests/test_search.py::test_the_worse_of_two_pulse_widths_in_either_order and sign-off's
       arcs check on the written table.
   * - O4
     - OpenSTA checks pulse width on clock pins only, so the RESET_B class would be empty.
     - high
     - A second STA mode with a clock on the reset port; a class with no rows fails.
     - Not built: ``plan:correlate:sta``.
   * - O5
     - The shipped 4-point grids cannot meet 5% or 2 ps between points (41% at 0.1 ns for MPW).
     - medium
     - Keep the kit's points and add points where the gate needs them, chosen once on nominal.
     - Delay grid: ``python -m murocor.grid`` (reports/char.md) and sign-off's arcs check
       between points; tests/test_grid.py (lookups off the grid, each axis's bent interval found)
       and tests/test_limits.py::test_a_lookup_just_past_each_end_fails. Recovery, removal and
       min_pulse_width: ``python -m murocor.grid --constraints`` (reports/char.md) and the
       unseen-point gate, ``make gate``, which ``make check`` runs. Setup and hold miss between
       points, and nothing judges them there: ``plan:char:setup-hold-off-grid``.
   * - L1
     - The literal RO#2 (an unrestored NMOS pass device) stops inside the trained box.
     - high
     - Screen every candidate at the box's corners; redesigned ro2 and ro3; frequency at a
       full-swing node; a stopped instance counted; MLE bounds at the trained box.
     - ``python -m murocor.sensors --screen`` (murocor/ro_screening.json, reports/sensors.md);
       tests/test_sensors.py::test_a_ring_that_stops_raises, ::test_screen_verdict_limits,
       ::test_screening_of_another_corner_is_refused; a stopped fab instance counted, kept and
       given no frequency: tests/test_fab.py::test_an_instance_that_stops_is_counted, and another
       failure is an error: ::test_a_deck_that_fails_otherwise_is_an_error. mle's bounds are the
       model's trained box, and an estimate on a bound is flagged:
       tests/test_estimate.py::test_a_die_outside_the_box_is_flagged_on_its_bound.
   * - L2
     - A double-length fault in the writer is invisible to the named check, and the unseen-point
       runs would use the same patched writer.
     - high
     - The XP7 fault with its build rerunning char; sign-off simulates the kit's SPICE; nominal
       unseen-point runs on the kit's SPICE.
     - Sign-off's faults check (XP7 caught by arcs);
       tests/test_netlist.py::test_zero_offset_cell_simulates_as_the_kits; the unseen-point
       gate's direct runs on the kit's SPICE (``make gate``).
   * - L3
     - Constraint axes reversed: recovery read at (0.0186, 2.5074) would be -0.029 instead of
       0.566 ns.
     - high
     - Axes from each template's variable_1 and variable_2; the unseen-point gate reads the
       written Liberty back at an asymmetric point.
     - tests/test_char.py::test_template_axes_follow_the_variables,
       ::test_constraint_axes_follow_the_variables, ::test_setup_and_hold_written_with_the_kit_axes;
       tests/test_limits.py::test_tables_follow_the_template_axis_order (a template with its
       variables swapped); tests/test_char.py::test_a_hold_point_against_a_hand_written_deck
       (the written index_1, and an off-diagonal point 6 ps or more from its transpose);
       sign-off's arcs check on setup and hold; the unseen-point gate reads recovery and removal
       back from the written Liberty at an asymmetric point (``make gate``,
       tests/test_unseen.py::test_the_mixed_point_is_asymmetric and
       ::test_a_table_and_its_swapped_template_read_back_the_same)
       and tests/test_char.py::test_a_recovery_point_against_a_hand_written_deck checks a written
       value at an asymmetric grid point.
   * - L4
     - Constraint groups carry no timing_sense (O3 from the sense side).
     - medium
     - Clear and preset arcs written with the kit cell's senses.
     - Sign-off's liberty check and the "reset timing_sense inverted" fault.
   * - L5
     - A cache keyed by deck text goes stale when an included netlist changes.
     - high
     - Key on the expanded deck (included files' bytes, .spiceinit, OSDI, ngspice version);
       atomic entries; no failed entry.
     - tests/test_spice.py::test_rerun_hits_cache_and_changed_include_misses,
       ::test_failed_measure_raises_naming_the_deck; sign-off's XP7 fault, whose build is
       simulated in a copy that carries the cache.
   * - L-netlist-path
     - The die sign-off netlist path was named by corner while char wrote by library.
     - medium
     - One scheme, build/netlist/{nom|die{k}}/.
     - tests/test_char.py::test_library_header_and_no_copied_table (nominal side). Not built:
       ``plan:lib:murocor_die2``, ``plan:config:murocor-die``.
   * - L-mpw
     - MPW bisection at large slews reaches a zero-length flat top, which ngspice takes as never
       falling.
     - medium
     - Width at the 50% points; a pulse narrower than its ramp is a triangle of explicit PWL
       points.
     - tests/test_search.py::test_a_pulse_is_its_width_wide_at_50_percent_with_the_ramps_slope
       (triangles and trapezoids, times that always rise) and ::test_a_low_pulse_falls_first;
       tests/test_char.py::test_a_reset_pulse_width_against_a_hand_written_deck.
   * - L-converged
     - ``converged`` is written but never read.
     - medium
     - char and correlate refuse an unconverged estimate.
     - ``converged`` is SciPy's success with the Newton gain and the gradient at the bounds
       within their limits: tests/test_estimate.py::test_an_unconverged_scipy_result_is_not_converged,
       ::test_converged_follows_the_newton_gain_limit and
       ::test_converged_follows_the_gradient_limit_at_a_bound. The estimate bar reads it
       (::test_judge_fails_an_unconverged_die_and_refuses_an_inverse). char's and correlate's
       refusal is not built: ``plan:command:char-die``.
   * - L-cache
     - Models are not keyed by scale, so a CI run could read a paper-scale model.
     - medium
     - One model key over every input that shapes the model, scale among them.
     - tests/test_model.py::test_the_key_changes_with_each_input,
       ::test_the_key_follows_a_one_byte_change_to_a_ring_template,
       ::test_the_key_follows_the_command_line_and_design,
       ::test_a_model_of_another_scale_or_set_is_never_read and
       ::test_a_committed_model_with_a_stale_key_is_refused.
   * - B1
     - CI over budget: about 1,250 single-step bisection decks a cell and library.
     - medium
     - Candidate skews as copies in one deck; one thread a ngspice run; decks counted in
       reports/bench.md.
     - Setup, hold, recovery, removal and min_pulse_width: 3 copies a deck, each round a 4-way
       split of a bracket taken from the measured neighbours (reports/bench.md, reports/char.md).
       The whole flow is over its budget: ``plan:budget:make-check``.
   * - B2
     - The training campaign is too large, and held-back chips that share its draws cannot see
       a common error in each sample sigma.
     - high
     - A cut basis at CI scale, said in the report; held-back chips on fresh draws; the
       standard error of each sample sigma in fit.json.
     - ``make model`` (reports/estimate.md: the cut basis, each training chip's sample sigma
       with its standard error, two held-back chips on stream 5);
       tests/test_model.py::test_training_and_held_back_chips_never_share_a_draw_with_dies and
       ::test_chip_statistics_by_hand. The sigma_R x G terms wait for a design with chips away
       from G = 0: ``plan:estimate:sigma-g-terms``.
   * - B3
     - Paper scale fits no issue (9 to 87 core-hours for one fab run); a 50 ps step puts ro1's
       period 20% off.
     - medium
     - Time step from each ring's stage delay, checked against 2 ps; deck count and core-hours
       printed first.
     - build/sensors/{key}/timestep.json (reports/sensors.md); ``murocor sensors
       --estimate-only`` and ``murocor fab --estimate-only``. The later commands:
       ``plan:command:scale``.
   * - B4
     - The correlate finding rests on one die (a sign-test p of 0.25 over three).
     - high
     - CI says "one die, no finding"; the finding is a study over at least 6 dies.
     - Not built: ``plan:correlate:errors``, ``plan:study:six-die-correlate``.
   * - B5
     - The 3.5 mV bar can be decided by the seed (relative standard error about 14%).
     - medium
     - Each figure with its standard error, marked marginal within two of the bar.
     - tests/test_estimate.py::test_the_bar_figure_is_met_below_and_marginal_within_two_standard_errors
       and ::test_the_verdict_of_each_case; ``make bar`` in ``make check`` prints both figures
       with their standard errors (reports/estimate.md).
   * - B-threads
     - ngspice takes more than one core without ``num_threads=1``.
     - low
     - ``.options num_threads=1`` in every deck; OMP_NUM_THREADS=1.
     - tests/test_spice.py::test_every_template_runs_one_thread.
   * - B-bisect
     - Bisection to 1 ps spends half the 2 ps floor near zero constraints.
     - low
     - Bisect to 0.1 ps.
     - tests/test_search.py: every point to 0.1 ps on a stand-in runner, a bracket that misses
       widened and counted, too many widenings, a search that does not narrow in its rounds, a
       non-monotone pattern in one deck or against an earlier round, the pass rules of setup,
       hold, recovery, removal and pulse widths either side of their limits.
   * - O-sigma
     - A sum of single-parameter sigma terms overstates sigma when all four vary.
     - medium
     - h with sigma_R cross terms and no term free of sigma_R.
     - tests/test_model.py::test_the_fit_recovers_a_known_model_from_its_own_design and
       ::test_h_is_zero_at_sigma_r_zero; the held-back chip with all four parameters varying
       (reports/estimate.md, "Held-back chips").
   * - Issue 6, case 1
     - Die libraries named by die number only: two estimates of die 2 write the same library,
       char file and netlist folder, and a merge can mix them.
     - high
     - char and netlist folders keyed by campaign, method and estimate hash; the merge refuses
       cells whose hashes or offsets differ.
     - tests/test_liberty.py::test_merge_names_both_files. Folder keying is not built:
       ``plan:char:die-keying``.
   * - Issue 6, case 2
     - The synchroniser's second flop has D = 0 at reset release, so its RESET_B pins have no
       transistor failing point.
     - high
     - A bench for each checked RESET_B pin with D held at 1 and the reset edge swept.
     - Not built: ``plan:correlate:recovery-bench``.
   * - Issue 6, case 3
     - No setup, hold or D-to-Q arcs, so OpenSTA sees no check at D and no path through the
       open latch.
     - high
     - Setup and hold on D for every cell; the latch's D-to-Q arc; both in the gates.
     - sg13g2_dfrbp_1: tests/test_char.py::test_a_setup_point_against_a_hand_written_deck,
       ::test_a_hold_point_against_a_hand_written_deck and sign-off's arcs check. The rest is not built: ``plan:char:setup-hold``,
       ``plan:char:latch-d-to-q``.
   * - Issue 6, case 4
     - Campaign names without sensor set or stage count: a CI run after a paper run overwrites
       its die files.
     - high
     - The campaign name carries a short hash of every resolved input; fab refuses a folder
       whose stored inputs differ. sensors folders are keyed by every input already.
     - tests/test_sensors.py::test_runs_with_other_inputs_keep_their_own_folders (sensors);
       tests/test_fab.py::test_a_folder_of_other_inputs_is_refused (other inputs, no or a
       garbled campaign.json) and tests/test_bad_input.py::test_bad_input[fab-other-campaign].
   * - R2-1
     - The budget's shares were below measured costs (sensors 49.6 core-minutes, char about 308
       for two cells in two libraries).
     - medium
     - Under 200 core-minutes in all; the models trained outside CI and committed; CI's fab on
       the estimation set; Fig. 1 in ``make paper``; a smaller CI sample.
     - reports/bench.md for char, sensors, fab and the model check (sensors and fab over their
       shares of 20 and 25 core-minutes, with the reason). The committed model:
       models/{key}.json from ``make model``, read by ``make run`` (``make estimate``), refused
       when stale (tests/test_bad_input.py::test_bad_input[estimate-stale-model]). Not met:
       ``plan:budget:make-check``.
   * - R2-2
     - The CI libraries hold two cells and the CI design all five: OpenSTA makes black boxes
       and three cells' rows vanish.
     - high
     - CI's rst_sync.v uses sg13g2_dfrbp_1 alone; a black box or an unresolved module fails.
     - Not built: ``plan:correlate:rst-sync``, ``plan:correlate:mapping``.
   * - R2-3
     - Three 16-way rounds reach 0.1 ps only from a 409.6 ps bracket, while MPW moves 0.75 to
       2.07 ns between slew points.
     - medium
     - Centre each MPW bracket on the point's own ramp floor plus the neighbour's excess; count
       widenings. Built otherwise: with the cell's own least width (triangles below the full
       ramp) the widths do not follow the ramp (0.53 ns at 2.5074 ns, whose ramp is 4.18 ns), so
       a pulse width's bracket comes from its measured neighbours like every other constraint's,
       one step from the first point 409.6 ps wide, and every widening is counted.
     - tests/test_search.py::test_a_one_axis_table_runs_along_its_axis,
       ::test_a_bracket_that_misses_is_widened_and_counted; the widenings of each table in the
       cell JSON's ``search`` and in reports/bench.md.
   * - R2-4
     - The latch's recovery pushout has no clock-to-Q to measure.
     - high
     - The latch's pushout is its RESET_B-to-Q rise, 10% over its relaxed value.
     - Not built: ``plan:cell:sg13g2_dlhrq_1``.
   * - R2-5
     - Estimates of two sets overwrite each other, so murocor_die2 could come from a set with a
       Vth gain of 12.78 sigma_G per %.
     - high
     - The set in the estimate path; est/die{k}.json holds the estimation set's mle alone; char
       refuses another set.
     - Fig. 1's die takes an explicit sensor list: ``make paper`` runs ``murocor fab --sensors
       ro1@1.08,ro2@1.08``, tests/test_reports.py::test_fig1_is_found_only_when_its_inputs_match.
       The set is in every estimate path but est/die{k}.json, which holds the estimation set's
       mle alone: tests/test_estimate.py::test_path_of_gives_its_three_forms and
       ::test_the_main_campaigns_estimates_go_to_the_top_of_est. char's refusal of another set is
       not built: ``plan:command:char-die``.
   * - R3-1
     - A project test of what sign-off already checks (RESET_B to Q_N at four side states).
     - low
     - No such test is written: sign-off's arcs check judges each delay table at the slowest
       side state. Capacitance and leakage get checks of their own, since sign-off compares
       them only roughly.
     - Sign-off's arcs check; tests/test_char.py::test_clock_capacitance_against_a_hand_written_deck
       and ::test_leakage_against_hand_written_decks (a DC operating point and a separate
       deck on the kit's cell).
   * - R3-2
     - The CI check of the committed model would fail a perfect model (p = 0.047 over eight
       figures), and a clean clone would retrain.
     - medium
     - Stream 5 at a fixed seed; three standard errors with the fit's residual scale; only
       ``--train`` and ``make model`` train; one key.
     - ``make estimate`` in ``make run`` on every landing (reports/estimate.md, "The check on
       the main campaign's dies"); tests/test_model.py::test_a_figure_just_inside_three_standard_errors_is_within,
       ::test_a_figure_just_past_three_standard_errors_is_a_miss and
       ::test_one_mean_just_past_its_allowance_fails_the_check;
       tests/test_model_spice.py::test_the_models_check_of_the_main_job;
       tests/test_bad_input.py::test_bad_input[estimate-no-model].
   * - R3-3
     - Five chips cannot fit ten sigma terms, and one level cannot tell a term from its square.
     - high
     - 14 training chips (each parameter at two levels, each pair); all four together held back.
     - tests/test_model.py::test_a_design_that_cannot_separate_two_terms_is_refused (one
       level a parameter, or two parameters always together) and
       ::test_a_design_of_fewer_points_than_terms_is_refused; the design is checked before
       every fit.
   * - R3-4
     - The unseen-point gate asked for two-axis points on one-axis MPW tables.
     - medium
     - Three off-grid slews for MPW tables; one-axis interpolation tests.
     - tests/test_unseen.py::test_one_axis_points_first_middle_and_last_interval and
       ::test_a_read_back_pulse_width_interpolates_off_the_grid; ``make gate`` on every landing.
   * - R3-5
     - A ramp-limited pulse width could fail sign-off with no allowed way out.
     - medium
     - The cell's own least width with slope-keeping edges and triangles; a 'tool:' row where
       sign-off itself is wrong.
     - tests/test_search.py::test_a_pulse_is_its_width_wide_at_50_percent_with_the_ramps_slope
       (triangles and trapezoids, times that always rise) and ::test_a_low_pulse_falls_first;
       tests/test_char.py::test_a_reset_pulse_width_against_a_hand_written_deck.
   * - R4-1
     - The budget's shares did not add up from measured deck counts and seconds a deck (fab's
       364 decks alone needed 31 to 45 core-minutes against a share of 30).
     - medium
     - Shares re-totalled from measured ratios; ``make check`` prints its own core-minutes and
       the seconds of one reference deck timed alone, so runs on other machines compare by
       ratio; reports/bench.md gives each step's decks, seconds a deck and core-minutes.
     - ``python -m murocor.corebench`` in ``make check``; tests/test_corebench.py (a child's
       CPU time counted, a missing or garbled reference timing fails); reports/bench.md. Not
       met: ``plan:budget:make-check``.
   * - R4-2
     - The budget was set against the workplace's 120-minute stop, so the user's 60 minutes
       would be missed on 2 cores.
     - medium
     - A target of 110 core-minutes with sign-off's one-core tail; the 2-core projection stays
       on the list until met; no time-out is added.
     - reports/bench.md (the 2-core projection of the clean-clone run). Not met:
       ``plan:budget:make-check``.
   * - R4-3
     - A fault build that re-measures RESET_B to Q alone would have written a library mixing
       the patched cell's arcs with the unpatched cell's capacitance.
     - high
     - char's groups (clock, reset, pins, constraints) each carry the hash of the netlist they
       were measured on; a run on another netlist drops the other groups; the writer refuses a
       record of two netlists and writes only the groups held; the XP7 fault builds the reset
       group alone.
     - tests/test_char.py::test_a_run_of_one_group_on_another_netlist_drops_the_others,
       ::test_a_run_of_one_group_on_the_same_netlist_keeps_the_others,
       ::test_groups_of_another_run_are_never_kept; tests/test_liberty.py::
       test_a_record_of_two_netlists_never_becomes_a_library and
       ::test_a_reset_only_library_holds_only_the_reset_arcs; sign-off's faults check (the XP7
       fault caught by arcs on RESET_B to Q).
   * - R4-4
     - Tests running beside sign-off could write into the build folder sign-off copies for a
       fault.
     - medium
     - Tests run in parallel among themselves (pytest-xdist, one worker a job), read the main
       job's outputs without writing there, and write only into folders of their own; ``make
       check`` runs the tests and sign-off one after the other.
     - The ``check`` and ``check-steps`` targets of the Makefile; tests/conftest.py
       (``own_build``, and ``nominal_char`` refusing a missing or stale main-job record).
   * - R4-5
     - The 50 ppm check of the every-stage ring reading covered only one ring sample, not the
       per-transistor samples and weak devices where an unsettled start would show.
     - medium
     - The check runs every sensor's decks, die 1's samples of every estimation-set sensor and
       the screening's weak-device points of ro4 and ro5 at 1.08 V against 4 dropped and 12
       counted periods, before the four-level decks went.
     - ``make ring-check`` (reports/ring_check.md): the every-stage reading missed on one deck
       (68.4 ppm, ro2@1.20 at -1 sigma_G of Vth_p; 3.5 ppm at half the time step) and was not
       adopted; murocor's own reading stayed within 32.8 ppm on all 332 decks. Three levels
       passed and were adopted.
   * - R5-1
     - The latch's setup and hold can't be measured with the flip-flop's criterion: Q follows D
       while GATE is high, so a relaxed GATE-to-Q delay is negative.
     - high
     - The latch's setup pushout is the D-to-Q delay through the open latch, 10% over its
       relaxed value; hold passes while Q keeps its old level within 10% of its rail.
     - Not built: ``plan:cell:sg13g2_dlhrq_1``.
   * - R5-2
     - The latch's RESET_B pulse width has no defined state: with GATE high and D at 1, Q
       returns to 1 after any pulse.
     - high
     - Both GATE levels, the worse kept: GATE low with Q stored at 1 passes when Q ends at 0;
       GATE high with D at 1 passes when Q falls within 10% of its rail during the pulse.
     - Not built: ``plan:cell:sg13g2_dlhrq_1``.
   * - R5-3
     - OpenSTA takes an ideal clock's edge at slew 0 and reads the constraint table below its
       first index (recovery 136.4 against 93.8 ps at 0.3 ns).
     - high
     - The SDC sets the clock transition to the clock port's slew; the bench takes each check's
       slews from OpenSTA's report; both sides use Liberty's sign for recovery and removal.
     - Not built: ``plan:correlate:rst-sync``, ``plan:correlate:sta``,
       ``plan:correlate:recovery-bench``.
   * - R5-4
     - The reset assertion path is never timed, because OpenSTA leaves preset and clear arcs
       out by default.
     - high
     - ``sta_preset_clear_arcs_enabled`` set to 1 and the gate's paths named; "No paths found"
       fails.
     - Not built: ``plan:correlate:sta``, ``plan:gate:timed-paths``.
   * - R5-5
     - The CI budget can't hold three full cell libraries.
     - medium
     - CI's die library holds sg13g2_dfrbp_1's delay, recovery, removal, pulse-width and pin
       groups; its setup and hold and the six-die study run outside CI.
     - Not built: ``plan:lib:murocor_die2``, ``plan:study:six-die-correlate``; the budget:
       ``plan:budget:make-check``.
   * - R6-1
     - A die library would apply L estimates worse than the guess G = 0.
     - high
     - The applied parameters come from 200 dies of the main campaign's kind drawn from the
       committed model, and only those whose error beats the guess's are applied.
     - Not built: ``plan:estimate:applied``.
   * - R6-2
     - A converged reference alone would let no ring reading pass, because the production time
       step's own error on one deck exceeds the window's.
     - medium
     - The window is held to 50 ppm against 4+12 at the converged step; at the production step
       a reading is adopted only if it lies no farther from the converged reference than
       today's reading plus 10 ppm; the step's own error is listed with its effect on G.
     - ``make ring-check`` at commit 00e7900 (reports/ring_check.md): both candidates, the
       every-stage reading and the running start, lie within 6.8 ppm of the reference at the
       converged step and miss the step condition on 16 and 28 of 323 decks, so neither is
       adopted; tests/test_ring_check.py::test_halving_rule_just_either_side_of_10_ppm,
       ::test_step_rule_just_either_side, ::test_effect_on_g_by_hand,
       ::test_the_whole_check_on_a_stubbed_runner and
       ::test_a_deck_that_never_converges_is_named. Open: ``plan:ring-check:unconverged`` and
       ``plan:ring-check:step-error``.
   * - R6-3
     - A check of the model on fab's dies can't see an error of h (20 instances give a sample
       sigma a standard error of 16%).
     - high
     - The check on fab's dies claims the means only; sigmas are printed with their allowance
       as a share of h; an own test plants a doubled h.
     - ``make estimate`` in ``make run`` (12 means of the main campaign's 3 dies, no deck run;
       reports/estimate.md, "The check on the main campaign's dies");
       tests/test_model.py::test_one_mean_just_past_its_allowance_fails_the_check,
       ::test_the_worst_mean_is_found_in_either_order_of_dies and
       ::test_a_die_the_check_cannot_use_is_refused; tests/test_estimate.py::test_one_die_of_the_check_by_hand;
       the doubled h, tests/test_estimate.py::test_the_check_catches_one_sensors_h_doubled, is a
       listed miss: ``plan:estimate:check-sigmas``.
   * - R6-4
     - The budget table's targets did not add up to its total.
     - medium
     - One column of targets that sums to its total; the CI sample bounded at 150
       core-minutes.
     - Clean-clone runs back to back at e02327f and 1deac75 (87.1 and 69.8 core-minutes on 8
       cores) and at 1deac75 on 2 cores (66.6 core-minutes, 35.4 minutes), all on a fast day
       (reports/bench.md). Not met: ``plan:budget:make-check``.
   * - R6-5
     - The latch does not fit in the CI sample's bound.
     - medium
     - The latch is characterised and signed off outside CI until a speed route makes room.
     - Not built: ``plan:cell:sg13g2_dlhrq_1``.
