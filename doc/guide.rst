User guide
==========

efferent-drive turns the kit's transistor netlist of the sky130 general-purpose pad into one IBIS model per pad configuration. Each configuration is simulated in ngspice at three corners, whose results fill the typ, min and max columns of the model. You get the model, a report of every figure that went into it, and the run folders that made them.

Running
-------

Run the main job from the project root::

    cargo run --release -- run tests/cases/gpiov2.toml

It prepares the netlist, runs one ngspice session per configuration and corner on every core (``--jobs N`` sets fewer), and writes:

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - ``build/netlist/sky130_fd_io__top_gpiov2.spice``
     - the prepared netlist, with its repairs in ``repairs.tsv``
   * - ``build/runs/<configuration>/<corner>/``
     - deck, ngspice log and results of one session
   * - ``build/ibis/<configuration>.ibs``
     - the model, and the writer's unrounded values in ``<configuration>.values.toml``
   * - ``build/playback/<configuration>.sp``
     - the ngspice playback of the model, built from the written file alone
   * - ``build/report/report.md``
     - corners, repairs, session times and every figure of every model
   * - ``build/cache/``
     - finished ngspice runs, keyed by content

``--sample`` characterises only the CI sample of the case file. A run whose deck, included files and ngspice version are unchanged is taken from the cache, and every step after the simulation runs again on every call, so a changed table or writer routine always rewrites the models.

Inputs
------

``tests/cases/gpiov2.toml`` names the cell, the kit, the kit netlist and model library (with ``$PDK_ROOT``), the role of every pin, the configurations, the corners and the analysis settings. An unknown key, a drive mode that is not three bits, an unknown process, a VDDIO that is not positive or a kit that is not installed stops the run with a message that names it. ``tests/cases/package.toml`` gives the R, L and C of the pad pin's package, typ, min and max.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - temp (C)
     - VCCD (V)
     - VDDIO (V)
     - IBIS column
   * - tt
     - tt
     - 25
     - 1.80
     - 3.30
     - typ
   * - ss
     - ss
     - 125
     - 1.62
     - 2.97
     - min
   * - ff
     - ff
     - -55
     - 1.98
     - 3.63
     - max

A corner below -40 C or above 125 C lies outside the device models and is flagged in the run log, the report and the model's [Notes]. The limits are inclusive.

Configurations
--------------

A configuration is a setting of the cell's drive-mode, slew and output-enable pins. Its class decides which analyses it gets and which keywords its model holds.

.. list-table::
   :header-rows: 1

   * - name
     - DM[2:0]
     - SLOW
     - OE_N
     - Model_type
     - class
     - in the CI sample
   * - strong_fast
     - 110
     - 0
     - 0
     - I/O
     - push-pull
     - yes
   * - strong_slow
     - 110
     - 1
     - 0
     - I/O
     - push-pull
     - no
   * - weak_pullup
     - 010
     - 0
     - 0
     - I/O
     - weak pull-up
     - yes
   * - open_drain_low
     - 100
     - 0
     - 0
     - I/O_open_drain
     - open-drain
     - yes
   * - input_only
     - 001
     - 0
     - 1
     - Input
     - input-only
     - yes

``characterise`` in the case file lists the configurations of the main job, and ``ci_sample`` the ones that CI runs, one of every class. The case file is refused when a class and its Model_type or OE_N disagree.

.. list-table:: Analyses and keywords by class
   :header-rows: 1

   * - class
     - I-V sweeps
     - waveforms
     - model
   * - push-pull, weak pull-up
     - output low, output high, disabled
     - 50 ohm to ground and to Vcc
     - [Pulldown], [Pullup], both clamps, [Ramp], two waveforms per edge
   * - open-drain
     - output low, disabled
     - 50 ohm to Vcc
     - [Pulldown], both clamps, [Ramp] from the Vcc fixture, one waveform per edge
   * - input-only
     - disabled
     - none
     - both clamps, C_comp, Vinl and Vinh

Every model also holds C_comp with the driver off, its two terminal shares and the rail current. The released open-drain pad settles where the clamp tables meet the load line of the fixture, within 1 mV of Vcc at every corner.

Terminals and sign
------------------

