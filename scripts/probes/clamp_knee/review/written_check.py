#!/usr/bin/env python3
# Written tables against dense sweeps
import os
import sys
import numpy as np

from merge_sim import BUILD, VCC, CORNERS, load, pad_axis, lin
import knee

COLUMN = {"tt": 0, "ss": 1, "ff": 2}


def main():
    configuration, kinds, floor = sys.argv[1], [k for k in sys.argv[2].split(",") if k], float(sys.argv[3])
    found = knee.tables(os.path.join(BUILD, "ibis", "left_out", f"{configuration}.ibs"))
    print(f"{configuration}: written tables, floor {floor * 1e3:g} mA")
    for corner in CORNERS:
        vcc, column = VCC[corner], COLUMN[corner]
        hiz = load(configuration, "hiz", corner)
        pad = pad_axis(corner, len(hiz))

        def table(name, at):
            x, columns = found[name]
            return lin(np.array(x), np.array(columns[column]), at)

        base = table("[GND Clamp]", pad) + table("[POWER Clamp]", vcc - pad)
        outside = (pad < 0) | (pad > vcc)
        for kind in ["hiz"] + kinds:
            model = base.copy()
            if kind == "low":
                model += table("[Pulldown]", pad)
            if kind == "high":
                model += table("[Pullup]", vcc - pad)
            transistor = hiz if kind == "hiz" else load(configuration, kind, corner)
            share = np.abs(model - transistor) / np.maximum(np.abs(transistor), floor) * 100
            k = int(np.argmax(np.where(outside, share, -1)))
            print(f"  {corner} {kind:4s} {share[k]:7.1f}% at {pad[k]:7.3f} V  table {model[k]*1e3:9.3f} mA  transistor {transistor[k]*1e3:9.3f} mA")


if __name__ == "__main__":
    main()
