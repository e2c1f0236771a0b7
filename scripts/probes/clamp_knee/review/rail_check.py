#!/usr/bin/env python3
# Terminal currents on the planned grid against dense sweeps
import numpy as np
import os

from merge_sim import VCC, CORNERS, WORK, grid_index, lin

GROUPS = {
    "pad": ["i(vpad)"],
    "VDDIO terminal": ["i(vvddio)", "i(vvddio_q)", "i(vvdda)", "i(vvswitch)"],
    "ground terminal": ["i(vvssio)", "i(vvssio_q)", "i(vvssd)", "i(vvssa)"],
    "VCCD": ["i(vvccd)"],
    "VCCHIB": ["i(vvcchib)"],
}


def main():
    for corner in CORNERS:
        vcc = VCC[corner]
        path = os.path.join(WORK, "rail", f"driver_off_hiz_{corner}", "rail.txt")
        names = open(path).readline().split()
        data = np.loadtxt(path, skiprows=1)
        pad = data[:, names.index("v(pad)")]
        index = grid_index(vcc, 0.25, 1.5, 0.01)
        seen = np.zeros(len(pad), bool)
        seen[index] = True
        coarse = np.round(np.arange(100) * 3 * vcc / 99 / 0.005).astype(int)
        print(f"{corner}: {len(pad)} dense points, planned grid {len(index)} points")
        for group, columns in GROUPS.items():
            # Sum the terminal current into the buffer
            current = -sum(data[:, names.index(c)] for c in columns)
            for label, picked in (("old 99-step grid", coarse), ("planned grid", index)):
                model = lin(pad[picked], current[picked], pad)
                mask = np.ones(len(pad), bool)
                mask[picked] = False
                share = np.abs(model - current) / np.maximum(np.abs(current), 2e-3) * 100
                k = int(np.argmax(np.where(mask, share, -1)))
                inside = mask & (pad > 0) & (pad < vcc)
                j = int(np.argmax(np.where(inside, share, -1)))
                print(f"  {group:16s} {label:16s} worst {share[k]:7.2f}% at {pad[k]:7.3f} V ({current[k] * 1e3:9.3f} mA); inside 0..Vcc worst {share[j]:6.2f}% at {pad[j]:6.3f} V ({current[j] * 1e3:8.4f} mA, model {model[j] * 1e3:8.4f} mA)")


if __name__ == "__main__":
    main()
