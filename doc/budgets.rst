Budgets and measured step times
===============================

Every figure below names the run that made it. Session and step times are wall times from ngspice's own clock (``rusage all`` after each step, read back into ``build/report/report.md``), measured on the development machine (8 cores). A loaded 2-core machine will be slower.

Characterisation session
------------------------

Run: ``efferent-drive --build /tmp/measure run --sample tests/cases/gpiov2.toml`` on 20 December 2026, ngspice-45, empty cache, cache keys ``6ba16bb0`` (tt), ``b1bde829`` (ss) and ``32fb8b39`` (ff). The decks of that run differ from today's only in the wording of one comment. The three sessions ran at once, beside the two ngspice runs of ``scripts/probe_dc_mode.py``, so five of the eight cores were busy. The last column is the ff deck of the same run rerun alone on an idle machine.

.. list-table::
   :header-rows: 1

   * - step
     - tt (s)
     - ss (s)
     - ff (s)
     - ff alone (s)
   * - load models and netlist
     - 13
     - 12
     - 12
     - 11
   * - output-low ``dc`` sweep (100 points)
     - 8
     - 14
     - 38
     - 30
   * - output-high ``dc`` sweep
     - 9
     - 16
     - 31
     - 24
   * - high-impedance ``dc`` sweep
     - 10
     - 13
     - 31
     - 21
   * - edges into 50 ohm to ground (rising and falling)
     - 42
     - 44
     - 49
     - 45
   * - edges into 50 ohm to Vcc (rising and falling)
     - 45
     - 44
     - 52
     - 48
   * - C_comp (operating point and AC)
     - 2
     - 7
     - 11
     - 11
   * - thresholds (2 us ramps up and down)
     - 27
     - 24
     - 27
     - 21
   * - whole session
     - 155
     - 173
     - 250
     - 211

A push-pull session took at most 2.6 minutes of one core at tt and 2.9 at ss in the loaded run, and 3.5 at ff alone, within the budget of 4 core-minutes. Run beside four other ngspice processes, the ff session took 4.2 minutes of wall time. The ``dc`` sweeps are a sixth of a session at tt and a third at ff, where each sweep needs gmin stepping at its first three points. Raising ``itl2`` to 200, or ``itl1`` to 400 with it, made the first ff sweep slower in trial decks of 20 December 2026 (the ff session header with its three sweeps alone: 39 and 50 s, against 32 s with the defaults), so the iteration limits stay at ngspice's defaults.

The staircases that these sweeps replace took 48 to 71 s each (run of 19 December 2026, cache keys ``0e38de3e``, ``2349adbc``, ``f46f2114``), and whole sessions 283 s (tt), 304 s (ss) and 324 s (ff). In HSPICE mode a ``dc`` sweep took 71 to 84 s at tt, 252 to 335 s at ss and 511 to 744 s at ff (``scripts/probe_dc_mode.py``, runs of 20 December 2026, design review WR-1).

Sign-off bench
--------------

Run: ``signoff run signoff/efferent_drive.toml`` on 20 December 2026, 8 cores, after the main job had filled the cache. The bench takes the main job's sessions from the cache and reruns only the high-impedance sweep at signoff's corner, which took 14 s at tt, 19 s at ss and 38 s at ff, load included, with the three corners at once. The whole ``signoff run`` took 41 s.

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

The budget is 60 minutes on a 2-core machine. The CI time and its core count are given in the closing note of each change, because CI itself runs on a clean checkout. The CI sample is strong_fast at tt, ss and ff. The test command characterises it once (the runs land in ``build/cache``), the main job takes every run from the cache, and ``signoff run`` reruns the high-impedance sweep at each corner from signoff's own header and netlist, with the three corners at once.
