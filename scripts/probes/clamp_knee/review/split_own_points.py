#!/usr/bin/env python3
# Merged clamp tables against the sweep's own points
import numpy as np
from merge_sim import CORNERS, VCC, tables_of, merge, lin

per = tables_of("input_only", (), (0.25, 1.5, 0.01))
written = {name: merge(per, name, 100, "relative", 2e-3)[:2] for name in per["tt"]}
print("merged [GND Clamp] + [POWER Clamp] at the high-impedance sweep's own points")
for corner in CORNERS:
    vcc = VCC[corner]
    v, gnd_own = per[corner]["[GND Clamp]"]
    x, power_own = per[corner]["[POWER Clamp]"]
    own = gnd_own + lin(x, power_own, vcc - v)
    model = lin(written["[GND Clamp]"][0], written["[GND Clamp]"][1][corner], v) + lin(written["[POWER Clamp]"][0], written["[POWER Clamp]"][1][corner], vcc - v)
    for floor in (2e-3, 1e-4, 1e-6, 1e-9):
        share = np.abs(model - own) / np.maximum(np.abs(own), floor) * 100
        k = int(np.argmax(share))
        print(f"  {corner} floor {floor:8.0e} A: worst {share[k]:9.3f}% at {v[k]:7.3f} V  tables {model[k]:.3e} A  sweep {own[k]:.3e} A")
