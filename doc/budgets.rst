Budgets and measured step times
===============================

Every figure below names the run that made it. Session and step times are wall times from ngspice's own clock (``rusage all`` after each step, read back into ``build/report/report.md``), measured on the development machine (8 cores). A loaded 2-core machine will be slower. Commits 4bee2c3, 42b86ae, dd0eb1e, 3a0d336, a1788ef, 2480c05, 557f463, 3e791ed and e51a8f8, named below for their runs, belong to two earlier tries whose commits did not land; their work landed, recovered, as commit b7967fe.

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

A round-trip run of one playback on one fixture (both edges, about 200 ns, 10 ps largest step, gear) takes 1 to 4 s. Joining the two fixtures' remainders by pad voltage and the pad charge by a cubic (commit e3e8175) made the playback files 1.5 to 1.9 times as long and its runs about 1.5 times as slow: strong_fast's round trip on 120 ohm to Vcc at max took 3.04 s of analysis against 2.04 s with the playback of commit b7967fe, on the same 42,837 time points, one core each (``ngspice -b`` on the two main jobs' decks, 21 December 2026). On the same 601 ns fixture transient as the transistor pad (strong_fast at tt, 50 ohm to ground, both edges), one core each, the playback took 2.6 s and the transistor pad 38.1 s after 12.6 s of loading, about 15 times as long (runs of 20 December 2026 from ``build/round_trip/strong_fast/typ_gnd/deck.sp`` with its edge times moved, and from the tt session deck with every step but that fixture's edges removed).

Driver-off session
------------------

Each corner has one driver-off session (high-impedance sweep, C_comp, the pad branch, 13 pad-charge points and the threshold ramps), and each configuration's session keeps its driven sweeps, its own high-impedance sweep as a check, the pin check, the fixture edges and its own pad branch. Runs of ``efferent-drive run --sample tests/cases/gpiov2.toml`` on 21 December 2026, eight sessions at a time on the 8 cores: the driver-off sessions from the run on the working tree of commit 3e791ed (5 min 51 s for the whole run, 36 core-minutes of user time, against 10 min 8 s and 56 core-minutes for the same command on commit 557f463), the configuration sessions from the run on the working tree that followed it, which added their own high-impedance sweep (4 min 36 s with the driver-off sessions from the cache).

.. list-table:: Session wall time (s)
   :header-rows: 1

   * - session
     - tt
     - ss
     - ff
   * - driver off
     - 91
     - 128
     - 210
   * - strong_fast
     - 159
     - 187
     - 274
   * - weak_pullup
     - 114
     - 147
     - 219
   * - open_drain_low
     - 95
     - 121
     - 171
   * - input_only
     - 25
     - 38
     - 61

Knee windows
------------

Since commit 394e148 each I-V sweep takes 10 mV steps from 0.25 V to 1.5 V beyond each rail and holds 324 points at ss, 326 at tt and 330 at ff, against 100 before. In the main job of the CI sample on the working tree that became that commit (``efferent-drive --build /tmp/b22 run --sample -j 6``, 21 December 2026, six sessions at a time on the 8 cores while three other ngspice runs shared them) a sweep took 7 to 17 s at tt and ss and 32 to 52 s at ff, against 2 to 4 s and 8 to 11 s in the main job of commit dc261a6 earlier that day (seven sessions at a time, nothing else running). The whole run took 4 min 36 s and 20.3 core-minutes of user time, against 2 min 29 s and 12.4 core-minutes. strong_fast's session at ff took about 180 s, within the budget of 4 core-minutes for a push-pull session.

The characterisation bench sweeps every state of every model at the grid's midpoints from signoff's header and netlist: one session per corner for the driver-off sweeps and one per driven configuration, 12 runs over the three corners. Run with signoff's settings on the same working tree, the three corners at once on the 8 cores, they took 25 to 47 s at tt, 49 to 78 s at ss and 94 to 146 s at ff, load included, and the three benches 2 min 27 s and 12.0 core-minutes in all.

Lighter fixture
---------------

