#!/usr/bin/env python3
# Input-buffer step in the VDDIO terminal current, both sweep directions
import os

import numpy as np

from merge_sim import WORK


def read(path):
    names = open(path).readline().split()
    data = np.loadtxt(path, skiprows=1)
    pad = data[:, names.index("v(pad)")]
    vddio = -sum(data[:, names.index(c)] for c in ["i(vvddio)", "i(vvddio_q)", "i(vvdda)", "i(vvswitch)"])
    keep = (pad > 0) & (pad < 3.3)
    return pad[keep], vddio[keep], -data[keep, names.index("i(vpad)")]


def jump(pad, current):
    k = int(np.argmax(np.abs(np.diff(current))))
    return pad[k], pad[k + 1], current[k] * 1e3, current[k + 1] * 1e3


up = read(os.path.join(WORK, "rail/driver_off_hiz_tt/rail.txt"))
down = read(os.path.join(WORK, "rail/reverse_tt/reverse.txt"))
print("tt driver off, VDDIO terminal current into the buffer, largest jump between 5 mV points in 0..Vcc:")
print("  upward sweep   %.3f -> %.3f V: %.3f -> %.3f mA" % jump(up[0], up[1]))
print("  downward sweep %.3f -> %.3f V: %.3f -> %.3f mA" % jump(down[0], down[1]))
for at in (1.5, 1.7):
    print(f"  at {at:.3f} V: VDDIO terminal upward {np.interp(at, up[0], up[1]) * 1e3:.3f} mA, downward {np.interp(at, down[0][::-1], down[1][::-1]) * 1e3:.3f} mA;"
          f" pad upward {np.interp(at, up[0], up[2]):.3e} A, downward {np.interp(at, down[0][::-1], down[2][::-1]):.3e} A")
