#!/usr/bin/env python3
# Planned split sweep against one continuous sweep
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from merge_sim import BUILD, VCC, WORK
import knee

STEP = 0.005


def runs_of(vcc, knee_from=0.25, knee_to=1.5, knee_step=0.01):
    # List the uniform runs of the planned grid
    coarse = 3 * vcc / 99
    points = [-vcc + k * coarse for k in range(100)]
    below = [v for v in points if v < -knee_to - 1e-9]
    middle = [v for v in points if -knee_from + 1e-9 < v < vcc + knee_from - 1e-9]
    above = [v for v in points if v > vcc + knee_to + 1e-9]
    return [
        (below[0], below[-1], coarse),
        (-knee_to, -knee_from, knee_step),
        (middle[0], middle[-1], coarse),
        (vcc + knee_from, vcc + knee_to, knee_step),
        (above[0], above[-1], coarse),
    ]


def deck(session, kind, corner):
    lines = []
    for start, stop, step in runs_of(VCC[corner]):
        lines.append(f"dc vpad {start:.6f} {stop + step / 2:.6f} {step:.6f}")
        lines.append("wrdata split.txt v(pad) i(vpad) i(vvddio) i(vvssio)")
    return knee.sweep_deck(session, kind, lines, settings="set appendwrite\n") + ".endc\n.end\n"


def main():
    session_name, kind, corner = sys.argv[1:4]
    dense_name = sys.argv[4]
    folder = os.path.join(WORK, "split", f"{session_name}_{kind}_{corner}")
    if "--reuse" not in sys.argv:
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        session = os.path.join(BUILD, "runs", session_name, corner)
        shutil.copy(os.path.join(session, ".spiceinit"), folder)
        open(os.path.join(folder, "deck.sp"), "w").write(deck(session, kind, corner))
        print(f"running {folder}", flush=True)
        with open(os.path.join(folder, "ngspice.log"), "w") as log:
            subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    else:
        print(f"reading {folder}", flush=True)

    # Read rows, skipping the header that every appended block repeats
    rows, headers = [], 0
    for line in open(os.path.join(folder, "split.txt")):
        words = line.split()
        if words and not re.match(r"^[-+0-9.]", words[0]):
            headers += 1
            continue
        rows.append([float(word) for word in words])
    rows = np.array(rows)
    # Take v(pad) and i(vpad), after the sweep scale column
    pad, current = rows[:, 1], -rows[:, 2]
    print(f"{session_name} {kind} {corner}: {len(rows)} rows, {headers} header lines in the appended file")

    # Compare with the continuous 5 mV sweep at the same points
    dense = np.loadtxt(dense_name)
    index = np.round((pad + VCC[corner]) / STEP).astype(int)
    reference = dense[index, 1]
    share = np.abs(current - reference) / np.maximum(np.abs(reference), 2e-3) * 100
    absolute = np.abs(current - reference)
    order = np.argsort(-absolute)[:5]
    print(f"  worst split against continuous: {share.max():.4f}% of max(|I|, 2 mA), {absolute.max():.3e} A")
    for k in order:
        print(f"    {pad[k]:8.3f} V  split {current[k]:.6e} A  continuous {reference[k]:.6e} A")

    # Show the run starts, where a fresh operating point is solved
    starts = [start for start, _, _ in runs_of(VCC[corner])]
    for start in starts:
        k = int(np.argmin(np.abs(pad - start)))
        print(f"    run start {pad[k]:8.3f} V  split {current[k]:.6e} A  continuous {reference[k]:.6e} A  diff {current[k] - reference[k]:.2e} A")


if __name__ == "__main__":
    main()
