# Clamp knee plan review

This folder holds a review of the changed I-V sweep plan in `../changed_plan.md`. The planned grid, the clamp split, the clamp removal and the greedy merge to 100 rows were rebuilt in Python from the 5 mV transistor sweeps in `/tmp/knee`, and the written tables were then scored against those sweeps at every point that the grid did not hold. The scoring follows the plan's `iv_knee` row, so an error is given in percent of the transistor's current taken as at least 2 mA. The split `dc` lines, the endpoints of each run and the VDDIO terminal current were run in ngspice 45 from the main job's session decks, one thread per run and three runs at a time.

The tables here are a reconstruction and were not made by efferent-drive itself. The [GND Clamp] holds the high-impedance current below Vcc/2 and the [POWER Clamp] holds it from Vcc/2 up. A column at a row taken from another corner's grid is read from its own sweep by linear interpolation and is extrapolated linearly outside that sweep. The merge adds, one at a time, the sweep point that errs most in any column, scored by |error| / max(|I|, 2 mA). An absolute-error merge gives the same verdicts (`merge_*_absolute.out`).

## Findings

| # | Failing case | Figure against limit | Severity | Suggested fix | Files |
|---|---|---|---|---|---|
| 1 | `iv_knee` runs at signoff's corner only. With `knee_to = 1.0` the tt column passes while ss fails, and with `knee_step = 0.02` tt passes while ff fails. | tt 1.01% and 3.92%, ss 15.3% at 4.010 V, ff 7.02% at -0.450 V, against 5% at the grid midpoints | Would ship a wrong model whenever the case file changes a knee key | Run the row for all three columns from each corner's own session decks, or reject knee keys outside the measured values | `merge_sim.py`, `margins.sh`, `merge_one_corner_gate.out`, `merge_window_margin.out` |
| 2 | `iv_knee` also gates the models in `build/ibis/left_out`, which are left out because their tables miss. The four present left-out models fail it at every corner. | 58.8% at tt, 21.7% at ss, 62.4% at ff, against 5% | Misfires a gate. Sign-off fails even though the configuration was left out and listed as the requirement asks. | Gate only `build/ibis`, and report the left-out figures with the reason in the list | `left_out_gate.py`, `left_out_gate.out` |
| 3 | `wrdata` with `appendwrite` and `wr_vecnames` writes a header before every block. `appendwrite` also stays set for every later `wrdata` of the session and appends to files left by an earlier run in the same folder. | 5 header lines in each 324 to 330 row sweep file. A rerun doubles the file from 254 to 508 lines. | Costs a run, because the rule that a sweep holds exactly the grid's points rejects the file. It ships a wrong model only if a reader stops at the first header. | Delete the file before the first `dc` line, unset `wr_vecnames` after the first block or skip repeated headers in the reader, and unset `appendwrite` after the last block | `endpoints/endpoints.sp`, `endpoints/rerun.sp`, `endpoints/rerun.out`, `split_*.out` |
| 4 | The VDDIO terminal current against pad voltage steps where the input buffer switches, inside 0..Vcc where the knee windows do not reach. The step is hysteretic. | Linear interpolation on the planned grid errs 80% at tt (1.915 V), 35% at ss (1.765 V) and 78% at ff (2.030 V). At tt the step lies at 1.91 V rising and 1.31 V falling, and at 1.5 V the current is 1.00 mA rising against 0.18 mA falling. | Reasoned, not measured. It matters only if a written figure is read from the rail current between sweep points. The pad current there is below 1 nA. | Do not interpolate the rail current across the input threshold, and never start a `dc` run between Vinl and Vinh | `rail_dense.py`, `rail_check.py`, `rail_check.out`, `rail_spike.out`, `rail_hysteresis.py`, `rail_hysteresis.out` |
| 5 | `iv_knee` samples only below 0 V and above Vcc, but the requirement covers the whole sweep from -Vcc to 2Vcc. | Output low near 0 V errs 3.53% at ff (0.015 V) and 2.95% at tt on the 0.11 V and 0.1 V coarse steps. This passes now with 1.5 points to spare, and no gate would see it rise. | Gate gap, reasoned | Sample the midpoints over the whole sweep | `merge_strong_fast_inside.out`, `merge_strong_fast_inside_floor0.1mA.out` |
| 6 | Clamp split compares the tables with the sweep at its own points. After the merge only 100 of about 330 points are rows, so the figure depends on the floor that the split check uses, which the plan does not restate. | 0.13% at a 2 mA floor, 2.66% at ff 4.080 V at a 0.1 mA floor, against 1% | Reasoned. It misses the gate if the split check uses a floor below about 1 mA. | Score the merge with the split check's floor, or run the split check on the sweep points before the merge | `split_own_points.py`, `split_own_points.out` |

