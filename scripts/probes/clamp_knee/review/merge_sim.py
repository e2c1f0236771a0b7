#!/usr/bin/env python3
# Planned knee grid and merge against dense sweeps
import argparse
import os
import sys

import numpy as np

VCC = {"tt": 3.3, "ss": 2.97, "ff": 3.63}
CORNERS = ("tt", "ss", "ff")

# Find the project from this folder; the dense sweeps and the run folders are scratch
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", "..", ".."))
BUILD = os.environ.get("BUILD", os.path.join(ROOT, "build"))
DENSE = os.environ.get("DENSE", "/tmp/knee")
WORK = os.environ.get("WORK", "/tmp/review22")
sys.path.insert(0, os.path.dirname(HERE))
STEP = 0.005


def load(configuration, kind, corner):
    name = "input_only" if kind == "hiz" else configuration
    data = np.loadtxt(f"{DENSE}/{name}_{kind}_{corner}.txt")
    return data[:, 1]


def grid_index(vcc, knee_from, knee_to, knee_step, coarse_steps=99):
    # Keep coarse points outside the windows, then add the windows
    coarse = [-vcc + k * 3 * vcc / coarse_steps for k in range(coarse_steps + 1)]
    windows = [(-knee_to, -knee_from), (vcc + knee_from, vcc + knee_to)]

    def inside(v):
        return any(low - 1e-9 <= v <= high + 1e-9 for low, high in windows)

    points = [v for v in coarse if not inside(v)]
    for low, high in windows:
        count = int(round((high - low) / knee_step))
        points += [low + k * knee_step for k in range(count + 1)]
    points = sorted(points)
    index = sorted(set(int(round((v + vcc) / STEP)) for v in points))
    return np.array(index)


def pad_axis(corner, length):
    return -VCC[corner] + STEP * np.arange(length)


def tables_of(configuration, kinds, knee):
    # Split and clamp-remove each corner on its own grid
    per = {}
    for corner in CORNERS:
        vcc = VCC[corner]
        hiz = load(configuration, "hiz", corner)
        pad = pad_axis(corner, len(hiz))
        index = grid_index(vcc, *knee)
        v = pad[index]
        sweep = {"hiz": hiz[index]}
        for kind in kinds:
            sweep[kind] = load(configuration, kind, corner)[index]
        table = {}
        table["[GND Clamp]"] = (v, np.where(v < vcc / 2, sweep["hiz"], 0.0))
        table["[POWER Clamp]"] = ((vcc - v)[::-1], np.where(v >= vcc / 2, sweep["hiz"], 0.0)[::-1])
        if "low" in kinds:
            table["[Pulldown]"] = (v, sweep["low"] - sweep["hiz"])
        if "high" in kinds:
            table["[Pullup]"] = ((vcc - v)[::-1], (sweep["high"] - sweep["hiz"])[::-1])
        per[corner] = table
    return per


def lin(x, y, at):
    # Interpolate, extrapolating linearly at both ends
    at = np.asarray(at, dtype=float)
    out = np.interp(at, x, y)
    low, high = at < x[0], at > x[-1]
    out[low] = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (at[low] - x[0])
    out[high] = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (at[high] - x[-1])
    return out


def merge(per, name, rows, metric, floor):
    # Merge the three columns greedily onto one axis
    axis = np.unique(np.round(np.concatenate([per[c][name][0] for c in CORNERS]), 6))
    chosen = {0, len(axis) - 1}
    while len(chosen) < rows:
        picked = np.array(sorted(chosen))
        worst, where = -1.0, None
        for corner in CORNERS:
            x, y = per[corner][name]
            column = lin(x, y, axis[picked])
            guess = lin(axis[picked], column, x)
            error = np.abs(guess - y)
            if metric == "relative":
                error = error / np.maximum(np.abs(y), floor)
            k = int(np.argmax(error))
            if error[k] > worst:
                worst, where = error[k], x[k]
        candidate = int(np.argmin(np.abs(axis - where)))
        if candidate in chosen:
            break
        chosen.add(candidate)
    picked = axis[np.array(sorted(chosen))]
    columns = {c: lin(*per[c][name], picked) for c in CORNERS}
    return picked, columns, worst


