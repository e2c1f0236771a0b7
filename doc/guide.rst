User guide
==========

efferent-drive turns the kit's transistor netlist of the sky130 general-purpose pad into one IBIS model per pad configuration. Each configuration is simulated in ngspice at three corners, whose results fill the typ, min and max columns of the model. You get the model, a report of every figure that went into it, and the run folders that made them.

Running
-------

Run the main job from the project root::

    cargo run --release -- run tests/cases/gpiov2.toml

It prepares the netlist, runs one driver-off session per corner and one ngspice session per configuration and corner on every core (``--jobs N`` sets fewer), and writes:

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - ``build/netlist/sky130_fd_io__top_gpiov2.spice``
     - the prepared netlist, with its repairs in ``repairs.tsv``
   * - ``build/runs/<configuration>/<corner>/``
     - deck, ngspice log and results of one session
   * - ``build/runs/driver_off/<corner>/``
     - the same for the driver-off session of a corner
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

``tests/cases/gpiov2.toml`` names the cell, the kit, the kit netlist and model library (with ``$PDK_ROOT``), the role of every pin, the configurations, the configuration whose pins (with OE_N high) set the driver-off session (``driver_off``), the corners and the analysis settings. An unknown key, a drive mode that is not three bits, an unknown process, a VDDIO that is not positive or a kit that is not installed stops the run with a message that names it. ``tests/cases/package.toml`` gives the R, L and C of the pad pin's package, typ, min and max.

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
   * - push-pull
     - output low, output high, disabled
     - 50 ohm to ground and to Vcc; 120 ohm to ground (rising) and to Vcc (falling)
     - [Pulldown], [Pullup], both clamps, [Ramp], three waveforms per edge
   * - weak pull-up
     - output low, output high, disabled
     - 50 ohm to ground and to Vcc; 120 ohm to Vcc (falling)
     - [Pulldown], [Pullup], both clamps, [Ramp], two rising and three falling waveforms
   * - open-drain
     - output low, disabled
     - 50 ohm to Vcc; 120 ohm to Vcc (falling)
     - [Pulldown], both clamps, [Ramp] from the 50 ohm Vcc fixture, one rising and two falling waveforms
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

Each corner has one driver-off session, and each configuration has one session at each corner. With OE_N high the drive-mode and slew pins leave the pad's static current, its capacitance and the input thresholds as they are, so C_comp, the pad charge and the threshold ramps run once per corner, with the pins of the case's ``driver_off`` configuration (``input_only``), and every configuration's model takes them and the driver-off session's high-impedance sweep from there. Each configuration's own session holds what it shares to the driver-off session, or the configuration fails:

- its own high-impedance sweep must match the shared one at every point, pad, VDDIO, VSSIO and core-rail currents each within 0.1% or 10 nA;
- at the branch bias its currents and its admittance at 10 MHz must match the shared session's within the same limits;
- in its pin check IN must be high with the pad 50 mV above the rising threshold and low with the pad 50 mV below the falling one.

The admittance at 2.5 GHz is not held to the shared one, because there the drive-mode pins move it by up to 1%, and each configuration fits its own branch from it. Every driver-off result of all five configurations, run with each one's pins, agrees within these limits and within 4.4 mV of threshold, less than the 15 mV that the ramp moves in one 10 ns step (``scripts/probes/driver_off/all_pins.py`` and its ``results_all_pins.txt``).