## Probed with no fault found

| Question | Result | Files |
|---|---|---|
| Do the fixed windows and the 10 mV step bound the error at every corner? | Worst after the merge is 1.86% at ff (-0.445 V, high-impedance). A window starting at 0.35 V, or one ending at 1.2 V, still passes. A 20 mV step gives 7.02% and a window ending at 1.0 V gives 15.6%. | `merge_*.out`, `merge_window_margin.out` |
| Are 100 rows enough for three corners with knees at different voltages? | 40 rows still give 2.67%. | `merge_rows_margin.out` |
| Do the split `dc` lines match one continuous sweep? | All 18 sweeps (6 sweeps at 3 corners) agree within 0.096% of max(\|I\|, 2 mA). At the run starts, where ngspice restarts with gmin stepping, they differ by at most 3.1 uA. | `split_sweep.py`, `split_all.sh`, `split_*.out` |
| Does ngspice hold every planned point with exact stop values? | All 12 runs return the planned count, with first and last points exact. | `endpoints/endpoints.sp`, `endpoints/endpoints.out` |
| Does the 2 mA floor hide errors that matter? | Scored with a 0.1 mA floor, the worst is 2.51% (ff, -0.375 V). | `merge_weak_pullup_floor0.1mA.out` |
| Do the midpoints sample the worst error? | On the planned grid the midpoint figure equals the worst over every 5 mV point. On the old grid it reads 62.4% at ff against 116% at -0.460 V, which still fails. | `merge_one_corner_gate.out`, `left_out_gate.out`, `written_check.out` |
| Do the plan's old-grid figures reproduce? | 79.0% at tt, 22.4% at ss and 116.3% at ff, and weak_pullup output high 98.8% at ff. | `written_check.py`, `written_check.out` |
| What does a planned sweep cost? | 12 to 21 s at tt and ss and 41 to 65 s at ff for 324 to 330 points, including about 7 s of netlist loading, with three runs at once on a shared machine. | `split_times.out` |

## Rerunning

The scripts find the project from this folder and read the main job's `build/` (another with `BUILD=`). `merge_sim.py` and `split_all.sh` read 5 mV sweeps that `../knee.py --dump` writes to `/tmp/knee` (another with `DENSE=`). The ngspice run folders go to `/tmp/review22` (another with `WORK=`), and the shell scripts write their `.out` files into this folder. The split sweeps and the dense terminal sweeps take about 6 minutes with three runs at once.

```sh
cd scripts/probes/clamp_knee/review
for sweep in "input_only hiz" "strong_fast low" "strong_fast high" "weak_pullup low" "weak_pullup high" "open_drain_low low"; do
  python3 ../knee.py ../../../../build $sweep --dump /tmp/knee
done
./split_all.sh
for corner in tt ss ff; do python3 rail_dense.py driver_off hiz $corner & done; wait
python3 merge_sim.py weak_pullup
./margins.sh
python3 written_check.py input_only "" 2e-3
python3 left_out_gate.py
python3 split_own_points.py
python3 rail_check.py
python3 rail_spike.py
```

The decks in `split/` and `rail/` are those that the scripts wrote from the session decks of the main job before the knee grid, which ran one `dc` line per sweep. From the session decks of a later main job, which append five `dc` lines, the scripts write the same decks apart from the build folder's path (compared deck by deck against the main job of the CI run of commit 808a16b). Rerun so, with the tt high-impedance sweep of `../knee.py`, `split_sweep.py driver_off hiz tt` printed `split_driver_off_hiz_tt.out` again to the last digit. `written_check.out` and `left_out_gate.out` score the models written on the 99-step grid; rerun on a later build, the two scripts score that build's models. The reverse sweep for `rail_hysteresis.py` is `rail/reverse_tt/deck.sp`, which is the tt terminal deck with `dc vpad 3.3 0 -0.005`. The endpoint and append decks in `endpoints` run on their own with `ngspice -b`.

## Not done

The project's own code was not run, so its split, clamp removal and merge were not checked against the reconstruction here. Signoff and its netlist were not run, and the corner it uses was not read. The driven states were not swept downward, so hysteresis was checked only for the driver-off terminal currents. Other VDDIO levels and other temperatures were not tried. The printed precision of the written tables was not checked.
