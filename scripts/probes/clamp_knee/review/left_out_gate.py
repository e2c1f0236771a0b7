#!/usr/bin/env python3
# iv_knee figure of the left-out models at their own grid midpoints
import os
import sys
import numpy as np

from merge_sim import BUILD, VCC, CORNERS, load, pad_axis, lin
import knee

COLUMN = {"tt": 0, "ss": 1, "ff": 2}
KINDS = {"input_only": [], "open_drain_low": ["low"], "strong_fast": ["low", "high"], "weak_pullup": ["low", "high"]}

for configuration, kinds in KINDS.items():
    found = knee.tables(os.path.join(BUILD, "ibis", "left_out", f"{configuration}.ibs"))
    for corner in CORNERS:
        vcc, column = VCC[corner], COLUMN[corner]
        hiz = load(configuration, "hiz", corner)
        pad = pad_axis(corner, len(hiz))

        # Take the midpoints of the 99-step grid the model was made on
        grid = np.round(np.arange(100) * 3 * vcc / 99 / 0.005).astype(int)
        middle = (grid[:-1] + grid[1:]) // 2
        middle = middle[(pad[middle] < 0) | (pad[middle] > vcc)]

        def table(name, at):
            x, columns = found[name]
            return lin(np.array(x), np.array(columns[column]), at)

        worst = (0.0, None, None)
        for kind in ["hiz"] + kinds:
            model = table("[GND Clamp]", pad) + table("[POWER Clamp]", vcc - pad)
            if kind == "low":
                model += table("[Pulldown]", pad)
            if kind == "high":
                model += table("[Pullup]", vcc - pad)
            transistor = hiz if kind == "hiz" else load(configuration, kind, corner)
            share = np.abs(model - transistor) / np.maximum(np.abs(transistor), 2e-3) * 100
            k = middle[int(np.argmax(share[middle]))]
            if share[k] > worst[0]:
                worst = (share[k], kind, pad[k])
        verdict = "row fails" if worst[0] > 5 else "row passes"
        print(f"left_out/{configuration}.ibs at {corner}: iv_knee {worst[0]:6.1f}% ({worst[1]} at {worst[2]:.3f} V), {verdict}")