Each driven session runs one more fixture transient per edge that has a lighter table: 120 ohm to ground (rising edge only) and 120 ohm to Vcc (falling edge only) for push-pull, 120 ohm to Vcc for the weak pull-up and the open-drain. Each holds only its one edge, so it runs one window, half a 50 ohm fixture run. Run: ``efferent-drive run --sample tests/cases/gpiov2.toml`` on 20 December 2026 at the working tree that became commit 3a0d336, eight sessions at a time on the 8 cores.

.. list-table:: 120 ohm fixture runs, wall time (s)
   :header-rows: 1

   * - configuration and fixture
     - tt
     - ss
     - ff
   * - strong_fast, 120 ohm to ground
     - 28
     - 34
     - 31
   * - strong_fast, 120 ohm to Vcc
     - 29
     - 24
     - 31
   * - weak_pullup, 120 ohm to Vcc
     - 23
     - 29
     - 29
   * - open_drain_low, 120 ohm to Vcc
     - 27
     - 29
     - 28

The twelve runs took 342 s, about 5.7 core-minutes over the CI sample, against 40 to 65 s for each 50 ohm fixture run (both edges) in the same run. The sessions took 258, 307 and 451 s (strong_fast at tt, ss and ff), 216, 248 and 380 s (weak_pullup) and 186, 221 and 289 s (open_drain_low). With both edges of the 120 ohm fixtures run, as first built, they took 39 to 76 s each. The closure adds one playback run per written table and column, 2 to 4 s each.

Pad branch
----------

Each session runs one more operating point and two AC points (10 MHz and 2.5 GHz) with the pad at 0.8 VDDIO for the lossy branch. In the main job of 20 December 2026 on the working tree that became commit 42b86ae (``efferent-drive run --sample -j 6``, six sessions at a time on cores 2 to 7 while a CI run used cores 0 and 1) the step took 3 s at tt, 5 to 9 s at ss and 11 to 14 s at ff, about as long as the C_comp step beside it, and 90 s over the twelve sessions of the CI sample.

Pad net
-------

