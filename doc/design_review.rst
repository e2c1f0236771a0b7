Design review
=============

Each row is a failing case found in the plan or in the work, with what was done about it and the test or run that covers it. DR rows come from the review of the plan before any code, SR rows from the second review of the plan (cases read from the plan and the specification, nothing simulated by that review), RV rows from the review of the playback and proof part, and WR rows from the work itself and from the review of each change to the plan. "Not built yet" names the part that will carry the cover, and that part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR-1
     - A CI sample at tt only leaves no min or max column, so the proof at ss either cannot run, plays typ data against the ss pad, or is silently dropped.
     - serious
     - CI characterises whole configurations at all three corners, one of every class (strong_fast, weak_pullup, open_drain_low, input_only), as the case file names them. The main job refuses to write a model that lacks a corner, and writes the list of models it wrote (``build/ibis/run.toml``). The bench builds every listed model, prints its figures, and names every configuration of the case file that the run did not write.
     - ``tests/real_output.rs`` ``a_missing_corner_is_refused_by_name``; the CI sample in ``tests/cases/gpiov2.toml``; the bench's printed list in every ``signoff run``.
   * - DR-2
     - The CI budget counted characterisation only, and five planted faults without caching would take CI past 60 minutes on two cores.
     - serious
     - Only ngspice runs are cached, by content. Step times are measured and written into ``doc/budgets.rst``.
     - ``doc/budgets.rst``; the CI time in every closing note. The fault budget is not built yet (faults).
   * - DR-3
     - strong_fast at tt into 50 ohm to ground is 150 mV short of its DC level 20 ns after the edge, because a pullup gate settles with a 20 ns time constant.
     - serious
     - Every edge runs in a window of ``edge_window_steps`` largest steps and must settle within 0.5% of its swing; an unsettled edge is an error. Each written table ends where the slowest corner has settled.
     - ``waveform_ends_lie_within_two_percent`` on real output at every corner; ``waveform::tests`` for the settle rule; spec row ``waveform_endpoint``.
   * - DR-4
     - open_drain_low has no pullup, so the 50 ohm to ground fixture has no swing and Ku and Kd are singular.
     - serious
     - The open-drain model has [Pulldown] and both clamps and no [Pullup]. Its waveforms use the Vcc fixture only, and [Ramp] comes from that waveform. The released pad's DC level is where the clamp tables meet the fixture's load line, and the swing and settle rules are measured on that fixture. Solving Kd alone belongs to the playback, which is not built yet.
     - ``open_drain_model_has_no_pullup_and_no_ground_waveform``; ``open_drain_released_edge_rises_to_vcc``; ``open_drain_pulldown_matches_an_operating_point``. The playback is not built yet.
   * - DR-5
     - weak_pullup on the line load has an 82 ns time constant at ss, so its crossing lies outside a 40 ns window.
     - serious
     - Edge windows are counted in steps, and a configuration may set its own count and largest step. weak_pullup runs 200 steps of 2 ns, and its slowest fixture edge settles after 191 ns at ss. The proof's windows per class are not built yet.
     - The settle rule on every edge of every session; the settle times in the report; ``scripts/probe_edge_step.py`` (1 ns against 2 ns steps). The weak_pullup proof is not built yet.
   * - DR-6
     - The input buffer and pre-driver draw VDDIO current that no IBIS table holds, and VSSIO was never compared.
     - serious
     - The terminals are the board rails, the rail current is written as a commented table in every model (input_only's included), and every pin's current is recorded.
     - ``current_balance_closes_over_every_pin``, and the balance of every session of the CI sample in ``every_configuration_keeps_its_limits``. The strict-IBIS comparison and the proofs at ff are not built yet.
   * - DR-7
     - A planted fault with unchanged inputs would reuse clean tables and models and pass.
     - serious
     - Only ngspice runs are cached, keyed by the deck, the content of every included file and the ngspice version; every later step reruns on every call.
     - ``ngspice::tests::key_follows_content_not_path``; ``later_steps_rerun_with_every_run_cached``. Catching planted faults is not built yet (faults).
   * - DR-8
     - ``dc vpad -3.63 7.26 0.05`` ends at 7.22 V, and an aborted sweep writes a short, well-formed file.
     - minor
     - The ``dc`` line steps 3Vcc/99 and stops half a step past 2Vcc. Every sweep must hold exactly 100 rows with both ends within 1 mV of -Vcc and 2Vcc, a transient must end at its stop time, and the log is read for aborts and errors.
     - ``parse::tests``; ``deck::tests::sweep_axis_holds_one_hundred_points_at_every_corner`` (ngspice at each corner's Vcc, and a stop a whole step past 2Vcc giving 101 points); ``sweeps_run_from_minus_vcc_to_two_vcc`` at every corner; ``garbled_cached_result_stops_the_configuration``. Lowered-VDDIO sweeps are not built yet (ISSO).
   * - DR-9
     - ngspice's ``pwl()`` extrapolates linearly past its last point, so Ku(t) and Kd(t) drift.
     - serious
     - Every time table of the playback has a flat guard row 1 s before its first point and 1 s after its last, and the last row holds the DC value.
     - ``playback::tests::time_tables_settle_and_stay_flat_past_both_ends`` (ngspice reads every table past both ends, on tables cut mid-edge so their end segments slope).
   * - DR-10
     - The clamp split was stated twice in ways that disagreed.
     - minor
     - The split is defined by its property: the two clamp tables, added as a simulator adds them, reproduce the high-impedance sweep within 1%, relative to the current or 0.1 mA.
     - ``clamp_tables_reproduce_the_high_impedance_sweep`` on the written tables; ``table::tests``; spec row ``clamp_split`` against signoff's own run.
   * - SR-1
     - strong_fast misses its proof, is left out of the written models, and drops out of the push-pull figure, which then passes on strong_slow alone.
     - serious
     - Not built yet. The rule is in the proof's pending row: the bench measures every characterised configuration that is not on the committed pending list, before any is left out, and fails if one has no figure.
     - Not built yet (proof).
   * - SR-2
     - A ground clamp carrying 2 mA where the pad carries 5 mA passes, because the VSSIO error is printed and never gated.
     - serious
     - Not built yet. The rule is in the proof's pending row: the recorded core-rail current is added to the transistor side's VSSIO current and the sum is gated at the class's current bound.
     - Not built yet (proof).
   * - SR-3
     - With all of C_comp tied to VSSIO the playback shows no displacement current at VDDIO on input edges.
     - serious
     - The model carries C_comp_power_clamp and C_comp_gnd_clamp, which sum to C_comp, and each corner's pad charge to VDDIO and to ground as commented tables. The playback splits the pad capacitance between VDDIO and VSSIO by the pad charge. The strict variant keeps C_comp alone.
     - The closure check in ``characterise::analyse``; ``c_comp_matches_a_charge_measurement``; ``pad_charge_matches_a_charge_measurement_at_vddio`` (AC, written table and a 10 mV step at 0.55 V, tt); ``playback::tests::playback_reproduces_the_waveforms_in_ngspice`` (moving the VDDIO charge to VSSIO leaves the pad right and the VDDIO current 2.8 mA off).
   * - SR-4
     - The playback subcircuit contains the package, so the pad net cannot sit between buffer and package as it does on the transistor side.
     - serious
     - The buffer ends at the die pad, and the package is a second subcircuit between DIE and PIN.
     - ``playback::tests::package_selects_its_column``; the playback file of every written model.
   * - SR-5
     - Single-valued R_pin, L_pin and C_pin override the three-column [Package] values, so a board tool at max uses the typ inductance.
     - serious
     - The pad pin is written with NA for R_pin, L_pin and C_pin, and its typ, min and max values go into [Package]. The project's reader applies the IBIS rule that [Pin] values override [Package], so an NA pin takes its [Package] columns, and the playback's package takes what applies to the pad pin.
     - ``ibis::tests::data_columns_never_hold_na``; ``reader::tests::pin_na_takes_the_package`` and ``pin_number_overrides_the_package``; the peer reader on every written file.
   * - RV-1
     - The staircases that replaced ``dc`` sweeps (WR-1) cost 48 to 71 s each, three to eight times a ``dc`` sweep, and were reported to miss the static current by 0.33 mA at ss, output high, 4.05 V (34.92 mA against 34.59 mA).
     - serious
     - The I-V sweeps are ``dc`` sweeps again, run with HSPICE mode left for their duration (WR-1). Rerun of 20 December 2026: the 0.33 mA is not a staircase error. The 34.59 mA ``dc`` figure comes from a deck run without the project's ``.spiceinit``, so the kit's models were read out of HSPICE mode (ngspice then warns that it ignores ``tref`` on the kit's generic resistors; the other differences were not traced), and such a deck gives 34.588 mA, the largest difference over that sweep (``scripts/probe_dc_mode.py build/runs/strong_fast/ss``). With the models read as the project reads them, ``dc`` gives 34.940 mA in either mode and the staircase 34.921 mA. Over all three sweeps and corners the staircases of the main job at commit 2dd4300 stayed within 244 uA of these ``dc`` sweeps (tt, output high, 4.6 V, of 307 mA), at most 1.6 times 0.1% of the current with a 0.1 mA floor. ``dc`` sweeps in and out of HSPICE mode differ by as much (up to 0.08% of the current at tt), within ngspice's default ``reltol`` of 0.1%.
     - ``output_high_at_ss_matches_an_operating_point_within_twenty_microamperes`` (0.06 uA apart; note that the staircase's 19 uA at this point would also pass 20 uA); ``driver_tables_match_single_operating_points`` at tt; the step times in ``doc/budgets.rst``; ``scripts/probe_dc_mode.py``.
   * - RV-2
     - The composite-current remainder keeps the pad's displacement current into VDDIO, so the two fixtures' remainders differ by several milliamperes.
     - serious
     - The remainder is formed after subtracting the displacement current of the VDDIO share of the pad charge on each fixture. After that the two strong_fast remainders still differ by up to 2.93 mA (rising edge, max column, test run of 20 December 2026 at commit 02dbf9b) against the push-pull bound of 1.766 mA, so a load-dependent VDDIO current remains that one mean table cannot carry (WR-17). Listed in ``signoff/pending``.
     - ``fixture_remainders_agree_within_the_push_pull_bound`` (a listed miss); the round-trip VDDIO figures in the report.
   * - RV-3
     - C_comp's min and max columns hold the lowest and highest values, so a playback at ss would take tt's split.
     - serious
     - The model keeps IBIS's C_comp ordering and carries each corner's pad charge as commented tables, which the playback reads. The strict variant uses C_comp alone, as written (at min that is tt's 568.7 fF).
     - ``pad_charge_matches_a_charge_measurement_at_vddio``; ``playback::tests::strict_takes_c_comp_as_written``. The input_only proof at ss is not built yet.
   * - RV-4
     - A written waveform may end 0.5% of its swing short of its DC level, so Kd held at the last solved sample leaves a driver partly on for good.
     - serious
     - After each edge Ku and Kd hold their DC values. Each playback must settle within 0.5% of the swing of its load-line level on every fixture and column, or the configuration gets no model. The main job measured at most 0.006%.
     - ``playback_round_trip_on_its_own_fixtures``; ``switching_coefficients_end_at_their_dc_values`` (solved values within 0.02 of the DC value at every edge's end); ``playback::tests::time_tables_settle_and_stay_flat_past_both_ends``.
   * - WR-1
     - A ``dc`` sweep of the pad at ss or ff needs dynamic gmin stepping at every point. The cause is ngspice's HSPICE compatibility mode, which the kit's models need: in it the ``dc`` loop solves every point as a new operating point from junction initialisation, where out of it each point starts from the one before. Rerun with the present session header by ``scripts/probe_dc_mode.py`` on 20 December 2026, one ngspice run per core: in HSPICE mode the output-low, output-high and disabled sweeps took 80, 84 and 71 s at tt (gmin stepping at 6 points in all), 335, 252 and 252 s at ss (300 times, at every point) and 744, 511 and 605 s at ff (300 times). Out of it they took 7, 6 and 6 s at tt with no gmin stepping, 14, 14 and 13 s at ss with gmin stepping once a sweep, and 38, 26 and 28 s at ff with gmin stepping at the first three points of each sweep.
     - serious
     - The models and netlist are read in HSPICE mode. The deck then unsets ``ngbehavior`` and sources ``.spiceinit``, which applies the mode anew (ngspice sets it whenever it reads a file), runs the ``dc`` sweeps, and sources ``.spiceinit`` again to restore HSPICE mode for the transient and AC analyses. A behavioural source ``v(a)^2.4`` at -2 V reads 4.0 before the switch, 5.278 during it and 4.0 after the restore, so both take effect. The pad netlist holds no behavioural source, whose value would change with the mode.
     - ``scripts/probe_dc_mode.py`` on a session folder (both modes, with step times and gmin-stepping counts); ``deck::tests::mode_switch_takes_effect_and_is_undone`` (the behavioural source, with the template's own switch lines); ``deck::tests::sweep_session_runs_only_its_sweeps`` (sweeps between the switch and the restore, transients after it); ``output_high_at_ss_matches_an_operating_point_within_twenty_microamperes`` (an operating point in HSPICE mode against the sweep).
   * - WR-2
     - The staircase left the pad ramp source's DC value at -Vcc, so the C_comp AC run biased the pad at -Vcc/2 with the ground clamp conducting. At ff the capacitance came out negative.
     - serious
     - Every analysis sets the DC value of each source to its transient start, the log check fails on ngspice's note that a DC value differs from the transient start, the C_comp run checks its bias point, and each edge must start at its DC level.
     - ``parse::tests::log_failing_lines``; the bias and start checks in ``characterise::analyse`` on every run.
   * - WR-3
     - ``linearize`` builds its own time axis, so a staircase that ngspice stops in its last level still gives 100 well-formed rows ending at 2Vcc.
     - serious
     - Closed with the staircase. A ``dc`` sweep writes one row per solved point, so a sweep that stops early is short and fails the row count and end checks.
     - ``parse::tests::sweep_row_count``, ``sweep_last_point``.
   * - WR-4
     - The rule "stop half a step past 2Vcc" gave a 101-row staircase, because ``linearize`` rounds its length.
     - minor
     - Closed with the staircase. The half step serves the ``dc`` line as the plan meant it.
     - ``deck::tests::sweep_axis_holds_one_hundred_points_at_every_corner``.
   * - WR-5
     - Three staircases of 200 ns levels cost about 4 core-minutes, so a push-pull session broke its budget.
     - minor
     - Closed with the staircase. The three ``dc`` sweeps of a push-pull session take 21 to 77 s in all, and the session times are in ``doc/budgets.rst``.
     - ``doc/budgets.rst``.
   * - WR-6
     - With trapezoidal integration the high-impedance staircase kept up to 1.7 uA of ringing current between 0 and Vcc, where the true current is below 1 nA, so the clamp tables were not monotonic.
     - minor
     - Closed with the staircase. A ``dc`` sweep has no integration.
     - ``clamp_tables_reproduce_the_high_impedance_sweep``; the leakage figures in the report.
   * - WR-7
     - The lowered-VDDIO sweeps of gate modulation, run as ``dc`` sweeps in HSPICE mode, paid the gmin-stepping penalty at ss and ff (5.6 s a point at ss, up to 10 s at ff), and they do not span -Vcc to 2Vcc.
     - minor
     - Not built yet. Out of HSPICE mode these can be ``dc`` sweeps too (WR-1), but that has not been run at lowered VDDIO. Their range and row rule are set with gate modulation.
     - Not built yet (gate modulation).
   * - WR-8
     - A repair figure taken on the output-low current (3.37 A at -3.3 V) is not the ground-clamp current that the measurement names (3.29 A with the driver off).
     - minor
     - ``efferent-drive measure-repair`` holds the driver off.
     - The figure in ``doc/budgets.rst`` with the run that made it.
   * - WR-9
     - The VDDIO share of C_comp at Vcc/2 depends on where the input buffer is biased. At tt it is 425 fF of 569 fF at 1.65 V, against 213 fF of 506 fF at 0.5 V and 209 fF of 613 fF at 3.0 V (most of the change is on VDDIO_Q, which feeds the input buffer). At ss and ff the share at Vcc/2 is 170 fF and 161 fF. A playback that ties C_comp_power_clamp to VDDIO at one value will miss VDDIO displacement current on input edges that sweep through the buffer's threshold.
     - minor
     - None yet: the model keeps C_comp at Vcc/2 as the plan defines it, and the playback that would show the miss is not built. The case stands in the playback's pending row.
     - Run: the real-output test's output-disabled operating-point deck at tt with ``ac lin 1 1e7 1e7`` added, pad at 0.5 V, 1.65 V and 3.0 V, 19 December 2026; the C_comp table of ``build/report/report.md``. The playback check is not built yet.
   * - WR-10
     - Between the input buffer's thresholds its supply current depends on the pad's history. At tt, driver off, the VDDIO current is 1.96 mA at 1.9 V on a rising sweep and 0.07 mA on a falling one, and 0.77 against 0.21 mA at 1.4 V. At ff it is 3.03 against 0.16 mA at 1.98 V. The input buffer stays enabled in every sweep, so the driven sweeps carry the same branch in their VDDIO current (only their pad current is used). The sweeps rise, so the rail-current table holds the rising branch, and a playback of a pad falling through this band would draw up to 2.9 mA too much from VDDIO, where the current bound of a weak class is near 0.2 mA.
     - serious
     - None yet, because the playback that would carry a second branch or the buffer's state is not built. The case stands in the playback's pending row.
     - ``scripts/probe_dc_mode.py`` on ``build/runs/strong_fast/tt`` and ``ff`` (rising and falling disabled sweeps out of HSPICE mode), runs of 20 December 2026. The playback check is not built yet.
   * - WR-11
     - Nothing but the deck's order keeps the transient and AC analyses in HSPICE mode. With the restore removed from the tt session, every result of the edges, C_comp and threshold runs matched the project's own run exactly (fault hunt of this change, 20 December 2026), so no output check would fail if the restore were lost or an analysis moved before it, and a later netlist with behavioural sources or run-time expressions could then read differently.
     - minor
     - The deck test requires every ``dc`` sweep before the restore and every ``tran``, ``ac`` and ``op`` after it, and a behavioural-source test shows that the switch and the restore take effect.
     - ``deck::tests::sweep_session_runs_only_its_sweeps``; ``deck::tests::mode_switch_takes_effect_and_is_undone``.
   * - WR-12
     - With no [Pullup], the endpoint check took the typ column's fixture voltage as the released level of every column, so open_drain_low's rising waveform was reported 16.9% (ss) and 10.7% (ff) of its swing from its DC level, and the model was refused.
     - serious
     - The released level of every column is where that column's clamp tables meet its own fixture's load line, in the session's analysis and in the endpoint check.
     - ``open_drain_released_edge_rises_to_vcc`` (within 1 mV of Vcc at every corner); ``every_configuration_keeps_its_limits``.
   * - WR-13
     - strong_slow's falling edge into 50 ohm to Vcc at ss had not settled after 300 ns (1.037 V against 1.019 V, band 9.8 mV), so the configuration failed.
     - minor
     - A configuration may set its own edge window. strong_slow runs 250 steps of 2 ns, and the edge settles after 335 ns. Against 1 ns steps the 2 ns edges of strong_slow and weak_pullup differ by at most 0.53% of their swing.
     - The main job of 20 December 2026 (``build/report/report.md``, settle times); ``scripts/probe_edge_step.py`` on the 1 ns and 2 ns session folders.
   * - WR-14
     - A window of 250 steps of 2 ns puts the stop at 1.0010000000000002 us in floating point, past ngspice's last time point of 1.001 us, so the falling edge was refused as not covered although the transient had reached its stop.
     - minor
     - An edge segment accepts a run that ends within a part in 10^9 of its stop. The transient's own stop check is unchanged.
     - ``characterise::tests::segment_covers_its_window_within_rounding``.
   * - WR-15
     - weak_pullup's waveforms into 50 ohm to ground swing only 27 mV at ss, 34 mV at tt and 42 mV at ff, so a Ku solved from that fixture rests on a small swing and small pull-up currents.
     - minor
     - None yet, because the playback that solves Ku is not built. The case stands in the playback's pending row.
     - The settle table of ``build/report/report.md``. The playback check is not built yet.
   * - WR-16
     - A waveform's time rows can lie closer than four printed digits resolve (171.19 ns and 171.25 ns both print as 171.2n), so strong_slow and open_drain_low were written with repeated time rows, which the writer's own check of the unrounded values did not see.
     - serious
     - Waveform rows closer than a thousandth of their own time share one candidate in the reduction, and the writer refuses any table whose printed axis does not rise.
     - ``ibis::tests::rows_that_print_alike_are_refused``; ``every_model_reads_back_whole``.
   * - WR-17
     - One remainder table per edge cannot carry the VDDIO current of both fixtures. Compared at every time point of the run (main job of 20 December 2026 at commit 02dbf9b), the playbacks on their own fixtures miss the written [Composite Current] by up to 1.67 mA for push-pull (bound 1.766 mA), 2.17 mA for weak_pullup (bound 0.172 mA) and 1.06 mA for open_drain_low (bound 0.158 mA, on its one fixture).
     - serious
     - None yet. The VDDIO current is reported against its bound and listed in ``signoff/pending`` per configuration, and it does not gate. The pad voltage and settle limits gate.
     - ``playback_round_trip_on_its_own_fixtures`` (listed misses); the round-trip table of the report.
   * - WR-18
     - With trapezoidal integration the playback's displacement current rings from step to step, and the round trip's VDDIO error alternates in sign between table rows (0.72 mA for open_drain_low at typ).
     - minor
     - The round trip runs with gear integration and a 10 ps largest step, and the guide asks the same of any deck that uses the playback. open_drain_low at typ fell to 0.228 mA.
     - The round-trip figures of the main job of 20 December 2026.
   * - WR-19
     - The two fixtures of an edge ended at different times (strong_fast rising: 149.9 ns to ground, 3.6 ns to Vcc), so Ku and Kd were solved past the shorter waveform's end with that waveform held 0.5% short of its DC level, and the playback stayed there.
     - serious
     - Both fixtures of an edge end together, where the slowest corner of the slower fixture has settled.
     - ``playback_round_trip_on_its_own_fixtures`` (settled within 0.006%).
   * - WR-20
     - A 10 mV pad step at Vcc/2 gives a VDDIO share of 1.69 pF against 0.425 pF from the AC run, because the rail current is steep between the input thresholds and its change settles during the step.
     - minor
     - The VDDIO share is checked with the step at 0.55 V (tt), below the thresholds, where the step, the AC run and the written table agree within 6%.
     - ``pad_charge_matches_a_charge_measurement_at_vddio``.
   * - WR-21
     - With rows picked over the pad voltage and the VDDIO current together, current ringing took the rows, and the written waveforms' reduction error grew from 0.35% to 3.1% of the swing (open_drain_low falling into 50 ohm to Vcc: 2.76% against 0.10% with the voltage alone). Against the transistor edge runs the playback then missed the pad by up to 2.18% of VDDIO (``scripts/probes/row_pick.py`` and ``scripts/probes/playback_vs_transistor.py`` on the main job's build folder; the first reimplements the row pick with and without the current tracks).
     - serious
     - Three quarters of each waveform's rows are picked for the pad voltage alone, and the rest for both. The worst waveform reduction error is now 1.10% of the swing (weak_pullup, rising into 50 ohm to ground, whose swing is 34 mV) and at most 0.8% elsewhere.
     - The reduction-error rows of the report. No limit gates the reduction error, and no check compares the playback with the transistor edge runs yet (the proof).
   * - WR-22
     - The round trip read the playback only at the table's rows, so a VDDIO miss between rows went unreported: strong_fast at max, Vcc fixture, drew 4.02 mA at 3.6 ns where the table and the transistor read 1.32 mA, and the report gave 1.46 mA.
     - serious
     - The round trip compares every time point of the run with the written table read by linear interpolation.
     - ``playback_round_trip_on_its_own_fixtures``; the round-trip table of the report; ``scripts/probes/dense_round_trip.py`` on the main job's build folder.
   * - WR-23
     - Rows closer than a thousandth of their time share one candidate so that they print apart, and that merges short current pulses late in long windows: the 0.3 ns, 1.37 mA pulse of open_drain_low at ss, 155 ns into its falling edge, is written with a 1.14 mA peak, and [Composite Current] reduction errors reach 17.9% of the table's largest current.
     - minor
     - None yet. Writing the time axis with six significant digits would let the merge return to a millionth of the span.
     - The [Composite Current] reduction-error rows of the report; ``scripts/probes/reduction_where.py open_drain_low 1 vcc Falling`` and ``scripts/probes/row_pick.py``.
   * - WR-24
     - The 13 pad-charge biases do not resolve the input buffer's switching region. At tt, 48 biases put the VDDIO share at -93, 396, 161, 164, 425, 81 and 65 fF between 1.375 V and 1.79 V, and integrate to 406.9 fC at 1.65 V against the 341.2 fC written. The charge runs also do not check their bias point, as the C_comp run does.
     - minor
     - None yet. Listed in ``signoff/pending``.
     - ``scripts/probes/charge_dense/dense.sp`` (driver-off AC at 48ths of Vcc at tt, after the main job) and its ``integrate.py``.
