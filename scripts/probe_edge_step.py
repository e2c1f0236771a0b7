#!/usr/bin/env python3
"""Compare the edges of two runs of one session that differ in largest time step and window.

usage: probe_edge_step.py FOLDER_A WINDOW_A FOLDER_B WINDOW_B

Each folder holds edges_gnd.txt and/or edges_vcc.txt, written by the session deck with
the data edge at 1.05 ns and the falling edge one window later. The script prints, per
fixture and edge, the largest pad-voltage difference over the shorter window in percent
of the edge's swing, and the time each run takes to settle within 0.5% of its swing.
"""
import sys
from pathlib import Path

import numpy


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = numpy.loadtxt(handle)
    return data[:, names.index("time")], data[:, names.index("v(pad)")]


def settle(t, v, final, swing):
    outside = numpy.nonzero(numpy.abs(v - final) > 0.005 * abs(swing))[0]
    return t[outside[-1] + 1] if len(outside) else t[0]


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    folder_a, window_a, folder_b, window_b = Path(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3]), float(sys.argv[4])
    delay = 1.05e-9
    window = min(window_a, window_b)
    found = False
    for name in ["edges_gnd.txt", "edges_vcc.txt"]:
        if not (folder_a / name).exists():
            continue
        found = True
        ta, va = read(folder_a / name)
        tb, vb = read(folder_b / name)
        for edge, offset_a, offset_b in [("rising", 0.0, 0.0), ("falling", window_a, window_b)]:
            grid = numpy.linspace(0.0, window - 1e-9, 20001)
            a = numpy.interp(grid + delay + offset_a, ta, va)
            b = numpy.interp(grid + delay + offset_b, tb, vb)
            swing = a[-1] - a[0]
            worst = numpy.max(numpy.abs(a - b)) / abs(swing) * 100.0
            at = grid[numpy.argmax(numpy.abs(a - b))]
            print(f"{name} {edge}: swing {swing:.4f} V, largest difference {worst:.3f}% of the swing at {at * 1e9:.2f} ns, "
                  f"settled after {settle(grid, a, a[-1], swing) * 1e9:.1f} ns and {settle(grid, b, b[-1], swing) * 1e9:.1f} ns")
    if not found:
        sys.exit(f"{folder_a} holds no edge file")


if __name__ == "__main__":
    main()
