Budgets and measured step times
===============================

Every figure below names the run that made it. Session and step times are wall times from ngspice's own clock (``rusage all`` after each step, read back into ``build/report/report.md``), measured on the development machine (8 cores). A loaded 2-core machine will be slower.

Characterisation session
------------------------

Run: ``efferent-drive --build /tmp/measure run tests/cases/gpiov2.toml`` on 20 December 2026 at commit 57a1904, ngspice-45, empty cache, all five configurations at three corners, eight sessions at a time on the 8 cores with nothing else running. Cache keys of the tt sessions: ``ba78f956`` (strong_fast), ``134b6a13`` (strong_slow), ``004e2215`` (weak_pullup), ``83e65c32`` (open_drain_low), ``15bc20b6`` (input_only). The whole run took 7 min 38 s.

.. list-table:: Session wall time (s)
   :header-rows: 1

   * - configuration
     - tt
     - ss
     - ff
   * - strong_fast
     - 182
     - 209
     - 328
   * - strong_slow
     - 170
     - 190
     - 310
   * - weak_pullup
     - 166
     - 195
     - 291
   * - open_drain_low
     - 142
     - 160
     - 236
   * - input_only
     - 69
     - 76
     - 120

.. list-table:: Step times of strong_fast in the same run (s)
   :header-rows: 1

   * - step
     - tt
     - ss
     - ff
   * - load models and netlist
     - 15
     - 14
     - 15
   * - output-low ``dc`` sweep (100 points)
     - 11
     - 17
     - 43
   * - output-high ``dc`` sweep
     - 10
     - 13
     - 35
   * - high-impedance ``dc`` sweep
     - 9
     - 14
     - 33
   * - pin check (two operating points)
     - 3
     - 8
     - 18
   * - edges into 50 ohm to ground (rising and falling)
     - 46
     - 48
     - 66
   * - edges into 50 ohm to Vcc (rising and falling)
     - 48
     - 52
     - 63
   * - C_comp (operating point and AC)
     - 2
     - 7
     - 15
   * - thresholds (2 us ramps up and down)
     - 38
     - 33
     - 39

The step times of every session are in that run's ``report.md``. With all eight cores busy the ff sessions of the push-pull configurations took 5.2 to 5.5 minutes, over the budget of 4 core-minutes for one push-pull session. The same strong_fast ff deck without the pin check took 211 s alone on an idle machine (the previous run below), so most of the excess is the load of eight ngspice processes on eight cores, and the pin check adds 3 to 21 s. The CI sample (strong_fast, weak_pullup, open_drain_low and input_only) took 2174 s of session time in all, 36 core-minutes against the budget of 40. strong_slow's and weak_pullup's edges run 500 ns and 400 ns windows of 2 ns steps, and cost no more than strong_fast's 300 ns of 1 ns steps.

The previous run, of strong_fast alone: ``efferent-drive --build /tmp/measure run --sample tests/cases/gpiov2.toml`` on 20 December 2026, cache keys ``6ba16bb0`` (tt), ``b1bde829`` (ss) and ``32fb8b39`` (ff), before the pin check. The three sessions took 155 s (tt), 173 s (ss) and 250 s (ff) beside two other ngspice runs, and the ff deck alone on an idle machine 211 s. Raising ``itl2`` to 200, or ``itl1`` to 400 with it, made the first ff sweep slower in trial decks of 20 December 2026 (the ff session header with its three sweeps alone: 39 and 50 s, against 32 s with the defaults), so the iteration limits stay at ngspice's defaults.

The staircases that the ``dc`` sweeps replace took 48 to 71 s each (run of 19 December 2026, cache keys ``0e38de3e``, ``2349adbc``, ``f46f2114``), and whole sessions 283 s (tt), 304 s (ss) and 324 s (ff). In HSPICE mode a ``dc`` sweep took 71 to 84 s at tt, 252 to 335 s at ss and 511 to 744 s at ff (``scripts/probe_dc_mode.py``, runs of 20 December 2026, design review WR-1).

Pad charge and playback
-----------------------

The pad charge adds 13 AC runs to every session. In the main job of 20 December 2026 at commit 0604472 (all five configurations, eight sessions at a time while two builds ran on the same machine) each took 1 to 2 s at tt and 7 to 13 s at ff, and the sessions grew to 205 to 240 s at tt and 373 to 507 s at ff for the driven configurations (strong_fast ff, for example, from 328 s to 507 s). In the CI run of commit dbaa69c on 2 cores the CI sample's sessions took 177, 217 and 354 s (strong_fast at tt, ss and ff), 157, 229 and 364 s (weak_pullup), 140, 210 and 378 s (open_drain_low) and 105, 139 and 221 s (input_only), 2671 s in all, 45 core-minutes against the budget of 40.

A round-trip run of one playback on one fixture (both edges, about 200 ns, 10 ps largest step, gear) takes 1 to 4 s. On the same 601 ns fixture transient as the transistor pad (strong_fast at tt, 50 ohm to ground, both edges), one core each, the playback took 2.6 s and the transistor pad 38.1 s after 12.6 s of loading, about 15 times as long (runs of 20 December 2026 from ``build/round_trip/strong_fast/typ_gnd/deck.sp`` with its edge times moved, and from the tt session deck with every step but that fixture's edges removed).

Sign-off bench
--------------

Run: ``.ci/run`` on a clean clone of commit c501d74, 20 December 2026, on 2 cores (``taskset -c 0,1``). The bench takes the main job's sessions of the four sample configurations from the cache and reruns only their high-impedance sweeps at signoff's corner, three corners at once, 12 ngspice runs in all on the two cores. A fresh sweep session took 26 to 32 s at tt, 16 to 39 s at ss and 37 to 43 s at ff, load included, and the bench's spec group took 140 s.

The test command's characterisation of the CI sample in the same run took 138 to 332 s a session, two at a time on the two cores (strong_fast 138, 160 and 332 s at tt, ss and ff, weak_pullup 173, 210 and 278 s, open_drain_low 128, 145 and 222 s, input_only 67, 71 and 101 s).

Netlist repair
--------------

Run: ``efferent-drive measure-repair --scratch /tmp/repair-scratch`` on 19 December 2026, ngspice-45, tt, driver off, pad at -3.3 V.

.. list-table::
   :header-rows: 1

   * - netlist and models
     - GND clamp current
   * - repaired netlist, kit models
     - -3.290201 A
   * - kit netlist, copy of the models with the ESD nfet's bin widened to 5.4 um
     - -3.290651 A
   * - difference
     - 0.45 mA (0.014% of the current)

CI
--

The budget is 60 minutes on a 2-core machine. The CI time and its core count are given in the closing note of each change, because CI itself runs on a clean checkout. ``.ci/run`` on a clean clone of commit dbaa69c took 33 min 5 s on 2 cores (``taskset -c 0,1``), of which the test command took about 28 min. The CI sample is strong_fast, weak_pullup, open_drain_low and input_only, each at tt, ss and ff. The test command characterises it once (the runs land in ``build/cache``), the main job takes every run from the cache, and ``signoff run`` reruns the high-impedance sweep of each of the four at each corner from signoff's own header and netlist, with the three corners at once.
