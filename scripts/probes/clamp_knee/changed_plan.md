# Change to the plan: I-V sweeps that resolve the clamp knees

## Requirement (from the issue)

Against direct transistor-level runs the worst error, not the median, is at most 5% over points
that the fit never saw, and a grid that the plan names gains points where the bound between points
needs them. The I-V sweeps from -Vcc to 2Vcc are such a grid. Written rows stay at most 100 per
curve with the three columns (typ = tt, min = ss, max = ff) on one voltage axis. The range from
-Vcc to 2Vcc stays, [Pullup] and [POWER Clamp] stay tabled against Vcc minus Vout, the clamp
removal ([Pulldown] and [Pullup] are the driven sweep minus the high-impedance sweep) stays, and
every figure that holds now must still hold (waveform endpoint, clamp split, closure, the proof's
pad and crossing figures). A configuration whose tables still miss is left out and listed.

## Why the plan changes

Each corner is swept in 99 equal steps of 3Vcc/99 (0.100 V at tt, 0.090 V at ss, 0.110 V at ff).
A clamp's knee grows its current about tenfold in 70 mV, so a knee holds one or two sweep points,
and the written columns are linear interpolations across it. Measured against a 5 mV `dc` sweep
of the transistor pad (the pins of input_only, driver off, the pad net's pi in place, at tt, ss
and ff), the written [GND Clamp] plus [POWER Clamp] err by up to 116% of the transistor's current
at ff (-0.46 V), 79% at tt (-0.625 V) and 22% at ss (-0.845 V), taking the current as at least
2 mA. The driven tables below 0 V and above Vcc err in the same knees (weak_pullup output high
99% at ff).

Where linear interpolation across 0.1 V errs by more than a quarter of the 5% limit, measured on
the same 5 mV sweeps: below ground from -0.33 V (ff) to -1.07 V (ss), above VDDIO from Vcc+0.435 V
(ff) to Vcc+1.31 V (ss).

## Changed plan text

| analysis | settings |
|---|---|
| I-V sweeps | pad source from -Vcc to 2Vcc of that corner on the coarse grid of 99 equal steps of 3Vcc/99, with 10 mV steps in two knee windows, from 0.25 V to 1.5 V beyond each rail (pad from -1.5 V to -0.25 V and from Vcc+0.25 V to Vcc+1.5 V). The coarse points that fall inside a window are dropped. Each uniform run of the grid is one `dc` line of the same session, and every line appends to the sweep's one result file. The three corners' sweeps are merged onto one voltage axis of at most 100 rows per table, picked greedily where linear interpolation errs most against every sweep point of every column, and the report gives the merge error |

A sweep must hold exactly the grid's points, in order, each within 1 mV; its first and last lie
at -Vcc and 2Vcc.

The window and its step are keys of the case file's [simulation] section (knee_from = 0.25,
knee_to = 1.5, knee_step = 0.01, in volts). About 350 points per sweep instead of 100, so each
`dc` sweep costs about 3.5 times as much (about 10 s per 100 points at ff on one core).

"No curve has more than 100 points. I-V sweeps have 100 points from the start." becomes: no
written curve has more than 100 rows; the I-V tables are reduced to them by the merge above.

## New check (sign-off bench row `iv_knee`, gate, 5%)

At signoff's corner, from signoff's own model header and netlist, the characterisation bench runs
the high-impedance sweep and the output-low and output-high sweeps of every model that the main
job wrote (build/ibis and build/ibis/left_out) at the midpoints of consecutive points of the sweep
grid, below 0 V and above Vcc: points from which no table was made. It compares the transistor's
pad current with the written tables read in the corner's column by linear interpolation, as an
IBIS simulator adds them: [GND Clamp] at V plus [POWER Clamp] at Vcc - V, plus [Pulldown] at V for
output low, plus [Pullup] at Vcc - V for output high. The figure is the worst error in percent of
the transistor's current taken as at least 2 mA (an error floor of 0.1 mA, the project's current
floor). The row fails above 5%.

Clamp split (the tables' sum against the high-impedance sweep at its own points, within 1%)
stays as it is.