def evaluate(configuration, kinds, written, floor, knee, outside_only=True, midpoints=False):
    # Score the model against the dense transistor sweeps
    results = []
    for corner in CORNERS:
        vcc = VCC[corner]
        hiz = load(configuration, "hiz", corner)
        pad = pad_axis(corner, len(hiz))
        index = set(grid_index(vcc, *knee).tolist())
        unseen = np.array([k not in index for k in range(len(pad))])
        if midpoints:
            # Keep only the grid midpoints, which the iv_knee row samples
            ordered = sorted(index)
            middle = {(a + b) // 2 for a, b in zip(ordered, ordered[1:]) if (a + b) % 2 == 0}
            unseen = np.array([k in middle for k in range(len(pad))])
        gnd = lin(written["[GND Clamp]"][0], written["[GND Clamp]"][1][corner], pad)
        power = lin(written["[POWER Clamp]"][0], written["[POWER Clamp]"][1][corner], vcc - pad)
        for kind in ("hiz",) + tuple(kinds):
            model = gnd + power
            if kind == "low":
                model = model + lin(written["[Pulldown]"][0], written["[Pulldown]"][1][corner], pad)
            if kind == "high":
                model = model + lin(written["[Pullup]"][0], written["[Pullup]"][1][corner], vcc - pad)
            transistor = hiz if kind == "hiz" else load(configuration, kind, corner)
            share = np.abs(model - transistor) / np.maximum(np.abs(transistor), floor) * 100
            mask = unseen.copy()
            if outside_only:
                mask &= (pad < 0) | (pad > vcc)
            k = int(np.argmax(np.where(mask, share, -1)))
            results.append((corner, kind, share[k], pad[k], model[k], transistor[k]))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("configuration")
    parser.add_argument("--kinds", default="low,high")
    parser.add_argument("--rows", type=int, default=100)
    parser.add_argument("--metric", default="relative", choices=["relative", "absolute"])
    parser.add_argument("--floor", type=float, default=2e-3)
    parser.add_argument("--knee", default="0.25,1.5,0.01")
    parser.add_argument("--inside", action="store_true", help="also score 0..Vcc")
    parser.add_argument("--midpoints", action="store_true", help="score only the midpoints of the grid")
    parser.add_argument("--check-floor", type=float, default=None, help="current floor of the scoring, if not --floor")
    arguments = parser.parse_args()
    kinds = tuple(k for k in arguments.kinds.split(",") if k)
    knee = tuple(float(word) for word in arguments.knee.split(","))
    per = tables_of(arguments.configuration, kinds, knee)
    check_floor = arguments.floor if arguments.check_floor is None else arguments.check_floor
    print(f"{arguments.configuration}: knee {knee}, {arguments.rows} rows, merge metric {arguments.metric}")
    for corner in CORNERS:
        print(f"  {corner}: {len(per[corner]['[GND Clamp]'][0])} sweep points")

    # Score each corner on its own grid before the merge
    print(f"  per-corner grid, no merge (worst over unseen points, % of max(|I|, {check_floor * 1e3:g} mA)):")
    for corner in CORNERS:
        single = {name: (per[corner][name][0], {c: per[corner][name][1] for c in CORNERS}) for name in per[corner]}
        for row in evaluate(arguments.configuration, kinds, single, check_floor, knee, not arguments.inside, arguments.midpoints):
            if row[0] == corner:
                print(f"    {row[0]} {row[1]:4s} {row[2]:7.2f}% at {row[3]:7.3f} V  model {row[4]*1e3:10.3f} mA  transistor {row[5]*1e3:10.3f} mA")

    written = {}
    for name in per["tt"]:
        picked, columns, worst = merge(per, name, arguments.rows, arguments.metric, arguments.floor)
        written[name] = (picked, columns)
        scale = "% of max(|I|, floor)" if arguments.metric == "relative" else "A"
        print(f"  merged {name}: {len(picked)} rows, merge error before last row {worst * (100 if arguments.metric == 'relative' else 1):.3g} {scale}")
    sample = "grid midpoints (the iv_knee sample)" if arguments.midpoints else "unseen points"
    print(f"  merged tables (worst over {sample}, % of max(|I|, {check_floor * 1e3:g} mA)):")
    for row in evaluate(arguments.configuration, kinds, written, check_floor, knee, not arguments.inside, arguments.midpoints):
        flag = "FAIL" if row[2] > 5 else "ok"
        print(f"    {row[0]} {row[1]:4s} {row[2]:7.2f}% at {row[3]:7.3f} V  model {row[4]*1e3:10.3f} mA  transistor {row[5]*1e3:10.3f} mA  {flag}")


if __name__ == "__main__":
    main()