.. list-table::
   :header-rows: 1

   * - analysis
     - session
     - method
   * - I-V sweeps (output low, output high)
     - configuration
     - a ``dc`` sweep of the pad source from -Vcc to 2Vcc in 99 equal steps, with 10 mV steps from 0.25 V to 1.5 V beyond each rail in place of the coarse points there
   * - I-V sweep (output disabled)
     - both
     - the same, held point by point in each configuration's session to the driver-off session's
   * - pin check
     - configuration
     - two operating points: data high into 50 ohm to ground, data low into 50 ohm to Vcc, with IN
   * - V-t waveforms
     - configuration
     - a rising and then a falling data edge on each 50 ohm fixture, and one edge on each 120 ohm fixture (see Playback), each edge in a window counted in steps of the largest time step (300 steps of 1 ns, or the configuration's own count and step)
   * - pad branch
     - both
     - driver off, pad at 0.8 Vcc, terminal currents and AC admittance at 10 MHz and 2.5 GHz
   * - C_comp
     - driver off
     - pad at Vcc/2, AC current of the pad and of every terminal at 10 MHz
   * - pad charge
     - driver off
     - the same at 13 biases from 0 to Vcc
   * - thresholds
     - driver off
     - pad ramped from 0 to Vcc and back in 2 us each way, IN crossing VCCD/2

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

The kit's models are read in ngspice's HSPICE compatibility mode, and the deck leaves that mode for the ``dc`` sweeps only. In it ngspice solves every sweep point as a new operating point, which needs gmin stepping at every point at ss and ff and settles the input buffer between its thresholds afresh at each point (design review, WR-1). Out of it each point starts from the one before, as on a slowly rising pad. Each stretch of equal steps runs as one ``dc`` line, and every line after the first appends its rows to the sweep's file, so a sweep runs as five lines. Each stop is written half a step past its last point, because ngspice drops the last point when rounding leaves the stop a hair beyond the final step. A sweep must hold exactly one row per point of its grid, each within 1 mV, because ngspice writes a well-formed but short file when a sweep aborts.

A clamp's current grows about tenfold in 70 mV. Between 0.33 V (ff) and 1.31 V (ss) beyond each rail, linear interpolation across one coarse step of 3Vcc/99 errs by more than a quarter of the 5% limit (5 mV sweeps of the main job's decks by ``scripts/probes/clamp_knee/knee.py``, 21 December 2026). The sweeps therefore take 10 mV steps in a window from 0.25 V to 1.5 V beyond each rail (``knee_from``, ``knee_to`` and ``knee_step`` in the case file's ``[simulation]``), and each sweep holds 324 points at ss, 326 at tt and 330 at ff.

Between the input buffer's thresholds its supply current depends on the pad's history. The sweeps rise, so the rail current there is that of a rising pad, up to 1.9 mA more than on the falling branch at tt and 2.9 mA at ff (design review, WR-10). The I-V tables follow from the sweeps: [Pulldown] and [Pullup] are the driven sweeps less the disabled sweep, [Pullup] and [POWER Clamp] are tabled against Vcc minus Vout, and the disabled current is split at Vcc/2 between [GND Clamp] and [POWER Clamp]. The rail current, the VDDIO current of the disabled sweep that is not pad current, is written into the model as a commented table, because IBIS has no keyword for it.

An edge must settle within 0.5% of its swing about the DC level that the corner's I-V tables give for its fixture, or the configuration fails. The three corners share one axis in each table of the model. Rows are picked where linear interpolation errs most against every point of every corner's sweep, up to 100, and the report gives the worst reduction error of every table. [Ramp] takes 20% to 80% of the settled swing of the waveforms into 50 ohm (rising to ground, falling to Vcc). Vinh is the highest rising threshold and Vinl the lowest falling threshold over the three corners, and the report gives the hysteresis (rising less falling threshold) of each corner, 0.61 V at tt. On the 2 us ramps the thresholds lie close to those of ``dc`` sweeps of the pad in 5 mV steps: at tt the rising threshold was 1.9119 V against 1.9125 V and the falling one 1.3046 V against 1.3125 V (``input_thresholds_match_a_dc_sweep``, test run of 20 December 2026). C_comp is split into C_comp_power_clamp and C_comp_gnd_clamp by the terminal that returns the AC current, and, as the IBIS Quality Specification asks in section 5.1.1, the written min and max columns of the C_comp family hold the lowest and highest values.

With OE_N high the drive-mode and slew pins make no measurable difference to C_comp. In the main job of 20 December 2026, when every session still ran its own, the spread between configurations was below 0.2 aF at every corner, which is why C_comp and the other driver-off analyses now run once per corner.

A model is written only when all three corners are present, the pin check of every corner passes, every written waveform ends within 2% of its swing of the DC level of the written I-V tables (IBIS Quality Specification, section 5.4.4), and the written clamp tables reproduce the disabled sweep at its own points within 1% of the current, with a floor of 0.1 mA. Between the sweep points the bench holds every written I-V table to fresh transistor points (see Sign-off).

Supply current and pad charge
-----------------------------

Every [Rising Waveform] and [Falling Waveform] is followed by its [Composite Current]: the VDDIO terminal current, positive into the buffer, on the waveform's own time points, as IBIS version 6.0 defines the keyword and the IBIS Quality Specification asks in section 5.8 (a table after every waveform, over the same time range). The files are therefore written as IBIS 6.0. Three quarters of a waveform's rows are picked where the pad voltage of any corner errs most under linear interpolation, and the rest where either the voltage or the VDDIO current errs most, up to 100 rows in all. The report gives both reduction errors. Every table of an edge ends at the same time, where the slowest corner of the slowest fixture has settled, because the playback solves its switching coefficients from the tables together.

The pad charge is measured with the driver off by an AC run at 13 pad biases per corner, 0 to Vcc in twelfths of Vcc. That step (0.25 to 0.30 V) is below half of the input buffer's hysteresis (0.53 to 0.63 V), so at least one bias lies between the thresholds at every corner. The terminal shares of the capacitance are integrated over pad voltage by the trapezoid rule from 0 V, and the charge to VDDIO and to ground is written per corner as two commented tables (``| [Pad Charge VDDIO]`` and ``| [Pad Charge GND]``) after the rail current. Between the thresholds the input buffer has gain, and the VDDIO share can be negative there (-93 fF at 0.417 Vcc at tt in the main job of 20 December 2026), while the total stays positive. C_comp keeps its IBIS ordering, lowest in min and highest in max.

Above a few hundred megahertz the pad's capacitance is lossy, so it holds less charge against a fast edge than C_comp says and damps the ringing of a line. Each configuration's session therefore reads the pad's admittance at 10 MHz and at 2.5 GHz with the driver off and the pad at 0.8 Vcc, above the input receiver's band, where the receiver draws no crowbar current. For the return through VDDIO and for the one through ground alike, one capacitance behind a resistance beside the direct part fits the two points in closed form. With the low-frequency capacitance C_lf and the admittance G + jwC_hf at 2.5 GHz (G less its value at 10 MHz):

.. code-block:: text

   a  = w (C_lf - C_hf) / G
   C1 = (G / w) (1 + a^2) / a
   R  = a / (w C1)

A session whose loss is not positive, or whose branch would hold all of the return's capacitance, fails. The branches are written per corner as a commented table (``| [Pad Branch]``, rows c_vddio, r_vddio, c_gnd and r_gnd) after the pad charge. Before the pad net was in the runs, in the main job of 20 December 2026 on the working tree that became an earlier try's commit 42b86ae, and again in the main job of commit e3e8175, the VDDIO return held 51.2 fF behind 2.21 kohm and the ground return 278.1 fF behind 228.4 ohm at tt (48.2 fF behind 2.91 kohm and 274.5 fF behind 276.7 ohm at ss, 52.9 fF behind 1.76 kohm and 280.8 fF behind 200.4 ohm at ff). At 1.26 GHz, a frequency the fit never saw, the branches of tt gave 527.7 fF and 1.085 mS against 522.4 fF and 1.092 mS from an AC run at the same bias (``pad_branch_holds_at_an_unseen_frequency``, test run of 20 December 2026, also before the pad net). The test runs with the pad net in every CI run and holds the branches within 3% of capacitance and 10% of conductance of the AC run, but the figures of those runs were not written down, so none are given here. The branch capacitances are part of the pad charge tables, so the direct part is each table less its branch's linear charge, and the writer refuses branches that would leave the pad less than no direct capacitance between any two rows.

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

The buffer contains the four I-V tables as behavioural current sources (the pullup and power clamp referred to VDDIO), the switching coefficients Ku(t) and Kd(t) of each edge, the rail current, the composite-current remainder and the pad capacitance. Ku and Kd are solved at every time point from the two 50 ohm waveforms of the edge (open-drain: Kd alone from the Vcc fixture), which are the first two tables of each edge in the file. After each edge they hold their DC values, and every time table has a flat guard row 1 s before its first point and 1 s after its last, because ngspice's ``pwl()`` extrapolates. The remainder is the written [Composite Current] less the VDDIO current of the pullup, the power clamp, the rail current and the displacement current of the VDDIO share of the pad charge, formed on each fixture of the edge: the two 50 ohm fixtures, or an open-drain edge's Vcc fixture and its lighter one. It is formed at the waveforms' rows and at rows halved between them, up to six times, until each fixture's explained current departs from a straight line between rows by no more than 10 uA, because the playback evaluates the tables at each of its own time points and must add back what the remainder took off. After its table the remainder is zero, because the static VDDIO current belongs to the I-V and rail tables (WR-53). The buffer joins the two fixtures' remainders by a straight line in pad voltage between the two fixtures' pads at the same time, held at the nearer one beyond them, so that each fixture gets its own remainder back::

    R = Ra(t) + (Rb(t) - Ra(t)) * w
    w = (V(PAD) - va(t)) / (vb(t) - va(t)), held within 0 and 1

where va(t) and vb(t) are the two fixtures' written pad voltages; where they lie within 1 mV of each other, w is one half (design review, SC-1). The pad charge tables split the pad capacitance between VDDIO and VSSIO. The playback joins each column's written charges by a monotone cubic (Fritsch and Carlson), sampled eight times per interval, so that the capacitance does not step at each written row by the whole difference of the neighbouring intervals' slopes; the solver and the remainder read the same curve. Each return's branch is a resistor from PAD to an inner node and a capacitor from that node to its rail, and the direct charge is the table less the branch's. The switching coefficients and the remainder are solved with the branches in place: along each fixture table the branches' inner nodes are integrated exactly for each linear piece of the pad voltage, so that the pad's capacitive current on the fixture is the direct part from the pad's slope and the branch currents. The strict variant ignores the commented tables and uses C_comp alone, from PAD to VSSIO, as written. IN is a 0 V or 1 V copy of the pad against the midpoint of Vinl and Vinh, without hysteresis. The package subcircuit has R_pkg and L_pkg in series from DIE to PIN and C_pkg from PIN to VSSIO, with the values that apply to the pad pin ([Pin] NA takes [Package]).

The device that turns on during an edge follows the pad's own swing. Its slow stage (19 of the 23 active pulldown units, 13 of the 23 pullup units) is charged by a bias current and pulled back through its gate-drain capacitance by the pad, so the further the pad has swung, the later that stage turns on (design review, WR-32). Each driven model therefore holds one more waveform per edge on a lighter fixture, 120 ohm, on which the pad swings further than on 50 ohm while the slow stage turns on:

.. list-table::
   :header-rows: 1

   * - class
     - lighter tables (after the two 50 ohm ones)
   * - push-pull
     - [Rising Waveform] into 120 ohm to ground, [Falling Waveform] into 120 ohm to Vcc
   * - weak pull-up, open-drain
     - [Falling Waveform] into 120 ohm to Vcc

Each has its [Composite Current], and each is a standard IBIS table that any simulator can read. A lighter fixture's run holds only that edge, from an operating point with the data pin at its level before the edge, so it costs one window. On the lighter fixture the turning-on coefficient (Ku on a rising edge, Kd on a falling one) is solved from that fixture's own equation with the classic turning-off coefficient. The buffer integrates the pad's swing from the input edge and blends the two coefficients by it:

::

    K = K50 + (K120 - K50) * w
    w = (s - s50(t)) / (s120(t) - s50(t)), held within 0 and 1

where s is the pad's swing since the edge and s50(t) and s120(t) are the two fixtures' swings from their first rows. Where the two fixtures' swings lie within 1 mV of each other, w is 0. On each fixture the blend gives that fixture's own coefficient back. The turning-off coefficient and the pad charge stay as the 50 ohm pair gives them, the remainder as given above, and the strict variant uses the 50 ohm pair alone. A file with only the two 50 ohm tables of an edge plays back without a blend.

To use it, include the file and place the buffer and the package in series::

    .include "build/playback/strong_fast.sp"
    xbuf die vddio 0 in strong_fast_buffer column=0 t_rise=1n t_fall=51n
    xpkg die pin 0 strong_fast_package column=0

Run it with a largest time step of 10 ps and gear integration. The behavioural tables set no time breakpoints of their own, and with trapezoidal integration the displacement current rings from step to step (compared at the table rows in the main job of 20 December 2026, the round trip's VDDIO error of open_drain_low at typ fell from 0.72 mA to 0.23 mA with gear). strong_slow's playback does not finish at these settings at max on line_open: the run stalls, with no message, once the pad rests at VDDIO.

The main job plays every model back on the fixture of every written table at every column (the closure) and compares the pad voltage with the written waveform and the VDDIO current with the written [Composite Current], at every time point of the run, with the tables read by linear interpolation. A fixture with one written edge runs both edges and is compared on the written one. The characterisation bench runs the same closure at signoff's corner and prints its worst pad figure as ``closure_pct``, which the spec row ``closure`` bounds at 1%. With a 200 ohm lighter fixture the closure reached 1.00% (rising, 200 ohm to ground) and 1.16% (falling, 200 ohm to Vcc) at max, because the pad moves faster between the table's rows on the lighter fixture, so the lighter fixture is 120 ohm, whose worst closure was 0.87% (max, 120 ohm to Vcc, main job of 20 December 2026).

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

A configuration that misses the pad-voltage or settle limit gets no model. In the main job of commit 3061666 the VDDIO current held its bound on strong_fast's 50 ohm fixtures (0.79 mA at worst against 1.766 mA) and weak_pullup's ground fixture (72 uA against 0.172 mA), and missed on the 120 ohm fixtures of push-pull and weak pull-up (up to 3.62 mA), whose [Composite Current] no part of the playback reads (design review, WR-36 and WR-52), on weak_pullup's Vcc fixture (0.96 mA) and on open_drain_low's fixtures (0.570 mA against 0.158 mA, SC-1, WR-51 and WR-53). A fixture that is a side of the join plays its own table back, so its round trip cannot see a fault in that table (WR-54). So it is reported and listed in ``signoff/pending``, and it does not gate until a class holds it at every column. On the same 601 ns fixture transient, one core each, the playback took 2.6 s (10 ps steps) and the transistor pad 38.1 s after 12.6 s of loading (1 ns largest step), about 15 times as long (runs of 20 December 2026, strong_fast at tt, 50 ohm to ground).

Pad net
-------

The transistor netlist has no pad metal, so the main job extracts the PAD net from the kit's layout with Magic and reduces it to a pi model, written to ``build/playback/pad_net.sp`` as the subcircuit ``pad_net`` with the ports DRIVER (the output devices' drains, tied), FAR (the bond pad) and the pins that its capacitance returns to. The layout has no corners, so one extraction serves every column. ``efferent-drive pad-net`` runs this step alone and prints its table, which the report also holds.

Magic (``tcl/pad_net.tcl``) loads the top cell, flattens it, extracts it with capacitance and coupling and writes a lumped netlist, then extracts resistance on PAD alone (``extresist``) and writes an RC netlist. Magic 8.3.629's ``extresist`` crashes on the kit's metal resistor markers (``device devres`` lines without a substrate token), so ``scripts/pad_net_patch_ext.py`` removes them from the ``.ext`` file between the two stages and merges each marker's terminals into one node, and the second stage paints metal over each marker in memory, never saved, because ``extresist`` follows the layout and not the ``.ext`` file. PAD_A_NOESD_H shares the pad metal, and with the markers shorted Magic traces it as part of PAD, as KLayout does (design review, PN-2). The RC netlist spreads the net's whole capacitance over its resistance nodes and writes the coupling capacitors on the port node again, so the reader takes the port's coupling off and holds the rest within 1% of the lumped total. The pi matches the first three moments of the admittance seen from the tied drains, and the report gives the largest Elmore delay and the resistance from the bond pad to each side's drains beside it, because the pi ties them (PN-4). Magic's two netlists and the geometry check's summary are kept in ``build/cache`` under a key of their inputs' content (the three scripts, Magic's version, and the kit's layout cells, GDS, technology file and Magic start-up file), so a run whose inputs have not changed takes them from there, and the report says so. The reduction and the checks run every time.

Two checks run on every extraction:

.. list-table::
   :header-rows: 1

   * - check
     - limit
     - reason
   * - KLayout's geometry figures (``scripts/pad_net_geometry.py``) against Magic's: total capacitance, and the resistance from the bond pad to each side's drains
     - 25% on C, 40% on R
     - The geometry side traces the same net in the GDS and takes the kit's coefficients from Magic's technology file, reading nothing of Magic's extraction, so a factor of 2 in the capacitance shows. The resistance is nearly all drain-contact resistance, so a factor of 2 in the metal's own resistance moves it by only 9% to 24% (WR-60). A figure outside its limit is listed in ``signoff/pending``.
   * - The pi against the corrected network in ngspice: Re(Z) at 1 GHz, the second and third admittance moments read from an AC run at 50 GHz, the far-end crossing behind 50 ohm into 1 pF, and the charge drawn
     - 10%, 5% each, 1 ps, 1%
     - The net's RC is below a picosecond, so twice the pi's R moves the crossing by 0.4 ps and the charge by 0.05%, while Re(Z) doubles (PN-1). Re(Z) at 1 GHz reads only the first two moments, so a fault that keeps the second moment (twice the R with C far over the root of 2) needs the third, read where w times the net's time constants is still below 0.1 (WR-59). The main job stops when one is missed, and the planted fault ``pad_net_r_doubled`` must be caught.

In the main job of commit fb308a3 (the run of 21 December 2026 on this machine) the corrected RC netlist held 632.4 fF against 632.3 fF lumped (161.0 fF to VDDIO, 121.5 fF to VSSIO and 118.9 fF to the substrate, VSSD, first), with 513.3 fF of coupling counted twice taken off. The pi was 14.67 fF near the drains, 0.3905 ohm and 617.8 fF at the bond pad, and its checks agreed with the network within 0.001% of Re(Z), 0.033 ps and 0.003% of charge (the moments read at 50 GHz within 0.001%, in the main job of commit 06edfdd). The bond pad lies 0.603 ohm from the NMOS drains, 1.292 ohm from the PMOS drains and 0.427 ohm from both. The geometry check gave 743.0 fF (+17.5%), 0.324 ohm to the NMOS drains (-46.3%, outside its limit) and 0.852 ohm to the PMOS drains (-34.0%). Its resistance stops at the drain contacts, while Magic's drain terminals lie at the transistors, past the diffusion between contact and gate, and with the 126 resistors that end on transistor terminals shorted Magic's network gives 0.357 and 0.880 ohm, -9.4% and -3.2% from the geometry check (design review, WR-57).

The main job extracts the pad net before any characterisation run and stops if the extraction or one of its checks fails. ``build/playback/pad_net.sp`` holds the pi as the subcircuit ``pad_net`` with the ports DRIVER, FAR and one port per driven pin that the lumped extraction couples to (the supplies, and the control and data pins that the decks hold with sources). Its C near and C far are each split over those pins by their share of the lumped coupling, and the share to every net that is not a driven pin (140 fF of the 632 fF, most of it to signal nets inside the cell) goes to VSSIO. Every characterisation run, operating point and transistor proof run places the cell's PAD port on a node of its own and ``pad_net`` from there to the pad node, where the fixtures, sweep sources and board loads attach. Every table, waveform, [Composite Current], C_comp and pad charge of a model is therefore measured at the bond pad through the metal, as IBIS defines the die pad, and nothing is added to them afterwards (design review, PN-3 and WR-62). Each model's notes give the pi and say that it must not be added again. The pi's R lies inside the I-V tables, where it ties the two sides' drains (PN-4): the pullup sees 0.39 ohm where its own drains see 1.29 ohm, 29 mV at 32.8 mA.

Proof
-----

The proof drives the same board load with the transistor pad and with the playback of each model, and compares them at the die pad, at VDDIO and at VSSIO. It runs under ``signoff run`` as the bench ``proof``, which calls ``efferent-drive prove`` once per corner. Each side has the same chain: buffer with its pad net, package, board load. The transistor side takes signoff's model header and netlist, the main job's ``pad_net`` between the drains and the die pad as in characterisation, and the package of ``package.toml`` at the corner's column (R_pkg and L_pkg in series from the die pad, C_pkg from the pin to board ground). The playback side takes the buffer and the package of the ``.ibs`` file, played back from the file alone in the bench's own folder, with C_pkg to board ground as well. Its buffer was characterised through the same pad net, so it holds the metal and no pi is added on that side. Pad voltage is compared at the die pad, the bond pad end of the pad net, where the playback's PAD lies. This departs from the plan, which placed a pi on each side and compared at the drains, because a model whose C_comp holds the metal while its waveforms do not is inconsistent for every classic IBIS tool (design review, WR-62).

.. list-table:: Board loads
   :header-rows: 1

   * - load
     - circuit
     - classes
   * - ``line_open``
     - 65 ohm line of 0.5 ns, far end open with 5 pF
     - push-pull, weak pull-up
   * - ``half_vddio_100``
     - 100 ohm to VDDIO/2
     - push-pull, weak pull-up
   * - ``line_pullup_150``
     - 65 ohm line of 0.5 ns, far end 150 ohm to VDDIO with 5 pF
     - open-drain
   * - ``pullup_1k``
     - 1 kohm to VDDIO with 10 pF
     - open-drain
   * - ``overshoot_50``
     - board source through 50 ohm, rising to VDDIO + 1 V in 0.5 ns and back to VDDIO in 2 ns (falling: to -1 V and back to 0 V)
     - input-only

No load shares its impedance with the 50 ohm and 120 ohm fixtures that the model was made from, and the case file is refused if one does. The loads are ``[[load]]`` entries of the case file, and the termination voltages are separate sources, so that their current is not counted at the buffer's VDDIO. The lines are ngspice lossless ``T`` elements with ``rel=10 abs=10``. With the default of 1 the transistor pad on the open line at tt stopped with "timestep too small" at 32.7 ns, after 4860 steps in the first 33 ns (design review, WR-25). An LC ladder of 10 ps sections in their place ran the ff open line in a fifth of the time but stopped at its first step at ss (WR-31).

Each edge is its own transient from an operating point: the data pin (for input-only, the board source) starts at its level before the edge and switches at 1 ns. One ngspice session per configuration, corner and load loads the netlist once and runs both edges. The playback runs each edge as its own deck, and its falling run puts the rising edge 1 ms before time zero, where Ku and Kd hold their settled values. Both sides use gear integration and ``trtol=1``. The transistor side has a largest step of 1 ns and the playback one of 10 ps. The window is of a fixed number of largest steps per class and edge (``[[proof.window]]``): 150 for push-pull and for the weak pull-up's falling edge, 600 for the weak pull-up's rising edge (a time constant of about 80 ns at ss on the line), 150 and 300 for the open-drain release and pull-down (the pulldown's slow stage holds the 150 ohm pull-up after about 145 ns at ss), and 40 for input-only. Over the last fifth of its window the transistor pad must stay within 0.5% of its swing of its final level, or the run fails.

.. list-table:: Figures, per class over both loads and both edges
   :header-rows: 1

   * - figure
     - definition
     - bound
   * - ``<class>_pad_pct``
     - largest pad voltage difference over every time point of both runs, in percent of the corner's VDDIO
     - 5
   * - ``<class>_crossing_pct``
     - difference of the crossing times at the midpoint of the transistor pad's start and end levels, in percent of the transistor's delay from the input edge, where a delay below 40 ps counts as 40 ps so that 5% is 2 ps there
     - 5
   * - ``<class>_vddio_ma``
     - largest VDDIO current difference, currents into the buffer
     - the class's current bound
   * - ``<class>_vssio_ma``
     - largest VSSIO current difference, with the core rail and every control pin added to the transistor's board-ground current (SR-2)
     - the class's current bound

The input edge is the data pin at half swing, or for input-only the board source at half of VDDIO on its way to the peak. A playback that never crosses counts the window's end, so its error is a lower bound. The strict playback's figures are printed beside these as ``strict_<class>_...`` stretch rows, which gate nothing. Every line of the bench's output and ``build/report/proof/<corner>.md`` give the figures of each configuration, load, edge and playback, and ``build/report/proof/<configuration>_<corner>_<load>_<edge>.png`` overlays the transistor, playback and strict runs.

The current bound of a class is 5% of the largest VDDIO current of that class in the transistor proof runs at tt, with a floor of 0.1 mA, below which a board power analysis does not resolve the current. The bench prints that largest current as ``<class>_largest_vddio_ma`` on every run. The bounds in the signoff configuration were measured from the transistor runs alone, with the pad net in every run, in the signoff run on the working tree of commit bc56a08 before its commit, and the CI run of that commit gave the same largest currents (21 December 2026): push-pull 22.25 mA, so 1.1125 mA; weak pull-up 4.368 mA, so 0.2183 mA; open-drain 3.143 mA, so 0.1571 mA; input-only 3.843 mA, so 0.1921 mA (each rounded down). Before the pad net was in the chain, the run of 20 December 2026 gave 22.41, 4.579, 3.120 and 3.028 mA, and the bounds were 1.120, 0.2289, 0.1559 and 0.1514 mA. The metal's 194 fF to the VDDIO rail carries most of input-only's rise, on the overshooting source's fast edges (design review, WR-70).

In the signoff run on a clean clone of commit 394e148 (21 December 2026, on this machine), with the pad net in every run, strong_fast's playback held the pad voltage within 5% of VDDIO on both loads at tt (4.43% at worst) and ss (3.99%), and on the open line at ff, and every crossing within 5% (4.12% at worst). Into 100 ohm to VDDIO/2 at ff it missed by 5.58% on the falling edge, in the dead time and the turn-off that the blend does not model (design review, WR-33 and WR-34). The classic pair, as the strict variant prints it, missed by 6.48%, 6.06% and 9.67% at tt, ss and ff. No configuration holds the current bounds yet: strong_fast's VDDIO and VSSIO errors reached 2.4 mA at tt and 3.9 mA at ff against 1.1125 mA, at the driver's turn-off and in the input receiver's crowbar (design review, WR-39 and WR-40). open_drain_low held its pad voltage and crossings at every corner in that run (4.86% and 1.83% at worst), but with the transistor side at a 20 ps largest step it misses its crossing at ss on line_pullup_150's falling edge, whose midpoint lies on the plateau of the line's first reflection, where the 1 ns step moves the transistor's crossing; input_only's crossing at ff on overshoot_50's rising edge misses in the same way. In the signoff run of commit 3061666, before the pad net, strong_fast had missed by 6.03% at ff and open_drain_low by 6.23% at ff and 7.33% of crossing at ss.

A configuration whose proof misses at any corner is left out of the written models by a row ``efferent-drive:configuration:<name>`` in ``signoff/pending``, with its measured errors. The main job then writes its model to ``build/ibis/left_out/`` and its playback to ``build/playback/left_out/``, the bench still measures it and prints its worst figures as a comment line, and the class figures come from the written configurations alone. The left-out configurations of a class get figures of their own, ``left_out_<class>_pad_pct`` and so on, which only stretch rows read. The bench fails when a run fails, when a transistor pad does not settle, or when a configuration lacks a figure on any load and edge.

A class's gating rows judge its written configurations. While every configuration of a class in the CI sample is left out, the class prints no gating figure, so its rows and the faults that need them are taken out of the signoff configuration and wait in ``signoff/pending`` (``efferent-drive:rows:<class>`` and ``efferent-drive:fault:<name>``), beside the configuration rows with the measured errors. The stretch rows ``left_out_<class>_...`` keep the proof running on every call, so that the listed errors stay current, and they gate nothing. The rows return, with the bounds above, with the first written configuration of the class. ``tests/signoff_rows.rs`` holds the configuration to this rule. A class with a written configuration must have its four gating rows and its strict rows, and a class without one must have none of them and a waiting row. Every proof row must carry the bound given above and no key beyond name, figure, max, unit, about and stretch (``corners``, ``samples`` or ``out_of_reach`` would change what it judges). Every fault's catch must be a gating row that stands, and a waiting fault must name its catch (``spec:<row>``) and return once that row's class is written. Every planted patch must still apply to the tree without fuzz.

After ``signoff run``, CI reads signoff's own report (``scripts/check_signoff.py``). It fails on any spec item that does not pass outright, whatever pending row or ``out_of_reach`` record would leave it open, and on a left-out class whose figures hold every bound at every corner, because such a class must be written and its rows put back.

At tt the bench also reruns the first load of each class at a 5 ps largest step over the first 5 ns after the data edge, and prints the difference from its own 1 ns run over that span. The crossing is taken at the proof run's own midpoint, and where the proof run crosses after the fine run ends the bench says so. In the signoff run of 20 December 2026 the 1 ns runs differed from the 5 ps runs by up to 1.73% of VDDIO (open_drain_low falling on its line) and 26 ps of crossing (the same edge, 0.6% of its 4.5 ns delay), and the weak pull-up's rising crossing (47.6 ns) lay past the 5 ns span. This is more than the plan allows for the proof's own step, and it is listed in ``signoff/pending`` (design review, WR-27). The playback runs at a 10 ps largest step, as the playback section asks, because at 1 ns gear damped ringing that the transistor pad shows.

The figure code was compared once with a second method (``proof_figures_agree_with_a_second_method``, the playback against the strict playback of strong_fast at tt on 100 ohm to VDDIO/2, both run by the proof's own playback decks): the crossing times by ngspice's ``meas`` on the two pad waveforms replayed by a ``filesource``, the pad and current errors by resampling both result files on a 0.5 ps grid, and the VSSIO current from the balance of the pad and VDDIO currents instead of the VSSIO source. In the test run of 20 December 2026 the two methods agreed within 0.0005 percentage points of pad voltage, 0.001 ps of crossing and 0.0003 mA of current on both edges (rising edge: pad 0.7666% against 0.7661%, crossing error 10.887 ps by both, VDDIO 3.5128 mA against 3.5125 mA). The grouping of the transistor's pin currents into VDDIO and VSSIO with the core rail is checked by hand in ``proof::tests::transistor_terminals_by_hand``.

Sign-off
--------

``signoff run signoff/efferent_drive.toml`` judges the models with two benches at each corner. The bench ``proof`` is described above. The bench ``characterisation`` calls ``efferent-drive bench``, which reads the list of models that the last main job wrote or left out (``build/ibis/run.toml``), builds those models again from the main job's cached runs, reruns the driver-off session's high-impedance sweep once at signoff's corner from signoff's model header and netlist, and prints the worst waveform endpoint distance and the worst clamp-split error of the written tables against the fresh disabled sweep, and the worst closure of the written models' playbacks at the corner's column. It also sweeps, from the same header and netlist, the high-impedance state and every model's output-low and output-high states at the midpoints of the sweep grid, from -Vcc to 2Vcc, where no table row comes from. There it adds each model's written tables as an IBIS simulator adds them in the corner's column ([GND Clamp] at V, [POWER Clamp] at Vcc - V, and [Pulldown] at V or [Pullup] at Vcc - V) and prints the worst error in percent of the transistor's current, taken as at least 2 mA, as ``iv_unseen_pct``, which the spec row ``iv_unseen`` bounds at 5%. It prints each configuration's own figures as comment lines and names every configuration of the case file that the run did not write. A configuration that the main job refused loses its model from ``build/ibis``, so no model of an earlier run is left beside the list. Only a last line of SIGNOFF PASS is signed off. What is not built or not met yet stands in ``signoff/pending``, which CI prints on every run.

Four planted faults, each a patch of the writer's output stage in ``tests/faults/`` whose first lines say that it is a deliberate test bug, check that the sign-off catches broken models. signoff applies each to a copy of the project and rebuilds it. The two that need the push-pull rows wait with them in ``signoff/pending`` and have no ``[[fault]]`` entry until those rows return.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - ``pullup_against_vout`` ([Pullup] tabled against Vout)
     - the main job's closure, which refuses strong_fast
   * - ``fixture_waveforms_exchanged`` (the two 50 ohm V-t tables exchanged)
     - the main job's closure (126.6% of VDDIO)
   * - ``supply_current_sign`` ([Composite Current] negated)
     - the push-pull VDDIO row, once it stands; it waits with that row, because strong_fast misses its proof
   * - ``package_inductance`` (L_pkg written 1000 times too large)
     - the push-pull pad row, once it stands; it waits for the same reason

Scaling out
-----------

Every run folder holds its own deck and ``.spiceinit`` and includes the kit and the prepared netlist by absolute path, so ``cd FOLDER && ngspice -b deck.sp > ngspice.log 2>&1`` reruns it anywhere. A command that lists these for a batch scheduler is not built yet.