The main job extracts the pad net once per run, on one core. In the main job of commit fb308a3 (21 December 2026, cores 2 to 7, every ngspice run from the cache) the extraction took 20.4 s (Magic's two stages and the ``.ext`` patch), the KLayout geometry check 7.4 s, and the step 41.7 s in all with the reduction (about 3 s for the moments and the three resistance solves on 4792 nodes) and the two ngspice check runs (the network's 10.8 s and the pi's 0.01 s, timed again alone on one core). That is within the budget of one core-minute. The 50 GHz moment point added with WR-59 costs little, but the step's time follows the machine's load: in the main job of commit 06edfdd, with a CI run on two other cores, extraction took 26.1 s, the geometry check 12.0 s and the step about 50 s, and a ``pad-net`` run of the working tree that became commit 06edfdd, beside a CI run and a build, took 77 s, over the budget. The real-output tests run the step once more, and the planted fault ``pad_net_r_doubled`` once in its copy of the project. Since every run places the pad net's pi between the drains and the pad, the main job runs the step before its first session, so the step's time adds to the main job's and the real-output tests' wall time instead of overlapping the sessions. The pi adds one resistor and two capacitors per coupled pin to every deck. Its cost on the sessions was not isolated: in the main job of the working tree of commit bc56a08 (six sessions at a time on cores 2 to 7 while a CI run used cores 0 and 1) the driver-off session at tt took 82 s, and 121 s in a main job without it earlier that day on four cores under another load. In the CI run of commit bc56a08 the real-output tests ran the step cold before their first session, with 22.3 s of extraction and 10.3 s of geometry check, and every later run took both from the cache. The network's check run first used a 0.1 ps step over 2 ns and took about 5 minutes; a 0.5 ps step over 400 ps moves its crossing by under 0.01 ps.

Sign-off bench
--------------

Run: ``.ci/run`` on a clean clone of commit c501d74, 20 December 2026, on 2 cores (``taskset -c 0,1``). The bench takes the main job's sessions of the four sample configurations from the cache and reruns only their high-impedance sweeps at signoff's corner, three corners at once, 12 ngspice runs in all on the two cores. A fresh sweep session took 26 to 32 s at tt, 16 to 39 s at ss and 37 to 43 s at ff, load included, and the bench's spec group took 140 s.

The test command's characterisation of the CI sample in the same run took 138 to 332 s a session, two at a time on the two cores (strong_fast 138, 160 and 332 s at tt, ss and ff, weak_pullup 173, 210 and 278 s, open_drain_low 128, 145 and 222 s, input_only 67, 71 and 101 s).

Proof
-----

Each transistor proof session loads the netlist once and runs both edges of one load. Its cost is set by the number of time points, which does not depend on the machine's load. Run: ``signoff run signoff/efferent_drive.toml --only spec`` on 20 December 2026 at the working tree that became commit dd0eb1e, ngspice-45, empty proof cache, the three corners at once with eight sessions each on the 8 cores, so about three processes shared each core and the wall times below are about three times those of an idle core. The whole spec group took 13 min 43 s and 69 core-minutes, of which the characterisation bench's fresh sweeps took about 8.

.. list-table:: Transistor proof sessions: time points of both edges, and wall time (s) with three processes per core
   :header-rows: 1

   * - configuration and load
     - tt
     - ss
     - ff
   * - strong_fast, ``line_open``
     - 1707, 385
     - 1309, 391
     - 10673, 775
   * - strong_fast, ``half_vddio_100``
     - 995, 290
     - 954, 314
     - 994, 361
   * - weak_pullup, ``line_open``
     - 3042, 484
     - 2567, 480
     - 3633, 528
   * - weak_pullup, ``half_vddio_100``
     - 1275, 310
     - 1292, 345
     - 1388, 378
   * - open_drain_low, ``line_pullup_150``
     - 3509, 304
     - 3529, 519
     - 11205, 820
   * - open_drain_low, ``pullup_1k``
     - 1337, 167
     - 1249, 366
     - 1429, 394
   * - input_only, ``overshoot_50``
     - 634, 86
     - 589, 221
     - 744, 294

The fine-step runs at tt (5 ps over the first 5 ns of each edge, one load per class) took 2444 points and 448 s (strong_fast), 2437 points and 457 s (weak_pullup), 2429 points and 452 s (open_drain_low) and 2454 points and 435 s (input_only) in the same run. With one process per core (the development runs of the same day, seven or eight sessions on the 8 cores) the tt sessions took 55 to 192 s and the fine-step runs 158 to 192 s, and strong_fast and open_drain_low on their lines at ff took 511 and 534 s, where the open line keeps the step short long after the pad has settled (design review, WR-28). From these the proof costs about 70 core-minutes over the three corners, against the budget of 36, and it is listed in ``signoff/pending``.

A playback run of one edge takes 1 to 4 s at the 10 ps step. A planted fault reruns only those: in the fault copies of 20 December 2026 every transistor run came from the cache, because its key follows the content of the deck's includes and not their paths.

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

``.ci/run`` on a clean clone of commit bc56a08 took 53 min 45 s on 2 cores (``taskset -c 0,1``, alone on the machine), with SIGNOFF PASS: real-output tests 1354 s, spec group 1347 s and faults 281 s. It is the first run with the pad net in every characterisation and proof run.

``.ci/run`` on a clean clone of commit 18f9397 took 59 min 42 s on 2 cores (``taskset -c 0,1``, while other work used the other six cores), with SIGNOFF PASS: real-output tests 1422 s, spec group 1607 s and faults 283 s. It was within the budget by 18 s.

``.ci/run`` on a clean clone of commit c1d377b took 61 min 11 s on 2 cores (``taskset -c 0,1``, alone on the machine), with SIGNOFF PASS but over the budget: real-output tests 1571 s, spec group 1323 s and faults 440 s. The pad net ran cold in the tests, in the main job (28.9 s of extraction and 10.7 s of geometry check) and in each of the three fault copies, and the machine ran the same sessions slower than in the run of commit b7967fe below (strong_fast at ff 315 s against 197 s, weak_pullup at ff 260 s against 164 s). Since commit 7320196 the extraction and the geometry check are kept in the cache by the content of their inputs, so the main job and the fault copies take them from there.

``.ci/run`` on a clean clone of commit b7967fe took 46 min 23 s on 2 cores (``taskset -c 0,1``, while other work used the other six cores), with SIGNOFF PASS: spec group 1220 s and faults 106 s.

``.ci/run`` on a clean clone of commit e51a8f8 took 47 min 59 s on 2 cores (``taskset -c 0,1``, alone on the machine): real-output tests 1192 s, spec group 1372 s and faults 120 s. Its characterisation of the CI sample took 1938 s of session time, 32 core-minutes against the budget of 40 (driver-off sessions 65, 95 and 152 s at tt, ss and ff). On commit 557f463, before the driver-off session, the same took 67 min 1 s: real-output tests 1928 s, spec group 1665 s and faults 157 s, with 3179 s of session time.

``.ci/run`` on a clean clone of commit 42b86ae took 58 min 10 s on 2 cores (``taskset -c 0,1``, nothing else running): 2 min 18 s to build, 50 s to build the tests, 26.4 minutes of real-output tests (with the pad branch step and one more AC test), and 27.5 minutes of ``signoff run``, of which the spec group took 1326 s and the faults 323 s. Against the run of commit 4bee2c3 below, release builds without link-time optimisation took the build from 2 min 49 s to 2 min 18 s and each fault's rebuild in its copy of the project from 65 to 99 s to 46 to 55 s (a copy at another path keeps no incremental cache), and the playback files name their model without its folder, so that the round trips of one model written in two places come from the run cache once. The next run the same way, on commit a1788ef (one more test only), took 57 min 4 s: real-output tests 1384 s, spec group 1455 s and faults 378 s, with the fault rebuilds at 56 to 65 s. Runs of the same tree differ by a minute or two, so the budget has that much margin and no more.

``.ci/run`` on a clean clone of commit 4bee2c3 took 62 min 9 s on 2 cores (``taskset -c 0,1``, nothing else running): about 3.5 minutes to build, 27.5 minutes of tests (25.9 of them the real-output tests, against 22.6 before the 120 ohm fixtures), a minute for the main job, and 30.7 minutes of ``signoff run``, of which the spec group took 1448 s and the faults 395 s (239 s before). That was 2 min 9 s over the budget. Two CI runs of the same day at once, one on cores 0 and 1 and one on cores 2 and 3 (commits 3a0d336 and 4bee2c3), took 70 min 10 s and 71 min 4 s, so a second job on the same machine slows each by about 15%.

``.ci/run`` on a clean clone of commit dd0eb1e took 60 min 20 s on 2 cores (``taskset -c 0,1``): about 3.5 minutes to build, 28 minutes of tests (27 of them the real-output tests, which characterise the CI sample), half a minute for the main job, and 28 minutes of ``signoff run``, of which the spec group (both benches at three corners) took 1431 s and the faults 211 s. In that run the proof's second-method test still ran a transistor proof of its own, and the proof started its sessions in case order. On commit 2480c05, with the second-method test on two playbacks and the line loads started first, ``.ci/run`` took 55 min 32 s on 2 cores: the tests took about 21 minutes, and ``signoff run`` 33 minutes, of which the spec group took 1606 s and the faults 234 s. signoff ran two corners' benches at a time, so the ff proof, the longest, ran last and alone.

The budget is 60 minutes on a 2-core machine. The CI time and its core count are given in the closing note of each change, because CI itself runs on a clean checkout. ``.ci/run`` on a clean clone of commit dbaa69c took 33 min 5 s on 2 cores (``taskset -c 0,1``), of which the test command took about 28 min. The CI sample is strong_fast, weak_pullup, open_drain_low and input_only, each at tt, ss and ff. The test command characterises it once (the runs land in ``build/cache``), the main job takes every run from the cache, and ``signoff run`` reruns the high-impedance sweep of each of the four at each corner from signoff's own header and netlist, with the three corners at once.