The model's terminals are the pad and the board rails. The VDDIO terminal is VDDIO, VDDIO_Q, VDDA and VSWITCH together, and the ground terminal is VSSIO, VSSIO_Q, VSSD and VSSA. VCCD and VCCHIB are fed from a separate source whose current is recorded but is not part of the model. Every current is positive into the buffer at the terminal named. Each cell pin has a source of its own, so the current balance of every run can be checked.

Netlist preparation
-------------------

Two ESD transistors of the input path (``sky130_fd_pr__esd_nfet_g5v0d10v5``, w = 5.4 um, l = 0.6 um) lie below the smallest model bin (17.5 um), and ngspice refuses them. They are simulated as w = 17.5 um with m = 0.308571, which keeps the total width. Any other device outside its bins stops the run with its instance path. ``efferent-drive measure-repair --scratch DIR`` measures how far the repair moves the ground-clamp current at -Vcc against a copy of the models with widened bins, made in ``DIR`` outside the repository.

Method
------

One session holds every analysis of one configuration at one corner.

.. list-table::
   :header-rows: 1

   * - analysis
     - method
   * - I-V sweeps (output low, output high, output disabled)
     - a ``dc`` sweep of the pad source from -Vcc to 2Vcc in 99 equal steps (100 points)
   * - pin check
     - two operating points: data high into 50 ohm to ground, data low into 50 ohm to Vcc
   * - V-t waveforms
     - a rising and then a falling data edge per fixture, each edge in a window counted in steps of the largest time step (300 steps of 1 ns, or the configuration's own count and step)
   * - C_comp
     - driver off, pad at Vcc/2, AC current of the pad and of every terminal at 10 MHz
   * - thresholds
     - driver off, pad ramped from 0 to Vcc and back in 2 us each way, IN crossing VCCD/2

Before any table of a session is trusted, its pin check must show the drive that the class calls for. The driver current of a side is the pad current at its operating point less the disabled current at the same pad voltage. A side below 1 uA is off, a side with at most 500 ohm from its rail to the pad is strong, and any other side is weak.

.. list-table::
   :header-rows: 1

   * - class
     - pull-up (data high into 50 ohm to ground)
     - pull-down (data low into 50 ohm to Vcc)
   * - push-pull
     - strong
     - strong
   * - weak pull-up
     - weak
     - strong
   * - open-drain
     - off
     - strong
   * - input-only
     - off
     - off

The report gives both figures of every session, and the pull-up's resistance from its [Pullup] table (Vcc over the current with the pad at 0 V). The weak pull-up measured 4.79 kohm at tt, 5.46 kohm at ss and 4.32 kohm at ff in the main job of 20 December 2026, and the pin check agreed within 0.01%.

The edge window of a configuration must hold its slowest edge. strong_slow's pulldown settles 335 ns after the edge into 50 ohm to Vcc at ss, so its edges run 250 steps of 2 ns. weak_pullup's edges run 200 steps of 2 ns (400 ns), and its slowest edge, the falling one into 50 ohm to Vcc at ss, settles after 191 ns. ngspice sets the step from its truncation-error control while the pad moves fast, and the largest step only bounds it on the tail. Against the same sessions run with 1 ns steps, these edges differ by at most 0.53% of their swing (strong_slow at ff, rising into 50 ohm to ground) and settle within 0.1 ns of the same time (``scripts/probe_edge_step.py``, runs of 20 December 2026).

The kit's models are read in ngspice's HSPICE compatibility mode, and the deck leaves that mode for the ``dc`` sweeps only. In it ngspice solves every sweep point as a new operating point, which needs gmin stepping at every point at ss and ff and settles the input buffer between its thresholds afresh at each point (design review, WR-1). Out of it each point starts from the one before, as on a slowly rising pad. The ``dc`` stop is written half a step past 2Vcc, because ngspice drops the last point when rounding leaves the stop a hair beyond the final step. A sweep must hold exactly 100 rows with both ends within 1 mV of -Vcc and 2Vcc, because ngspice writes a well-formed but short file when a sweep aborts.

Between the input buffer's thresholds its supply current depends on the pad's history. The sweeps rise, so the rail current there is that of a rising pad, up to 1.9 mA more than on the falling branch at tt and 2.9 mA at ff (design review, WR-10). The I-V tables follow from the sweeps: [Pulldown] and [Pullup] are the driven sweeps less the disabled sweep, [Pullup] and [POWER Clamp] are tabled against Vcc minus Vout, and the disabled current is split at Vcc/2 between [GND Clamp] and [POWER Clamp]. The rail current, the VDDIO current of the disabled sweep that is not pad current, is written into the model as a commented table, because IBIS has no keyword for it.

An edge must settle within 0.5% of its swing about the DC level that the corner's I-V tables give for its fixture, or the configuration fails. The three corners share one axis in each table of the model. Rows are picked where linear interpolation errs most, up to 100, and the report gives the worst reduction error of every table. [Ramp] takes 20% to 80% of the settled swing of the waveforms into 50 ohm (rising to ground, falling to Vcc). Vinh is the highest rising threshold and Vinl the lowest falling threshold over the three corners, and the report gives the hysteresis (rising less falling threshold) of each corner, 0.61 V at tt. On the 2 us ramps the thresholds lie close to those of ``dc`` sweeps of the pad in 5 mV steps: at tt the rising threshold was 1.9119 V against 1.9125 V and the falling one 1.3046 V against 1.3125 V (``input_thresholds_match_a_dc_sweep``, test run of 20 December 2026). C_comp is split into C_comp_power_clamp and C_comp_gnd_clamp by the terminal that returns the AC current, and, as the IBIS Quality Specification asks in section 5.1.1, the written min and max columns of the C_comp family hold the lowest and highest values.

With OE_N high the drive-mode and slew pins make no measurable difference to C_comp. In the main job of 20 December 2026 the spread between configurations was below 0.2 aF at every corner.

A model is written only when all three corners are present, the pin check of every corner passes, every written waveform ends within 2% of its swing of the DC level of the written I-V tables (IBIS Quality Specification, section 5.4.4), and the written clamp tables reproduce the disabled sweep within 1% of the current, with a floor of 0.1 mA.

Supply current and pad charge
-----------------------------

Every [Rising Waveform] and [Falling Waveform] is followed by its [Composite Current]: the VDDIO terminal current, positive into the buffer, on the waveform's own time points, as IBIS version 6.0 defines the keyword and the IBIS Quality Specification asks in section 5.8 (a table after every waveform, over the same time range). The files are therefore written as IBIS 6.0. Three quarters of a waveform's rows are picked where the pad voltage of any corner errs most under linear interpolation, and the rest where either the voltage or the VDDIO current errs most, up to 100 rows in all. The report gives both reduction errors. Both fixtures of an edge end at the same time, where the slowest corner of the slower fixture has settled, because the playback solves its switching coefficients from the two together.

The pad charge is measured with the driver off by an AC run at 13 pad biases per corner, 0 to Vcc in twelfths of Vcc. That step (0.25 to 0.30 V) is below half of the input buffer's hysteresis (0.53 to 0.63 V), so at least one bias lies between the thresholds at every corner. The terminal shares of the capacitance are integrated over pad voltage by the trapezoid rule from 0 V, and the charge to VDDIO and to ground is written per corner as two commented tables (``| [Pad Charge VDDIO]`` and ``| [Pad Charge GND]``) after the rail current. Between the thresholds the input buffer has gain, and the VDDIO share can be negative there (-93 fF at 0.417 Vcc at tt in the main job of 20 December 2026), while the total stays positive. C_comp keeps its IBIS ordering, lowest in min and highest in max.

Every written file is read back by the project's own IBIS reader, and every number is compared with the writer's unrounded value within the four-digit rounding. The main job stops a configuration whose file does not read back. Two rows that would print alike with four digits are refused by the writer.

Playback
--------

``build/playback/<configuration>.sp`` is written by the main job and by ``efferent-drive playback``, from the written ``.ibs`` file alone. It holds three subcircuits.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
     - parameters
   * - ``<model>_buffer``
     - PAD (die pad), VDDIO, VSSIO, IN
     - ``column`` (0 typ, 1 min, 2 max), ``t_rise`` and ``t_fall`` (input edge times)
   * - ``<model>_buffer_strict``
     - PAD, VDDIO, VSSIO, IN
     - as above
   * - ``<model>_package``
     - DIE, PIN, VSSIO
     - ``column``

The buffer contains the four I-V tables as behavioural current sources (the pullup and power clamp referred to VDDIO), the switching coefficients Ku(t) and Kd(t) of each edge, the rail current, the composite-current remainder and the pad capacitance. Ku and Kd are solved at every time point from the two 50 ohm waveforms of the edge (open-drain: Kd alone from the Vcc fixture). After each edge they hold their DC values, and every time table has a flat guard row 1 s before its first point and 1 s after its last, because ngspice's ``pwl()`` extrapolates. The remainder is the written [Composite Current] less the VDDIO current of the pullup, the power clamp, the rail current and the displacement current of the VDDIO share of the pad charge, averaged over the two fixtures. The pad charge tables split the pad capacitance between VDDIO and VSSIO. The strict variant ignores the commented tables and uses C_comp alone, from PAD to VSSIO, as written. IN is a 0 V or 1 V copy of the pad against the midpoint of Vinl and Vinh, without hysteresis. The package subcircuit has R_pkg and L_pkg in series from DIE to PIN and C_pkg from PIN to VSSIO, with the values that apply to the pad pin ([Pin] NA takes [Package]).

To use it, include the file and place the buffer and the package in series::

    .include "build/playback/strong_fast.sp"
    xbuf die vddio 0 in strong_fast_buffer column=0 t_rise=1n t_fall=51n
    xpkg die pin 0 strong_fast_package column=0

Run it with a largest time step of 10 ps and gear integration. The behavioural tables set no time breakpoints of their own, and with trapezoidal integration the displacement current rings from step to step (compared at the table rows in the main job of 20 December 2026, the round trip's VDDIO error of open_drain_low at typ fell from 0.72 mA to 0.23 mA with gear).

The main job plays every model back on its own 50 ohm fixtures at every column and compares the pad voltage with the written waveform and the VDDIO current with the written [Composite Current], at every time point of the run, with the tables read by linear interpolation.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - reason
   * - pad voltage
     - 1% of the column's VDDIO
     - a fifth of the proof's pad-voltage bound, because the playback must reproduce the data it was solved from; exchanged fixtures give 132% (``round_trip_catches_exchanged_fixtures_and_a_flipped_pulldown``, test run of 20 December 2026)
   * - settled pad
     - 0.5% of the swing from the load-line level of the written I-V tables
     - the settle band of the characterisation (RV-4); a negated [Pulldown] has no single load-line level and fails
   * - VDDIO current
     - the class's current bound, 5% of its largest VDDIO current at typ, floor 0.1 mA
     - the proof's current bound, taken from the written typ [Composite Current] tables until the proof measures it on its own loads

A configuration that misses the pad-voltage or settle limit gets no model. The VDDIO current misses its limit for weak_pullup and open_drain_low, so it is reported and listed in ``signoff/pending`` and does not gate yet. On the same 601 ns fixture transient, one core each, the playback took 2.6 s (10 ps steps) and the transistor pad 38.1 s after 12.6 s of loading (1 ns largest step), about 15 times as long (runs of 20 December 2026, strong_fast at tt, 50 ohm to ground).

Sign-off
--------

``signoff run signoff/efferent_drive.toml`` judges the models. Its bench calls ``efferent-drive bench``, which reads the list of models that the last main job wrote (``build/ibis/run.toml``), builds those models again from the main job's cached runs, reruns the high-impedance sweep of each of those configurations at signoff's corner from signoff's model header and netlist, and prints the worst waveform endpoint distance and the worst clamp-split error of the written tables against the fresh disabled sweep. It prints each configuration's own figures as comment lines and names every configuration of the case file that the run did not write. A configuration that the main job refused loses its model from ``build/ibis``, so no model of an earlier run is left beside the list. Only a last line of SIGNOFF PASS is signed off. What is not built or not met yet stands in ``signoff/pending``, which CI prints on every run.

Scaling out
-----------

Every run folder holds its own deck and ``.spiceinit`` and includes the kit and the prepared netlist by absolute path, so ``cd FOLDER && ngspice -b deck.sp > ngspice.log 2>&1`` reruns it anywhere. A command that lists these for a batch scheduler is not built yet.
