Design review
=============

Each row is a failing case found in the plan or in the work, with what was done about it and the test or run that covers it. DR rows come from the review of the plan before any code, SR rows from the second review of the plan (cases read from the plan and the specification, nothing simulated by that review), RV rows from the review of the playback and proof part, and WR rows from the work itself and from the review of each change to the plan. "Not built yet" names the part that will carry the cover, and that part stands in ``signoff/pending`` until it is built. SC rows come from the supply-current repair, and PN rows from the plan's review of the interconnect stage, with the project's own covers. Commits 4bee2c3, 42b86ae, dd0eb1e, 3a0d336, cb02be7, 1678c73, 557f463, 3e791ed, e51a8f8 and 6f478e7, which some rows name for their runs, belong to two earlier tries whose commits did not land; their work landed, recovered, as commit b7967fe.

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
     - Each ``dc`` line of a sweep stops half a step past its last point. Every sweep must hold exactly one row per point of its grid, each within 1 mV, from -Vcc to 2Vcc, a transient must end at its stop time, and the log is read for aborts and errors.
     - ``parse::tests``; ``deck::tests::sweep_grid_runs_in_ngspice_at_every_corner`` (ngspice on each corner's grid, and a sweep with one row past its plan refused); ``sweeps_run_from_minus_vcc_to_two_vcc`` at every corner; ``garbled_cached_result_stops_the_configuration``. Lowered-VDDIO sweeps are not built yet (ISSO).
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
     - A configuration is left out only by a committed row ``efferent-drive:configuration:<name>`` of ``signoff/pending``, which the main job reads. The bench measures every configuration of the last main job, written or left out, fails if any lacks a figure on a load and edge, and takes the class figures from the written ones. A class with no written configuration prints no gating figure, and its rows wait in ``signoff/pending`` (WR-44).
     - ``job::tests::pending_rows_leave_configurations_out``; ``manifest_lists_models_on_disk``; ``proof::tests::class_figures_keep_left_out_configurations_apart``; the bench's figure count in every ``signoff run``.
   * - SR-2
     - A ground clamp carrying 2 mA where the pad carries 5 mA passes, because the VSSIO error is printed and never gated.
     - serious
     - The VSSIO current of the transistor side is its board-ground current plus the core rail and every control pin, which closes the balance of a three-terminal model, and each class gates it at its current bound (``<class>_vssio``).
     - The VSSIO rows of ``signoff run``; ``proof_figures_agree_with_a_second_method`` (VSSIO from the balance of pad and VDDIO currents, within 0.006 mA).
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
   * - RV-5
     - The main job's guards stop the two table faults (pullup tabled against Vout, exchanged fixture waveforms), so signoff would count a crash, not a catch.
     - serious
     - The patches sit in the writer's output stage, after the endpoint and clamp-split checks. The main job's round trip, added with the playback, still stops them: planted on 20 December 2026, strong_fast's pullup against Vout crosses the 50 ohm line three times and the exchanged fixtures miss by 126.6% of VDDIO. Their ``[[fault]]`` entries are therefore own-command checks: the main job must refuse strong_fast with the message ``no model for strong_fast: round trip``, which it prints only when the round trip stops the model. ``signoff run --only faults`` of 20 December 2026 counted both caught. The same playback on every written table now also runs in the characterisation bench as the gating row ``closure`` (RV-11), which a model must already pass to be written, so the main job's refusal stays the check that catches these two.
     - The four ``[[fault]]`` entries in every ``signoff run``; the two that the proof cannot catch yet stand in ``signoff/pending`` with their measured figures.
   * - RV-6
     - A proof in the main job beside signoff's bench doubles the transistor runs, and the proof budget was below its own per-run figure.
     - serious
     - The transistor proof runs only under signoff's bench, cached by content, so a planted fault reruns the playbacks alone (the fault copies of 20 December 2026 took every transistor run from the cache). The fine-step reference runs once per class at tt.
     - The CI time on two cores in each closing note; ``doc/budgets.rst``. The proof's cost is over its budget and listed.
   * - RV-7
     - Ku and Kd from the two 50 ohm fixtures do not carry over to lighter loads: the classic playback of strong_fast missed the open line's falling edge at ff by 9.0% of VDDIO and 100 ohm to VDDIO/2 by 8.4%.
     - serious
     - The cause is the slow stage of the turning-on device, pulled back by the pad (WR-32). Each driven model holds a 120 ohm table per edge beside the 50 ohm pair, and the playback blends the turning-on coefficient by the pad's own swing. The strict variant keeps the 50 ohm pair. The part of the miss that comes from the dead time and the turn-off stays open (WR-33, WR-34).
     - The proof rows at tt, ss and ff; ``playback::tests::light_fixture_solved_and_checked``; ``scripts/probes/slow_stage/tuning.py`` on the tuning loads.
   * - RV-8
     - At ff the transistor pad on the open line stopped with "timestep too small" while the pad sat high.
     - serious
     - Not reproduced with the proof's lines (WR-25). An LC ladder in their place stopped at its first step at ss with trouble at the same branch (WR-31), so the proof keeps the line. A proof run that stops fails the bench, and no retry under looser settings exists.
     - Every transistor proof run of every ``signoff run``, at every corner, to its window's end.
   * - RV-9
     - No rule that picks fixture pairs by load impedance passes the open line at ff.
     - serious
     - The blend reads no impedance: its weight is the pad's swing since the edge against the two fixtures' swings at the same time.
     - The proof rows on ``line_open`` at tt, ss and ff.
   * - RV-10
     - Into 100 ohm to VDDIO/2 the 100 ohm pair still misses at ff, with the crossings within 20 ps, so the fixture is not the cause of the shoulder.
     - serious
     - Traced to two effects that the swing blend does not model: the pulldown's turn-off holds longer with the pad near ground than the Vcc fixture shows (WR-33), and the pulldown turns on during the dead time on that load sooner in the playback than on the pad (WR-34).
     - ``scripts/probes/slow_stage/turn_off.py``; the half_vddio_100 overlays of the proof report.
   * - RV-11
     - A fault in a table that the gating playback reads little, such as exchanged 50 ohm tables, passes the proof.
     - serious
     - Every written table is played back on its own fixture (the closure), in the main job at every column, where a miss over 1% of VDDIO refuses the model, and in the characterisation bench at signoff's corner as the gating row ``closure``. The exchanged-tables fault is refused by the main job's closure (RV-5).
     - The spec row ``closure``; the ``fixture_waveforms_exchanged`` fault.
   * - RV-12
     - Proof loads can become fitted points.
     - serious
     - The case file refuses a driven-class load with the 50 ohm or 120 ohm impedance of a fixture. Changes to the playback are judged first on the tuning loads of ``tests/cases/tuning_loads.toml`` (80 ohm open line of 0.3 ns with 3 pF, 150 ohm to 0.4 VDDIO), which the proof never runs. No parameter of the blend is fitted on a load: the 120 ohm fixture was chosen by its closure (WR-35).
     - ``case::tests::proof_loads_of_the_case_file_differ_from_every_fixture``; ``case::tests::tuning_loads_differ_from_fixtures_and_proof_loads``.
   * - RV-13
     - Extra fixtures cost time in every session.
     - minor
     - One 120 ohm fixture transient per edge that needs it: two per push-pull session, one per weak pull-up and open-drain session. Their cost is in ``doc/budgets.rst``.
     - ``doc/budgets.rst``; the CI time on two cores.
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
     - ``deck::tests::sweep_grid_runs_in_ngspice_at_every_corner``.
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
     - The remainder is now formed on each fixture and the two are joined by pad voltage (SC-1), so each 50 ohm fixture gets its own back. The VDDIO current is reported against its bound and listed in ``signoff/pending`` per configuration while it misses, and it does not gate. The pad voltage and settle limits gate.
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
   * - WR-25
     - With ngspice's default line breakpoints (``rel`` and ``abs`` of 1) the transistor pad on the open 65 ohm line at tt stopped with "timestep too small" at 32.7 ns (trouble at ``vvswitch#branch``), after 4860 accepted steps in the first 33 ns while the pad sat at 3.2999 V.
     - serious
     - The proof's lines use ``rel=10 abs=10``. The same deck then ran its 201 ns window in 754 steps. A lossy-line (LTRA) model of the same line ran too, and its playback pad differed from the T line's by 0.40% of VDDIO. At ff the proof's own strong_fast deck on the open line, rerun with the default breakpoints, had reached only 113 ns of its 151 ns rising window after 25 minutes with gear (111.9 ns with trapezoidal integration, 72 ns with trapezoidal integration and ``rel=10 abs=10``), where gear with 10 runs both edges in 511 s. None of the three stopped in that time, so RV-8's stop was not reproduced, and the runs were ended to free the cores.
     - ``scripts/probes/line_breakpoints/`` (transistor decks with the default and with 10); every proof run on the line loads.
   * - WR-26
     - Windows of 150 steps of 1 ns left two transistor edges unsettled at ss: weak_pullup rising on the open line (0.58% of the swing over the last 30 ns) and open_drain_low falling on the line with 150 ohm to VDDIO (2.4%), whose pulldown reaches its level about 145 ns after the edge.
     - minor
     - The weak pull-up's rising window is 600 steps and the open-drain's falling window 300. An unsettled transistor edge fails the bench.
     - ``proof::tests::settle_and_swing_limits``; the ss proof run.
   * - WR-27
     - A 1 ns largest step under truncation-error control differs from a 5 ps step by up to 1.73% of VDDIO (open_drain_low falling on its line at tt) and by 81 ps of crossing (strong_fast falling on the open line, where a reflection passes the midpoint), against the plan's 20 ps while the pad moves. A 20 ps step over a 150 ns window would cost about 10000 steps, 12 minutes per transient at tt.
     - serious
     - None yet. The fine-step reference prints the difference on every CI run, and the row ``proof:largest_step`` of ``signoff/pending`` holds it.
     - The step-error lines of the bench at tt.
   * - WR-28
     - At ff the open line makes the transistor pad take dense steps long after it has settled: strong_fast's rising run took 5983 steps over 151 ns, 5000 of them between 10 and 70 ns while the pad moved 1.2 mV, and 511 s, against 1707 steps and 139 s at tt.
     - minor
     - None yet. A dump of every node of that run to 40 ns shows the line's two internal nodes and the package pin reversing direction at about 300 of the 2900 steps after 15 ns (5.7 mV peak to peak) while the pad has settled, and the slow pullup gate (``pu_h_n<3>``) still moving 0.73 V. The same rising run took 9122 steps with the line's ``rel`` and ``abs`` at 10 or at 100, and 13693 with an LTRA line, so the line's breakpoints are not the cause. The step-to-step reversal of the line and the pin was not traced further. It is the largest single cost of the proof.
     - The ff proof run's logs; ``doc/budgets.rst``.
   * - WR-29
     - The fine-step comparison timed both runs at the midpoint of the fine run's level at its 5 ns end, not at the proof's own threshold, so it reported 81 ps for strong_fast falling on the open line (3.4 ps at the proof's threshold), 1.45 ps where the true figure is -13.9 ps, and a weak pull-up crossing taken at 0.094 V.
     - serious
     - Both runs are timed at the midpoint of the proof run's start and end levels, and a crossing after the fine run's end is reported as such.
     - ``proof::tests::fine_step_span_uses_the_proof_threshold``; ``scripts/probes/proof_review/fine_threshold.py`` on a proof run folder.
   * - WR-30
     - With the playback at the transistor's 1 ns largest step, gear damped the playback's ringing on the lines, and the figures moved by up to 1.8 points against a 5 ps playback (open_drain_low rising on its line at tt: 6.85% to 8.69% of VDDIO; falling: 4.58% to 5.49%, across the 5% bound).
     - serious
     - The playback runs at a 10 ps largest step, as the guide asks of any deck that uses it. The transistor side keeps 1 ns (WR-27).
     - The proof figures of the signoff run of 20 December 2026; ``scripts/probes/proof_review/playback_step.sh`` on a proof run folder (open_drain_low falling on its line at tt: 69 mV between the 1 ns and 10 ps playbacks).
   * - WR-31
     - The proof's lossless line makes the ff transistor runs the largest cost of CI: strong_fast on the open line took 7045 accepted steps and 465 s for both edges (WR-28). An LC ladder of 10 ps sections in its place (50 sections) ran the same ff deck in 1733 steps and 100 s, 1.52% (rising) and 1.74% (falling) of VDDIO away at the 1 ns largest step, but under ``signoff run`` the ladder decks of strong_fast and weak_pullup on the open line at ss stopped at their first step ("Timestep too small; time = 5e-13", trouble at ``vvtrip_sel#branch``, then "initial timepoint"), and at tt and for weak_pullup at ff the ladder took more steps than the line (strong_fast at tt 1355 against 1223, weak_pullup 3174 against 2160 at tt and 3597 against 2548 at ff).
     - serious
     - The proof keeps the ``T`` element with ``rel=10 abs=10``. Why the ladder stops at ss was not traced.
     - ``scripts/probes/line_ladder/ladder.py`` on a proof run folder at ss and ff.
   * - WR-32
     - The classic playback drives the pad too hard too early into loads on which the pad swings further than on the 50 ohm fixture. On the tuning loads the classic playback of strong_fast missed by up to 6.84% of VDDIO at tt and 7.85% at ff (80 ohm open line, falling) and 8.64% and 10.98% (150 ohm to 0.4 VDDIO, falling).
     - serious
     - The turning-on device's slow stage follows the pad's swing (the plan's gate probe: the slow pulldown gate loses about 0.9 ns to a 3.3 V swing whatever its speed). The playback blends the turning-on coefficient between the 50 ohm and the 120 ohm fixture by the pad's swing since the edge. ``tuning.py`` at tt, the classic playback of the CI run of commit 1678c73 against this change's: the line falling 6.84% to 3.37%, rising 3.16% to 1.30%; the 150 ohm load falling 8.64% to 7.15%, rising 5.19% to 4.35%. At ss and ff the same comparison by hand, with the 120 ohm fixture run for both edges as first built: the line falling 4.97% to 3.15% (ss) and 7.85% to 3.89% (ff); the 150 ohm load falling 5.40% to 5.16% and 10.98% to 9.87%. The 150 ohm load moves less, because its remaining error lies in the dead time (WR-34).
     - ``scripts/probes/slow_stage/tuning.py`` (runs of 20 December 2026); the proof rows.
   * - WR-33
     - On 100 ohm to VDDIO/2 at ff the pulldown releases later than its written Kd says: 0.6 ns after the input its effective coefficient (VSSIO current over the [Pulldown] current at the pad's 0.12 V) is 1.17 against 0.85 in the table, 0.67 against 0.43 at 0.7 ns, and the pad then jumps 0.7 V in 0.1 ns. The playback rises early and slowly, 8.55% of VDDIO low at 1.9 ns. The Vcc fixture shows the turn-off with the pad at 3.6 V, where the device is in saturation, and this load holds the pad near ground, where it is in triode and keeps a larger share of its full current as its gate falls.
     - serious
     - None yet. Ku and Kd scale the full-on tables, so they cannot give a turn-off that depends on the pad's voltage. A fixture that shows the turn-off with the pad low (a termination between the rails) and a coefficient blended by pad voltage would carry it. Listed under the configurations in ``signoff/pending``.
     - ``scripts/probes/slow_stage/turn_off.py`` on a proof run folder at ff.
   * - WR-34
     - On 100 ohm to VDDIO/2 at ff, falling, both sides of the pad are off for about 0.3 ns after the pullup lets go, and the pad rests at 1.53 to 1.65 V. The playback's pulldown is already on then and takes the pad to 1.31 V (VSSIO 7.5 mA against 4.8 mA), 7.35% of VDDIO low at 2.68 ns. Neither fixture to Vcc moves in that time, so the swing blend has nothing to blend.
     - serious
     - None yet, for the same reason as WR-33.
     - The half_vddio_100 overlays of the proof report at ff.
   * - WR-35
     - With a 200 ohm lighter fixture the closure missed its 1% at max: 1.00% on the rising table into 200 ohm to ground and 1.16% on the falling one into 200 ohm to Vcc, where the pad falls 0.7 V in 0.25 ns between the table's rows.
     - serious
     - The lighter fixture is 120 ohm. Its worst closure was 0.87% (max, falling, 120 ohm to Vcc) in the main job of 20 December 2026. On the tuning line the blend does about as well with either (falling at ff, 3.89% at 120 ohm against 3.55% at 200 ohm). The choice rests on the closure alone.
     - The closure rows of the report; the spec row ``closure``.
   * - WR-36
     - The 120 ohm [Composite Current] tables are written and read back but played by nothing: the remainder comes from the 50 ohm pair, so a playback built from a copy with the 120 ohm rising table zeroed is the same file, and the closure reports but does not gate current. On the 120 ohm fixtures the playback's VDDIO current misses the written table by 1.99 and 2.28 mA at typ and 3.53 and 3.76 mA at max, against 1.766 mA.
     - minor
     - None yet. Blending the remainder by the swing weight brought the 120 ohm fixtures' current to 0.11 to 0.78 mA but raised the 50 ohm ones (strong_fast at max to 2.78 and 3.24 mA from 1.66 and 1.67 mA), because on the Vcc fixture's rising edge the weight is not 0, so the blend was taken out. Since SC-1 open-drain's 120 ohm table is one side of its remainder and plays back within 0.082 to 0.197 mA; push-pull's and weak pull-up's are still read by nothing. Listed in ``signoff/pending``.
     - The closure table of the report; the zeroed-table copy of the fault hunt.
   * - WR-37
     - The blend holds the weight within the two fixtures' swings, and the dead time and turn-off do not follow the swing at all, so loads lighter than 120 ohm or heavier than 50 ohm stay far out of bound at ff: 250 ohm to VDDIO/2 falling 14.4% classic and 12.7% blended, rising 9.1% and 8.0%; 30 ohm to VDDIO/2 rising 12.6% either way; 10 pF alone rising 6.4% and 6.1% (the worst two confirmed against a 5 ps transistor run).
     - serious
     - None yet; the same cause as WR-33 and WR-34. Listed in ``signoff/pending``.
     - The fault hunt's load runs at ff (transistor with the proof's lossless lines and 1 ns step, against both playbacks).
   * - WR-38
     - With the driver off the pad's admittance is lossy above about 300 MHz: at tt it holds 568.7 fF at 10 MHz but 510.4 fF with 1.01 mS at 1.26 GHz and 416.7 fF with 2.45 mS at 2.5 GHz (Q of 2.7), so about 310 fF sits behind about 200 ohm. The playback's pad charge is a lossless capacitance, so the playback rings longer than the pad on the lines: open_drain_low's release into its line at ff misses by 11.06% of VDDIO at 9 ns, where the pad has settled and the playback still swings 0.3 V.
     - serious
     - Each session reads the pad's admittance at 10 MHz and 2.5 GHz at 0.8 VDDIO, and each return (VDDIO and ground) gets one linear capacitance behind a resistance, written as ``| [Pad Branch]``. The playback keeps the rest of the pad charge direct, and the solver and the remainder account for the branch currents along each fixture table (WR-43). In the CI run of commit 42b86ae, against the CI run of commit 4bee2c3, the worst pad error fell from 11.06% to 6.18% of VDDIO for open_drain_low at ff, 8.60% to 6.10% for strong_fast, 8.66% to 6.47% for weak_pullup and 3.74% to 2.86% for input_only, whose crossing at tt came within its bound (4.98%). Elsewhere figures moved the other way: strong_fast's pad at ss 3.85% to 4.23% and at tt 4.65% to 4.87%, weak_pullup's at ss 3.77% to 4.12%, open_drain_low's crossing at ss 4.78% to 7.34% (falling on its line, 565 ps late of 7.7 ns), and its VDDIO current at ff 3.42 to 4.97 mA.
     - ``scripts/probes/pad_admittance/sweep.py`` on a session folder; the proof figures of the CI run of commit 42b86ae; ``playback::tests`` (``branch_current_matches_a_closed_form``, ``solver_recovers_known_coefficients_with_a_pad_branch``, ``pad_branch_in_ngspice_matches_the_rust_one``) and ``characterise::tests::branch_fit_by_hand``.
   * - WR-39
     - Every configuration's worst current error lies where a current changes fastest, so a small shift in time gives the whole error. On 100 ohm to VDDIO/2 at ff the pullup's 13 mA falls within about 0.15 ns on the falling edge and the playback's falls early, 3.88 mA of VDDIO error at 0.70 ns after the input, which a shift of 55 ps gives alone; the pulldown's release on the rising edge gives 3.82 mA of VSSIO error (68 ps). The rest sit in the input receiver's crowbar, which the transistor returns through VSSD: on the open line at ff, falling, 3.52 mA at 3.80 ns with the pad at 0.48 V and VSSD carrying 2.50 mA, where the rail current table draws nothing. At those points the class bound of 1.120 mA asks for the turn-off to be timed within about 16 ps, against the 52 ps (rising) and 57 ps (falling) that the crossing bound allows on that load at ff.
     - serious
     - None yet. The turn-off that depends on the pad's voltage is WR-33 and WR-42, the receiver WR-40. The bounds stand as the specification gives them.
     - ``scripts/probes/current_errors/anatomy.py`` on the proof folder of the CI run of commit 4bee2c3 (every run's worst VDDIO and VSSIO error, its time after the input, the pad voltage, the VSSD current and the shift in time that gives it).
   * - WR-40
     - The input receiver is a Schmitt trigger. On the session's 2 us ramps IN rises at 1.912 V and falls at 1.305 V at tt, and between them its crowbar depends on its state (at 1.6 V, 1.246 mA rising and 0.152 mA falling). The rail current comes from a rising sweep, so the playback draws the low state's crowbar on every falling edge (strong_fast on the open line at tt, falling: 2.99 mA of VDDIO current at 4.80 ns with the playback's pad at 1.85 V, where the transistor draws 0.87 mA). A change that carried the state in the playback (a second commented table for the high state, each corner's thresholds, a latch node in the subcircuit) was drafted, and not built. Estimated offline on the proof runs of commit 4bee2c3, it moves the worst current of one configuration and corner only (input_only at tt, 3.49 to 2.38 mA), and makes edges worse where the playback's pad hovers at a threshold: weak_pullup on the open line, rising, from 0.95 to 1.99 mA at tt and from 2.17 to 3.16 mA at ff, because the two pads reach 1.91 V 1.7 ns apart (58.73 ns and 60.42 ns at tt) while they differ by a few millivolts, and the crowbar's 1.9 mA step moves with them. The receiver also switches late: on 0.3 ns ramps IN follows the pad by 786, 1098 and 585 ps rising and 866, 1207 and 630 ps falling (tt, ss, ff), and VSSD returns 160 to 175 fC after the pad has passed the falling threshold, which no table against pad voltage can give.
     - serious
     - Not built, because it worsens the figures that it moves. The receiver needs its switching charge as a function of time after each threshold, with the delay above, and the thresholds against VDDIO for the droop case. Listed in ``signoff/pending`` (``playback:rail_current_branch``).
     - ``scripts/probes/current_errors/ramps.py`` on strong_fast's session folder of each corner (thresholds, both states' current, delay and charge on fast ramps); ``receiver.py`` for the offline estimate.
   * - WR-41
     - The transistor proof's own receiver state is not defined on weak_pullup's falling edge into 100 ohm to VDDIO/2. The pad rests at 1.684, 1.512 and 1.856 V (tt, ss, ff), inside the receiver's band, and the falling run's operating point picks the low state at tt and the high state at ss and ff (VSSD 1.459 mA against 0.087 and 0.206 mA), although the rising edge that brings the pad there never passes the rising threshold. The playback's rail current is the low state's, so the falling edge's VDDIO currents start 0.01 mA (tt), 0.76 mA (ss) and 2.38 mA (ff) apart, against a bound of 0.229 mA.
     - serious
     - None yet. ``.nodeset v(n_in)=0`` leaves the operating point where it was, because the receiver's own latch decides. The falling edge would have to start from the end of the rising run, or the latch's nodes be set. Listed in ``signoff/pending``.
     - The operating points of the weak_pullup half_vddio_100 transistor deck at ss and ff with the output high, with and without the nodeset (runs of 20 December 2026, printed IN and VSSD current).
   * - WR-42
     - A fixture of 50 ohm to VDDIO/2 shows the driver's turn-off between the 50 ohm fixture and the proof's 100 ohm to VDDIO/2 at ff. The pulldown's effective coefficient (VSSIO current over the [Pulldown] current at the pad) 0.6 ns after a rising input is 0.917 on the Vcc fixture (pad at 0.61 V), 0.980 on the new fixture (0.26 V) and 1.137 on the proof load (0.12 V), and 0.7 ns after it 0.464, 0.560 and 0.640. The pullup's on a falling edge is 0.906 (ground fixture, pad at 1.92 V), 1.060 (2.98 V) and 1.199 (3.28 V), then 0.312, 0.430 and 0.537. Taken linearly in pad voltage from the two fixtures, the turn-off would cover about two thirds of the gap that WR-33 measures.
     - minor
     - Not built. It is the fixture that WR-33 asks for, and its cost is two edge runs a session. The coefficients hold the pre-drivers' and the crowbar's share, so they can pass 1.
     - ``scripts/probes/current_errors/turn_off_mid.py`` on strong_fast's ff session folder and the ff proof folder of the CI run of commit 4bee2c3.
   * - WR-43
     - The review of the lossy branch, before it was built, found with runs of its own: the trial's current figures, left out of the first plan, stay 7 to 22 times over the input-only bound; one branch split by the pad charge table's shares is wrong, because the loss returns through VDDIO at 71% at 0.55 V and 22% at 2.75 V where the table gives 43% and 34%; at VDDIO/2 the receiver's through-current swamps the rail currents (70 times the pad's at 10 MHz) and the capacitance jumps, and outside the rails the closed form gives shares of 4 to 38000; the ss figures of the plan used tt's branch; and a garbled table was not specified.
     - serious
     - Each return has its own branch, fitted from that return's admittance, at 0.8 VDDIO, above the receiver's band at every corner. The conductance at 10 MHz is taken off first. The branches are linear, so an inner node never sees the negative VDDIO share that the pad charge table has between the thresholds (a first cut that split the table's own charge stopped ngspice at ss with "Timestep too small" in the branch). The reader refuses a row of another name, a missing or repeated row, a value that is not positive, branches larger than the pad charge's own capacitance and a table without the pad charge. The bias dependence of the branch (0.39 to 0.76 of the pad charge between 0 V and VDDIO at tt) is not modelled, and the current figures stay out of bound (listed in ``signoff/pending``).
     - The review's scripts and printed results, kept in ``scripts/probes/pad_admittance/review/``; ``reader::tests::pad_branch_faults``; ``ibis::tests::pad_branch_limits``; ``tests/real_output.rs`` ``pad_branch_holds_at_an_unseen_frequency`` (1.26 GHz at tt, test run of 20 December 2026 before the pad net was in the runs: 527.7 fF and 1.085 mS by the branches against 522.4 fF and 1.092 mS).
   * - WR-44
     - With every configuration of the CI sample left out, no class printed a gating figure, so all 16 proof rows had no value and ``signoff run`` ended in SIGNOFF FAIL (CI run of the previous submission, commit cb02be7), although the plan keeps such rows on the pending list. Taking the rows out alone would have stopped the proof bench too, because signoff runs no bench that no row reads, and nothing would bring the rows back when a class gets a written configuration.
     - serious
     - A class with no written configuration in the CI sample has no gating or strict rows, and ``efferent-drive:rows:<class>`` and the faults that need them wait in ``signoff/pending``. The bench prints the left-out configurations' figures as ``left_out_<class>_...``, read by stretch rows with the same bounds, so the proof runs on every call. A test holds the rows to the written configurations in both directions.
     - ``tests/signoff_rows.rs`` (``proof_rows_follow_the_written_configurations`` on the committed files; ``row_rule_refuses_each_mismatch`` on a case of each mismatch; ``every_planted_fault_applies_and_is_entered_or_waits``); ``proof::tests::class_figures_keep_left_out_configurations_apart``.
   * - WR-45
     - A fault hunt of the change behind WR-44, on an edited copy with strong_fast written, found that the row test passed gating rows that carried ``corners = ["tt"]``, ``samples`` or ``out_of_reach``, or a current bound raised tenfold (``max = 11.2``), and left both push-pull faults waiting for good.
     - serious
     - The test refuses any key on a proof row beyond name, figure, max, unit, about and stretch, and pins every bound (5%, 5% and the class's current bound). A waiting fault names its catch, and the test fails once that row's class is written.
     - ``tests/signoff_rows.rs`` ``row_rule_refuses_each_mismatch`` (a bound just past either way, each such key, a fault that still waits).
   * - WR-46
     - The same hunt showed that CI could pass with an accuracy row open. ``.ci/run`` looked for ``:spec:`` in pending keys, but ``efferent_drive:spec``, ``*:spec`` and a last line without a newline went past it while signoff took them as covering spec items, and an ``out_of_reach`` record turned an unmet row open with no pending row at all. CI accepts SIGNOFF OPEN.
     - serious
     - ``scripts/check_signoff.py`` reads signoff's ``report.json`` and fails CI on any spec item that does not pass outright. The pending loop reads a last line without a newline, and its key check also takes ``*:spec``.
     - ``scripts/test_check_signoff.py`` (open, failed and out-of-reach items); every CI run.
   * - WR-47
     - A left-out configuration that came to pass would have stayed out for good, because signoff checks only rows under its own name (``efferent_drive``) and the left-out rows are stretch rows.
     - serious
     - ``scripts/check_signoff.py`` fails CI when the left-out rows of a class hold every bound at every corner (read from ``spec/values.csv``). It judges a class as a whole, so with two left-out configurations of one class a passing one shows only when both pass. The CI sample has one configuration of each class.
     - ``scripts/test_check_signoff.py`` (within every bound, exactly at a bound, one value just past at the first and at the last corner, a missing value).
   * - WR-48
     - The row test read a fault's catch ``spec:push_pull_*`` as a literal row name, it dry-ran only the files in ``tests/faults``, and ``.ci/run`` printed ``build/report/proof/*.md`` as a report when there was none.
     - minor
     - Catches are matched with ``*`` as signoff matches them, every patch that an entry names is dry-run too, and CI fails when the proof wrote no report.
     - ``item_patterns_match_as_signoff_reads_them``; ``proof_rows_follow_the_written_configurations``; ``.ci/run``.
   * - WR-49
     - ``.ci/run`` on a clean clone of commit 557f463 took 67 min 1 s on 2 cores (``taskset -c 0,1``, alone on the machine) against 60: real-output tests 1928 s, spec group 1665 s, faults 157 s. Every session ran the driver-off analyses (high-impedance sweep, C_comp, 13 pad-charge points and the threshold ramps), 1399 of its 3179 session-seconds, and the characterisation bench reran the high-impedance sweep once per configuration.
     - serious
     - The plan's first lever: the driver-off analyses run once per corner, in a driver-off session with the pins of ``input_only`` and OE_N high, and every configuration's model takes them. Before the change the four configurations' own results agreed (``results.txt``): high-impedance sweeps within 10 nA, C_comp and pad-charge currents within 3.3 nA, thresholds within 0.2 mV but for open_drain_low's rising one at ss (7.3 mV, under the 15 mV that the ramp moves in one 10 ns step). The 2.5 GHz admittance differs by up to 1%, so each configuration keeps its own branch run, and its currents and 10 MHz admittance there must match the shared session's within 0.1% or 10 nA (0.123 of that limit at worst in the main job of 21 December 2026). WR-50 adds the checks over the whole range. The bench reruns one high-impedance sweep per corner. With these changes ``.ci/run`` took 48 min 20 s on 2 cores (commit 3e791ed, clean clone, alone on the machine). The plan's second lever does not pay: the ff driver-off AC runs took 92.3 s in HSPICE mode and 92.5 s out of it on idle cores (a deck cut from the old ff session), and 117.7 s and 109.5 s with signoff running beside them (``hspice_mode.py``).
     - ``scripts/probes/driver_off/compare.py`` with ``results.txt`` and ``hspice_mode.py`` with ``hspice_mode.txt``; ``characterise::tests::driver_off_points_must_agree``; ``deck::tests::driver_off_session_holds_what_every_configuration_shares``; ``every_configuration_agrees_with_the_driver_off_session`` and ``c_comp_matches_a_charge_measurement`` (strong_fast's pins against the shared C_comp, 568.0 fF against 568.7 fF); the CI time in the closing note.
   * - WR-50
     - A fault hunt of the driver-off session, on copies of its result files, showed that the check at the branch bias alone cannot see what is shared elsewhere: with every current below -0.5 V scaled by 1.5 and IN delayed by 100 ns in a copy of ``driver_off/tt``, strong_fast still passed at 0.081 of its limit, while its GND clamp at -3.3 V went from 3.29 A to 4.94 A and Vinh from 1.912 V to 2.081 V. A configuration whose pins disabled the receiver (DM 000) would not be seen either. The same hunt found that the report listed the shared C_comp per configuration with a spread of zero and named strong_fast for the shared pad charge, that the guide and a probe's usage still described the old sessions, and that ``compare.py`` reads result files that a later run leaves in the old run folders.
     - serious
     - Each configuration's session runs its own high-impedance sweep again and holds it point by point to the shared one (0.1% or 10 nA), and its pin check records IN, which must follow the pad outside the threshold band by 50 mV. ``all_pins.py`` reruns the driver-off session with each of the five configurations' pins at every corner: all agree within the limits, and the thresholds within 4.4 mV (strong_slow's rising threshold at tt). The report gives C_comp and the pad charge per corner from the driver-off session. Stale result files in run folders are left in place, because a run folder may hold files that a caller put there; the code reads only a run's own outputs, and ``compare.py`` says what folders it needs. The bench's clamp-split figure compares the shared tables, which every configuration's own sweep has matched in the main job, with signoff's own sweep.
     - ``characterise::tests::driver_off_sweeps_must_agree_at_every_point``; ``receiver_follows_the_pad_outside_its_band``; ``pin_check_files_read_whole_or_refused``; ``scripts/probes/driver_off/all_pins.py`` and ``results_all_pins.txt``; the driver-off agreement column of the report.
   * - SC-1
     - open_drain_low missed its VDDIO current on its own 50 ohm Vcc fixture by 1.06 mA (max column, falling edge) against its class bound of 0.158 mA, where load dependence could not be the cause. ``scripts/probes/supply_terms/terms.py`` reruns a round-trip deck with each VDDIO-side element's current saved, and ``where.py`` sets the transistor fixture run, the written [Composite Current] and the playback side by side (main job of commit b7967fe, 21 December 2026). Three causes showed. (1) Between rows: the remainder was written at the waveform's rows and read by straight lines, while the playback evaluates the rail current, which steps by up to 3 mA where the pad crosses the input receiver's band, and the pad charge at each of its own time points; the falling miss sat between two rows. (2) The capacitance steps: a pad-charge table read by straight lines has a capacitance that steps at each row (at ff 260, 153 and 99 fF of VDDIO share between 1.49 and 1.73 V, 1.5 mA at 11 V/ns), and on the rising edge the playback's pad, a few millivolts from the written one, crossed those rows a fraction of a picosecond apart from it (0.55 mA at typ, 0.88 mA at max). Rerun at a 1 ps largest step, with the rows already halved, the worst at max grew from 1.08 to 1.38 mA, so the simulator's step is not the cause. (3) Load: the 120 ohm fixture took the 50 ohm fixture's remainder (1.04 to 2.85 mA). On the two-fixture classes, playing each 50 ohm fixture with its own remainder (a probe build) gave strong_fast 0.12 to 0.79 mA and weak_pullup's ground fixture 7 to 50 uA, so their misses on the 50 ohm pair (up to 2.13 and 2.25 mA) were the mean of two remainders that differ by up to 1.9 mA where one pad crosses the receiver's band. weak_pullup's Vcc fixture still missed with its own remainder (0.30 to 0.96 mA), as open_drain_low's rising edge does, from cause (2) and the rail current's step at the threshold.
     - serious
     - Remainder rows halve between the waveforms' rows, up to six times, until each fixture's explained current departs from a straight line by no more than 10 uA; the playback joins the pad charge's written rows by a monotone cubic; each fixture keeps its own remainder, and the playback joins the two by pad voltage between the two fixtures' pads (open-drain: its Vcc fixture and the lighter one). Main job of commit e3e8175 against b7967fe (VDDIO current, worst of typ, min and max): strong_fast's 50 ohm fixtures 0.79 mA from 2.13 mA (bound 1.766), weak_pullup's ground fixture 50 uA from 2.20 mA and its Vcc fixture 0.96 mA from 2.25 mA (bound 0.172), open_drain_low's Vcc fixture 0.53 mA from 1.06 mA and its 120 ohm fixture 0.197 mA from 2.85 mA (bound 0.158). No class holds its bound at every column, so the VDDIO current still does not gate: the rows below and ``signoff/pending`` give what remains. Since WR-53 (main job of commit 3061666) the remainder ends at zero, so open_drain_low's min column shows its rising table's unsettled end (0.570 mA) and weak_pullup's ground fixture reads 72 uA.
     - ``playback::tests::remainder_rows_halve_where_the_explained_current_bends``, ``pad_charge_joined_by_a_monotone_cubic``, ``pad_weight_by_hand_and_past_its_limits``, ``remainder_follows_the_pad_between_two_fixtures_in_ngspice``; ``round_trip::tests::vddio_error_matches_a_hand_calculation``; the round-trip table of the report; ``scripts/probes/supply_terms/``.
   * - WR-51
     - Early in an open-drain falling edge the two Vcc fixtures' pads lie only tens of millivolts apart, so the playback's own pad error moves the weight between their remainders: open_drain_low's 50 ohm falling edge at max went from 0.128 mA (its own remainder alone) to 0.309 mA, and its 120 ohm fixture misses by 0.197 mA at 1.0 ns (main job of commit e3e8175). Taking the mean wherever the pads lie within 20 mV or 50 mV instead of 1 mV raised the 120 ohm figure to 0.229 mA (probe builds of the same day).
     - minor
     - None; the 1 mV rule stands. Listed with open_drain_low's VDDIO row in ``signoff/pending``.
     - The round-trip table of the report; ``where.py open_drain_low``.
   * - WR-52
     - The remainder is a table against time, and the input receiver's current follows the pad's voltage and its history. A fixture whose pad crosses the receiver's band at other times than both 50 ohm pads gets neither remainder: push-pull's and weak pull-up's 120 ohm fixtures miss by 1.06 to 3.62 mA (main job of commit e3e8175). The two hysteresis branches differ only inside the band (``falling_sweep.py``: 1.96 mA rising against 0.07 mA falling at 1.9 V at tt, the sweeps equal elsewhere within 0.1% or 1 uA). Carrying the receiver's state with a second rail table, estimated offline on the remainders of both 50 ohm fixtures, cut their largest disagreement on the falling edge only from 1.91 to 1.65 mA at tt and not at ss (1.01 mA either way) for strong_fast, and from 1.93 to 1.62 mA and 1.04 to 1.02 mA for weak_pullup (remainders of a probe build with the halved rows, before the cubic); what is left sits where the pad has just passed the lower threshold (1.17 V at tt, 9.0 ns; 1.21 V at ss, 54 ns), where the receiver switches late (WR-40).
     - serious
     - None yet. The receiver needs its switching current against time after each threshold, which no static table gives. Listed in ``signoff/pending`` (``playback:rail_current_branch`` and the VDDIO rows).
     - ``scripts/probes/supply_terms/falling_sweep.py`` on each corner's driver-off session folder; the round-trip table of the report.
   * - WR-53
     - open_drain_low's rising table ends at 2.298 ns, where the voltage has settled but the VDDIO current has not (0.574 mA at tt and 0.424 mA at ss at 2.3 ns, settled by about 4 ns), and the playback held the remainder's last row, +0.27 mA at typ and +0.62 mA at min, for as long as the pad stayed released: 0.641 mA from the transistor at min after every release. The round trip compares only within the table, so it reported 0.121 mA there (fault hunt of commit 300f89a).
     - serious
     - The remainder ends at zero, because the static VDDIO current belongs to the I-V and rail tables. The round trip now shows the table's unsettled end at its last row (open_drain_low, min: 0.570 mA, main job of commit 3061666). The window still ends where the voltage settles; ending it where the current settles too is not built, and it is listed with open_drain_low's VDDIO row.
     - ``time_tables_settle_and_stay_flat_past_both_ends``; the round-trip table of the report; ``scripts/probes/supply_hunt/held.py``, ``after_edge.py`` and ``decay.py``.
   * - WR-54
     - Each fixture that is a side of the join gets its own remainder back, so the round trip on it reproduces whatever [Composite Current] was written: strong_fast's falling table into 50 ohm to Vcc scaled by 1.5 (2.43 mA from the original at max, 1.63 mA at typ) gave a round trip of 0.152 mA at max and 0.055 mA at typ, and 1 mA added to every row changed nothing. Under the mean half of such a fault showed on both fixtures.
     - serious
     - None in the playback, because the remainder is by definition what the written table leaves. The check that can see such a fault compares the written [Composite Current] with the transistor fixture run it came from, and no limit gates that reduction error yet (WR-23, up to 0.62 mA on open_drain_low at max). Listed in ``signoff/pending`` (``closure:composite_current``).
     - ``scripts/probes/supply_hunt/garble.py`` and ``rt.py`` on variant builds of the fault hunt.
   * - WR-55
     - On open_drain_low's proof loads, both lighter than 120 ohm, the join takes the 120 ohm side, and the falling edge's VDDIO error is worse than with the 50 ohm remainder alone or the mean in all six corner-load cases, by up to 0.58 mA (pull-up of 1 kohm at tt: 2.607 mA against 2.024 mA alone and 2.062 mA for the mean). For push-pull the join is better on some edges and worse on others (strong_fast's open line falling at ff 3.00 against 3.54 mA for the mean; 100 ohm to VDDIO/2 falling at ss 1.73 against 1.86 mA).
     - serious
     - None yet. The class figures of the proof improved or held: push-pull VDDIO 2.40, 1.73 and 3.77 mA against 2.56, 1.86 and 3.79 mA with the mean (tt, ss, ff), weak pull-up 2.13, 1.22 and 2.97 mA against 2.12, 1.25 and 3.53 mA, and open-drain's worst, set by its rising edges, did not move (signoff runs of commits e3e8175 and 3061666 against the run on the working tree before the join, 21 December 2026). The open-drain miss is listed with its configuration row.
     - ``scripts/probes/supply_hunt/proof_cmp.py`` and ``proof_all.sh``, with their output ``proof_join_vs_mean.txt``.
   * - WR-56
     - The tests passed with the subcircuit's weight broken (its clamp to 0 and 1 removed, and 0 instead of one half where the pads lie within 1 mV), because the ngspice test played each fixture on itself only. On the main job's playbacks that change moved open_drain_low on a 1 kohm pull-up at ff from 2.706 to 4.924 mA.
     - serious
     - A test plays the synthetic buffer on loads beyond both fixtures and on one-fixture edges, and holds the subcircuit's weight node to the Rust weight at every time point.
     - ``playback::tests::remainder_weight_in_ngspice_matches_the_rust_one``.
   * - PN-1
     - The pad net's RC is below a picosecond, so a pi with twice or half the right R moves the far-end crossing by under 1 ps and draws the same charge, and a check on crossing and charge alone cannot see R.
     - serious
     - The pi is also held to the corrected network's Re(Z) at 1 GHz within 10%, which at this net's time constants reads -y2/y1^2 and so scales with R for a given split of C. With R doubled the crossing moved 0.4 ps and the charge 0.05%, both within their limits, and Re(Z) doubled (0.745 against 0.373 ohm, ngspice runs of 21 December 2026 on the main job's check decks). Since WR-59 the second and third moments, read from an AC run at 50 GHz, are held within 5% as well.
     - The [[fault]] ``pad_net_r_doubled``; ``pad_net::tests::ladder_and_its_pi_in_ngspice`` (Re(Z) of a pi by hand, and twice the R); ``moments_read_in_ngspice_catch_a_split_that_keeps_re_z``; ``reduction_checks_just_past_and_within``.
   * - PN-2
     - Magic splits PAD_A_NOESD_H off the pad metal at the kit's metal resistor markers, and KLayout merges it, so a comparison of the two sets different metal against each other.
     - minor
     - The markers become shorts: their ``device devres`` lines leave the ``.ext`` file with their terminals merged, and the second stage paints metal over each marker in memory, because ``extresist`` follows the layout. Both tools then trace the same metal (632 fF in Magic's lumped extraction), and the geometry check refuses a net that does not carry both names.
     - ``pad_net_of_the_kit_layout``; ``geometry_summary_read_whole_or_refused``; the pad-net table of the report.
   * - PN-3
     - C_comp comes from the schematic netlist without the pad metal (632 fF with PAD_A_NOESD_H, about as much again), so a board tool that reads only the ``.ibs`` file sees about half of the die capacitance.
     - minor
     - Every characterisation run places the pad net's pi between the drains and the pad, so C_comp and every other table are measured at the bond pad with the metal in place (WR-62). Nothing is added afterwards, so nothing can be counted twice.
     - ``c_comp_holds_the_pad_net`` (dQ/dV with and without the pi against Magic's lumped capacitance); ``deck::tests::pad_net_sits_between_the_drains_and_the_pad``.
   * - PN-4
     - The pi ties the NMOS and PMOS drains, so the pullup sees the pi's 0.39 ohm where its own drains see 1.29 ohm.
     - minor
     - Accepted and reported: the report gives the bond pad's resistance to each side's drains beside the pi. Since WR-62 the pi lies inside the I-V tables (WR-65).
     - The pad-net table of the report; ``pad_net_of_the_kit_layout``.
   * - WR-57
     - The geometry check's resistance from the bond pad to the NMOS drains is 0.324 ohm against Magic's 0.603 ohm (-46%, limit 40%); the PMOS side is -34% and the capacitance +17.5%. The geometry side stops at the drain contacts (756 on N+ at the kit's 185 ohm each, 756 on P+ at 585 ohm), while Magic's drain terminals lie at the transistors, past the diffusion between contact and gate, which Magic's technology file rates at 114 and 191 ohm per square.
     - minor
     - None yet. The fault hunt of commit ab55c01 measured the cause: with the 126 resistors that end on transistor terminals shorted, Magic's network gives 0.357 and 0.880 ohm, -9.4% and -3.2% from the geometry check. Listed in ``signoff/pending`` with the measured figures, until the geometry side carries the diffusion or the comparison is made at the contacts.
     - ``pad_net_of_the_kit_layout`` (listed miss); the pad-net table of the report; ``scripts/probes/pad_net_hunt/short_terminal_diffusion.py``.
   * - WR-58
     - Magic 8.3.629's RC netlist writes the net's whole capacitance to the substrate over its resistance nodes (632.4 fF) and the coupling capacitors again on the port node (513.3 fF), 1145.7 fF in all against 632.3 fF lumped.
     - serious
     - The reader takes the port node's coupling off, after checking that every other node reaches the substrate alone, and holds the corrected total within 1% of the lumped one, or the main job stops.
     - ``pad_net::tests::double_count_comes_off_the_port``; the pad-net table of the report.
   * - WR-59
     - At 1 GHz the pad net's w R C is about 1e-3, so Re(Z) reads -y2/y1^2 and sees only the first two moments: a pi with twice the R and C far over the root of 2 (C near taking the rest) kept Re(Z) within 0.000% and passed all three checks of commit ab55c01 (crossing 0.325 ps, charge 0.028%), and so did three times the R. A fault in the third moment moves R and C far together in just that way.
     - serious
     - The check deck also runs an AC point at 50 GHz and reads y2 = -Re(Y)/w^2 and y3 = (w y1 - Im(Y))/w^3 from it, for the network and for the pi, each held within 5%. On a ladder the read moments match the solver's within 0.1%, and the split pi misses the third moment by 41%. On the pad net the network's and the pi's read moments agree within 0.001%.
     - ``pad_net::tests::moments_read_in_ngspice_catch_a_split_that_keeps_re_z``, ``moment_and_total_limits_just_past_and_within``; ``scripts/probes/pad_net_hunt/sweep.py`` and ``run_patched.sh``.
   * - WR-60
     - The geometry check's resistance is nearly all drain-contact resistance (756 contacts a side at 185 or 585 ohm each), with 0.038 to 0.066 ohm of metal, so the metal's own resistance doubled in the technology file moved it by +24% (NMOS side) and +9% (PMOS side), within the 40% limit. The check cannot see a factor of 2 in the pad metal on either tool's side.
     - serious
     - None yet. A comparison of the metal path alone needs Magic's contact resistors told apart from its metal in the RC network. Listed in ``signoff/pending``.
     - ``scripts/probes/pad_net_hunt/geometry_metal_doubled.sh``.
   * - WR-61
     - No test held the 1% limit between the corrected and the lumped capacitance: widened a hundredfold, every pad-net test passed.
     - minor
     - The limit sits in a function of its own with a test just past it on both sides.
     - ``pad_net::tests::moment_and_total_limits_just_past_and_within``.
   * - WR-62
     - A first build kept the fixtures, sweeps and C_comp on the schematic netlist at the drains, added the pad net's 632 fF to the written C_comp and let the playback take it off again and place the pi outside its buffer, as the plan had it. Such a file is inconsistent for every classic IBIS tool, because its waveforms were taken without the capacitance that its C_comp holds, so the solved Ku and Kd carry that capacitance's current. On a stand-in driver a classic solver missed the stand-in with its metal by 0.28 V on a 50 ohm fixture and on a 50 ohm line (bound 0.165 V), against 0.000 V and 0.0025 V with the tables taken through the pi.
     - serious
     - The plan changed: every characterisation run, operating point and transistor proof run places the pi between the drains and the pad, and the model is measured at the bond pad, which is the IBIS die pad. The proof compares there, and its playback side holds the metal inside the model, so no pi is added on that side. The first build's proof ran once (signoff run on its working tree, 21 December 2026) and is kept as ``optionA_signoff.txt`` beside the probes.
     - ``scripts/probes/pad_net_review/weakness7/`` (stand-in decks and solver, run by the review of the first build); ``c_comp_holds_the_pad_net``.
   * - WR-63
     - The pad net's coupling to VSSD, VCCHIB, VCCD and VSSA, like the buffer's own, returns through pins that are neither VDDIO nor VSSIO, and C_comp has only the two clamp parts.
     - minor
     - The AC run's current into every pin that is not of the VDDIO group joins C_comp_gnd_clamp, as before, and the proof adds the core and control pins' current to the transistor side's VSSIO (SR-2), so the two sides count it alike.
     - ``Capacitance::closed`` (the parts must close within 1%); the proof's VSSIO rows.
   * - WR-64
     - About 140 fF of the pad net's lumped coupling goes to signal nets inside the cell, not to a driven pin. The deck pi puts that share on VSSIO, and both sides of the proof carry the same pi, so the proof cannot see it. On a stand-in edge of 10 V/ns with the metal alone, nets held by VDDIO-powered drivers would move 1.5 mA of the metal's current from VSSIO to VDDIO.
     - minor
     - None yet. Placing each coupling on its own net needs Magic's net names mapped to the schematic's. Listed in ``signoff/pending``.
     - ``scripts/probes/pad_net_review/plan_b/f2_supply_split/``.
   * - WR-65
     - With the pi inside every run, the I-V tables carry its 0.39 ohm for both sides' drains where the extraction has 0.603 ohm to the NMOS drains and 1.292 ohm to the PMOS drains. On a stand-in stage the pullup at 2.9 V moved 3.2% and the high level into 50 ohm 19 mV, and with steep stand-in clamp diodes the [POWER Clamp] current moved by up to twice. Both sides of the proof carry the same pi, so the proof cannot see it.
     - minor
     - None yet. Separate drain ports need the schematic's PAD net split between the two sides. Listed in ``signoff/pending``.
     - ``scripts/probes/pad_net_review/plan_b/f1_tied_drains/``.
   * - WR-66
     - A pi written into the ``.ibs`` file as a table invites a user to add the metal that the model already holds: on a stand-in the metal added twice moved the pad by 0.27 V on a 50 ohm fixture.
     - minor
     - The ``.ibs`` file carries no pi table. Its notes give the pi and say that it must not be added again.
     - ``c_comp_holds_the_pad_net`` (the note in every model).
   * - WR-67
     - C_comp's min and max columns hold its lowest and highest corner values, so a classic tool pairs one corner's waveforms with another corner's C_comp. On a stand-in line an offset of 0.2 pF moved the pad by 0.13 V.
     - minor
     - None yet. The IBIS Quality Specification asks for the lowest and highest values (section 5.1.1). The corners of this cell's C_comp lie within 0.05 pF of each other in the CI sample: every configuration's written C_comp, with the metal, is 1.201 pF in typ and min and 1.245 pF in max.
     - ``scripts/probes/pad_net_review/colcheck/column_swap.py``.
   * - WR-68
     - The driver tables are the driven sweeps less the high-impedance sweep at the same pad voltage, and with the pi in place both are taken at the bond pad, where the drains lie 0.39 ohm times the current away. On a stand-in with ideal diodes the subtracted pulldown fell from 69.9 mA at 3.85 V to 9.1 mA at 4.30 V.
     - minor
     - None. The subtraction takes both currents at the voltage that the package sees, as an IBIS simulator applies them, and the clamp split and closure rows hold the sum (spec rows ``clamp_split`` and ``closure``). The stand-in's reference was not clean, as its review said.
     - ``scripts/probes/pad_net_review/plan_b/f5_clamp_subtraction/run.py``; spec rows ``clamp_split`` and ``closure``.
   * - WR-69
     - If Magic counted the output devices' drain diffusion in the PAD net's capacitance, the transistor models would carry it a second time.
     - minor
     - Not measured. Magic extracts a device's source and drain area with the device, not as parasitic capacitance, and the geometry check, which stops at the contacts and leaves diffusion off the net, gives 743 fF against Magic's 632 fF, so the diffusion is not a large part of Magic's figure.
     - Reasoned only; the geometry check's capacitance in the pad-net table.
   * - WR-70
     - With the pad net in every transistor proof run, the largest VDDIO current of each class at tt moved (push-pull 22.41 to 22.25 mA, weak pull-up 4.579 to 4.368 mA, open-drain 3.120 to 3.143 mA, input-only 3.028 to 3.843 mA), so the current bounds measured without it no longer follow their rule.
     - minor
     - The bounds were measured again from the transistor runs alone and written into the specification: 1.1125, 0.2183, 0.1571 and 0.1921 mA. Two tightened and two widened by the rule. No figure changed its verdict: every class's current errors lie above both its old and its new bound at every corner (the closest, push-pull's 1.33 mA of VSSIO at ss, against 1.120 and 1.1125 mA).
     - ``tests/signoff_rows.rs`` (each row's bound against the rule's values); the bench's ``<class>_largest_vddio_ma`` lines on every run.
   * - WR-71
     - Magic 8.3.629's extraction is not repeatable to the last digit: two fresh runs of the same layout wrote the capacitors in another order and a few values one unit apart in the last digit (0.95966 against 0.95965 fF), so the pi moved by about 1e-9 of its value and every session deck, which holds the pi, got another cache key. A test that copied the sessions' cache entries into a fresh project, but not the pad net's, characterised everything again.
     - minor
     - The extraction is kept in the cache under its inputs' content, so every run that shares the cache shares one extraction and one pi. The test copies the pad net's entry with the sessions'.
     - ``garbled_cached_result_stops_the_configuration``; ``later_steps_rerun_with_every_run_cached``.
   * - WR-72
     - With the pad net in every run, the closure's second method on strong_fast's 120 ohm to Vcc table at typ gave 0.2311% of VDDIO against the figure's 0.2162%, 7% apart against its 5%. The second method resampled the table held in memory, while the figure judges the table as written to four digits, whose rounding is up to 0.5 mV. Reading the code also showed that the round trip compared at the run's time points only, so a corner of the table between two of them went unseen.
     - minor
     - The second method reads the table back from the written file (0.2162% against 0.2162%), and the round trip now also compares at every row of the table, reading the run between its points, as the proof already compared on both grids.
     - ``closure_figure_agrees_with_a_second_method``; ``round_trip::tests::worst_lies_at_a_point_of_either_curve``.
   * - WR-73
     - 99-step I-V sweeps held one or two points per clamp knee. Tables erred 58.8%, 21.7%, 62.4% between points (tt, ss, ff; bench of commit d712745).
     - serious
     - 10 mV steps 0.25 V to 1.5 V beyond each rail.
     - Spec row ``iv_unseen``.
   * - WR-74
     - The row that holds the tables between sweep points runs at one corner, so a knee window that suits tt but not ss or ff would pass (a window ending at 1.0 V: 1.01% at tt, 15.3% at ss).
     - minor
     - None needed. signoff runs the characterisation bench at tt, ss and ff, and each run judges its own column.
     - ``signoff run`` (three corners); ``scripts/probes/clamp_knee/review/merge_window_margin.out``.
   * - WR-75
     - The row judges the models in ``build/ibis/left_out`` too, so a configuration whose tables miss cannot be left out and listed; it fails CI instead.
     - minor
     - None. A left-out model is still a written file, and its clamp tables are those of every model. Every model holds the row (2.03% at worst, signoff run on a clean clone of commit 394e148).
     - Spec row ``iv_unseen``; ``scripts/probes/clamp_knee/review/left_out_gate.py``.
   * - WR-76
     - A sweep run as several ``dc`` lines appended to one file with ``appendwrite`` gets a header before every block, leaves ``appendwrite`` set for later ``wrdata`` lines, and grows a file left by an earlier run.
     - minor
     - The first line writes the file afresh, the appended lines run without ``wr_vecnames``, and both settings are restored after the last line.
     - ``deck::tests::sweep_grid_runs_in_ngspice_at_every_corner``; ``scripts/probes/clamp_knee/review/endpoints/``.
   * - WR-77
     - The rail current steps where the input receiver switches (1.97 to 0.07 mA between 1.910 and 1.915 V at tt) with hysteresis, and linear interpolation on the grid errs by up to 80% there.
     - minor
     - No change from the 99-step grid. The playback's rail current between the thresholds stands in ``signoff/pending`` (``playback:rail_current_branch``). No ``dc`` line starts between 0 V and Vcc, so every sweep crosses the receiver's band rising.
     - ``deck::tests::sweep_grid_runs_in_ngspice_at_every_corner``; ``scripts/probes/clamp_knee/review/rail_check.py``.
   * - WR-78
     - A row that samples only below 0 V and above Vcc leaves the driven tables between the rails unjudged (output low at 0.015 V: 3.53% at ff on the coarse steps).
     - minor
     - The row takes the midpoints of the whole grid from -Vcc to 2Vcc.
     - Spec row ``iv_unseen``; ``scripts/probes/clamp_knee/review/merge_strong_fast_inside.out``.
   * - WR-79
     - With about 325 sweep points and 100 rows, the clamp split at the sweep's own points depends on the merge; a rebuilt merge gave 2.66% at ff against 1% with a 0.1 mA floor.
     - minor
     - None needed. The project's merge picks rows on the same 0.1 mA floor, and the clamp split held at 0.107%, 0.351% and 0.248% (tt, ss, ff; signoff run on a clean clone of commit 394e148).
     - Spec row ``clamp_split``; ``scripts/probes/clamp_knee/review/split_own_points.py``.
   * - WR-80
     - strong_slow's playback at max on line_open, at gear and a 10 ps largest step, stalls once the pad rests at VDDIO and never ends.
     - minor
     - None; strong_slow is left out and listed.
     - None in CI; its pending row.
