#!/usr/bin/env python3
# Input-buffer current step in the VDDIO terminal
import os

import numpy as np

from merge_sim import WORK

for corner, vcc in (("tt", 3.3), ("ss", 2.97), ("ff", 3.63)):
    path = os.path.join(WORK, "rail", f"driver_off_hiz_{corner}", "rail.txt")
    names = open(path).readline().split()
    data = np.loadtxt(path, skiprows=1)
    pad = data[:, names.index("v(pad)")]
    vddio = -sum(data[:, names.index(c)] for c in ["i(vvddio)", "i(vvddio_q)", "i(vvdda)", "i(vvswitch)"])
    current = -data[:, names.index("i(vpad)")]

    # Find the peak inside 0..Vcc and print the points around it
    k = int(np.argmax(vddio * (pad > 0) * (pad < vcc)))
    print(f"{corner}: VDDIO terminal peak {vddio[k] * 1e3:.3f} mA at {pad[k]:.3f} V, pad current there {current[k] * 1e3:.2e} mA")
    near = (pad > pad[k] - 0.15) & (pad < pad[k] + 0.15)
    print("   " + " ".join(f"{p:.3f}:{i * 1e3:.3f}" for p, i in zip(pad[near][::3], vddio[near][::3])))
